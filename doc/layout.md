# Core layout

![core layout](layout.png)

The core (the integrator OTA, Cf, the packet capacitor and the packet switches) is one flat cell drawn by
layout/core.py with klayout.db. `make layout` writes build/layout/core.gds, and `make plot` writes the
picture above from it with the kit's layer colours. The cell is 99 um by 56 um (5,523 um2).

## Floorplan

| Region | Contents |
|---|---|
| left | the capacitor array, 6 x 6 MIM units of 30 fF on a 6 um pitch |
| middle, bottom | the packet switches, nmos below and pmos in their own well above |
| right | the OTA in rows between two groups of vertical met3 trunks, one trunk a net |

The OTA rows are, from the bottom: a substrate tap, the two rows of folding sinks, the nmos cascodes, a
substrate tap, the input pair in an n-well of its own tied to the tail, then the supply well with the tail,
the pmos cascodes, the top mirror and a well tap. Each row carries a met2 bus over its diffusion for each of
its source and drain nets. The buses run out to the trunks, and the gate bars reach them on met2. The bias
lines, the supplies, sum and vint leave at the bottom edge on their trunks. The phase lines (phi1, dump,
guard) come straight up from the bottom edge to the nmos switch gates on met1, and phi1_b and dump_b reach the
pmos gates from the right on met3, so no phase line crosses the summing node.

The summing node runs on met4 only: strips between the array's rows join at the array's right edge, one line
goes down to the dump switch and one across to the sum trunk and the input pair's gate bars. The junctions on
sum are the drain of the dump switch's nmos half and nothing else, as in the schematic (R2).

## Matching

| Devices | Arrangement |
|---|---|
| input pair, 8 fingers of 7.5 um each side | two rows, a b b a over b a a b in finger pairs that share a drain, one shorted dummy at each end of each row |
| folding sinks, 10 fingers of 2 um each side | two rows, a b a b a over b a b a b, shorted dummies at the ends |
| nmos and pmos cascodes | each half in its own diffusion, the two halves mirrored about the OTA's centre line |
| top mirror | one row, a b b a, 4 um fingers |
| tail | one row of 14 fingers of 4 um, shorted dummies at the ends |
| Cf and packet capacitor | 16 equal units inside a ring of 20 dummies, the packet's two units on the diagonal through the array's centre, the fourteen units of Cf around them |

Cf is fourteen units, so Q/Cf is 2/14 of vref plus the parasitics of the top-plate wiring. Both capacitors
share one centroid, so a linear gradient of the MIM capacitance moves Q and Cf alike. The dummies have both
plates on vss and are dropped in LVS. A MIM's top plate (c0) is its capm, contacted by via3 to met4. Cf's top
plate is sum and its bottom plate (met3) is vint.

## Checks and extraction

`signoff run signoff/core.toml` passes the kit's KLayout deck and Magic's rules, matches the layout to
spice/core.spice, spice/ota.spice and spice/packet.spice in netgen, and simulates the extracted netlist
(capacitance only). Its row packet_step is the fall of vint in one dump into the extracted core, with the
bias block, 0.2 pF on vint and the photodiode. Magic finds 447.7 fF of wiring capacitance. These figures are
from the CI run of commit f8297a1 (`.ci/run`, which runs `signoff run signoff/core.toml`).

The packet's top plate carries about 10 fF of wiring to vss and vint, which is charged to vref and dumped
with the packet. Q at tt is 74.3 fC on the extracted core against 61.5 fC on the schematic, and the packet
step Q/Cf rises from 0.147 V to 0.162 V (`signoff sim signoff/core.toml core_step --corner tt`, with and without
`--schematic`). Both stay inside the 0.12 V to 0.24 V budget. The same wiring couples 3.3 fF from the top plate
to sum, which returns its charge within each clock.

The planted fault tests/faults/layout_vint_via.patch leaves out the via2 that joins Cf's bottom plates to the
line to the OTA output. LVS fails on it with vint split in two.
