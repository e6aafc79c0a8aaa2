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

## Slow clock edges

A conversion at tt and 20 nA with 5 ns clock edges and a 40/60 duty cycle, at the whole-circuit settings of
commit 8376eed (gear, trtol=1, 20 ns maximum step), put a 0.5 ns pulse on dump in a clock whose enable was 0.
benches/time_step.py now runs eight clocks of the whole circuit with clock edges of 1 ns and 5 ns and duty
cycles of 40% and 60%, once at the benches' settings and once with chgtol=1e-16 and a 1 ns maximum step, and
its rows allow no clock whose dumps differ and at most 1.5 mV between the vint readings (about 1% of Q/Cf).
The decision input is forced from a source, changing either 0.3 of a clock after a rising edge (high phase)
or 0.8 of a clock after it (low phase), because in a closed loop a decision taken with vint within a
millivolt of vth differed between the two settings at ss_cold for no fault of the registers.

With the gated phase logic of commit 4228f6b, and the time_step deck run by `signoff sim` with the options
changed in a copy of the configuration under build/:

| Settings | tt | ss_cold | ff_hot |
|---|---|---|---|
| gear, trtol=1 | a dump a clock early at 5 ns and 60% | | |
| trapezoidal, trtol=1 | passed | passed | dumps a clock early at 5 ns edges |
| gear, trtol=1, chgtol=1e-15 | passed | passed | passed |
| gear, trtol=3, chgtol=1e-15 | a dump a clock early | | |

(The first rows are from the closed-loop version of the deck.) In every failing case cmp had risen in the
high phase before a falling edge, the decision register took it at that edge, and the enable register took the
new decision in the same time step. chgtol=1e-15 doubled the time points a clock of a 45 nA conversion, so
two changes were made instead:

- The decision register is clocked two dlygate4sd3_1 cells after the enable register (now three, the late
  clock of phase-logic.md), so
  the enable has taken the decision before the decision register can move at the falling edge.
- The bench clock of the whole-circuit decks carries a knot every 0.5 ns along each edge. Each knot is a
  breakpoint, so the simulator restarts with a short step while the clock buffer and the registers switch.

With both, the forced deck passed at all three corners at gear trtol=1 and at trapezoidal trtol=1.
Trapezoidal steps were cheaper and closer to a tight run: over 20 clocks at 45 nA and tt, vint at the rising
edges was within 0.13 mV of runs at reltol=1e-4, chgtol=1e-16 and a 2 ns step (gear and trapezoidal
references, which agreed within 0.08 mV), with 327 time points a clock against 464 for gear at trtol=1
(hand-run copies of the convert deck with the options changed). On the gated logic before the decision clock
was delayed, trapezoidal steps at trtol=2 moved vint by 2.9 mV over 20 clocks, and gear at trtol=2 took a
different decision from the references in one clock.

## Collapsed time points

The 64-clock conversion at ff, 1.98 V and -40 C (`make crossings`) then gave no figure with trapezoidal steps:
in one time point 21 ns after a falling edge every logic node that was high fell near 0 V, and the next time
point put them back, so dump pulsed twice in clock 54. The benches went back to Gear steps, and the CI run of
commit a1c3866 showed the same kind of time point with Gear steps in the inl bench: two dump pulses in one
clock at 30 nA and 45 nA at ff_hot and at 45 nA in a mismatch sample at tt.

A copy of the ff_hot deck that saved the logic's nodes showed the cause. vint crossed vth in the low phase of
a dump clock, and cmp rose from 0.02 V to 1.94 V within one step of about 2.4 ns. At that time point the
decision, the request, the end of the delay line and dump were all near 0 V and the enable was still high,
and the next point, 0.5 ns later, put them back. No such state can follow from the circuit, since the end of
the line cannot move within a step of its input. The solver had settled on another solution of the step's
equations, and the truncation check accepted it because the charges of these nodes are a few fC, below the
default charge tolerance. The same point showed with KLU and with Sparse 1.3 (at other clocks), and with
trapezoidal steps and xmu=0.45.

The fix is in the logic. The request was the and of the enable, the decision and the clock, so a collapsed
decision reached dump. It is now the and of the enable and the late clock (phase-logic.md). The enable
register keeps its master shut through the low phase, and the late clock falls after the enable has settled.
With that, the ff_hot inl bench (`signoff sim signoff/culmen_count.toml inl --corner ff_hot`, nominal and five
mismatch samples, Gear steps) and `make crossings` gave no clock with two dump pulses, at commit 1341178, and
Sparse 1.3 cost the same CPU as KLU on the ff_hot deck (16.3 s against 16.2 s for 15 clocks), so the benches
keep ngspice's default solver. With the request on the enable alone, trapezoidal steps at trtol=1 passed the
checks that had stopped them: the conversion at ff, 1.98 V and -40 C and at ff, 1.62 V and 85 C (count_err
0.311 and 0.373, with a copy of the crossing configuration), the inl bench at tt and at ff_hot, and the forced
deck at all three corners. They cost about a third less CPU than Gear steps, so the whole-circuit benches run
trapezoidal steps at trtol=1 again. The comparator and phases decks set Gear steps of their own.

The forced deck at the benches' settings, `signoff sim signoff/culmen_count.toml time_step --corner CORNER`
on the logic of commit 1341178 with trapezoidal steps: no clock differed at any corner, and vint was within
0.29 mV at tt, 0.13 mV at ss_cold and 0.62 mV at ff_hot. power.sp and recharge.sp keep their pulse clocks of
2 ns edges, which carry no knots.

## Registers flipped off their clock in closed loop

