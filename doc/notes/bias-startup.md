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
with the whole supply across it. The supply current and power are the bias block's own, from an operating
point of the block alone with its present start-up (a deck run by hand with ngspice on the model header that
signoff writes, not kept). The bias lines of that run agree with the rows above it to every digit shown.

| Quantity | ss_cold | tt | ff_hot |
|---|---|---|---|
| unit nmos current (uA) | 0.77 | 1.08 | 1.47 |
| unit pmos current (uA) | 0.71 | 0.99 | 1.35 |
| vbn (V) | 0.683 | 0.639 | 0.607 |
| vbp (V) | 0.415 | 0.687 | 0.940 |
| vcn (V) | 0.867 | 0.879 | 0.906 |
| vcp (V) | 0.244 | 0.447 | 0.631 |
| vth (V) | 0.810 | 0.801 | 0.806 |
| bias supply current (uA) | 5.6 | 8.0 | 11.0 |
| bias power (uW) | 9.1 | 14.4 | 21.7 |

The architecture budgets 20 uW for the bias at tt.

The clamp's headroom sense (powerup-clamp.md, Slow supply ramps) adds three units from the supply. The operating
point of the block alone on commit f1ab41e (a deck of the bias netlist and the model header of the startup runs
of that commit, with the same nodeset as benches/startup.sp, not kept) draws 10.69 uA at tt, 19.2 uW against
the 20 uW budget, 7.56 uA at ss_cold (12.2 uW) and 14.69 uA at ff_hot (29.1 uW).

## Start-up

The start-up has three parts. A weak pull-up (four pmos devices of W = 0.42 um and L = 16 um in series, their
gates on vss) is always on and pulls the node kickon towards vdd. A sensor of two unit nmos devices on vbn
pulls kickon down with a copy of the reference current. xkick, an nmos from vbp to vss, has its gate on
kickon. While the reference carries less than half the pull-up's current, kickon is high and xkick pulls vbp
down, which turns on every pmos mirror and feeds xn1. Once the reference passes that point (below a tenth of
its final value at every corner), the sensor holds kickon a few millivolts above vss and xkick is off.

No node with memory decides whether xkick turns on. The pull-up's gates are on vss, so it conducts whenever the
supply is up, whatever any node held through a dip. The sensor's current is the reference's own copy, so kickon
can only be held low by a reference that is really running, at more than about 50 nA (ss_cold) to 130 nA
(ff_hot), and from there the loop completes the start by itself. vth and the cascode gates play no part. A dip
can leave vbn high for a while (0.47 V to 0.55 V at ss_cold in the runs below), but the two sensor units then
carry 10 nA to 20 nA against the pull-up's 97 nA, so kickon still rises. Because the zero-current state is not
a dc solution, every bench that starts from an operating point finds the started bias.

### Settling after a ramp and after dips

benches/startup.sp ramps vdd from 0 V to the corner's supply in 10 us, and from the running state drops it to
0 V in 100 ns for 1 us and later for 10 us, each followed by the same 10 us ramp. The bias drives the real
core (its OTA, packet switches and Cf, with the photodiode on the summing node and the switch gates on the
supply or vss as in an idle clock) and a comparator with vint and vth on its inputs, plus the top level's
wire loads, so the gates and junctions of every block that the bias feeds hang on vbp, vbn, vcp, vcn and vth.
signoff gives the deck the extracted core. The reference current is read through a unit nmos on vbn. For each
ramp the deck takes the final value 200 us after the ramp starts and the last time the current enters 2% of
it. It prints settle_us, the largest of the three, only if every final value is within 10% of the operating
point found with a nodeset on the started state.

Run with `signoff sim signoff/culmen_count.toml startup --corner CORNER --out build/bias/CORNER` on commit
c3eff89 with the start-up and the bench of this note uncommitted:

| Corner | Ramp from zero (us) | After the 1 us dip (us) | After the 10 us dip (us) | settle_us | Final values (uA) | Operating point (uA) |
|---|---|---|---|---|---|---|
| tt | 9.16 | 9.26 | 9.15 | 9.26 | 1.0791 | 1.0791 |
| ss_cold | 9.94 | 9.90 | 10.01 | 10.01 | 0.77261 | 0.77261 |
| ff_hot | 9.07 | 9.11 | 9.10 | 9.11 | 1.4710 | 1.4710 |

Each run took 5 to 6 s of CPU, signoff included. The reference overshoots while xkick acts (2.0 uA against
0.77 uA at 8.6 us at ss_cold) and then stays within about 2% of its final value until the ramp ends, because
at ss_cold it needs nearly the whole 1.62 V. That is why the ss_cold figures sit at the end of the ramp.

The crossings, from `python3 tools/crossings.py --bench startup --jobs 3` on the same tree:

| Crossing | Ramp from zero (us) | After the 1 us dip (us) | After the 10 us dip (us) | settle_us | Operating point (uA) |
|---|---|---|---|---|---|
| ss_hot | 8.76 | 8.60 | 8.70 | 8.76 | 1.0301 |
| ff_cold | 9.29 | 9.38 | 9.29 | 9.38 | 1.1368 |
| ff_hot_1v62 | 8.97 | 9.14 | 9.00 | 9.14 | 1.3822 |
| ss_cold_rc_low | 9.12 | 8.90 | 8.97 | 9.12 | 1.0792 |
| ff_hot_rc_high | 9.04 | 9.12 | 9.09 | 9.12 | 1.0627 |

