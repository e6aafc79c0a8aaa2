# Integrator OTA and core

The OTA is a folded cascode with a pmos input pair at 0 V common mode. Eighteen unit pmos devices on vbp feed
the tail (18 uA at tt). The pair sits in its own n-well tied to the tail, so it has no body effect, and works
in weak inversion. Each folding node is sunk by twelve nmos units of W = L = 5 um on vbn, which leaves about
3 uA for each cascode branch. The bias block defines vbn on the same 5 um unit (xn1), so the sinks copy it at
every corner. The nmos cascodes are three units of W = 4 um, L = 1 um, the unit of the vcn replica, and the
pmos cascodes three units of the vcp replica's unit. inn drives the output-side folding node, so vint rises
when the summing node falls.

| Group | Devices | Size | Reason |
|---|---|---|---|
| tail | xtail | 18 units pfet 4/2 | 9 uA a side puts the loop near 4.3 MHz at ss_cold with the large pair, which settles a dump in 223 ns |
| input pair | xinp, xinn | pfet W = 300 um, L = 3 um | 900 um2 a side for a 0.28 mV offset term, in weak inversion |
| folding sinks | xsink1, xsink2 | 12 units nfet 5/5 | 300 um2 a side for a 0.37 mV term, and the bias block's own unit so that the cascode current tracks |
| nmos cascodes | xncas1, xncas2 | 3 units nfet 4/1 | W/L of 4 lowers Vdsat at the low end of vint, and the short gate keeps the folding node light |
| pmos cascodes | xpcas1, xpcas2 | 3 units pfet 4/2 | the vcp replica's unit at the replica's current |
| top mirror | xtop1, xtop2 | pfet W = 6 um, L = 1.5 um | its gate load sets the mirror pole, so it gets the least area |

The bias block changed with it: xn1, xn2, xsensor and xcpn are nfet 5/5, the vcn replica xcnn is nfet 4/1, and
the two resistor pairs that set the folding node and the top mirror's drop are 105 um long (about 0.21 V at
1 uA). The 5/5 unit keeps W/L at 1, so the reference current is 1.5% to 1.9% below the former one and vth 2 mV to
4 mV lower (0.7976 V at tt, 0.8077 V at ss_cold, 0.8019 V at ff_hot, from an operating point of the bias block
alone run by hand, not kept). Gate area is 1,800 um2 for the pair, 600 um2 for the sinks and about 230 um2 for
the rest.

In core, Cf is sixteen 30 fF units of cap_mim_m3_1 (0.49 pF), so Q/Cf is 0.125 V. Its top plate (c0) is on the
summing node and its bottom plate (c1) on vint, so the bottom plate's larger parasitic to the substrate loads the
OTA output rather than the summing node. The only OTA terminal on the summing node is the gate of xinn. The
summing node also carries xcsum, a 1.37 pF MIM to vss, which lowers the feedback factor on purpose for the
loop's margin with nothing on vint (doc/notes/loop-margin.md).

## Loop gain and phase margin

benches/ota_pm.sp rebuilds the loop from ota.spice, packet.spice and core's Cf, xcsum and clamp, with the
photodiode (20 nA) and the comparator on vint, and holds the operating point with a 1 GH servo. It takes the
loop gain with nothing else on vint, then with 0.2 pF of pin load, each at vth and at vth ± (Q/Cf + 0.1 V), and
pm_deg is the worst with nothing on vint (doc/notes/loop-margin.md gives the present figures). The OTA gain is
v(out)/v(sum) at 100 Hz and the offset is the summing-node voltage at the operating point, which carries the
20 nA through the servo. The table below is the earlier form of the bench, with 0.2 pF on vint and at vth
alone, run with `signoff sim signoff/culmen_count.toml ota_pm --schematic --corner tt,ss_cold,ff_hot -j 1 --out
build/ota/pm` on the tree of commit 809b3b1, before vth was raised and before xcsum. The ota_gain row adds the
runs at 85 C.

