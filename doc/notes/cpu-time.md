# CPU time of the transistor runs

The budgets are one 256-clock whole-circuit run in 2 CPU-minutes, one packet measurement in 1 CPU-minute, and the
whole of CI in 30 minutes on 8 cores and 150 CPU-minutes, which a machine with 2 cores runs in 75 minutes. Every simulation that CI
runs goes through tools/timed/ngspice, which appends its CPU and wall time to ngspice_cpu.txt in the run
folder, and `make test` prints the CPU of every bench from those files (tools/run_times.py), with the wall and
CPU totals of each signoff run from the shell's own account of its children.

## Where the time went

A 20-clock conversion at 20 nA and tt, from a short script around `measure.circuit.conversion`. Time points
are counted from the written waveform, CPU is the child's user and system time, and iterations are from
ngspice's `rusage all`.

| Run | Points a clock | In the 10 ns after the rising edge | After the falling edge | Elsewhere | CPU | CPU a point | Newton iterations |
|---|---|---|---|---|---|---|---|
| netlist of be59d46, gear, trtol=1, one other run beside it | 560 | 250 | 229 | 80 | 28.2 s | 2.51 ms | 68,354 |
| netlist of 01da924, trapezoidal, trtol=1, alone (the benches now take Gear steps) | 237 | 89 | 80 | 68 | 11.3 s | 2.37 ms | 25,351 |
| the same, logic alone | 229 | 89 | 80 | 60 | 6.1 s | 1.33 ms | 22,580 |
| the same, analog alone | 154 | 41 | 46 | 66 | 1.9 s | 0.61 ms | 9,349 |
| the same, with seven equal runs beside it | 237 | 89 | 80 | 68 | 13.3 s to 13.7 s | 2.80 ms to 2.87 ms | 25,351 |

Logic alone is the phase logic with the packet switches' gate loads and cmp from a source that repeats the
whole run's decisions. Analog alone is every analog block with the phases from ideal sources that follow the
same dumps. The points are set by the logic, and the logic's 188 transistors cost about twice the analog
blocks' devices at every point. With eight one-thread runs on eight cores a point cost 1.2 times as much as
alone. The first CI run had about 37 simulations on 8 cores, where a point cost up to three times as much.

## Levers

Each was measured on 20-clock conversions at tt, at 20 nA or at 45 nA, where most clocks dump.

| Lever | Result | Taken |
|---|---|---|
| delay line fed by the dump request, so it switches only in dump clocks | 560 to 263 points a clock at 20 nA (gear, trtol=1), 28.2 s to 11.8 s | yes |
| trapezoidal steps in place of gear, trtol=1 | 464 to 327 points a clock at 45 nA, the 20 nA conversion of convert 201 s to 155 s | yes |
| knots every 0.5 ns on the bench clock's edges | 4% more points, keeps the registers right at 5 ns edges | yes |
| a late clock of delay cells for the decision register and the request | 7% more points at 45 nA with two cells, keeps the registers right at 5 ns edges | yes, three cells |
| Sparse 1.3 in place of KLU | the same CPU on a 15-clock ff_hot run, 4% more on 40 clocks at tt | yes, to stay on ngspice's default solver |
| KLU in place of Sparse 1.3, with the extracted core of two packets | a 256-clock conversion 7% less CPU, the tight closed loop of time_step 19% less | yes, and ota_pm keeps Sparse, whose open loop settled wrongly with KLU |
| Gear steps at trtol 7 for time_step's tight runs | 22% less CPU for a forced run, 34% for the closed loop, vint_difference_mv 0.0795 to 0.0836 at tt | yes |
| event_delays at chgtol 1e-15 in place of 1e-16 | 39% less CPU, every delay within 1.7 ps at tt (15 ps at the default) | yes |
| repeated units as one kit device with m and mult | the 256-clock conversion of convert at tt from 135 s to 109 s (trapezoidal steps) | yes |
| one packet measurement a bench run | five to one in each inl run | yes |
| a pilot of one repetition in place of two | the packet measurement from 63 s to 52 s | yes |
| at most as many simulations at once as cores, the longest bench first (measure/ngspice.py) | a point costs 1.2 times alone in place of up to 3 times | yes |
| 50 ns maximum step | 9% fewer points, vint moved 0.93 mV over 20 clocks | no |
| bypass=1 | 27% less CPU, vint moved 1.8 mV over 20 clocks | no |
| phi1 left closed in idle clocks | 3% to 5% fewer points | no, it changes the clock of the architecture |
| trtol of 2 or 3, or default tolerances | registers flipped or vint moved by 0.4 mV to 3 mV | no |
| 13-cell delay line cut to 3 cells | 260 points a clock, but the gaps need 10 cells of about 0.27 ns | no |

