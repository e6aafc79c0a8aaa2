# Simulation charge error

The architecture allows 0.02% of full scale over 256 clocks for the charge that the simulator itself loses
or gains. It was shown once at tt: the 45 nA conversion of the inl bench was run again with the maximum time
step halved (10 ns) and reltol halved (5e-4), from the same preset and with the same Q and Cf/Q.

| Run | count | reading |
|---|---|---|
| inl bench, 45 nA, 20 ns and reltol 1e-3 | 177 | 177.48353 |
| the same conversion, 10 ns and reltol 5e-4 | 177 | 177.48713 |

The readings differ by 0.0036 packets, 0.0020% of the 45 nA reading. The first row is from
`signoff sim signoff/culmen_count.toml inl --corner tt --samples 0` at commit cf99a89. The second is a short
script around `measure.circuit.conversion` that edits the deck's step and reltol before the run, on the same
netlist, with Q = 64.905675 fC and Cf/Q = 6.107886 from that inl run.

## Trapezoidal steps at trtol=1

The whole-circuit benches moved to trapezoidal steps at trtol=1 with knots on the clock's edges, and the run
was repeated at commit 43d2dd0 with the working tree that added the comparator's Gear option (no change to
the conversion deck).

| Run | count | reading |
|---|---|---|
| inl bench, 45 nA, 20 ns and reltol 1e-3 | 177 | 177.406377 |
| the same deck, 10 ns and reltol 5e-4 | 177 | 177.417407 |

The readings differ by 0.0110 packets, 0.0062% of the 45 nA reading, against 0.02%. The first row is from
`signoff sim signoff/culmen_count.toml inl --corner tt --samples 0`. The second is that run's
conversion_45na.sp with its maximum step halved and `.option reltol=5e-4` added, run with `ngspice -b` and read
with `measure.circuit` and `measure.reading` using the run's Q and Cf/Q (Cf/Q = 6.107549). It took 119,453
time points against 82,753.
