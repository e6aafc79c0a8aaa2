# Summing node after power-up

## Fault

The powerup bench (benches/powerup.py) powers the whole circuit from 0 V by a 10 us supply ramp with no
initial condition, holds rst_n low until 15.2 us, lights the photodiode with 20 nA from 12 us, and counts the
dumps of the 26 clocks from 40.2 us. Before the repair (`signoff sim signoff/culmen_count.toml powerup --corner
CORNER` on commit 5d94086) the summing node sat far above its virtual ground after the ramp, vint stayed at its
lower rail, and no packet was dumped in the window:

| Corner | Summing node 2 us after the ramp (V) | vint then (V) | Count | I·N·T/Q | Summing node at the window's end (V) |
|---|---|---|---|---|---|
| tt | 1.038 | 0.000 | 0 | 8.703 | 0.699 |
| ss_cold | 0.973 | 0.000 | 0 | 7.438 | 0.615 |
| ff_hot | 1.173 | 0.002 | 0 | 10.272 | 0.639 |

## Cause

The summing node is the gate of one half of the input pair, whose 900 um2 channel and well face the tail.
While the supply ramps the bias is off and every node of the OTA sits near 0 V. The kick pulls vbp low, the
tail sources several times its final current before the folding sinks are on, and the tail and the folding
nodes rise to between 1.0 V and 1.4 V. The floating summing node follows the tail through the pair's gate capacitance to
about 0.9 V. With the summing node above the other input the OTA drives vint to its lower rail, where the
feedback through Cf can pull the node no further down, and the tail stays near the supply because the pair
half on the grounded input then carries more than its folding sink. Only the photocurrent removes that
charge: at tt the node fell from 1.038 V to 0.699 V in the 54 us of light at 20 nA, which is about 3 pC, or
50 packets, for the whole fall.

Even a tail that rose only to its running level, about 1.0 V above the inputs, would leave the node above its
virtual ground, because the OTA can pull the node down only by lowering vint, and vint starts the ramp at 0 V.
So the summing node needs a path to vss while the bias starts.

## Repair

An nmos in the core (xclamp, 0.42 um by 1 um) joins the summing node to vss while its gate, clamp, is high.
Its junctions sit at 0 V when it is off, as the dump switch's do, so it adds no leakage beyond its off current (leak at ff_hot
0.0049 pA against 0.0039 pA before, `signoff sim signoff/culmen_count.toml leak --corner ff_hot` on commit
ecb8a0d). clamp comes from the bias block. While kickon is high, xholdn pulls kick_b low and xset
charges the 0.14 pF xchold to the supply. When the kick ends, xholdp lifts kick_b, and xrelease discharges
xchold with about 50 nA from vbn, so the clamp opens 2 us to 4 us after the kick, once the tail has settled.
The summing node is then released at 0 V with vint on one of its rails, set by the OTA's offset, and the
loop takes it from there: from the upper rail the dumps bring vint into its interval, and from the lower rail
the photocurrent raises it.

The same kick fires after any supply dip that stops the bias, so the clamp also acts then.

leak_mismatch read 0.211 V (mean + 3 sigma of 8 samples at ff_hot, at most 0.25 V) on commit ecb8a0d against
0.158 V in the CI run of commit c115000. The clamp's place among the extracted core's devices changes which
mismatch draw each device takes, so the eight samples are other parts: in the ota_offset deck's 8 samples at
ff_hot every OTA offset differs between commits 5d94086 and ecb8a0d, while vth of each sample, drawn in the bias
block ahead of the new devices, is the same.

| Corner | Summing node 2 us after the ramp (V) | vint then (V) | Count | I·N·T/Q | Count + residue |
|---|---|---|---|---|---|
| tt | -0.00006 | 1.329 | 8 | 8.703 | 8.707 |
| ss_cold | -0.00006 | 1.145 | 7 | 7.438 | 7.441 |
| ff_hot | -0.00003 | 1.365 | 10 | 10.271 | 10.268 |

(`signoff sim signoff/culmen_count.toml powerup --corner CORNER` on commit ecb8a0d, row powerup_count.) With the
summing node's capacitor (doc/notes/loop-margin.md), the CI run of commit ce54427 read counts of 9, 8 and 10
against 8.701, 7.437 and 10.270 (count_err 0.299, 0.563 and 0.270), with vint at 1.389, 1.212 and 1.402 V and the
summing node within 0.07 mV of 0 V 2 us after the ramp.

Cases outside the row, each a run at tt of the functions of benches/powerup.py on commit ecb8a0d with the
constants or the sources changed from a script outside the project, in a folder holding the netlists and the
ngspice settings of the row's run, whose Q of 59.750 fC they take:

| Case | Summing node 2 us after the ramp (V) | vint then (V) | Count | I·N·T/Q | Count + residue |
|---|---|---|---|---|---|
| rst_n released at 1 us, early in the ramp | -0.00003 | 0.976 | 9 | 8.703 | 8.697 |
| 100 us ramp, light from 102 us, reset until 105.2 us, window from 130.2 us | 0.0027 | 0.129 | 8 | 8.703 | 8.707 |
| vref ramped with the supply | -0.00006 | 1.327 | 8 | 8.703 | 8.707 |
| running at 20 nA, supply to 0 V for 1 us at 30 us, window from 70.2 us | | | 9 | 8.703 | 8.697 |
| running at 20 nA, supply to 0 V for 10 us at 30 us, window from 80.2 us | | | 9 | 8.703 | 8.697 |

## Start-up deck

With the clamp connected, the start-up deck (benches/startup.sp) stopped on a time step too small, first in its
opening nanosecond with KLU, and, with Sparse, at the restart after the 10 us dip, where the summing node
rests at 0.267 V of forward bias on the photodiode. That is where the bench model's junction capacitance
changes from the depletion formula to its straight extension (fc of 0.5 times pb of 0.5348 V). Without the
photodiode the deck ran. The photodiode model takes fc and fcs of 0.9 since, which moves that change to 0.48 V,
past the 0.33 V that 80 nA of forward current needs, and leaves the capacitance at zero and reverse bias as it
was (doc/notes/photodiode-model.md). With Sparse, startup then gave 10.21/11.59/11.12 us at tt,
11.28/14.09/11.51 us at ss_cold and 8.64/9.85/9.79 us at ff_hot for the ramp and the two dips (`signoff sim
signoff/culmen_count.toml startup` on commit ecb8a0d), against 10.05/11.59/10.56, 11.10/14.28/9.74 and
8.93/9.71/9.62 us before.

With the summing node's capacitor (doc/notes/loop-margin.md) the deck stopped again, at ff_hot as the supply
reached 0 V in the 1 us dip (CI run of commit 04accf4), and with Gear steps at ss_cold in the restart after the
10 us dip. Near 0 V of supply the packet's plates and the OTA's inner nodes float. 1 Tohm from every node to
ground (rshunt) let the deck run at every corner with KLU or Sparse and with trapezoidal or Gear steps, within
0.03 us of each other (copies of the deck run by hand on commit 8e051e2's netlists), so the deck keeps the
configuration's KLU and trapezoidal steps and takes rshunt alone. It carries 1 pA a volt against the bias's
microamperes.