A dlygate4sd3_1, the slowest delay cell of sky130_fd_sc_hd in ngspice, is 0.26 ns to 0.29 ns at ff, so the
2 ns gaps need about 40 stage transitions in each direction whatever the cells.

## Measured on the present circuit

`signoff sim signoff/culmen_count.toml convert --corner tt`, through tools/timed/ngspice, with at most one
other simulation on the machine:

| Run | c4d4bfa (Gear, KLU, two-cell decision clock) | 1341178 (Gear, Sparse, late clock) | bded06a (trapezoidal, Sparse, late clock) |
|---|---|---|---|
| operating point for vth | 0.7 s | 0.7 s | 0.7 s |
| packet pilot, one repetition | 5.3 s | 6.4 s | 4.2 s |
| packet measurement, 16 repetitions | 47.1 s | 62.0 s | 40.8 s |
| 256-clock conversion at 20 nA | 143.7 s | 200.8 s | 154.7 s |

At commit bded06a the packet measurement with its pilot takes 0.75 CPU-minutes against 1, and the 256-clock
conversion 2.58 CPU-minutes against 2, which stays in the cpu_time row of signoff/pending. The same conversion
took 441 s at commit 8376eed. The late clock of three cells and the request gated by it cost 13% more time
points than the logic of c4d4bfa over the first 40 clocks of that conversion (14,424 against 12,809) and 16%
more CPU (33.3 s against 28.6 s), both with Gear steps and Sparse 1.3.

## Extracted core

From commit 3b9f5c9 the whole-circuit benches run on the core as Magic extracts it: the same devices, the MIM
array as 36 units (20 of them dummies with both plates on vss), and 131 wiring capacitors. The same command
as above, alone on the machine, through tools/timed/ngspice:

| Run | bded06a, schematic | 3b9f5c9, extracted core |
|---|---|---|
| operating point for vth | 0.7 s | 0.6 s |
| packet pilot, one repetition | 4.2 s | 5.0 s |
| packet measurement, 16 repetitions | 40.8 s | 54.8 s |
| 256-clock conversion at 20 nA | 154.7 s | 163.3 s |

The conversion takes 2.72 CPU-minutes against 2, and the packet measurement with its pilot 0.997 CPU-minutes
against 1. The dummies cost nothing measurable: 40 clocks of the same conversion took 31.2 s of CPU with them
and 31.4 s with them taken out of a copy of the extracted netlist.

## CI

`.ci/run` on a clean clone of commit f8297a1, the first with the extracted core, with nothing else running,
printed this from tools/run_times.py for signoff/culmen_count.toml:

| bench | runs | CPU, longest run (min) | CPU, all runs (min) | wall, longest run (min) |
|---|---|---|---|---|
| comparator | 5 | 1.23 | 5.84 | 1.69 |
| convert | 3 | 4.76 | 13.82 | 12.98 |
| inl | 8 | 18.96 | 145.03 | 20.62 |
| leak | 1 | 9.30 | 9.30 | 9.78 |
| ota_pm | 3 | 0.02 | 0.05 | 0.03 |
| phases | 3 | 0.70 | 2.04 | 0.88 |
| power | 1 | 1.17 | 1.17 | 1.30 |
| recharge | 3 | 0.58 | 1.49 | 0.69 |
| startup | 3 | 0.01 | 0.03 | 0.02 |
| time_step | 3 | 3.22 | 8.79 | 8.78 |

