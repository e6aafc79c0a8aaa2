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

## Reading instant rounded after 10 us

At the crossings the deck gave 113 ppm at ss, 1.62 V, 85 C with passives high, 101 ppm at ff, 1.98 V, -40 C
with passives low, and 115 ppm at ff, 1.98 V, 85 C with passives high, against the budget of 100 ppm. The
same deck on the same netlists also missed at tt (115 ppm) and ff_hot (111 ppm), where CI's run of commit
8376eed had read 26.9 ppm at worst. The phase logic of commit 4228f6b changed the dump edge in between.

The plate was read with `find ... at=$&closing`. ngspice writes the time into the command with six
significant digits, which is 10 ps before 10 us and 0.1 ns after it, and as the dump gate rises it moves the
plate through the switch overlap by about 8 mV/ns. The dumps after 10 us were therefore read up to 0.4 mV
away from the crossing, while those before it agreed within a few microvolts. In a hand-run copy of the
ss, 1.62 V, 85 C run, the plate read from the written waveform at the exact crossing was 1.001691 V after
a dump and 1.001694 V after an idle clock in every clock, and the deck's own readings of the same dumps
ranged from 1.00171 V to 1.00211 V. Tighter tolerances (reltol=1e-5, 1 ns step) did not help, because the
error was in the reading and not in the simulation.

The deck now reads the plate with `find ... when v(dump)=...`, at the crossing itself. A control-section
measure keeps seven significant digits, so the figure resolves about 1 ppm.

| Corner | Reading at $&closing (ppm) | Reading at the crossing (ppm) |
|---|---|---|
| tt | 115.4 | 2.4 |
| ss_cold | 60.3 | 1 |
| ff_hot | 111.1 | 3 |
| ss, 1.62 V, 85 C, passives high | 113.3 | 2 |
| ff, 1.98 V, -40 C, passives low | 100.6 | 2 |
| ff, 1.62 V, 85 C, passives low | 13.3 | 0.5 |
| ss, 1.62 V, -40 C, passives low | 65.6 | 1 |
| ff, 1.98 V, 85 C, passives high | 114.8 | 2 |

Both columns are of the circuit of commit ca31930. The three corners of signoff were run with
`signoff sim signoff/culmen_count.toml recharge --corner tt,ss_cold,ff_hot`, and the crossings with
`python3 tools/crossings.py --jobs 2` (first column) and `python3 tools/crossings.py --jobs 2 --bench
recharge` (second column).

## Too few dumps at ss_cold on the extracted core

On the extracted core the deck gave no figure at ss_cold in the CI run of commit 53bb511: the tenth dump it
reads was not in the record. The drawn wiring makes the packet 84 fC there, so at 45 nA only about half the
clocks dump, and 16 clocks held nine. The deck now runs 24 clocks, and gave 34.6 ppm at ss_cold (`signoff sim
signoff/culmen_count.toml recharge --corner ss_cold`, commit f8297a1).
