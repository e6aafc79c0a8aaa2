# Core layout

![core layout](layout.png)

The core (the integrator OTA, Cf, the summing node's capacitor and start-up clamp, the two packet capacitors
and their switches) is one flat cell drawn by layout/core.py with klayout.db. `make layout` writes
build/layout/core.gds, and `make plot` writes the picture above from it with the kit's layer colours. The cell
is 138 um by 100 um (13,773 um2), and its height is the OTA's.

## Floorplan

| Region | Contents |
|---|---|
| left edge | phi1 and the drive transmission gate on plate t |
| left | the capacitor array, 8 x 5 MIM units of 30 fF on a 6 um pitch, and above it xcsum, a 26 um MIM on the summing node |
| middle | the start-up clamp on sum, dump and guard on plate b, the 6 fF capacitor beside the array's centre, then phi1_low and the drive_low transmission gate on its plate t_low |
| right | the OTA in rows between two groups of vertical met3 trunks, one trunk a net |

The packet's two plates leave the array on opposite sides of its centre. t is joined on met3 between the
packet's two units and runs west on met2 under the gap between rows 3 and 4 to phi1 and drive. b leaves
each unit by one via3 at the corner that faces east, and runs east on met4 along the same gap to a via stack
outside the ring. From there it continues on met2 to dump, guard and the 6 fF capacitor, whose bottom plate
t_low leaves on its south side to phi1_low and drive_low.

Cf's top plates (sum) reach two met4 combs in the gaps above rows 1 and 5. The units beside the packet reach
the combs through the outer column gaps, so no sum wire comes within 5 um of t's plates or crosses t's line,
and t crosses neither sum nor b anywhere, which leaves nothing to shield. The combs meet in a met4 joiner
outside the ring, which feeds the drains of dump and of the start-up clamp beside it, the only junctions on
sum, both nmos with their junctions at 0 V while off (R2), and the upper comb runs on to the sum trunk and the
input pair's gate bars. b passes under the joiner on met2, which is harmless because both nodes sit at 0 V.
xcsum's top plate reaches the top of the joiner on met4 from the north, and its bottom plate joins the ring's
top row, which is on vss, on met3.

Every phase line runs straight down on met1 from its gate bar to the bottom edge, where all ports are
labelled, and none passes under sum. Three met2 rails under the array (vss, vdd and vref) join both switch
groups to the OTA's trunks and to the vref port. The vss trunk sits between the sum and vint trunks, which
halves the wiring capacitance between sum and vint.

The OTA rows are, from the bottom: a substrate tap, two rows of folding sinks, a substrate tap, two more rows
of folding sinks, the nmos cascodes, a substrate tap, the input pair in an n-well of its own tied to the tail
with a well tap below, between and above its two rows, then the supply well with the tail, the pmos cascodes,
the top mirror and a well tap. A tap within 15 um of every diffusion keeps the latch-up rules (LU.2, LU.3).
Each row carries a met2 bus over its diffusion for each of its source and drain nets. The buses run out to
the trunks, and the gate bars reach them on met2. layout/core.py holds the OTA's sizes as in spice/ota.spice
(the table OTA), and the rows follow from them.

## Matching

| Devices | Arrangement |
|---|---|
| input pair, 16 fingers of 18.75 um by 3 um each side | two rows, a b b a a b b a over b a a b b a a b in finger pairs that share a drain, one shorted dummy at each end of each row |
| folding sinks, 12 units of 5 um by 5 um each side | four rows in finger pairs, a b a, b a b, b a b, a b a from the bottom, so the two sides share one centroid, shorted dummies at the ends |
| nmos and pmos cascodes, 3 units each side | each half in its own diffusion, the two halves mirrored about the OTA's centre line |
| top mirror | one row, a b b a, 3 um fingers |
| tail | one row of 18 fingers of 4 um, shorted dummies at the ends |
| Cf and the 60 fF packet | 18 equal units inside a ring of 22 dummies, the packet's two units in the middle column just above and below the array's centre, the sixteen units of Cf around them |
| 6 fF packet | one 1.56 um unit of its own east of the ring, level with the array's centre |

Cf and the 60 fF packet share one centroid, so a linear gradient of the MIM capacitance moves Q and Cf alike.
The dummies have both plates on vss and are dropped in LVS. A MIM's top plate (c0) is its capm, contacted by
via3 to met4. Cf's top plate is sum and its bottom plate (met3) is vint. The packet's top plate is b and its
bottom plates are t and t_low.

Magic counts met4 over a MIM's bottom plate as coupling between the two plates, although the capm lies
between them. Every unit is therefore contacted by a single via3 with the smallest met4 landing, which
still reads about 0.09 fF from b to t for each packet unit (the same on each unit of Cf, from sum to vint).

## Checks and extraction

`signoff run signoff/core.toml` passes the kit's KLayout deck and Magic's rules, matches the layout to
spice/core.spice, spice/ota.spice and spice/packet.spice in netgen, and simulates the extracted netlist
(capacitance only). Magic finds 1,054 fF of wiring capacitance, of which 85 fF lies between sum and the tail
and drain columns beside the 16 gate fingers of the input pair's xinn. The bench benches/core_step.sp dumps
the 60 fF packet and then the 6 fF packet into the extracted core with the bias block, 0.2 pF on vint and the
photodiode, and reads each fall of vint after t has returned to vss. benches/coupling.py reads the extracted
netlist and prints the coupling from each of t and t_low to sum and to b.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| packet_step | 0.12 V to 0.133 V | 0.1239 V | 0.1240 V | 0.1237 V |
| packet_step_low | 0.0120 V to 0.0133 V at tt | 0.01238 V | 0.01311 V | 0.01164 V |
| t_coupling | under 0.1 fF | 0.200 fF, missed (signoff/pending) | | |

| Coupling | Extracted |
|---|---|
| t to sum | 0.015 fF |
| t to b | 0.200 fF |
| t_low to sum | 0.005 fF |
| t_low to b | 0.128 fF |

These figures are from `signoff run signoff/core.toml` in the CI run of commit c115000, whose coupling bench
printed the second table as well. The coupling to sum is well inside its bound. The coupling to b is set by the contacts
(0.19 fF for the packet's two units, 0.08 fF for the 6 fF unit), which no routing removes. It adds to each
packet as the MIM does, because b is on sum while t rises and on vss through guard when t falls.

The 6 fF packet's step is held to its band at tt, where the specification sets the low-light packet's 5%,
and printed at the other corners. At ff_hot it lies below the band on the schematic as well (0.01150 V on the
schematic against 0.01164 V extracted, `signoff sim signoff/core.toml core_step --corner ff_hot --schematic`). In each dump of
either packet, vint falls 1.0 mV to 1.9 mV more than Q/Cf while the switches close, and rises 1.0 mV to
2.2 mV after they open at the rising edge. These are the switches' own charges of about 1 fC, which change
with the corner and cancel only in part, and the 6 fF packet feels them ten times more than the 60 fF one.

The planted fault tests/faults/layout_vint_via.patch leaves out the via2 that joins Cf's bottom plates to the
line to the OTA output. LVS fails on it with vint split in two. tests/faults/guard_source_vref.patch ties
guard's source to vref in the schematic and the drawing alike, and the patched layout is clean in DRC and
LVS; its fault entry fails packet_step, 0.266 V to 0.270 V in the same CI run.
