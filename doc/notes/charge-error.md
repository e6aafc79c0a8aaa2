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
