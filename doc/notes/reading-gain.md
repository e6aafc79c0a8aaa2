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

## Fix

The error is v_e·(C + C_b)/Q, so at 45 nA it stays under 0.05% only with v_e under about 0.45 mV, which needs
the OTA's transconductance raised by at least 1.5 times over the load that vint presents. The input pair near
weak inversion gives gm close to its current over n·Vt, so the tail current is the lever.
