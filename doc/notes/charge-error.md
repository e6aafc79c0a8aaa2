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

The run was repeated on the present logic, with the knots on the bench clock's edges. In each case the first
row is from `signoff sim signoff/culmen_count.toml inl --corner tt --samples 0` (or the same command on a copy
of the configuration with its options changed), and the second is that run's conversion_45na.sp with its
maximum step halved and `.option reltol=5e-4` added, run with `ngspice -b` and read with `measure.circuit`
and `measure.reading` using the run's Cf/Q.

| Steps | Commit | 20 ns, reltol 1e-3 | 10 ns, reltol 5e-4 | Difference (% of the reading) |
|---|---|---|---|---|
| Gear, trtol=1, KLU | c4d4bfa | 177.405353 | 177.409022 | 0.0021 |
| trapezoidal, trtol=1 | 1341178 | 177.447921 | 177.414449 | 0.0189 |

Both meet the 0.02% of the budget. The benches run trapezoidal steps (register-flip.md), whose figure is close
to the limit, and the Gear figure is about nine times smaller. Over 20 clocks at 45 nA, trapezoidal and Gear
steps were both within 0.13 mV of a run at reltol=1e-4, chgtol=1e-16 and a 2 ns step (register-flip.md). Which
of the two trapezoidal readings above is closer to the true one was not run.

## Event form of the phase logic and a 50 ns step

With the registers and delay lines as event models and a 50 ns maximum step (register-flip.md), the check was
run again the same way: the 45 nA conversion of `signoff sim signoff/culmen_count.toml inl --corner tt
--samples 0` on the tree of commit f8fbdac, and that run's conversion_45na.sp with a 25 ns step and
`.option reltol=5e-4`, read with its Cf/Q of 6.165918.

| Run | count | reading |
|---|---|---|
| inl bench, 45 nA, 50 ns and reltol 1e-3 | 155 | 154.584338 |
| the same conversion, 25 ns and reltol 5e-4 | 155 | 154.578192 |

The readings differ by 0.0061 packets, 0.0040% of the reading, against 0.02%. The halved run cost 109 s of CPU
against 74 s.
