# Loop margin without a load on vint

## Fault

The integrator's phase margin had been taken with 0.2 pF on vint, the benches' pin load, which the block does
not carry, and at vint = vth alone. benches/ota_pm.sp now takes the loop gain with nothing on vint but the
comparator and wiring, at vth and at vth ± (Q/Cf + 0.1 V), in both switch states, and prints the same with
0.2 pF beside it. On the circuit before the repair (`signoff sim signoff/culmen_count.toml ota_pm` on commit
d948fef, schematic of the core's parts) the worst of those six points was:

| Corner | Nothing on vint (deg) | 0.2 pF on vint (deg) |
|---|---|---|
| tt | 53.87 | 64.47 |
| ss_cold | 48.75 | 59.70 |
| ff_hot | 57.13 | 67.60 |

Each worst point was at the low end of the range with dump open. The loop crossed unity near 6.2 MHz at
ss_cold with nothing on vint, and near 4.5 MHz with the 0.2 pF.

## Where the phase goes

At ss_cold, vint = 0.602 V, the OTA's transconductance was split by signal path with its output held, and its
phase read at the 6.3 MHz crossing (a loop-gain script outside the project, on the schematic of commit
e366b6e, not kept). The whole OTA lagged 40.1 deg. The input pair's differential drain current alone lagged
24.2 deg. The pair sits at 0 V common mode in moderate inversion, and its drain charge follows the gate with
cdg of 1.14 pF against gm of 134 uS, which acts like a right-half-plane zero near 15 MHz to 19 MHz because only
one input carries signal. The folding node added 10.0 deg, and the mirrored half (fold1, then the top mirror)
about 11 deg on its half of the signal. Removing one effect at a time gave little: the pair's drain junctions
+2.1 deg, 1 uA more in each cascode branch from an ideal source +3.1 deg, the folding node 100 mV higher
+3.2 deg. So the crossing itself has to come down.

## Attempts

The same script, at ss_cold, low end of vint, dump closed/open, nothing on vint:

| Change | Phase margin (deg) | Crossing with 0.2 pF (MHz) | Cost |
|---|---|---|---|
| none | 50.0/48.8 | 4.50/4.61 | |
| every OTA current doubled (tail 36 units, sinks 24, cascodes 6 and 5, top mirror 12/1.5) and a 0.51 pF MIM from vint to vss | 64.3/63.5 | 4.53/4.64 | 213 devices in the extracted core against 154: a 256-clock conversion at tt took 116.3 s of CPU against 80.2 s (`signoff sim ... convert --corner tt` on both trees, run side by side), which puts CI past its 150 CPU-minutes; 108.8 uW at tt against 68.1 |
| OTA currents x1.33, no added load | 46.1/44.8 | 5.73/5.87 | the crossing rises faster than the lags fall |
| OTA currents x1.5 and 1 pF on the summing node | 55.4/54.6 | 4.80/4.90 | |
| the pair's 900 um2 as 450/2 or 600/1.5, drain junctions as drawn | 50.9/49.7, 51.0/49.8, against 51.4/50.2 for 300/3 drawn the same way | | |
| 1 pF, 2 pF, 3 pF ideal capacitance on the summing node | 59.8/59.1, 65.8/65.4, 69.9/69.6 | 3.40/3.46, 2.73/2.77, 2.28/2.31 | slower settling |
| MIM of 23.5, 26 and 28 um on the summing node | 61.6/61.0, 63.3/62.8, 64.7/64.2 | 3.19/3.25, 3.00/3.05, 2.85/2.90 | settling of one dump 309, 272 and 313 ns at ss_cold |

Capacitance on vint lowers the crossing, but it adds to the OTA's tracking error while vint ramps,
I·(1 + C_L/Cf)/gm, which sets reading_error and model_reading. More current lowers that error, but the extracted
core's extra devices cost more CPU than CI has. Capacitance on the summing node lowers the feedback factor and
with it the crossing, and adds nothing to the tracking error, because the summing node does not move while vint
ramps.

## Repair

xcsum, a 26 um MIM (1.37 pF at tt), joins the summing node to vss in the core. It is drawn above the
capacitor ring, its bottom plate on the ring's vss, its top plate reaching the summing node's joiner on met4
from the north, clear of t and b. `signoff sim signoff/culmen_count.toml ota_pm` on commit 8e051e2:

| Corner | Nothing on vint, worst (deg) | At vth, dump closed/open (deg) | 0.2 pF, worst (deg) | Crossing at vth, nothing / 0.2 pF, dump open (MHz) |
|---|---|---|---|---|
| tt | 65.66 | 67.52/67.16 | 72.71 | 4.45 / 3.23 |
| ss_cold | 62.76 | 65.13/64.64 | 69.89 | 3.90 / 2.92 |
| ff_hot | 67.25 | 68.57/68.26 | 74.35 | 5.28 / 3.70 |

At the crossings (`python3 tools/crossings.py --bench ota_pm` on commit 8e051e2) the worst was 67.99 deg at
ss_hot, 61.69 at ff_cold, 67.10 at ff_hot_1v62, 60.81 at ss_cold_rc_low and 68.74 at ff_hot_rc_high. The OTA's
gain over the vint range at 85 C is unchanged (ota_gain 75.74 dB at ff_hot).

With the 0.2 pF the loop now crosses about 35% lower than before, so a dump settles more slowly. To 0.01% of its
step, one dump into the core with 0.2 pF on vint took 272 ns at ss_cold, 297 ns at tt and 280 ns at ff_hot,
against 256, 228 and 203 ns without xcsum (a transient script outside the project on the schematic, not kept),
inside the 300 ns that the dump phase allows before the comparator must see vint settled. The OTA's input noise
reaches vint through the lower feedback factor with about 1.5 times the gain, from the ratio of the crossings.
The CI run of commit ce54427 read model_reading 0.029, 0.027 and 0.033 packets at tt, ss_cold and ff_hot,
against 0.044, 0.043 and 0.053 in the CI run of commit c115000, and reading_error 0.080%, 0.091% and 0.092%
against 0.101%, 0.114% and 0.111% (doc/notes/reading-gain.md).
