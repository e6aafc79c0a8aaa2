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
