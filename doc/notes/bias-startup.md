# Bias reference and its start-up

The bias block is a beta multiplier. The unit nmos xn1 (W = 2 um, L = 2 um) is diode-connected on vbn, four
equal units with 58 kohm of res_high_po under their sources set the current, and the unit pmos xp1 (W = 4 um,
L = 2 um) is diode-connected on vbp. Every other bias current is a copy of the unit current in repeated unit
devices. The cascode gates come from replica units raised by 0.2 V of res_high_po, and vth is a 4 uA copy
through 30 kohm into two unit diodes, where the ptat drop and the diodes' vgs nearly cancel in temperature. A
1.9 pF MIM capacitor on vth takes the comparator's kickback, and the branch's output resistance of about
40 kohm clears it with a time constant near 75 ns.

## Operating point

Taken from an operating point of bias and ota, with a unit nmos load on vbn and a unit pmos load on vbp, each
with the whole supply across it.

| Quantity | ss_cold | tt | ff_hot |
|---|---|---|---|
| unit nmos current (uA) | 0.77 | 1.08 | 1.47 |
| unit pmos current (uA) | 0.71 | 0.99 | 1.35 |
| vbn (V) | 0.683 | 0.639 | 0.607 |
| vbp (V) | 0.415 | 0.687 | 0.940 |
| vcn (V) | 0.867 | 0.879 | 0.906 |
| vcp (V) | 0.244 | 0.447 | 0.631 |
| vth (V) | 0.810 | 0.801 | 0.806 |
| bias supply current (uA) | 5.5 | 7.8 | 10.7 |
| bias power (uW) | 9.0 | 14.1 | 21.2 |

## Start-up

xkick is an nmos from vbp to vth with its gate on vcp. In the zero-current state vcp floats near vdd and vth
sits at vss, so xkick pulls vbp down and the mirrors start. Once started, vcp sits 0.17 V to 0.57 V below vth,
so xkick is off and nothing flows in the start-up after start. Its current at the operating point was below
1 fA at every corner and at the crossings ss at 85 C and ff at -40 C. Because the zero-current state is not a
dc solution, every bench that starts from an operating point finds the started bias.

| Corner | settle_us | Reference current at 200 us (uA) | Operating point (uA) |
|---|---|---|---|
| tt | 9.36 | 1.0791 | 1.0791 |
| ss_cold | 9.45 | 0.77261 | 0.77261 |
| ff_hot | 9.30 | 1.4710 | 1.4710 |

The current reaches its final value before the 10 us ramp ends, because the reference hardly depends on the
supply above about 1.4 V. Outside signoff, the same ramp was also run with ss at 85 C and 1.62 V, ff at -40 C
and 1.98 V, ss at -40 C and 1.98 V, and ff at 85 C and 1.62 V (all between 9.2 us and 9.5 us), and at ss_cold
with a 0.5 us ramp (0.64 us) and a 1 ms ramp (0.96 ms). With xkick removed, the reference stays below 25 pA at
200 us at all three corners, so the deck gives no figure, as the specification's start-up row needs.

## Failures met on the way

A latch start-up failed at tt. An inverter sensed a node that a wide pmos on vbp pulled up, and a weak nmos
pulled down while kick was high. The latch ended the ramp in its off state, most likely because the wide
pull-up outran the weak pull-down in subthreshold before the reference had started, and the reference stayed
at 5.5 pA.
`signoff sim signoff/culmen_count.toml startup --corner tt` printed a final current of 5.5e-06 uA against
1.08 uA at the operating point, and no settle_us. A latch also leaves the zero-current state as a valid dc
solution, so it was dropped.

A source follower from vdd into vbn with its gate on vbp then started too slowly at ss_cold (32.1 us). Its
gate sits only about 0.5 V below vdd in the zero-current state, so with a threshold near 0.85 V at -40 C it
could lift vbn to about 0.49 V, where xn1 carries a few nA, and the loop regenerated from there with a time
constant of several microseconds. `signoff sim signoff/culmen_count.toml startup --corner ss_cold` printed
settle_us = 32.104. Moving the source to vth and the drain to vbp (the present circuit) made the injected
current pull vbp down directly and gave 9.45 us.

An nfet_01v8 of W = 0.42 um and L = 20 um, first used as the weak pull-down of the latch, stops ngspice at the ss
corner with "Fatal: Pclm = -0.00432268 is not positive" in model bin nshort_model.41. `ngspice -b` on a deck of
the bias alone with the ss models showed it. No device of that size remains in the design.

A vth branch of 2 uA through 60 kohm into one unit diode gave vth an output resistance near 80 kohm. When a
dump moved vint by 0.16 V, the comparator's input pair pulled vth down by 2.4 mV, and 0.25 mV of that was
still there at the next sampling edge at tt, a sizeable part of the 1.5 mV to 3 mV hysteresis. A hand-run
transient deck of core, bias and comparator with one dump showed it. Running the branch at 4 uA through
30 kohm into two unit diodes keeps vth and its temperature behaviour, costs 3.6 uW at tt, and leaves less than
20 uV at the sampling edge at every corner.

## Repeated units against fingered devices

The repeated units of the bias block (xn2, xthp and xthn, four, four and two units) are not fingered devices.
Each group was compared with one kit device of k fingers of the unit width by benches/merge.sp, as described in the
integrator note under the same heading, at commit d343519. The fingered device's current less that of the
units, in percent:

| Group | k | Units at tt (uA) | tt | ss_cold | ff_hot | ss, 1.62 V, 85 C | ff, 1.98 V, -40 C |
|---|---|---|---|---|---|---|---|
| xn2, nfet 2/2 on degen | 4 | 0.98 | -0.0002 | 4.29 | -2.86 | 3.03 | -3.99 |
| xthp, pfet 4/2 | 4 | 3.91 | -0.0001 | 0.74 | -0.46 | 0.50 | -0.67 |
| xthn, nfet 2/2 diodes | 2 | 3.91 | 0.0000 | 1.91 | -1.21 | 1.35 | -1.71 |

The cause is the kit's corner shift of the threshold voltage, which follows the device's total width. A
fingered xn2 would move the ratio of the beta multiplier by 4% at ss_cold and so every bias current with it.
Each group is written as one unit device with m and mult equal to its count, which matched its separate units
within 1e-9% at the three corners (see the integrator note).

## Planted fault

tests/faults/startup_disconnected.patch types the drain of xkick as vpb instead of vbp. The device then sits
on a net of its own, ngspice accepts the netlist without a message, and nothing pulls vbp down from the
zero-current state. Run with `signoff sim signoff/culmen_count.toml startup --corner CORNER` on a copy of
commit d343519 with the patch applied, the reference current at 200 us was 5.2 pA at tt, 1.6 pA at ss_cold
and 23 pA at ff_hot, and the deck gave no settle_us at any of the three corners, so the start-up row fails.
The [[fault]] entry in signoff/culmen_count.toml names that row. `signoff run --only faults` was not used to
check it, because without the spec check in the same run it first runs every row on a clean copy.
