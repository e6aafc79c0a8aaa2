# Comparator

The comparator has two complementary input pairs, nfet_01v8_lvt and pfet_01v8_lvt, so that one of them keeps
its tail in saturation over the whole vint range at ss_cold. Each pair works near weak inversion from a 2 uA
tail. Their drain currents are summed by cross mirrors into one gain node, which an inverter pair drives to
the rails. Hysteresis comes from one extra input finger on each side, switched by the output. The slice is
1/16 of the nmos pair and 1/23 of the pmos pair, which sets the hysteresis between 1% and 1.5% of Q/Cf.

## Results

Block bench benches/comparator.sp, with the bias block, 5 kohm sources standing in for the OTA output and the
threshold line, 0.2 pF on the input and the decision register as load. Hysteresis is from a slow triangle,
delay from a step to 10 mV past the trip point. Run with `signoff sim signoff/culmen_count.toml comparator
--corner CORNER` at commit d5b346a.

| Figure | tt | ss_cold |
|---|---|---|
| vth (V) | 0.8011 | 0.8099 |
| hysteresis at vth - 0.34 V (mV) | 2.25 | 1.61 |
| hysteresis at vth + 0.34 V (mV) | 2.19 | 1.68 |
| delay, worst of both ends and both edges (ns) | 30.7 | 52.5 |

Q/Cf is about 0.15 V, so the hysteresis band of 1% to 2% of Q/Cf is 1.5 mV to 3 mV, and the delay budget is
100 ns at ss_cold. ff_hot was not run.

## Output bounce at ff, 1.98 V and 85 C

At ff_hot, and at ff, 1.98 V, 85 C with passives high, the deck gave a hysteresis of about 0.8 mV at
vth + 0.34 V, half the lower end of the band.

    signoff sim signoff/culmen_count.toml comparator --corner ff_hot

printed hysteresis_high_mv=0.817. The comparator is not at fault. As it trips upward, its own kickback
pulls the input 0.8 mV down through the 5 kohm source before the hysteresis slices have switched, so the
output falls again for about 4 ns and then rises for good. The deck took the first falling crossing, which
was this bounce, and read the input at that instant, while it carried the kick. With the slow ramp the
output actually fell back 2.57 mV below its rising trip point. A hand-run copy of the deck at ff_hot with the
slices switched off one at a time gave 1.69 mV from the nmos slice alone and 0.89 mV from the pmos slice
alone, measured on the source, and 2.60 mV with both, so the two add as designed.

The bounce was seen only with ff devices at 1.98 V and 85 C, that is at ff_hot and at the crossing with
passives high. At tt, ss_cold and the other four crossings (see the note Block benches at the crossings) the
output made exactly two transitions on each ramp.

The deck now takes the last rising crossing before the top of the ramp and the last falling crossing after
it, reads the trip points on the source, and prints the number of output transitions over the ramp
(transitions_low, transitions_high), which is 2 without a bounce. The bounce lasts a few nanoseconds at the
threshold itself, so a clock edge that falls in it takes a decision that either side of the threshold would
give, and the count bound does not change.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vth (V) | 0.8011 | 0.8099 | 0.8060 |
| hysteresis at vth - 0.34 V (mV) | 2.11 | 1.63 | 2.65 |
| hysteresis at vth + 0.34 V (mV) | 2.13 | 1.67 | 2.60 |
| output transitions, vth - 0.34 V | 2 | 2 | 2 |
| output transitions, vth + 0.34 V | 2 | 2 | 4 |
| delay, worst of both ends and both edges (ns) | 31.0 | 52.6 | 24.2 |

These are from `signoff sim signoff/culmen_count.toml comparator --corner ff_hot,tt,ss_cold` on the circuit
of commit b3c0f69 with the mended deck.

## Hysteresis at the lower edge at ss_cold

The slices were sized against a Q/Cf of 0.15 V, but the packet carries about 8% more than 60 fC (see the
note Reference charge read 9% low), so Q/Cf is 0.162 V to 0.166 V at the corners and crossings. At ss_cold
the packet measurement gave Cf/Q = 6.0731, which puts the band of 1% to 2% of Q/Cf at 1.65 mV to 3.29 mV,
and the hysteresis at vth - 0.34 V is 1.63 mV, 0.99% of Q/Cf. This misses the architecture's budget by a
small margin. Over the three corners and the five crossings the hysteresis spans 1.63 mV to 2.82 mV, a ratio
of 1.73 against the band's 2, so both slices can be widened together.

The mend proposed for spice/comparator.spice is xmn3 and xmp3 at W = 2.16 um instead of 2 um (8% wider), with
ad = as = 0.6264 and pd = ps = 4.9. It is not made here. A copy of the project with that change gave these
figures with the comparator bench, on a configuration holding the three corners of signoff and the five
crossings. Q/Cf is from the convert bench over 64 clocks at the same corner.

| Corner | Q/Cf (V) | Low end now (mV) | High end now (mV) | Low end, W = 2.16 um (mV) | High end, W = 2.16 um (mV) |
|---|---|---|---|---|---|
| tt | 0.1637 | 2.11 (1.29%) | 2.13 (1.30%) | 2.25 (1.38%) | 2.28 (1.39%) |
| ss_cold | 0.1647 | 1.63 (0.99%) | 1.67 (1.02%) | 1.73 (1.05%) | 1.80 (1.09%) |
| ff_hot | 0.1633 | 2.65 (1.62%) | 2.60 (1.59%) | 2.81 (1.72%) | 2.75 (1.68%) |
| ss, 1.62 V, 85 C, passives high | 0.1651 | 2.30 (1.39%) | 2.24 (1.36%) | 2.47 (1.49%) | 2.39 (1.45%) |
| ff, 1.98 V, -40 C, passives low | 0.1627 | 1.93 (1.19%) | 1.96 (1.21%) | 2.05 (1.26%) | 2.07 (1.27%) |
| ff, 1.62 V, 85 C, passives low | 0.1625 | 2.82 (1.73%) | 2.57 (1.58%) | 2.99 (1.84%) | 2.72 (1.68%) |
| ss, 1.62 V, -40 C, passives low | 0.1616 | 1.69 (1.05%) | 1.69 (1.04%) | 1.81 (1.12%) | 1.83 (1.13%) |
| ff, 1.98 V, 85 C, passives high | 0.1659 | 2.72 (1.64%) | 2.59 (1.56%) | 2.89 (1.74%) | 2.75 (1.66%) |

The delays did not move by more than 0.1 ns. With the wider slices the output also bounced at the high end at
ff, 1.98 V, -40 C. The figures of the present circuit are from commit 66d3af3, the crossings from
`make crossings CROSSING_JOBS=2`.
