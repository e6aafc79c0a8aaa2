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
