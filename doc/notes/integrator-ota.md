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
