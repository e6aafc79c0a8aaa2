# Parallel runs killed for want of memory

## Failure

The first whole `signoff run signoff/culmen_count.toml` on a clean clone, at commit 05ad7a3, ran the eight inl
jobs (three corners and five mismatch samples, five currents each), leak and convert at once, about 37 ngspice
processes on 8 cores. The kernel's out-of-memory killer stopped twelve of them, one after another from about
40 minutes into the run: each held 0.9 GB to 1.4 GB when it was killed, against 24 GB on the machine. The
killed runs gave no figure, and the run was stopped.

## Cause

The whole-circuit decks written by `measure.circuit.deck` had no `.save`, so ngspice kept every node voltage
and branch current of the circuit at every time point, about 130,000 points for a 256-clock run, and the
memory of each run grew until its end. The benches read only vint and dump, and the packet runs also the
charge meter.

## Fix

Each deck now saves v(vint), v(dump) and the vectors that its own measures read (v(charge_meter) in the packet
runs). `signoff sim signoff/culmen_count.toml convert --corner tt` on the fixed netlist held 215 MB to 220 MB
in every `ps` reading through its 256-clock run, which is about what ngspice holds after reading the kit's
models, and printed count_err = 0.11509, against 0.1167 from the run of commit cf99a89. That difference was
not traced to its cause; commit 207ac7c, between the two, changed the maximum step of the packet deck's held
stretches.
