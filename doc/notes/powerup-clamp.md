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
That held for a 10 us ramp only; from commit f1ab41e the clamp also waits for the supply (Slow supply ramps,
below).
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

## Slow supply ramps

### Fault

The clamp let go 2 us to 4 us after the kick, and the kick ends as soon as the reference runs, which after a slow
ramp is long before the supply is full. The input pair's tail then has too little headroom to reach its running
level, rises with the supply, and drags the floating summing node up through the pair's gate, as before the
clamp; with vint at its lower rail the loop cannot pull the node back.

The powerup_slow bench (benches/powerup.py --slow) ramps the supply from 0 V in 1 ms and in 10 ms with the clock
stopped, rst_n held low and the photodiode dark, starts the clock 1.2 us after the ramp, lights the photodiode
with 20 nA from 3 us after it, releases rst_n at 5.1 us, and compares count plus residue over the 100 clocks from
the clock's second rising edge, 2.2 us after the ramp, with the light's charge in those clocks over Q, from its
own packet measurement. The window opens before the light, so every packet that the light brings in is counted.
Rows powerup_1ms_count and powerup_10ms_count allow 1.

The bench of commit f1ab41e on a copy whose spice/bias.spice is that of commit 6476763 (`signoff sim
signoff/culmen_count.toml powerup_slow --corner CORNER`):

| Corner | Summing node at the light, 1 ms (mV) | Count + residue less I·t/Q, 1 ms | Summing node at the light, 10 ms (mV) | Count + residue less I·t/Q, 10 ms |
|---|---|---|---|---|
| tt | 104.96 | -6.810 | 200.73 | -11.425 |
| ss_cold | 62.57 | -4.082 | 149.40 | -7.988 |
| ff_hot | 114.65 | -8.261 | 200.20 | -12.659 |

vint was 0.020 V to 0.039 V when the light started. Both rows fail at every corner. The powerup row's 10 us ramp
does not show the fault, because the bias then starts near the full supply.

### First attempt

A replica of the tail source into a diode-connected pmos, whose source node gated an nmos in series with
xrelease, so that xchold could discharge only once the replica's node stood above a threshold. In a 10 ms ramp at
ss_cold the clamp let go at 1.04 V of supply: the reference is itself short of supply then, vbp sits low and the
replica's pmos is strong against a weak vbn, so the replica read 'enough headroom'. The summing node stood at
149 mV when the light started and count_err_10ms was 7.97 (the bench, not committed then, at ss_cold on commit
6476763 with that bias block; the attempt was not committed). An nmos that reset the replica's node while the
kick was on did not change it, since the early release came after the kick.

### Repair

The clamp is now held while either the kick or a headroom sense says so. xrtail, two units of the tail's source
on vbp, feeds xrpair, a pmos of the pair's length but 0.42 um wide, so that at about 100 times the pair's current
density its source stands above the tail: 0.21 V to 0.42 V where starved switches, in the DC sweeps below. The
current that xrpair passes is mirrored (xrdiode, xrmirror) onto node starved against xrpull, one unit from vbp.
starved falls only when the replica passes more than half its two units, that is when a source of the tail's kind
has the headroom to run above a pair at the tail's level with room to spare. While starved is high, xstarve holds
kick_b low beside xholdn, and xset keeps xchold charged. Both sides of the comparison are currents from vbp, so a
reference that is itself short of supply, where the first attempt failed, weakens xrtail and xrpull together, and
xrpull, which needs less supply than the replica chain, wins: starved stays high.

