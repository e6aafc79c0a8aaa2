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

Both pairs conduct at the high end only when the supply is 1.98 V. At 1.62 V the pmos tail has too little
headroom at vth + 0.34 V and the nmos pair works alone, which is why the bounce was not seen at ss_cold.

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