The signoff run took 24.4 minutes of wall time and 188.7 CPU-minutes with every process that it started, and
signoff/core.toml 0.1 minutes. The whole of `.ci/run` took 24.6 minutes, against 30. In the CI run of commit
6226228, on the schematic, the same signoff run took 17.9 minutes and 136.1 CPU-minutes. Alone, a conversion
costs 6% more on the extracted core (the table above). Under CI's load it cost more: the 20 nA conversion of
convert at tt took 199.9 s of CPU in the CI run of commit 53bb511 against 163.3 s alone, where on the schematic
it had taken 146 s in CI against 154.7 s alone. The inl bench, whose conversions run eight at a time for most
of the run, went from 105.6 to 145.0 CPU-minutes. The wall time follows the longest inl run, 20.6 minutes.

The CI run of commit 4d18525, with the same circuit and benches, took 23.5 minutes for `.ci/run` and 23.3
minutes and 179.8 CPU-minutes for the signoff run (inl 135.8 CPU-minutes).

The CI run before f8297a1 (commit 53bb511) took 25.5 minutes and 197.8 CPU-minutes, and failed on the recharge deck
at ss_cold, whose 16 clocks held fewer than ten dumps with the extracted core's larger packet.


## Frame control, model, flow and faults

The CI run of commit ba558f6 added the model bench (six runs: each corner at its own temperature and at 85 C),
the logic and flow benches, the model's block runs inside convert, and four planted faults, three of them on
the leak and model rows. `.ci/run` took 33.0 minutes and the signoff run of culmen_count.toml 32.7 minutes and
210.9 CPU-minutes, over both the 30-minute aim and the 200 CPU-minute budget. tools/run_times.py printed:

| bench | runs | CPU, longest run (min) | CPU, all runs (min) | wall, longest run (min) |
|---|---|---|---|---|
| comparator | 5 | 1.28 | 6.08 | 1.30 |
| convert | 3 | 5.02 | 13.91 | 15.97 |
| flow | 1 | no ngspice | no ngspice | 3.58 |
| inl | 8 | 19.87 | 139.84 | 19.44 |
| leak | 1 | 8.27 | 8.27 | 8.73 |
| logic | 1 | no ngspice | no ngspice | 0.10 |
| model | 6 | 0.91 | 4.71 | 8.12 |
| ota_pm | 3 | 0.02 | 0.04 | 0.02 |
| phases | 3 | 0.76 | 2.16 | 1.14 |
| power | 1 | 1.20 | 1.20 | 1.36 |
| recharge | 3 | 0.54 | 1.46 | 0.70 |
| startup | 3 | 0.01 | 0.02 | 0.02 |
| time_step | 3 | 3.29 | 9.37 | 2.80 |

The rows took 25.6 minutes and the faults 7.1 minutes. signoff plants the faults only once every row has run,
and plants them side by side, so the fault phase lasts as long as its longest run, the leak bench's 1,000 dark
clocks on a patched copy, about 7 minutes even with the machine otherwise idle. Two changes were made for it.
The packet measurement and its pilot, whose decks ran their transient twice (frame-control.md), now run once,
which saved about 30 s in each bench run that measures a packet. The leak bench runs its dark window
beside its packet measurement, from the pilot's Q/Cf, which kept leak_pa at 0.14362 pA at ff_hot. A maximum
step of 100 ns in place of 20 ns on 200 dark clocks at ff_hot saved only 11% of the CPU (64.2 s against 72.4 s,
with other runs beside them) and moved vint's drift over the window from 73 uV to 22 uV, so it was not taken.

The same command on commit 29f4402, with the same circuit and benches, took 34.7 minutes for `.ci/run` and
34.3 minutes and 221.7 CPU-minutes for the signoff run (rows 26.3 minutes, faults 8.1 minutes), with the same
figures, so the time of one CI run moves by a few percent with the machine's load.


## Event form of the phase logic

From commit f8fbdac the whole-circuit benches run the phase logic's registers, delay lines and the gates that
drive no switch as XSPICE event models (register-flip.md), with a 50 ns maximum step. The logic had set the time
points, so this is also the largest lever on CPU. Each bench run first measures the cells' delays in a 2.6 us
run of the phase logic alone at tight settings, which costs about 8 s.

Alone on the machine, on the tree of commit f8fbdac, with ngspice's own count of time points:

| Run | Points a clock | CPU |
|---|---|---|
| 40 clocks at 45 nA, every cell a transistor, the former settings | 342 | 67.0 s |
| the same, event form, 50 ns step | 204 | 10.7 s |
| 100 clocks at 20 nA, event form, 20 ns step | 181 | 25.1 s |
| the same, 50 ns step | 155 | 22.6 s |