Sweeping the supply in DC, with the bias, the extracted core and the comparator as in benches/startup.sp (copies
of that deck's netlist from the startup runs of commit f1ab41e with a dc sweep in place of the transient), the
clamp is held up to 1.384 V of supply at tt, 1.382 V at ss_cold and 1.392 V at ff_hot, and the tail then stands
within 3.0 mV, 2.2 mV and 3.8 mV of its level at the corner's supply. The lowest supply is 1.62 V. Where starved
switches, the replica's source stands 0.322 V (tt), 0.213 V (ss_cold) and 0.416 V (ff_hot) above the tail. The
extra devices draw three units of the reference from the supply: power at 45 nA and tt is 73.45 uW against
68.3 uW in the CI run of commit ce54427, 5.1 uW or 2.9 uA more (`signoff sim signoff/culmen_count.toml power
--corner tt` on commit f1ab41e).

In transients of the powerup and powerup_slow decks of those runs, copied to save the clamp node, the clamp let
go at 1.383 V to 1.391 V of supply after the 1 ms ramps at tt and ss_cold and the 10 ms ramp at tt, and after the
10 us ramp at 10.17 us (tt), 13.71 us (ss_cold) and 8.53 us (ff_hot), 1.5 us to 5.1 us after the supply passed
1.39 V. In those 10 us runs vint first stood at or below the packet measurement's highest vint at a clock edge 8
(tt), 5 (ss_cold) and 8 (ff_hot) clocks after reset's release.

### Figures

`signoff sim signoff/culmen_count.toml powerup_slow --corner CORNER` on commit f1ab41e:

| Corner | Summing node at the light, 1 ms (mV) | vint then (V) | Count + residue less I·t/Q, 1 ms | Summing node at the light, 10 ms (mV) | Count + residue less I·t/Q, 10 ms |
|---|---|---|---|---|---|
| tt | 0.197 | 0.238 | -0.073 | 0.176 | -0.070 |
| ss_cold | 0.284 | 0.169 | -0.066 | 0.307 | -0.068 |
| ff_hot | 0.199 | 0.298 | -0.059 | 0.166 | -0.054 |

At the five crossings of doc/notes/crossings.md the two rows read 0.046 to 0.134 and the summing node stood
within 0.61 mV of 0 V at the light. The reading falls short by 0.05 to 0.13 packet in every slow run, against
0.004 in the 10 us ramp, where vint starts on its upper rail; the cause of that part is not examined here.

From the lower rail the first hold-off lasts until the light has raised vint to vth, Cf·(vth − vint)/I. With Cf =
Q·(Cf/Q) of each corner's run (481.6 fF at tt, 563.1 fF at ss_cold, 409.0 fF at ff_hot), vth and vint at the
light from the table above, 0.5 nA takes about 563, 744 and 436 clocks, and the 40,000-clock dark time-out ends
the first hold-off for currents below about 7.0 pA, 9.3 pA and 5.4 pA.

The powerup row (10 us ramp) on commit f1ab41e read count_err 0.701 at tt, 0.437 at ss_cold and 0.270 at ff_hot,
against 0.299, 0.563 and 0.270 in the CI run of commit ce54427. At tt the count is 8 against 9 before and I·N·T/Q
is 8.701; count + residue is 8.705. The clamp now lets go later in the ramp, so vint reaches its interval at
another phase of the clock, and the window opens with vint 0.48 packet below vth against above it before. The row
counts whole packets, so it moves by up to one packet with that phase while count + residue stays within 0.004 of
I·N·T/Q. startup gives 11.38 us at tt, 14.30 us at ss_cold and 9.58 us at ff_hot (`signoff sim
signoff/culmen_count.toml startup --corner CORNER` on commit f1ab41e), against 11.22, 13.94 and 9.81 us.

Cases outside the rows, from a script outside the project that calls the functions of benches/powerup.py of
commit f1ab41e in folders holding the netlists and ngspice settings of the powerup_slow run at the same corner,
with that run's Q:

| Case | Corner | Summing node at the light (mV) | vint then (V) | Count | Count + residue | I·t/Q |
|---|---|---|---|---|---|---|
| 100 us ramp, as the slow bench | tt | 0.247 | 0.229 | 29 | 33.117 | 33.197 |
| 300 us ramp | tt | 0.221 | 0.233 | 29 | 33.121 | 33.197 |
| 3 ms ramp | tt | 0.183 | 0.241 | 29 | 33.126 | 33.197 |
| 30 ms ramp | tt | 0.175 | 0.243 | 29 | 33.127 | 33.197 |
| 100 us ramp | ss_cold | 0.176 | 0.183 | 23 | 28.318 | 28.372 |
| 30 ms ramp | ss_cold | 0.311 | 0.166 | 23 | 28.304 | 28.372 |
| 100 us ramp | ff_hot | 0.312 | 0.277 | 35 | 39.090 | 39.180 |
| 30 ms ramp | ff_hot | 0.161 | 0.308 | 35 | 39.127 | 39.180 |

Running at 20 nA after the powerup row's 10 us ramp, the supply falls to 0 V in 100 ns at 30 us, stays there for
1 us or 10 us and ramps back in 10 us; the 26 clocks counted start 40 us after the supply is back, and the
summing node is read 20 us after it:

| Dip | Corner | Summing node (mV) | vint (V) | Count | Count + residue | I·N·T/Q |
|---|---|---|---|---|---|---|
| 1 us | tt | -0.249 | 0.778 | 8 | 8.705 | 8.701 |
| 10 us | tt | -0.242 | 0.769 | 9 | 8.698 | 8.701 |
| 1 us | ss_cold | -0.293 | 0.822 | 7 | 7.433 | 7.437 |
| 10 us | ss_cold | -0.295 | 0.831 | 7 | 7.433 | 7.437 |
| 1 us | ff_hot | -0.215 | 0.867 | 11 | 10.255 | 10.270 |
| 10 us | ff_hot | -0.212 | 0.805 | 10 | 10.280 | 10.270 |

The OTA, the core, the comparator and the layout are unchanged. In the CI run of commit f79d067 leak read
0.0051 pA at ff_hot and the phase margin with nothing on vint 62.76 degrees at ss_cold, as before; startup, power
and the three powerup rows gave the figures above.

### leak_mismatch

The same CI run read leak_mismatch at 0.277 V, mean + 3 sigma of 8 samples at ff_hot, against at most 0.25 V,
where the CI run of commit ce54427 read 0.243 V. The samples are other parts, not a changed OTA. The kit draws
each device's mismatch in netlist order, and the headroom sense adds devices to the bias block, which comes ahead
of the core. `signoff sim signoff/culmen_count.toml ota_offset --corner ff_hot --samples 8` on commit f79d067 and
on a copy with spice/bias.spice of commit 6476763 gave the same vth in every sample, drawn in the bias block
ahead of the new devices, and a different OTA offset in every sample (sigma over the 8 of 852 uV against 785 uV).
The leak bench with the bias of commit 6476763 gives 0.2433 V on the same 8 seeds (`signoff sim
signoff/culmen_count.toml leak --corner ff_hot --samples 8` on that copy), and on commit f79d067 the same command
with 32 samples, seeds 1 to 32, gives 0.2227 V. The row's 8-sample figure moves widely from draw to draw, and the
OTA's offset misses its budget (ota_offset_sigma in signoff/pending), so the row stands in signoff/pending as
missed on this draw. Its limit and sample count are unchanged. inl_mismatch, on five samples at tt, moved from
0.0255 to 0.0225 %FS in the same way.
