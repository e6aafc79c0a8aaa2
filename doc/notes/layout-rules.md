# Layout rule failures of the first core layout

The first GDS from layout/core.py matched the schematic in LVS but failed DRC on four rules. Each was mended
in the script, and the next run of `signoff run signoff/core.toml --only drc,lvs` was clean.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| capm.11 (Magic), MiM cap to unrelated met3 at least 1.34 um | the packet units' bottom-plate taps | On a 5.6 um pitch the met3 that takes a packet unit's bottom plate to its via2 came within 0.9 um of the next unit's capm. | The pitch went to 6.0 um and the via2 sits 0.3 um outside the plate. |
| li.5, li over licon 0.08 um on two adjacent sides | every source and drain column | The li strip ended at the diffusion edge, 0.06 um past the last licon. | The strip runs 0.03 um past the diffusion at both ends. |
| m2.5, met2 over via1 0.085 um on two adjacent sides | the first and last column of each met2 bus | The bus stopped at the diffusion's end. | Buses run 0.1 um past the row. |
| m3.2, met3 spacing 0.3 um | via2 pads on the trunks | Pads 0.5 um wide on 0.4 um trunks left 0.05 um notches between neighbouring pads. | via2 and via3 pads are 0.4 um wide, the width of a trunk, and 0.6 um long. |
| capm.2b and m3.2 | the ring's ties to the vss rail | The met3 down to the rail stopped 0.095 um short of the tie above it. | The met3 overlaps the tie. |

The recharge bench read the packet's top plate as xchip.xcore.xpacket.top, which the extracted core does not
have, since Magic's flat netlist names it xpacket_top. The deck now reads that name and says so.

## Redraw for the two-plate packets

The redrawn core (two packets on plate b, new switches, an 8 x 5 array) hit the failures below on its way to
a clean `signoff run signoff/core.toml`.

| Check | Where | Cause | Fix |
|---|---|---|---|
| nwell.1, n-well width 0.84 um | the wells of the two pmos halves of drive and drive_low | A well around one 0.42 um row and its tap, with the usual 0.18 um margin, was 0.78 um high. | These wells are drawn 0.4 um past the row and the tap. |
| lvtn.2, lvtn spacing 0.38 um | between the nmos and pmos halves of drive_low | The two lvt rows were 0.31 um apart in lvtn. | The pmos half moved 0.2 um east. |
| nsdm.1, nsdm spacing 0.38 um | between dump and guard | The rows were placed by their start, not their end, and left 0.22 um of nsdm between them. | guard moved 0.2 um east. |
| LU.2, LU.3 (Magic), a tap within 15 um of every diffusion | the resized OTA's folding sinks and input pair | Four rows of 5 um sinks lay between two substrate taps 27 um apart, and the pair's 18.75 um fingers between two well taps. | A substrate tap follows every second row of sinks, and a well tap lies between the pair's two rows. |
| LVS, b split | guard's b column | With b's via stack moved west of guard, the met2 line from the array stopped at the stack and left guard's riser open. | The line runs to the last riser, and the stack joins it separately. |
| t_coupling, b to t_low 0.19 fF | the low-light group | b's risers and line came within about 2 um of t_low's bus and columns, which added 0.11 fF to the 0.08 fF of the capacitor's own contact. | The low-light group and its capacitor moved 3 um east and b's stack 1.5 um west, 0.128 fF. |
| t_coupling, b to t 0.19 fF at best | every packet unit | Magic counts met4 over a MIM's bottom plate as coupling, though the capm lies between them, so one via3 contact on a unit reads 0.09 fF from b to t (0.13 fF with a 0.3 um plate margin, 1.26 fF with the via3 array over the whole capm). | One via3 at the corner of each unit with a 0.33 um landing, and a 0.15 um plate margin. The floor of two contacts stays above the 0.1 fF limit. |
| Q/Cf margin, sum to vint 10.4 fF | the OTA's trunks | The sum and vint trunks were neighbours for their whole height. | The vss trunk sits between them, 5.2 fF. |