In the event form an idle clock holds about 120 points and a dump clock about 180, most of them in the
nanosecond after each clock edge, where the gates that drive the switches and the switches themselves move.

`.ci/run` on a clean clone of commit 7fe008c, with nothing else running, took 20.9 minutes and 122.3
CPU-minutes, and the signoff run of culmen_count.toml 20.3 minutes and 121.6 CPU-minutes, of which the planted
faults took 5.5 minutes of wall time after the rows. tools/run_times.py printed:

| bench | runs | CPU, longest run (min) | CPU, all runs (min) | wall, longest run (min) |
|---|---|---|---|---|
| comparator | 5 | 1.84 | 8.90 | 2.30 |
| convert | 3 | 2.52 | 7.29 | 6.06 |
| flow | 1 | no ngspice | no ngspice | 4.49 |
| inl | 8 | 6.50 | 45.13 | 6.49 |
| leak | 9 | 1.19 | 10.21 | 1.17 |
| logic | 1 | no ngspice | no ngspice | 0.15 |
| model | 6 | 1.24 | 7.18 | 3.87 |
| ota_pm | 3 | 0.02 | 0.05 | 0.03 |
| phases | 3 | 0.95 | 2.72 | 1.54 |
| power | 1 | 6.30 | 6.30 | 7.24 |
| recharge | 3 | 0.46 | 1.31 | 1.00 |
| startup | 3 | 0.06 | 0.15 | 0.08 |
| time_step | 3 | 5.72 | 16.58 | 3.54 |

In that run the 20 nA frame of the convert bench at tt (256 counted clocks, the hold-off and 8 spare clocks)
took 71.1 s of CPU, 1.19 CPU-minutes against 2 and against 2.72 at commit c3eff89, and a packet measurement
with its pilot 13.6 s. An inl run of one packet measurement and five conversions took 5.1 to 6.5 CPU-minutes
with eight runs at once. The CI run of commit c3eff89 had taken 41.2 minutes and 260.5 CPU-minutes, and that of
commit 29f4402 34.7 minutes and 221.7 CPU-minutes.

The rows that this work added cost, in that run: leak_mismatch 8 leak runs, 9.1 CPU-minutes; the closed-loop
pair of time_step about 2 CPU-minutes a corner, most of it the run with every cell a transistor; model_reading
and model_frame_count nothing of their own beyond the model's 300-clock dark reading, about 0.7 CPU-minutes in
each model and convert run. power keeps every cell a transistor at chgtol=1e-16 and a 1 ns step, 5.8
CPU-minutes alone. A first CI run of commit c0810e9 had power's deck run its transient twice (a .tran line
beside the control section's run), 13.7 CPU-minutes, and the second run's .meas failed; the deck now runs it
from the control section alone.

The same command on a clean clone of commit 25aeae6, which changes no figure (the values of every row were equal),
took 23.4 minutes and 140.2 CPU-minutes, every bench costing 8% to 33% more than in the run above on the same
machine with nothing else running, so one CI run's CPU moves by about 15% from run to run. The budget is read
against the larger figure.

This leaves between 10 and 28 CPU-minutes of the 150 for the later rows, by the two runs above. At the costs above, the low-light range's
inl-type runs at the three corners are about 17 CPU-minutes and its dark reading is served by the leak run
that each corner already makes, and the comparator's hysteresis on five mismatch samples about 9
CPU-minutes, which together exceed what is left. The CPU of the present rows must come down before they land, or the
low-light rows at ss_cold and ff_hot move to a recorded make target.

.ci/run prints its own total from the shell's `times`. Its first form called `times` inside a command
substitution, which runs in a subshell that has no children of its own, and printed 0.0 CPU-minutes after a
24.8-minute run. It now writes `times` to a file from its own shell.

## Two-plate packets and the redrawn core

The core drawn with the two packets and the resized OTA (commit 809b3b1) extracts to 112 transistors and 141
capacitors, and the phase logic grew by the low-light range's gates. Every run with every logic cell a
transistor grew the most: power from 6.3 to 15.0 CPU-minutes, and time_step from 16.6 to 47.4.

