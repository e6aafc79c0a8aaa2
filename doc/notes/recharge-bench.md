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

## Missed after the phase generator was gated

The row is missed at tt and ff_hot since commit 4228f6b, which feeds the delay line from the dump request.
`signoff sim signoff/culmen_count.toml recharge --corner CORNER` gave these figures (ppm). The last column is
commit d343519, whose comparator steers its hysteresis slices.

| Corner | 8376eed | 807458e | d343519 |
|---|---|---|---|
| tt | 26.9 | 115.4 | 131.8 |
| ss_cold | | 60.3 | 56.3 |
| ff_hot | | 111.1 | 111.1 |

The comparator of d343519 on the logic of 8376eed, run on a copy, gave 45.6 ppm at tt and 8.6 ppm at ff_hot,
so the new phase logic, not the comparator, takes the row over its limit. The cause in the phase logic is not
found yet. That the comparator alone moves the figure by about 20 ppm at tt suggests that the figure depends
on which clocks dump, but this was not checked.