Every final value equalled its operating point to five digits. Outside the deck, copies of it with one dip
each (0.3, 1, 3, 5, 10, 30 and 100 us, with falls of 0.1 us and 1 us, and 5 us dips to 0.4, 0.7, 0.9 and 1.1 V
instead of 0 V) were run by hand with ngspice at tt, ss_cold and ff_hot on the same circuit with a 50 ns
maximum step. Every case settled in 8.3 us to 10.0 us. These copies were not kept.

### Current once started

The deck prints the kick device's current at the operating point and 200 us after each ramp, and the pull-up
branch's current at the operating point.

| | ss_cold | tt | ff_hot | ss_hot | ff_cold | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| xkick (pA) | 0.00002 | 0.031 | 1.98 | 0.55 | 0.0002 | 1.69 | 0.00002 | 2.09 |
| pull-up and sensor (nA) | 97 | 169 | 261 | 95 | 296 | 126 | 97 | 261 |

The kick current is the same at the operating point and after each of the three ramps, and at most 2.1 pA
against a unit current of at least 0.77 uA. The pull-up branch is the start-up's only standing current. It
flows from vdd through the pull-up and the sensor to vss and never through the reference, and it costs
0.30 uW at tt.

## Failures met on the way

The previous start-up (xkick from vbp to vth with its gate on vcp) was slow to restart at ss_cold after a dip.
vth holds about 0.49 V on its 1.9 pF through the dip, because nothing discharges it below the diode's threshold
at -40 C, so xkick, whose source is vth, has only about 0.57 V of gate drive with 0.49 V of body bias. The
present deck, run on a copy with that bias block and without the line that reads the pull-up's current, printed
at ss_cold a ramp from zero of 14.0 us, 84.5 us after the 1 us dip and 17.0 us after the 10 us dip, so
settle_us = 84.5 against 20 us. At tt the same copy gave 12.7 us and at ff_hot 9.90 us. The bias alone, with no
load, had given 9.45 us for the ramp from zero at ss_cold. The fix is the start-up above, whose gate node is
set by an always-on pull-up against the reference itself.

A single pull-up of W = 0.42 um and L = 8 um was first tried. It carried 0.77 uA at ss_cold and 1.4 uA at tt,
more than the sensor (then a single unit) could sink, so kickon sat near 0.59 V in the started state, xkick
carried 40 nA (ss_cold) to 236 nA (tt), and the operating point moved from 0.773 uA to 0.854 uA at ss_cold and
from 1.08 uA to 1.52 uA at tt. `signoff sim signoff/culmen_count.toml startup --corner CORNER` at tt and
ss_cold showed it. A pfet of W = 0.42 um and L = 20 um stops ngspice at ss_cold with "Fatal: Pclm = -0.00102272
is not positive" in pshort_model.41, like the nfet below (`ngspice -b` on a deck of the one device with the
ss_cold models), so the pull-up is four devices of L = 16 um in series.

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
settle_us = 32.104. Moving the source to vth and the drain to vbp (the start-up that preceded the present one)
made the injected current pull vbp down directly and gave 9.45 us.

An nfet_01v8 of W = 0.42 um and L = 20 um, first used as the weak pull-down of the latch, stops ngspice at the
ss corner with "Fatal: Pclm = -0.00432268 is not positive" in model bin nshort_model.41. `ngspice -b` on a deck
of the bias alone with the ss models showed it. No device of that size remains in the design.

A vth branch of 2 uA through 60 kohm into one unit diode gave vth an output resistance near 80 kohm. When a
dump moved vint by 0.16 V, the comparator's input pair pulled vth down by 2.4 mV, and 0.25 mV of that was
still there at the next sampling edge at tt, a sizeable part of the 1.5 mV to 3 mV hysteresis. A hand-run
transient deck of core, bias and comparator with one dump showed it. Running the branch at 4 uA through
30 kohm into two unit diodes keeps vth and its temperature behaviour, costs 3.6 uW at tt, and leaves less than
20 uV at the sampling edge at every corner.

## Repeated units against fingered devices

The repeated units of the bias block (xn2, xthp and xthn, four, four and two units) are not fingered devices.
Each group was compared with one kit device of k fingers of the unit width by benches/merge.sp, as described in
the integrator note under the same heading, at commit d343519. The fingered device's current less that of the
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
zero-current state. The patch was applied with `patch -p1` to a copy of the tree of this note (spice, benches,
signoff, tests and the core's GDS) in build/bias/faultcopy, and `signoff sim signoff/culmen_count.toml startup
--corner CORNER` was run there. The reference current 200 us after the first ramp was 2.5 pA at tt, 1.6 pA at
ss_cold and 25 pA at ff_hot, and the second and third ramps stayed as low. The deck gave no settle_us at any of
the three corners, so the start-up row fails. `git apply --check` accepts the patch on the tree of this note.
The [[fault]] entry in signoff/culmen_count.toml names that row. `signoff run --only faults` was not used to
check it, because without the spec check in the same run it first runs every row on a clean copy.
