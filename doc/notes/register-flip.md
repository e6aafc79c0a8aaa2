# Decision register flipped by the time step

With 13 delay cells and the default tolerances, the phases testbench at ff_hot reported 5 idle clocks in
which guard and dump moved. Each was the clock before a dump clock.

    signoff sim signoff/culmen_count.toml phases --corner ff_hot

printed idle_moves=5 without the `.option chgtol` line in the deck.

The decision register took the new cmp value at the falling clock edge, 0.5 us early, while its own clock
pin was still high. The step that crossed the falling input edge was 0.3 ns long, and the register's inner
nodes changed state within it. The same deck with a maximum step of 0.05 ns showed the register changing only
on the rising edge. The default charge tolerance (chgtol, 10 fC) is larger than the charge on a cell's inner
nodes (about 2 fC), so the truncation error check never rejects such a step.

With a maximum step of 20 ns the same fault appeared at tt (2 idle clocks) with default tolerances, and at
ff_hot with chgtol at 1e-15 and 3e-16. Each of these settings removed it at ff_hot with a 20 ns maximum step:

| Setting | Time points (16 clocks) |
|---|---|
| chgtol=1e-16 | 19,900 |
| trtol=1 | 12,500 |
| reltol=1e-4 | 14,200 |
| defaults (fails) | 5,100 at tt |

The phases deck sets chgtol=1e-16, which matched the 0.05 ns run within 0.01 ns on every gap. Whole-circuit
runs carry the same registers and need one of these settings, checked the same way, because a flipped
decision register dumps a packet that the comparator never asked for.
