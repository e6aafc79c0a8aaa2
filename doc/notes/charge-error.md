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

## Gated phase logic and knots on the clock

The run was repeated after the phase logic was gated, the decision register's clock delayed and knots put on
the bench clock's edges, at commit c4d4bfa with Gear steps at trtol=1.

| Run | count | reading |
|---|---|---|
| inl bench, 45 nA, 20 ns and reltol 1e-3 | 177 | 177.405353 |
| the same deck, 10 ns and reltol 5e-4 | 177 | 177.409022 |

The readings differ by 0.0037 packets, 0.0021% of the 45 nA reading, against 0.02%. The first row is from
`signoff sim signoff/culmen_count.toml inl --corner tt --samples 0`. The second is that run's
conversion_45na.sp with its maximum step halved and `.option reltol=5e-4` added, run with `ngspice -b` and read
with `measure.circuit` and `measure.reading` using the run's Cf/Q (6.107641). It took 165,742 time points
against 118,236.

With trapezoidal steps at trtol=1 the same comparison gave 177.406377 against 177.417407, 0.0062%, before the
benches returned to Gear steps (register-flip.md).
