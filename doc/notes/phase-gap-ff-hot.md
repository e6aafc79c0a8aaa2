# Guard to dump gap short at ff_hot

The first cut of the delay line had 2 cells before the early tap and 7 after it. At ff_hot the gap from guard
opening to dump closing was 1.92 ns, under the 2 ns required.

    signoff sim signoff/culmen_count.toml phases --corner ff_hot

printed gap_guard_dump_ns=1.916 and gap_phi1_dump_ns=2.212.

The line had been sized from the Liberty tables, which give dlygate4sd3_1 about 0.36 ns at the fast corner
and about 0.95 ns at the slow one. In ngspice with the kit's models a chain of four cells takes 1.1 ns at
ff_hot, 1.1 to 1.3 ns at ss_cold and 1.5 ns at tt, so a cell is about 0.27 ns at both extremes.

The line now has 3 cells before the early tap and 10 after it. The gaps at ff_hot are 2.71 ns (guard to
dump) and 3.25 ns (phi1 to dump). The third lead cell leaves 0.63 ns at ss_cold (0.68 ns at
ff_hot) between the enable crossing mid-supply and the early tap falling through it.
