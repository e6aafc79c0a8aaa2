# Integrator OTA and core

The OTA is a folded cascode with a pmos input pair at 0 V common mode. Fourteen unit pmos devices on vbp feed
the tail (14 uA at tt). The pair (W = 60 um, L = 1 um) sits in its own n-well tied to the tail, so it has no
body effect, and works near weak inversion. Each folding node is sunk by ten unit nmos devices on vbn, which
leaves about 3 uA for each cascode branch. The nmos and pmos cascodes are three units each, the same units as
the replicas in the bias block, so the folding nodes sit at the 0.2 V drop of the vcn replica and the top
mirror keeps 0.2 V across its devices. The top mirror (W = 8 um, L = 1 um) is kept small because its gate load
sets the mirror pole. inn drives the output-side folding node, so vint rises when the summing node falls.

In core, Cf is fourteen 30 fF units of cap_mim_m3_1 (0.42 pF), in one array with the packet capacitor's two
units (doc/layout.md). It was a 14 um square (0.40 pF) when the results below were taken. Its top plate (c0) is on the summing node and its bottom
plate (c1) on vint, so the bottom plate's larger parasitic to the substrate loads the OTA output rather than
the summing node, where it would lower the feedback factor. The only OTA terminal on the summing node is the
gate of xinn, so the OTA adds no junction there.

## Results

The loop gain is from benches/ota_pm.sp, which rebuilds the loop from ota.spice, packet.spice and a Cf of
core's size, with the photodiode, the comparator and 0.2 pF on vint, and holds the operating point with a
1 GH servo to vth. The command was `signoff sim signoff/culmen_count.toml ota_pm --corner CORNER`. The OTA
gain is v(out)/v(sum) at 100 Hz in the same deck, and the offset is the summing-node voltage at the operating
point.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| phase margin, dump closed (deg) | 76.4 | 78.6 | 79.6 |
| phase margin, dump open (deg) | 75.5 | 78.0 | 79.1 |
| unity-gain frequency, dump closed (MHz) | 7.03 | 7.43 | 8.25 |
| unity-gain frequency, dump open (MHz) | 7.45 | 7.83 | 8.63 |
| low-frequency loop gain, dump closed (dB) | 66.5 | 66.1 | 64.7 |
| low-frequency loop gain, dump open (dB) | 66.9 | 66.4 | 65.3 |
| OTA gain at vint = vth (dB) | 78.5 | 79.1 | 79.0 |
| systematic input offset (uV) | -252 | -193 | -138 |
| vint at the operating point (V) | 0.8097 | 0.8009 | 0.8059 |

Headroom and power come from an operating point of bias and ota with the output held at 0.8 V.

| Quantity | ss_cold | tt | ff_hot |
|---|---|---|---|
| folding node (V) | 0.159 | 0.204 | 0.251 |
| Vdsat of the folding sink (V) | 0.067 | 0.093 | 0.121 |
| pair threshold magnitude less 4 Vt (V) | 1.071 | 0.932 | 0.810 |
| tail source-drain voltage (V) | 0.489 | 0.783 | 1.055 |
| Vdsat of the tail (V) | 0.090 | 0.119 | 0.149 |
| top mirror source-drain voltage (V) | 0.150 | 0.202 | 0.255 |
| current of each input device (uA) | 4.84 | 6.82 | 9.35 |
| gm of each input device (uS) | 103 | 114 | 134 |
| OTA supply current (uA) | 12.9 | 18.6 | 25.8 |
| OTA power (uW) | 20.8 | 33.4 | 51.1 |

The OTA gain stays above 74.9 dB for an output from 0.55 V to 1.05 V at every corner (above 77 dB at ss_cold),
and above 67 dB down to 0.45 V. That was a 100 Hz AC sweep of the OTA with its output servoed to each level.

A single dump into the core (iph = 0, phases with 2 ns edges behind 100 ohm, comparator and 0.2 pF on vint)
moved vint by 0.164 V. It settled to 0.01% of that step 183 ns after dump closed at tt and 217 ns at ss_cold.
At ff_hot vint keeps ramping at 152 V/s through the dump phase, because about 56 pA flows from vref through
the off phi1 gate of the packet and the closed dump switch into the summing node. Measured against that ramp,
vint settled in 221 ns. This transient deck was run by hand and is not in the repository.

## Random input offset

In the kit's models the mismatch of nfet_01v8 and pfet_01v8 is a threshold shift alone, with sigma(Vt)
= A/sqrt(W·L·mult), W and L in um, A = 3.356 mV·um for the nfet and 5.856 mV·um for the pfet. The nfet's shift
is further scaled by the factor of width and length that also scales its corner shift (1.128 for the 2 um
unit). The models' current-factor term (through the oxide thickness) is commented out, so no group adds offset
through its current factor. Each group's term below is sigma(Vt) of one side times the offset that 1 mV of Vt
on that side moves, times sqrt(2) for the two sides. That offset per mV was taken by shifting each device's
delvto by 1 mV in an operating point of the schematic with the servo of benches/ota_offset.sp (a deck run by
hand with ngspice on the model header that signoff writes, not kept). It is close to the group's gm over the
pair's: the sinks' 160 uS against the pair's 114 uS at tt gives 1.40, and 1.396 was found.