| Figure | ss_cold | tt | ff_hot | tt, 85 C | ss, 1.62 V, 85 C |
|---|---|---|---|---|---|
| phase margin, dump closed (deg) | 62.04 | 66.13 | 68.70 | 67.61 | 66.64 |
| phase margin, dump open (deg) | 61.24 | 65.55 | 68.27 | 67.07 | 65.93 |
| unity-gain frequency, dump closed (MHz) | 4.30 | 4.63 | 5.15 | 4.54 | 4.09 |
| unity-gain frequency, dump open (MHz) | 4.41 | 4.74 | 5.25 | 4.64 | 4.20 |
| low-frequency loop gain, dump open (dB) | 62.01 | 61.46 | 60.17 | 61.23 | 62.07 |
| OTA gain at vint = vth (dB) | 80.72 | 81.79 | 82.41 | 81.85 | 81.14 |
| summing node at the operating point (uV) | -199 | -151 | -111 | -147 | -187 |

ss_cold has the least margin because the cascode branch carries the least current there (1.7 uA against 2.6 uA
at tt), and with it the folding-node pole.

## Gain over the vint range

The same deck steps the servo's target from 10 mV below vth - Q/Cf - 0.25 V to 10 mV above vth + Q/Cf + 0.1 V in
64 steps and reads the gain at 10 Hz at each. Every row carries its target, vint and the ac frequency, and
benches/ota_pm.py refuses a row whose vint is more than 5 mV from its target or whose gain was not read at 10 Hz,
because a failed operating point or ac run would leave the previous step's vectors in place. The gain at each end
is interpolated between the steps either side. Same command as above.

| Corner | vint range (V) | Gain at the low end (dB) | Gain at the high end (dB) | Least gain (dB) |
|---|---|---|---|---|
| tt, 85 C | 0.4248 to 1.0248 | 74.16 | 82.52 | 74.16 |
| ss, 1.62 V, 85 C | 0.4273 to 1.0273 | 74.68 | 81.19 | 74.68 |
| ff_hot | 0.4269 to 1.0269 | 73.40 | 83.29 | 73.40 |
| ss_cold | 0.4326 to 1.0326 | 77.81 | 81.14 | 77.81 |
| tt | 0.4226 to 1.0226 | 76.77 | 82.42 | 76.77 |

The gain falls only towards the low end, where the sink and the nmos cascode share about 0.43 V. At ff_hot the
folding node is at 0.255 V, so the cascode has 0.17 V against a Vdsat of 0.08 V and the sink 0.255 V against
0.12 V, and both sit in their knees. The row needs 74 dB and ff_hot misses it by 0.6 dB (see Open items).

## Headroom and power

An operating point of bias and ota with the output held at 0.8 V, from a deck run by hand with ngspice on the
model header that signoff writes (not kept).

| Quantity | ss_cold | tt | ff_hot | tt, 85 C |
|---|---|---|---|---|
| folding node (V) | 0.160 | 0.206 | 0.255 | 0.241 |
| Vdsat of the folding sink (V) | 0.064 | 0.092 | 0.122 | 0.114 |
| pair threshold magnitude less 4 Vt (V) | 1.090 | 0.954 | 0.835 | 0.845 |
| tail source-drain voltage (V) | 0.477 | 0.773 | 1.046 | 0.868 |
| Vdsat of the tail (V) | 0.090 | 0.118 | 0.148 | 0.139 |
| top mirror source-drain voltage (V) | 0.155 | 0.206 | 0.259 | 0.242 |
| Vdsat of the top mirror (V) | 0.100 | 0.136 | 0.173 | 0.161 |
| current of each input device (uA) | 6.12 | 8.60 | 11.81 | 9.82 |
| gm of each input device (uS) | 134 | 148 | 173 | 146 |
| cascode branch current (uA) | 1.74 | 2.60 | 3.70 | 3.05 |
| OTA supply current (uA) | 15.7 | 22.4 | 31.0 | 25.7 |
| OTA power (uW) | 25.5 | 40.3 | 61.4 | 46.3 |

The whole circuit drew 66.3 uW at tt on the schematic core (supply_power_uw printed by the deck of `signoff sim
signoff/culmen_count.toml power --schematic --corner tt`), and 68.1 uW with the extracted core as a judged row
(`signoff sim signoff/culmen_count.toml power --corner tt` at commit 809b3b1, once the deck wrote the range
register into its register table).

## Dump settling

A single dump into core (iph = 0, phases with 2 ns edges behind 100 ohm, the comparator and 0.2 pF on vint, vint
preset to 0.88 V, Gear steps of at most 0.5 ns) moved vint by 0.126 V. The time from drive closing until vint
last leaves 0.01% of the step, measured against the slope of the last 94 ns, was as follows. This transient deck
was run by hand on the model header that signoff writes and is not in the repository.

