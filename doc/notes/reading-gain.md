# Reading against I·N·T/Q

The transistor readings fall below I·N·T/Q by an amount that grows with the current, although Q is measured at
20 nA in the same bench run. With the drawn packet of commit c3eff89 (the plate charged from vref and then
joined to the summing node) the inl bench gave −0.11%, −0.15%, −0.22% and −0.27% at 10, 20, 30 and 45 nA.

## On the two-plate packet

`signoff sim signoff/culmen_count.toml inl --corner tt --schematic` at commit f611a7e (OTA of commit d989c97):

| Current (nA) | Reading less I·N·T/Q (%) | Charge a packet in the conversion (fC) |
|---|---|---|
| 10 | −0.024 | 59.581 |
| 20 | −0.042 | 59.591 |
| 30 | −0.067 | 59.602 |
| 45 | −0.087 | 59.616 |

The packet measurement gave Q = 59.567 fC. The charge a packet in a conversion is (I·N·T − Cf·Δvint)/count over
the 256 clocks, with Cf from the same packet measurement, and it is the same within 0.002 fC in each quarter
of the run. It rises by 0.98 aC for every nA, which is the photocurrent of about 1 ns, and it meets the
packet measurement at zero current.

## Cause

While the photocurrent flows, vint ramps at I/Cf and the OTA must deliver I·(1 + C_L/Cf) at its output, so the
summing node sits below its resting level by that current over the OTA's transconductance. Plate b leaves the
node at that voltage when dump opens, and guard then returns it to 0 V from vss, so every packet carries
(C + C_b)·v_e more than C·vref. The packet measurement dumps in the dark, where v_e is zero.

The summing node read 5 ns before the rising edges of the first 20 clocks of the same conversions was
−153 µV at 10 nA and −681 µV at 45 nA, 15.1 µV a nA. With the 0.98 aC a nA above, the capacitance that leaves
with b is 65 fF, the 60.7 fF capacitor with the low-light capacitor and the switches' junctions on b. These
two runs were the inl bench's own decks cut to 20 clocks with v(iin) written, run by hand.

## Attempts

| Attempt | Commit | 10 nA | 20 nA | 30 nA | 45 nA (%) |
|---|---|---|---|---|---|
| two-plate packet, former OTA (14 uA tail), schematic, tt | f611a7e | −0.024 | −0.042 | −0.067 | −0.087 |
| OTA resized (18 uA tail, pair of 900 um2), core redrawn, extracted, tt | 6c94aef | −0.035 | −0.065 | −0.073 | −0.102 |
| the same at ss_cold | 6c94aef | −0.063 | −0.061 | −0.087 | −0.114 |
| the same at ff_hot | 6c94aef | −0.067 | −0.058 | −0.088 | −0.116 |
| tail of 19 units on the resized OTA | not kept | | | | |

The first two rows are `signoff sim signoff/culmen_count.toml inl --corner CORNER`, the first with
`--schematic`. The resized OTA lowered the tracking error at 45 nA from 0.68 mV to 0.55 mV (12.1 uV a nA), but
the drawn b carries more wiring, and the charge a packet now rises by 1.07 aC a nA, so b leaves with about
88 fF. An extra 0.5 pF on vint in the same 20-clock deck at 45 nA raised the tracking error to 0.87 mV, which
gives the OTA's transconductance as 144 uS and the load that vint presents (the comparator's input pair, Cf's
bottom plate and the wiring) as 365 fF, so the error is I·1.76/gm. A tail of 19 units, the third attempt, was
run on the OTA's loop bench and left 58.8 deg of phase margin at ss_cold against 60 deg (doc/notes/integrator-ota.md),
for about 5% more gm.

## Bounds

At 45 nA the error stays under 0.05% only if C_b·(1 + C_L/Cf)/gm is under about 0.33 ns, against 1.07 ns now.
The OTA's transconductance is bounded by its current, which the OTA's share of the power budget (45 uW) holds
near today's 40 uW at tt, and by the phase margin, 62.8 deg at ss_cold with nothing on vint
(doc/notes/loop-margin.md). b cannot fall below the 66 fF of the two capacitors and the switches, and C_L is
mostly the comparator's input pair. The row stays open in signoff/pending at its figures below.

In the CI run of commit c115000 (KLU for the benches) the reading less I·N·T/Q at 10, 20, 30 and 45 nA was
-0.032, -0.063, -0.071 and -0.101% at tt, -0.057, -0.058, -0.083 and -0.114% at ss_cold and -0.061, -0.052,
-0.083 and -0.111% at ff_hot, and model_reading 0.044, 0.043 and 0.053 packets.

In the CI run of commit ce54427, with xcsum on the summing node (doc/notes/loop-margin.md) and the OTA and its
loads otherwise as before, the reading less I·N·T/Q at 10, 20, 30 and 45 nA was -0.010, -0.042, -0.053 and
-0.080% at tt, -0.031, -0.036, -0.060 and -0.091% at ss_cold and -0.038, -0.033, -0.063 and -0.092% at ff_hot,
and model_reading 0.029, 0.027 and 0.033 packets, which meets its 0.05 at every corner. Why the summing node's
capacitance took about a fifth off the error was not taken apart.