| Group | Devices, each side | sigma(Vt) of one side (mV) | Offset per mV, tt / ff_hot | Term at tt (mV) | Term at ff_hot (mV) |
|---|---|---|---|---|---|
| input pair | xinp, xinn: pfet 60/1 | 0.756 | 1.006 / 1.008 | 1.076 | 1.078 |
| folding sinks | xsink1, xsink2: 10 units nfet 2/2 | 0.599 | 1.396 / 1.374 | 1.182 | 1.163 |
| top mirror | xtop1, xtop2: pfet 8/1 | 2.070 | 0.327 / 0.330 | 0.957 | 0.966 |
| nmos cascodes | xncas1, xncas2: 3 units nfet 2/2 | 1.093 | 0.019 / 0.018 | 0.029 | 0.028 |
| pmos cascodes | xpcas1, xpcas2: 3 units pfet 4/2 | 1.195 | 0.004 / 0.003 | 0.006 | 0.006 |
| tail and bias block | xtail and every device of bias | | below 0.002 | 0.003 | 0.003 |
| sum in quadrature | | | | 1.86 | 1.86 |

The sinks, the pair and the top mirror dominate, each near 1 mV. The design review's estimate (1.5 mV, the
sinks at 0.7 mV) took the sinks' gm below the pair's, but near weak inversion the sinks' 9.3 uA against the
pair's 6.8 uA gives them the larger gm.

benches/ota_offset.sp holds the OTA in the core at vint = vth with a dc servo from vint to the summing node, as
the OTA transfer of the block benches does, and prints the summing-node voltage as offset_uv. It runs on the
extracted core, which draws the pair as eight 7.5 um fingers a side, the top mirror as two 4 um fingers a side
and every unit as a device of its own, each with its own draw, so each side's expected sigma(Vt) is the
schematic's. The runs were on commit c3eff89 with the bench uncommitted.

| Command | Samples | Mean (mV) | Sigma (mV) | Least and greatest (mV) |
|---|---|---|---|---|
| `signoff sim signoff/culmen_count.toml ota_offset --corner ff_hot --samples 30 --seed 1` | 30 | -0.62 | 1.73 | -6.00, 2.41 |
| the same with `--samples 200` | 200 | 0.11 | 1.95 | -6.00, 5.55 |
| the same at `--corner tt` | 200 | 0.09 | 1.96 | -6.15, 5.55 |

Without mismatch the deck gave -7 uV at tt and 20 uV at ff_hot. The systematic offset in the Results table is
larger (-193 uV at tt) because the 20 nA photocurrent of benches/ota_pm.sp is drawn from the OTA output
through its servo, which takes about I/gm at the input. A copy of that deck run by hand at ss_cold read
-252 uV on the summing node with its photodiode and -47 uV without it, which is what ota_offset gives on the
schematic at ss_cold. A sigma taken from 200 samples is known to about 10% at 95% confidence, so the sum of
the terms (1.86 mV) agrees with the sampled 1.95 mV and 1.96 mV. The 200 samples took 83 s of CPU at ff_hot
and 92 s at tt, three at a time. The same samples moved vth by 14 mV sigma through the bias block's own
mismatch.

signoff drew these samples although the bench feeds no row. Each sample's deck carries
`.param MC_MM_SWITCH=1` and `.option seed=N`, where N is 10,000 times the --seed value plus the sample's
number from 1 (20001 and 20002 for `--seed 2`), and the run without mismatch carries MC_MM_SWITCH=0 and seed
1. A given seed repeats its draws: sample 10001 gave -141.1 uV in both the 30-sample and the 200-sample run.

At 85 C each mV of offset turns into 0.345 pA of diode current, so the sampled sigma is 0.67 pA and 3 sigma
is 2.0 pA, against the random-offset budget of sigma ≤ 0.6 mV (the architecture, Budgets, OTA input offset,
random). The OTA misses that budget by a factor of 3.3, and ota.spice is unchanged here.

Keeping each group's W/L keeps its current, gm and Vdsat to first order, so the gate area alone moves its
term. The sizes below reach the budget by the same terms and were not simulated.

| Group | Now | For sigma ≤ 0.6 mV | Gate area a side | Term at tt (mV) |
|---|---|---|---|---|
| input pair | W = 60 um, L = 1 um | W = 162 um, L = 2.7 um | 437 um2, 7.3 times | 0.40 |
| folding sinks | 10 units of W = 2 um, L = 2 um | 10 units of W = 7 um, L = 7 um | 490 um2, 12 times | 0.30 |
| top mirror | W = 8 um, L = 1 um | W = 24 um, L = 3 um | 72 um2, 9 times | 0.32 |
| sum with the cascodes | | | | 0.59 |

Their capacitance moves what the present sizes were chosen for. The pair's gate is on the summing node, where
it lowers the loop's feedback factor and unity-gain frequency. The sinks' drains load the folding nodes. The
top mirror's gate sets the mirror pole, and a mirror of W = 24 um and L = 2 um already cut the open-loop
unity-gain frequency from 35 MHz to 21 MHz (see Failures met on the way). A sink unit of another size also no
longer copies the bias block's 2 um unit exactly, so the cascode branch current must be checked. Any such
resize needs the pm row, the packet settling and the OTA gain run again.

