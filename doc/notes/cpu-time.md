# CPU time of the transistor runs

The budgets are one 256-clock whole-circuit run in 2 CPU-minutes, one inl job in 15 CPU-minutes and the whole
of CI in 30 minutes on 8 cores. None of the three is met.

## Measured

A 20-clock conversion of the whole circuit at 20 nA and tt, with the simulator settings that the benches use
(gear, trtol=1, KLU, at most 20 ns a step), took 34.0 s of CPU under `/usr/bin/time`, including the reading
of the kit's models, and 11,197 time points (560 a clock). It was run from a short script around
`measure.circuit.conversion` on the netlist of commit 43425d7, with no other simulation running.

| Run | Time points | CPU |
|---|---|---|
| 20-clock conversion, tt | 11,197 | 34 s |
| 256-clock conversion, tt | 130,850 to 149,233 | about 5.5 min, from 2.3 ms a point |
| packet measurement at 20 nA, tt, with its pilot | 25,431 | 2.5 min |

The points cluster in the few nanoseconds after each clock edge, where the 13 cells of the phase generator's
delay line switch one after another. A cell of dlygate4sd3_1 is 0.25 ns at ff_hot in ngspice, the slowest delay
cell of sky130_fd_sc_hd there, so the 2 ns gap needs all 13.

## Settings tried

These were compared on 20-clock conversions at tt before the present netlists. Only the last two rows
were measured on the netlists of this commit.

| Setting | Result |
|---|---|
| default tolerances | the decision register took cmp at the falling edge (doc/notes/register-flip.md) |
| trtol=1 | the least time points of the settings that removed that fault |
| KLU | the same readings as the default solver in less time |
| bypass=1 | readings moved, so it is not used |
| at most 100 ns a step in the packet measurement | readings within 11 uV of 20 ns, and a quarter of the points at 0.5 nA, where 130 us of held clock makes most of the record |
| clock held high through each packet stretch | a repetition costs about three clock edges whatever the current |
