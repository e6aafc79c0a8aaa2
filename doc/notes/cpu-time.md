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
| 256-clock conversion, tt, estimated before it was run alone | 130,850 to 149,233 | about 5.5 min, from 2.3 ms a point |
| packet measurement at 20 nA, tt, with its pilot | 25,431 | 2.5 min |

The points cluster in the few nanoseconds after each clock edge, where the 13 cells of the phase generator's
delay line switch one after another. A cell of dlygate4sd3_1 is 0.25 ns at ff_hot in ngspice, the slowest delay
cell of sky130_fd_sc_hd there, so the 2 ns gap needs all 13.

## Measured at commit 8376eed

The conversion deck of the convert bench at tt, written by the CI run below, was run again alone with
`/usr/bin/time -v ngspice -b conversion.sp`, one thread, nothing else running: 140,620 time points, 441 s of
user CPU and 1.2 s of system, 7.4 minutes of wall time, at most 289 MB resident. So one 256-clock run takes
7.4 CPU-minutes against the 2 of the budget, and the estimate above was low. An inl job is five packet
measurements (2.5 CPU-minutes at 20 nA, in the table above) and five such runs, about 50 CPU-minutes against 15.

`.ci/run` on a clean clone of commit 8376eed, with one more leak run beside it, printed:

| bench | runs | longest run (min) | all runs (min) |
|---|---|---|---|
| convert | 3 | 67.1 | 94.2 |
| inl | 8 | 69.8 | 501.9 |
| leak | 1 | 37.3 | 37.3 |
| ota_pm | 3 | 0.1 | 0.2 |
| phases | 3 | 1.8 | 5.2 |
| power | 1 | 3.4 | 3.4 |
| recharge | 3 | 1.0 | 3.0 |
| startup | 3 | 0.0 | 0.1 |

The slowest bench was inl, 69.8 minutes for its longest run, and the signoff run took 104.7 minutes in all,
against 30 minutes for the whole of CI. For about an hour some 37 one-thread ngspice processes shared the 8
cores, so the wall times of the long runs were several times their CPU times.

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
