# Reference charge read 9% low

The first packet measurement at 20 nA and tt gave Q = 64.9 fC from the vint steps but only 59.1 fC a packet
drawn from vref, a 9% disagreement, so the bench gave no figure.

    signoff sim signoff/culmen_count.toml convert --corner tt

printed `vref gave 5.905e-14 C a packet against Q = 6.491e-14 C, -9.03%, beyond 2%`.

A 60-clock conversion at 20 nA with the same netlist gave 18 counts and a residue of 0.50, which is
64.9 fC a packet, so the vint steps were right. A hand-run copy of the packet deck with 0 V sources in
series with the packet's terminals showed the packet capacitor charging to within 1 mV of vref in under
50 ns, and the same charge crossing the dump switch into the summing node in every cycle. The fault was in
the reading: `.meas tran ... integ i(vreference)` takes the trapezoid of the sampled current, and the
recharge current is a spike a few nanoseconds wide that falls between the time points that the simulator
chose for the node voltages. The same integral over the capacitor's own ammeter gave 58.1 fC in and
60.0 fC out of the same capacitor within one cycle.

The bench now integrates the reference current on a bench capacitor (an F source into 1 pF, preset to 0 V),
so the simulator integrates it with its own method and keeps its charge. The charge is read as that
capacitor's voltage at both ends of the record, and gave 64.8 fC a packet against Q = 64.9 fC.

Q is about 8% above the nominal 60 fC because the top plate's wiring estimate (3 fF) and the junctions of
the four switches on the top plate are charged to vref and dumped with it.
