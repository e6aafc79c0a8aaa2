# Comparator

The comparator has two complementary input pairs, nfet_01v8_lvt and pfet_01v8_lvt, so that one of them keeps
its tail in saturation over the whole vint range at ss_cold. Each pair works near weak inversion from a 2 uA
tail. Their drain currents are summed by cross mirrors into one gain node, which an inverter pair drives to
the rails. A third inverter makes outc, the inverse of out.

Hysteresis comes from one slice on each pair (W = 0.84 um, L = 0.5 um). A slice stays on its pair's tail and always carries its share of the tail current.
Two switches steer its drain current to the side that holds the present decision: into dn1 and dp2 while out
is high, into dn2 and dp1 while out is low. The switches are gated by out and outc, so a slice moves only when
out itself switches. A slice is 0.84 um against 32 um (nmos) or 46 um (pmos) on each side of its pair, which
puts the hysteresis near 1.5% of Q/Cf at tt. The slice was 1.1 um while the packet step was 0.164 V, and the
two-plate packet with a Cf of 16 units brought the step to 0.126 V, so the slice was narrowed in the same
ratio.

## Results

Block bench benches/comparator.sp holds the bias block and two comparators, one at each end of the vint range,
with 5 kohm sources standing in for the OTA output and the threshold line, 0.2 pF on the input and the decision
register as load. benches/packet_step.sp dumps one packet into core, on a bias block of its own, with phases
of 2 ns edges behind 100 ohm, the photodiode with no photocurrent, a comparator and 0.2 pF on vint, and vint
preset to 0.88 V. The packet step Q/Cf is vint just before guard opens less vint 480 ns after drive closes.
benches/comparator.py runs the packet step first and passes it to the comparator deck. Both were one deck until
the core was redrawn with the larger OTA, when simulating the core through the comparator's ramps made a run
cost about 400 s of CPU. Split, the three runs at tt (the corner and its two supply crossings) took 140 s
together (`signoff sim signoff/culmen_count.toml comparator --corner tt`, commit 5abe042). Trip points
come from a ramp of 0.25 mV/us over 60 mV, then from a second ramp that starts 2 mV outside the first trip
points, at most 0.25 mV/us and 2 ns a step. Every output must cross exactly once each way on both ramps, or
the deck gives no figure. The delay is from a step that starts 100 mV beyond the other trip point and ends
10 mV past the trip point, to the output crossing half the supply.

Run with `signoff sim signoff/culmen_count.toml comparator --corner CORNER` at commit d343519.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vth (V) | 0.8011 | 0.8099 | 0.8060 |
| packet step Q/Cf (V) | 0.16398 | 0.16487 | 0.16334 |
| hysteresis at vth - 0.34 V (mV) | 2.479 | 2.032 | 2.950 |
| hysteresis at vth - 0.34 V (% of Q/Cf) | 1.51 | 1.23 | 1.81 |
| hysteresis at vth + 0.34 V (mV) | 2.448 | 1.822 | 2.927 |
| hysteresis at vth + 0.34 V (% of Q/Cf) | 1.49 | 1.11 | 1.79 |
| delay, worst of both ends and both edges (ns) | 30.8 | 51.9 | 24.1 |

The packet step agrees with the Q and Cf/Q of the convert bench's packet measurement at tt (0.1637 V) within
0.2%.

With the 0.84 um slice and the two-plate packet, `signoff sim signoff/culmen_count.toml comparator --corner CORNER
--schematic` at commit 14423ca:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| packet step Q/Cf (V) | 0.12638 | 0.12595 | 0.12700 |
| hysteresis at vth - 0.34 V (% of Q/Cf) | 1.45 | 1.14 | 1.83 |
| hysteresis at vth + 0.34 V (% of Q/Cf) | 1.52 | 1.09 | 1.85 |
| hysteresis at 1.62 V, low and high end (% of Q/Cf) | 1.59, 1.58 | 1.14, 1.09 | 2.15, 2.18 |
| hysteresis at 1.98 V, low and high end (% of Q/Cf) | 1.26, 1.31 | 0.81, 0.85 | 1.83, 1.85 |
| delay, worst of both ends and both edges (ns) | 30.7 | 51.7 | 24.0 |