A first CI run of commit d4ceb94 spent 29.7 minutes on the rows of culmen_count.toml alone before its faults
and was cut off there with no total. signoff starts its runs in the order of the rows, as many at once as -j,
and the power deck, the longest single run, comes after 16 others, so it started 6.5 minutes in and set the
end of the run.

`.ci/run` on a clean clone of commit 4142d87, with signoff at twice as many jobs as cores and every ngspice in
the benches' slots (tools/timed/ngspice), took 23.7 minutes and 167.9 CPU-minutes and failed on three planted
faults (doc/notes/model.md). By kind of run over its rows: the deck benches 21.1 CPU-minutes (power 15.0),
time_step's tight closed loops 17.3 and tight forced runs 27.7, event_delays 15.5 in 32 bench runs, and the
conversions 43.1. Three changes took it down, each measured on that run's decks:

| Change | Measured |
|---|---|
| Gear steps at trtol 7 for time_step's tight runs | a forced run 121 s to 94 s, the closed loop 373 s to 247 s, two runs at once |
| event_delays at chgtol 1e-15 | 31 s to 19 s alone, every delay within 1.7 ps |
| KLU for the configuration, Sparse kept in ota_pm | a 256-clock conversion 62.1 s to 58.0 s, the tight closed loop 247 s to 201 s, four runs at once |

trtol 3 for the benches was tried on the inl bench at tt beside a run at trtol 1 and took more CPU in each
conversion (112 s against 105 s at 45 nA), so trtol stays 1.

`.ci/run` on a clean clone of commit c115000 took 18.4 minutes and 131.6 CPU-minutes; the signoff run of
culmen_count.toml 17.8 minutes and 130.8 CPU-minutes, and that of core.toml 0.1 minutes. tools/run_times.py
printed:

| bench | runs | CPU, longest run (min) | CPU, all runs (min) | wall, longest run (min) |
|---|---|---|---|---|
| comparator | 5 | 0.79 | 3.64 | 4.64 |
| convert | 3 | 2.42 | 6.85 | 8.42 |
| flow | 1 | no ngspice | no ngspice | 3.50 |
| inl | 8 | 5.80 | 42.81 | 8.39 |
| leak | 9 | 0.87 | 7.30 | 1.14 |
| logic | 1 | no ngspice | no ngspice | 0.18 |
| model | 6 | 1.05 | 6.17 | 15.36 |
| ota_pm | 6 | 0.38 | 1.64 | 0.39 |
| phases | 3 | 1.21 | 3.36 | 1.38 |
| power | 1 | 12.19 | 12.19 | 12.71 |
| recharge | 3 | 0.51 | 1.50 | 1.55 |
| startup | 3 | 0.05 | 0.16 | 0.09 |
| time_step | 3 | 10.27 | 29.42 | 6.93 |

The ngspice CPU of the rows was 115.0 minutes; the rest of the 130.8 is the eight planted faults (2.3 minutes of
wall), the model's and the control's Icarus runs, the flow and signoff itself. The model bench's wall is mostly
waiting for a slot, since its runs are the shortest. The 256-clock conversion of convert at 20 nA and tt took
63.5 s of CPU. What is left of the 150 CPU-minutes, about 18, is less than the low-light rows at three corners
(about 17 by the costs above, R34) together with the hysteresis samples, so those rows will need their own
savings or a recorded make target at ss_cold and ff_hot.

## Power-up bench and summing-node capacitor