## Failures met on the way

Widened devices did not carry k unit currents. At tt an nfet_01v8 of W = 16 um on vbn carried 1.25 uA per unit
width and a pfet_01v8 of W = 40 um on vbp 0.75 uA, because those widths fall in other model bins than the unit
devices. `ngspice -b` on a deck comparing them at the tt operating point of vbn and vbp showed it. Every
current source on vbn and vbp, and every cascode, is now made of repeated unit devices.

The first cut (widened tail and sinks, cascodes of L = 1 um) had 59.1 dB of gain at ss_cold, and its top
mirror had 0.095 V across it against a Vdsat of 0.13 V. The cascode replicas in the bias block did not match
the OTA's cascodes in width or length. An open-loop AC deck of bias and ota at ss_cold showed both. Cascodes
of L = 2 um, built from the replica's own unit, raised the gain to 78.5 dB and the top mirror's margin to
0.15 V.

A top mirror of W = 24 um and L = 2 um put about 0.8 pF on its gate, and the mirror pole cut the open-loop
unity-gain frequency into 0.5 pF from 35 MHz to 21 MHz. The same open-loop deck showed it, and W = 8 um with
L = 1 um removed it.

## Repeated units against fingered devices

Every current source on vbn and vbp and every cascode is built of repeated unit devices. One kit device of
k fingers of the unit width (W = k times the unit, nf = k, the same L) was compared with k separate units at
the operating point of each branch, and none agreed within 0.5% at every corner. The deck is
benches/merge.sp, run with `signoff sim signoff/culmen_count.toml merge --corner CORNER` (with `--at temp=85`
on ss_cold and `--at temp=-40` on ff_hot for the two crossings) at commit d343519. It holds the ota at
vint = vth with a bench servo, copies each branch's drain, gate and source voltages onto the test devices, and
prints the fingered device's current less that of the units, in percent of the latter.

| Group | k | Units at tt (uA) | tt | ss_cold | ff_hot | ss, 1.62 V, 85 C | ff, 1.98 V, -40 C |
|---|---|---|---|---|---|---|---|
| tail, pfet 4/2 | 14 | 13.64 | 0.0001 | 0.91 | -0.57 | 0.62 | -0.83 |
| sink on fold1, nfet 2/2 | 10 | 9.28 | 0.0000 | 4.18 | -2.69 | 2.95 | -3.78 |
| sink on fold2, nfet 2/2 | 10 | 9.28 | 0.0000 | 4.18 | -2.69 | 2.95 | -3.78 |
| nmos cascode on fold1, nfet 2/2 | 3 | 2.46 | 0.0001 | 3.27 | -2.09 | 2.28 | -2.97 |
| nmos cascode on fold2, nfet 2/2 | 3 | 2.46 | 0.0001 | 3.26 | -2.09 | 2.28 | -2.97 |
| pmos cascode under top1, pfet 4/2 | 3 | 2.46 | 0.0001 | 0.71 | -0.43 | 0.47 | -0.64 |
| pmos cascode under top2, pfet 4/2 | 3 | 2.46 | 0.0001 | 0.71 | -0.43 | 0.46 | -0.64 |

The error columns are in percent. The fingered device falls in the same model bin as its unit, which is why
the currents agree at tt. At the other corners the kit shifts the threshold voltage by a corner term scaled
by a factor of the device's total width and length, not of its finger width, so a device of ten 2 um fingers
gets the shift of a 20 um device. For nfet_01v8 at L = 2 um that factor is 1.13 for a 2 um unit and 1.00 for
20 um, so at ss the fingered sink has a threshold 1.9 mV lower than its units and carries 4% more current. In
the folded cascode that error lands on the cascode branch, which carries the difference between a sink and
half the tail. The pfet's corner term is smaller, which is why the tail and the pmos cascodes come closest,
but they still miss 0.5% at ss_cold and at ff, -40 C.

A fingered device would also carry less mismatch than one unit, because the kit's mismatch term scales as
1/sqrt(l*w*mult). With w = k times the unit it would carry the averaged mismatch of its k units, as the k
separate units do in a mismatch run.

Each group of units is therefore written as one unit device with m = k and mult = k. ngspice multiplies the
kit's device by m, and the kit's mismatch term takes mult, so the device carries k unit currents and the
mismatch of k averaged units. The same deck, with those devices in place of the fingered ones, gave currents
within 1e-9% of the k separate units at tt, ss_cold and ff_hot (`signoff sim signoff/culmen_count.toml merge
--corner CORNER`). Note that the k units then share one mismatch draw, scaled to k units, where k separate
instances would draw k times; for devices in parallel the spread of the sum is the same.

Written this way the ota has 11 transistor instances in place of 50, and the bias block 11 in place of 18. One
256-clock conversion of the convert bench at tt then took 109 s of CPU alone, against 135 s with the
repeated units (both through tools/timed/ngspice).