| Corner | ss_cold | tt | ff_hot | tt, 85 C | ss, 1.62 V, 85 C |
|---|---|---|---|---|---|
| settling (ns) | 223 | 199 | 174 | 210 | 238 |

xcsum slows the loop, and doc/notes/loop-margin.md gives the settling with it.

## Random input offset

In the kit's models the mismatch of nfet_01v8 and pfet_01v8 is a threshold shift alone, sigma(Vt)
= A/sqrt(W·L·mult) with W and L in um, A = 3.356 mV·um for the nfet and 5.856 mV·um for the pfet. The nfet's
shift is further scaled by the factor of width and length that scales its corner shift (1.020 for the 5 um
unit, 1.128 for the former 2 um unit). Each group's term is sigma(Vt) of one side times the ratio of the group's
gm to the pair's, times sqrt(2) for the two sides. That ratio was within 3% of the offset that 1 mV of Vt moved
in the former circuit. The gm come from the operating point above.

| Group | sigma(Vt) of one side (mV) | gm over the pair's gm, tt / ff_hot | Term at tt (mV) | Term at ff_hot (mV) |
|---|---|---|---|---|
| input pair, pfet 300/3 | 0.195 | 1 / 1 | 0.276 | 0.276 |
| folding sinks, 12 units nfet 5/5 | 0.198 | 1.33 / 1.28 | 0.372 | 0.359 |
| top mirror, pfet 6/1.5 | 1.952 | 0.210 / 0.204 | 0.581 | 0.564 |
| sum in quadrature | | | 0.743 | 0.723 |

The cascodes, the tail and the bias block add less than 0.03 mV together.

benches/ota_offset.sp holds the OTA in the core at vint = vth with a dc servo from vint to the summing node and
prints the summing-node voltage as offset_uv. Each sample's run.log under the run's folder holds one
`offset_uv = ` line, and the sigma below is the sample standard deviation (n - 1) of those 100 lines, taken by
reading every `*_sample_*/run.log` and refusing a sample without the line. signoff printed the same sigma.

| Command | Samples | Mean (mV) | Sigma (mV) | Least and greatest (mV) |
|---|---|---|---|---|
| `signoff sim signoff/culmen_count.toml ota_offset --schematic --samples 100 --seed 1 --corner tt --out build/ota/offset_tt` | 100 | -0.081 | 0.702 | -2.096, 1.366 |
| the same with `--corner ff_hot --out build/ota/offset_ff_hot` | 100 | -0.059 | 0.682 | -1.995, 1.342 |

A sigma from 100 samples is known to about 14% at 95% confidence, so the sampled figures agree with the sums of
the terms. The former sizes gave 1.95 mV at ff_hot and 1.96 mV at tt (200 samples each). At 85 C the sampled
0.68 mV turns into 0.24 pA sigma of diode current, against the budget of 0.6 mV (the architecture, Budgets, OTA
input offset, random).

## Open items

The random offset misses (0.70 mV at tt, 0.68 mV at ff_hot, against 0.6 mV), and with vth at 0.80 V the least
gain over the vint range at ff_hot did too (73.40 dB against 74 dB, fixed below). The phase margin at ss_cold (61.2 deg against 60) and the
dump settling leave no room to trade for either with these devices. The steps below were each tried against the
final sizes, with candidate netlists dropped into the ota_pm, ota_offset and settling decks and run by hand
(not kept).

| Step from the final sizes | Effect | Cost |
|---|---|---|
| tail of 19 units, sinks unchanged | 74.11 dB at ff_hot, sink and top terms about 5% down | 58.8 deg at ss_cold |
| nmos cascodes of 8/2 | 75.53 dB at ff_hot | 57.5 deg at ss_cold, 298 ns of settling |
| nmos cascodes of four 4/1 units | 73.69 dB at ff_hot | 298 ns of settling at ss_cold |
| top mirror of 8/1 | top term from about 0.58 mV to 0.75 mV | gains 1.0 deg |

On the former pair of 300/2 the same held for the sinks and the top mirror: sinks of 6/6 took their term from
0.36 mV to 0.30 mV for 2.4 deg, and a top mirror of 6/3 (about 0.32 mV) cost 6 deg against 8/1.