On the machine of this work, `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit ce54427 (the
start-up clamp, the powerup bench, ota_pm at three vint levels and two loads, and xcsum) took 30.6 minutes and
220.4 CPU-minutes, and the same command on a clean clone of commit 1a7fd82, the commit before that work, 26.2
minutes and 190.9 CPU-minutes, each with nothing else running. The CI run of commit c115000 above, with the
same circuit and benches as 1a7fd82, had taken 18.4 minutes and 131.6 CPU-minutes, so this machine alone puts
CI past its 150 CPU-minutes and near its 30 minutes. tools/run_times.py printed, commit 1a7fd82 first:

| bench | runs | CPU, all runs (min), 1a7fd82 | CPU, all runs (min), ce54427 | wall, longest run (min), ce54427 |
|---|---|---|---|---|
| comparator | 5 | 3.66 | 3.42 | 9.29 |
| convert | 3 | 9.63 | 11.08 | 9.73 |
| inl | 8 | 58.75 | 57.01 | 11.08 |
| leak | 9 | 11.55 | 12.83 | 1.90 |
| model | 6 | 7.69 | 8.10 | 25.38 |
| ota_pm | 6 | 1.89 | 2.48 | 0.63 |
| phases | 3 | 4.69 | 7.43 | 2.92 |
| power | 1 | 21.41 | 24.68 | 25.45 |
| powerup | 3 | | 4.04 | 7.43 |
| recharge | 3 | 2.09 | 2.85 | 1.51 |
| startup | 3 | 0.28 | 0.22 | 0.09 |
| time_step | 3 | 48.75 | 59.78 | 13.10 |

The powerup bench costs about 4 CPU-minutes, a packet measurement and a 66-clock run at each corner, and
ota_pm's twelve loop gains about 0.6. The power deck and the tight runs of time_step wrote the same number of
time points in both runs (152,048 against 152,372 in the power deck at tt), so their larger CPU is a point's
cost, which moves by 15% or more between runs on one machine (phases, whose circuit did not change, took 7.43
against 4.69 CPU-minutes). A second run, on a clean clone of commit eb1aad6 with the same circuit and benches
as ce54427, gave every figure the same and took 26.2 minutes and 190.3 CPU-minutes (power 21.3 CPU-minutes),
as much as commit 1a7fd82. The CPU budget stays open in signoff/pending.

## Slow power-up bench

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit f79d067 (the clamp's headroom sense and the
powerup_slow bench) took 22.6 minutes and 155.6 CPU-minutes, and the signoff run of culmen_count.toml 22.1
minutes and 154.9 CPU-minutes, with nothing else running. tools/run_times.py printed:

| bench | runs | CPU, longest run (min) | CPU, all runs (min) | wall, longest run (min) |
|---|---|---|---|---|
| comparator | 5 | 0.67 | 3.25 | 7.41 |
| convert | 3 | 2.52 | 6.98 | 7.15 |
| flow | 1 | no ngspice | no ngspice | 3.76 |
| inl | 8 | 5.25 | 37.99 | 7.21 |
| leak | 9 | 0.96 | 8.16 | 1.09 |
| logic | 1 | no ngspice | no ngspice | 0.18 |
| model | 6 | 1.03 | 5.93 | 19.35 |
| ota_pm | 6 | 0.45 | 1.99 | 0.47 |
| phases | 3 | 1.44 | 4.23 | 1.91 |
| power | 1 | 16.07 | 16.07 | 17.82 |
| powerup | 3 | 0.86 | 2.54 | 4.50 |
| powerup_slow | 3 | 1.72 | 4.64 | 1.24 |
| recharge | 3 | 0.64 | 1.85 | 1.42 |
| startup | 3 | 0.07 | 0.20 | 0.08 |
| time_step | 3 | 15.46 | 44.28 | 10.28 |

The ngspice CPU of all benches was 138.1 minutes. powerup_slow takes a packet measurement and the 1 ms and 10 ms
ramps at each corner, about 4.6 CPU-minutes. Its ramps run with a 1 us maximum step, since the clock is stopped
through each ramp and the clock's edges are breakpoints: in a run at tt of the bench before its commit, the 10 ms
run took 212 s of CPU at the clocked runs' 50 ns step and 31 s at 1 us, and the reading moved by 0.001 packet.
Every other bench took less CPU than in the run of ce54427 above (inl 38.0 against 57.0 CPU-minutes,
time_step 44.3 against 59.8), with no change to those benches, so the 150 CPU-minutes are missed by 5.6 in this
run against 40 to 70 in those. The CPU budget stays open in signoff/pending.

The same command on a clean clone of commit 4eaab26, whose circuit and benches are those of f79d067, gave all
45 figures the same and took 19.2 minutes and 140.0 CPU-minutes (signoff run 18.8 minutes and 139.3
CPU-minutes; inl 40.0, time_step 33.8, power 14.5 and powerup_slow 4.4 CPU-minutes), within the budget, where
the run of f79d067 had taken 155.6. The budget is therefore met in one run and missed in another on one
machine, and stays open in signoff/pending until it holds with a margin.