The two supply crossings still miss by about as much as before (ff at 1.62 V 2.18%, ss at 1.98 V 0.81%).

## Crossings

The same deck was run with `--at` at the crossings of the specification's ranges, at commit d343519.

| Case | Command | Hysteresis low, high (% of Q/Cf) | Delay (ns) |
|---|---|---|---|
| ss, 1.62 V, 85 C | `--corner ss_cold --at temp=85` | 1.64, 1.60 | 34.2 |
| ff, 1.98 V, -40 C | `--corner ff_hot --at temp=-40` | 1.22, 1.18 | 28.2 |
| ff, 1.62 V, 85 C | `--corner ff_hot --at vdd=1.62` | 2.07, 2.06 | 24.4 |
| ss, 1.98 V, -40 C | `--corner ss_cold --at vdd=1.98` | 1.01, 0.96 | 42.1 |

The hysteresis falls by about 15% from 1.62 V to 1.98 V at both process corners, so fast and hot at low supply
is above 2% and slow and cold at high supply is below 1%. Together the cases span a ratio of 2.15, wider than
the band of 2, so no slice width meets both, and the supply dependence has to go first. Its cause is not found
yet. Slices with equal shares of both pairs (a pmos slice of 1.58 um) did not reduce it, and a hand-run deck
of that variant that fed the inverters from a supply of their own put about half of the change on the
inverters' supply and half on the rest.

A static run was tried next, in a hand-run deck at commit 8e977da: the comparator with its steering gates
held in one state or the other by sources, and a DC sweep of the input in 2 uV steps, the trip point of each
state being where outb crosses half the supply. At ss and -40 C with the inputs at 1.14 V the two trip points
lay 1.858 mV apart at 1.62 V and 1.885 mV at 1.98 V, so the static loop has almost no supply dependence. At ff,
85 C and 0.46 V they lay 3.89 mV apart at 1.62 V, against about 2.95 mV from the deck's ramps, and at 1.98 V the
sweep of 10 mV each way found no trip point for one state. The supply dependence therefore arises while the
output switches, not in the steady steering, and it is still open.

## Failures met on the way

The first cut switched each slice in series with its source. At ff_hot the output chattered at vth + 0.34 V.
While a slice was off, its source floated up to about 1.13 V, and when it switched on, that charge raised the
tail node by 9 mV, which kicked the threshold input (5 kohm and no capacitance in the bench) by 2.4 mV, more
than the hysteresis, as a hand-run deck of one comparator at ff_hot showed. The deck of that commit took the first crossings for trip points and printed
hysteresis_high_mv = 0.817 at ff_hot (`signoff sim signoff/culmen_count.toml comparator --corner ff_hot` at
commit 807458e). The deck of commit d343519, run on a copy with the first cut's netlist, counted six
output crossings on the ramp at ff_hot where four are allowed and gave no figure, and it read 0.92% and 0.99% of Q/Cf at
vth - 0.34 V and vth + 0.34 V at ss_cold, below the band.

Steering the slice into vdd while out was low clamped the gain node at 0.72 V at tt, and the comparator never
switched. While gain crossed the first inverter's threshold, outb sat near the middle, both switches of the
nmos slice conducted, and vdd fed dn1 through them. Steering between dn1 and dn2 with switches gated by outb
and out shorted dn1 to dn2 in the same way and gave 36.9 mV of hysteresis at ff_hot. Both were run with the
comparator deck on netlists that were not committed. Gating by out and outc removed both.

With 50 ns time steps on the ramp the solver jumped to the other output state before the trip point. In a
hand-run deck at ff_hot and vth + 0.34 V, the hysteresis read 2.96 mV at 0.25 mV/us and 3.55 mV at
0.083 mV/us with 50 ns steps, and 2.99 mV and 3.09 mV with 5 ns steps. The deck therefore finds the trip points
a second time with at most 2 ns a step.