Only the low end of the range limits the gain, so vth was raised by about 25 mV, with the two resistors of the
threshold branch in the bias block from 31 um to 38 um long. vth is then 0.823 V at tt, 0.827 V at ss_cold and
0.833 V at ff_hot, and the range moves up with it. `signoff sim signoff/culmen_count.toml ota_pm --corner
tt,ss_cold,ff_hot -j 1` (the deck builds the loop from the schematic parts), on the tree of commit 809b3b1 with that
change:

| Corner | vth (V) | Least gain over the range (dB) | Phase margin (deg) |
|---|---|---|---|
| tt | 0.8228 | 77.67 | 65.6 |
| ss_cold | 0.8272 | 78.15 | 61.3 |
| ff_hot (85 C) | 0.8328 | 75.74 | 68.3 |
| tt, 85 C | 0.8295 | 76.00 | 67.1 |
| ss, 1.62 V, 85 C | 0.8310 | 76.13 | 66.0 |

The same command at commit 809b3b1, with vth at 0.80 V, gave every figure of the tables above to the printed
digits.

## Failures met on the way

Sinks of larger units did not track the 2 um bias unit. At the same vbn a 5/5 unit carried 1.37 to 1.86 times
the current of a 2/2 unit per W/L over the corners, and that error lands on the cascode branch, which carries the
difference between a sink and half the tail. A deck comparing candidate units at the operating point of vbn
showed it. The bias block now defines vbn on the sinks' own unit.

A pair of large area gave less phase margin than its lower unity-gain frequency promised. The pair's drain
charge follows the gate through the channel, which the models give as a transcapacitance cdg of about 1.2 fF per
um2, so each input device adds a lag of about the loop frequency over gm/(2 pi cdg) (31 MHz for 600 um2 at
ss_cold). The input capacitance grows at nearly the same rate, so that lag depends mostly on the pair's area. A
pair of 600 um2 on the former 14 uA tail gave 69 deg at ss_cold against 75 deg for the former 60 um2 pair,
although its unity-gain frequency fell from 7.4 MHz to 4.4 MHz (dump closed).

Sinks near their knee loaded the folding node. At ss_cold the folding node is at 0.16 V, 2.5 times the sinks'
Vdsat, where a 7/7 unit still has 14 fF to 34 fF of drain capacitance from its channel (0.2 V to 0.15 V across
it). Thirteen such units a side cost 11 deg at ss_cold against thirteen 2/2 units. The folding node follows the bias current, which is PTAT,
so it cannot be raised at cold without taking the cascode's headroom at 85 C. The sinks were held to 5/5.

The top mirror's offset and its pole trade directly. Its term goes with gm/sqrt(area) and the pole with
gm/area, so at a fixed term the pole falls as the mirror's gm rises. Against the former 8/1, a mirror of 4/4 in
strong inversion (0.23 mV) cost 8 deg, 6/3 cost 6 deg and 6/1.5 cost 1 deg.

Wider nmos cascodes slowed the dump settling. Units of 5/1, 6/1 or 8/2, or four units of 4/1, raised the
low-end gain by 0.3 dB to 2.1 dB but left a slow tail that took 295 ns to 318 ns to settle at ss_cold against
223 ns. vcn recovered visibly more slowly in those runs, so the larger cascode gates on vcn are the likely
cause. The cascodes stayed at three units of 4/1.

Earlier, widened devices did not carry k unit currents (a 16 um nfet on vbn carried 1.25 uA per unit width at tt),
because other widths fall in other model bins, and the first cut had cascodes of L = 1 um that did not match
their replicas. Every current source and cascode is still made of repeated units of its replica.

## Repeated units

Each group of units is written as one unit device with m = k and mult = k. ngspice multiplies the kit's device by
m, and the kit's mismatch term takes mult, so the device carries k unit currents and the mismatch of k averaged
units. A device of k fingers of the unit width instead takes the corner shift of its total width, which at ss
moved a ten-finger sink 4% from its ten units (benches/merge.sp, `signoff sim signoff/culmen_count.toml merge
--corner CORNER`, on the former sizes at commit d343519). Note that the k units then share one mismatch draw,
scaled to k units. For devices in parallel the spread of the sum is the same.
