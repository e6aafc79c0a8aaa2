# Recharge read while phi1 was still falling

The first recharge deck compared the top plate with the vref pin at the moment phi1 fell through mid-supply,
in clocks after a dump, and gave 1163 ppm at ss_cold against a budget of 100 ppm.

    signoff sim signoff/culmen_count.toml recharge --corner ss_cold

At that moment the low-threshold NMOS of the phi1 gate is already off, since its gate is near 0.8 V and its
source at 1.0 V, and its gate has pulled the plate down through its overlap while the PMOS is still closing.
The figure held the switch's own turn-off step, which is the same in every clock, and said nothing about
how far the plate had come from 0 V.

What makes Q depend on the clocks before a dump is the plate voltage left once phi1 is open. The deck now
reads the plate as dump starts to close and compares dumps that follow a dump (plate recharged from 0 V)
with dumps that follow an idle clock (plate already at vref). That gave 15.7 ppm at ss_cold.