The mismatch run of the inl bench on the schematic at tt (`signoff sim signoff/culmen_count.toml inl --corner tt
--samples 5 --schematic`, commit 68ffe53) gave no figure for sample 3: three dump pulses in clock 208 at 45 nA.
A copy of that conversion that saved the logic's nodes, run to clock 209 with the same .spiceinit, showed one
time point 0.5 ns long, 119 ns into the low phase, in which the decision, the enable and the request all fell
near 0 V while cmp was still at 1.6 V. The request came back within 0.5 ns, and the pulse it sent down the delay
line cut dump twice.

The same copy showed the decision register changing state away from its clock edge 19 times in those 209
clocks, 6 of them in the high phase, where the enable takes the wrong decision at the falling edge. Each was a
single time point, mostly where cmp began to move. A dump in the wrong clock keeps the charge balance, so the
count and the readings stay within their rows, but the dumps are not those of the circuit. The time_step rows
force the decisions from a source, so they do not see this.

The same 209 clocks with other settings (decision changes off the clock edge, CPU of the run):

| Settings | Off-clock changes | CPU |
|---|---|---|
| the benches' own: trapezoidal, trtol=1, 20 ns maximum step | 19 | 164 s |
| gear | 18 | 236 s |
| reltol=5e-4 | 13 | 226 s |
| vntol=1e-7 | 22 | 181 s |
| abstol=1e-13 | 20 | 176 s |
| chgtol=3e-15 | 29 | 256 s |
| chgtol=1e-15 | 11 | 322 s |
| chgtol=1e-16 | 8 | 492 s |
| 1 ns maximum step | 6 | 377 s |
| chgtol=1e-16 and a 1 ns maximum step | 0 | 619 s |

Only the tight run is free of them, at 3.8 times the CPU, which would put CI far over its 30 minutes. The
benches keep their settings, and the sim_logic row of signoff/pending carries the fault.

## Event form of the phase logic

The flips above were removed by running the decision register, the dump enable register, the clock buffer,
both delay lines and the request gate as XSPICE event models, while the five gates that drive the packet's
switches (guard, dump and its inverter, phi1 and its inverter) stay kit cells in SPICE. flow/spice_netlist.py
writes this form (build/logic/ctrl_phase_events.spice) from the same Yosys netlist as the transistor one, with a
timing table beside it. Each bench run first simulates the transistor netlist of the phase logic alone for three
clocks at its corner, with chgtol=1e-16 and Gear steps, and takes every cell's rise and fall delay from the
crossings of its cause and its output at vdd/2, and each bridged net's edge from its 10% to 90% time
(benches/measure/events.py). The clock, cmp and rst_n enter through bridges with one threshold at vdd/2, and
request, delayed, clock and enable leave through bridges whose ramps are the kit cells' own edges. An event
register can change only at its clock edge, and every whole-circuit run writes the register outputs and their
clocks (a VCD file in the event form, waveforms with every cell a transistor) and gives no figure if an output
changes more than 3 ns after its last clock or reset edge.

The levers were compared on 40 clocks at 45 nA and tt on the extracted core, from the same preset, against every
cell a transistor at chgtol=1e-16 and a 1 ns step (the reference, no off-edge change). Hand-run decks written by
measure/circuit.py at commit f8fbdac; CPU is that of the ngspice child.

| Form and settings | Off-edge changes | Clocks whose dumps differ | vint against the reference | CPU |
|---|---|---|---|---|
| every cell a transistor, trapezoidal, trtol=1, 20 ns step (the benches' former settings) | 2 | 4 (31 to 34) | 163 mV, a packet | 67.0 s |
| the same with junction areas on every device of the kit cells (ad = 0.29 um x W) | 4 | 2 (36 and 37) | 163 mV, a packet | 63.6 s |
| every cell a transistor, chgtol=1e-16, 1 ns step (reference) | 0 | 0 | 0 | 210.2 s |
| event form, 20 ns step | 0 | 0 | 0.22 mV | 13.7 s |
| event form, 50 ns step (taken) | 0 | 0 | 0.20 mV | 10.7 s |
| event form, 50 ns step, no knots on the clock edges | 0 | 0 | 0.14 mV | 11.6 s |

The cells' own junction capacitance does not remove the flips, because the junctions add about 1 fF to inner
nodes of a few fF, still well below the 10 fC charge tolerance. Over 100 clocks at 20 nA the knots on the clock
edges save CPU (22.6 s with them against 28.8 s without), since a step that crosses an edge unaided costs more
Newton iterations, so they stay. The event form at chgtol=1e-16 and a 1 ns step differed from the reference in clocks 23 and 24 (a dump a
clock early): vint was 0.3 mV from the comparator's trip point at the edge of clock 23,
which a decision can fall either side of.

The time_step bench now holds the event form to the tight transistor run: its forced runs as before, and a
closed loop of 16 clocks at 45 nA (rows event_logic_dumps and event_logic_vint). `signoff sim
signoff/culmen_count.toml time_step --corner CORNER` on the tree of commit f8fbdac:

| Corner | time_step_dumps | time_step_vint (mV) | event_logic_dumps | event_logic_vint (mV) |
|---|---|---|---|---|
| tt | 0 | 0.139 | 0 | 0.145 |
| ss_cold | 0 | 0.268 | 0 | 0.263 |
| ff_hot | 0 | 0.177 | 0 | 0.432 |

power.sp must count the logic's own supply current, so it keeps every cell a transistor, at chgtol=1e-16 and a
1 ns step, and benches/registers.py gives its figure only if no register changed away from its clock edge
(61.55 uW at tt against 61.57 uW at the former settings, 5.9 CPU-minutes).
