# Phase logic

ctrl_phase holds the decision register, the dump enable register, the range register and the phase generator
that drives the packet's switches. It is written in rtl/ctrl_phase.sv with the kit's cells instantiated by
name. `make logic` maps it with Yosys and writes build/logic/ctrl_phase.spice (kit cells, for the phases
testbench) and build/logic/ctrl_phase_events.spice (the event form that the whole-circuit benches run). The
netlist has 49 cells and 408 transistors, 33 of the cells dlygate4sd3_1.

## Design

The buffered clock passes three dlygate4sd3_1 cells to give a late clock, about 1 ns behind it. The decision
register (dfrtp_1) samples cmp on the rising edge of the late clock. The dump enable register (dfrtn_1) takes
the decision on the falling edge of the buffered clock, so the enable is stable for the whole dump phase that
follows. The range register (dfrtn_1) takes low_light on the same falling edge, when every switch is at rest.
rst_n clears all three asynchronously, which leaves the normal range. rtl/control.sv ties low_light to the
normal range until the frame control drives it.

The dump request is high while the late clock is low in a clock whose enable is 1 (and2b_1). Only the request
enters a delay line of 30 dlygate4sd3_1 cells, so the line switches in dump clocks alone. The line has taps
after 10, 20 and 30 cells (joined, and the two inputs of moving and settled):

| Output | Cell | Function |
|---|---|---|
| guard | nor2_1 | !(request \| joined) |
| dump | and2_1 | request & joined |
| moving, settled | or2_1, and2_1 | tap 20 \| tap 30, tap 20 & tap 30 |
| phi1 | nand2_1 | !(moving & normal_range) |
| drive, drive_b | and2_1, inv_1 | settled & normal_range, and its complement |
| phi1_low, drive_low, drive_low_b | nand2_1, and2_1, inv_1 | the same with low_range |

Each step below comes one section of the line (10 cells) after the one before it, so phi1 closes three
sections after dump opens:

| Edge | Order |
|---|---|
| clk falls, enable 1 | guard opens, dump closes, phi1 opens, drive closes |
| clk rises | dump opens, guard closes, drive opens, phi1 closes |

A transmission gate starts to conduct as soon as either gate turns its device on, so drive closes when drive
rises and is open only once drive_b has risen. The capacitor of the other range keeps phi1 high and drive low
through the whole clock. In a clock whose enable is 0 the request stays low, so no switch gate moves.

### Why the late clock

Both uses of the late clock keep the dump right in coarse time steps. The enable register takes the decision
at the falling edge about 1 ns before the decision register's own clock falls, so a decision register that
moves at that edge in a long step cannot reach the enable in the same step. The request depends on the enable
alone, whose register keeps its master shut through the low phase, so a change of cmp in the low phase cannot
reach a dump. A first version gated the request with the decision too, and a time point in which cmp switched
within one step collapsed the decision and the request for a nanosecond and split a dump in two
(register-flip.md).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | Cell supplies and wells (VPWR and VPB to vdd, VGND and VNB to vss) |
| clk | in | 1 MHz conversion clock |
| rst_n | in | Asynchronous clear of the three registers, active low |
| cmp | in | Comparator output, sampled on the rising edge of the late clock |
| low_light | in | Range of the following clocks, taken on each falling edge (1 for the 6 fF capacitor) |
| guard | out | Plate b to vss, low only inside a dump clock |
| dump | out | Plate b to the summing node, high only inside a dump clock |
| phi1, phi1_low | out | Plate t of the 60 fF or the 6 fF capacitor to vss, low only inside a dump clock of its range |
| drive, drive_b, drive_low, drive_low_b | out | Transmission gate from t to vref of either capacitor, closed only inside a dump clock of its range |
| enable | out | Dump enable, read by the frame control's counter |

## Phases testbench

benches/phases.sp runs 13 clocks of the netlist with the decisions 0 1 0 1 1 0 1 1 1 0 1 0 0, which change in
either half of the clock before, and gate loads estimated for the packet switches. low_light is high in clocks
6 to 8 and 11 to 12, so four dump clocks fall in the normal range and three in the low-light range, and idle
clocks come in both. It changes once inside a dump of the normal range, once between a low-light dump and a
normal dump, and twice next to idle clocks.

A switch counts as closing once its gate passes 10% of the swing, and as open once its gate is back within
10% of its rail (both gates for a transmission gate). Phase widths are taken between the points where the
gates are fully driven (within 10% of their rails). An idle clock counts as a move if any switch gate of
either capacitor leaves the 10% next to its rail from a quarter clock after the rising edge to just after the
next one, and a dump clock counts as a move if the capacitor of the other range moves. The deck gives no figure unless both
ranges have dumped.

| Corner | guard to dump | dump to phi1 | phi1 to drive | Shortest dump | Shortest drive | Idle moves |
|---|---|---|---|---|---|---|
| tt | 3.737 ns | 3.906 ns | 3.587 ns | 495.84 ns | 495.93 ns | 0 |
| ss_cold | 2.808 ns | 2.964 ns | 2.727 ns | 496.46 ns | 497.50 ns | 0 |
| ff_hot | 2.690 ns | 2.849 ns | 2.550 ns | 496.94 ns | 496.98 ns | 0 |

The rows need at least 2 ns for each gap and 450 ns for each width. The figures are from
`signoff sim signoff/culmen_count.toml phases --corner CORNER` at commit 7122251. A dlygate4sd3_1 is about 0.25 ns in ngspice at
ff_hot, well under its Liberty delay, so each gap is about one section of 10 cells.

The deck sets `.option chgtol=1e-16 method=gear`, because its gaps are read to 0.01 ns and because a long step
across a clock edge flips a register whose inner charge is below the default tolerance (register-flip.md).
The first deck of the two-plate phases ran 22 clocks with a 1 ns maximum step and the whole-circuit benches'
trtol of 1, and took 287 s of CPU at tt and 297 s at ss_cold with the machine partly loaded, against about
0.9 CPU-minutes for the 16 clocks and 22 cells of the single-plate logic (cpu-time.md). Most of the points came
from the truncation error check, not from the maximum step: the run deck at tt, run by hand, took 300 s
(79,440 time points) as it stood and 290 s (59,609 points) with a 10 ns maximum step. Three clocks of it, run
by hand with `rusage all`, held 12,790 time points and spent two thirds of their time loading the devices.

The deck now runs 13 clocks with the cases above, ngspice's default trtol of 7 and a 5 ns maximum step. On the
same netlist at tt, the 13 clocks gave the same figures as the 22 clocks at the benches' settings to 0.001 ns,
and the new settings moved dump to phi1 by 0.009 ns and no other figure by more than 0.002 ns. A run now takes
88 s of CPU at tt, 90 s at ss_cold and 84 s at ff_hot with three runs at once (commit 7122251).

## Routed timing

The flow bench (`signoff sim signoff/culmen_count.toml flow`) runs OpenROAD-flow-scripts on the control logic
and times each phase edge on the routed netlist from the clk edge that starts it, at the earliest and the
latest, at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. A gap
is the earliest later edge less the latest earlier edge. flow/keep_phase.tcl marks every instantiated cell of
ctrl_phase that reaches a phase output (flow/phase_cone.tcl) so that the flow can neither resize, buffer nor
remove it, and flow/phase_edges.tcl checks after routing that every cell of that cone is still kept. Of the
49 cells, the 46 other than the registers are kept.

Until the frame control drives the range, the range pins of the low-light gates are tied to a constant, which
removes every path through those gates. phase_edges.tcl sets case analysis on those pins to the low-light range
while it reports the edges, and lifts it before the next corner's slack.

| Gap | Slow | Fast |
|---|---|---|
| guard opens to dump closes | 9.618 ns | 3.423 ns |
| dump closes to phi1 opens | 8.411 ns | 2.989 ns |
| phi1 opens to drive closes | 7.472 ns | 2.670 ns |
| dump closes to phi1_low opens | 8.417 ns | 2.991 ns |
| phi1_low opens to drive_low closes | 7.462 ns | 2.667 ns |
| dump opens to guard closes | 10.217 ns | 3.253 ns |
| dump opens to phi1 closes | 31.998 ns | 10.148 ns |
| drive opens to phi1 closes | 7.746 ns | 2.423 ns |
| dump opens to phi1_low closes | 32.003 ns | 10.151 ns |
| drive_low opens to phi1_low closes | 7.754 ns | 2.426 ns |
| enable settled before the late clock falls | 2.197 ns | 0.680 ns |
| worst setup slack | 103.021 ns | 100.991 ns |
| worst hold slack | 0.855 ns | 0.231 ns |

Routing and antenna violations are 0. If any gap is under 2 ns, or the enable can settle after the late clock
falls, the bench prints no slack figure, so the setup and hold rows fail.

## Planted faults

Each patch under tests/faults was applied to a copy of the project, built with `make logic`, and run with
`signoff sim` on the bench of its row.

| Fault | Row | Figure on the patched copy |
|---|---|---|
| phi1_early.patch | gap_phi1_dump | -0.926 ns at ff_hot (gap_phi1_drive -6.69 ns) |
| guard_idle.patch | leak (listed miss with the two-plate packet) and idle_moves | idle_moves 11 at ff_hot in the phases testbench, guard opening in every idle clock |
| enable_no_reset.patch | logic_reset | 5 unknown outputs (dump, guard, phi1, drive, drive_b) in reset with the clock stopped low |
| logic_run_cleared.patch | logic_bench | 2 failures (short_frames_80na and light_step, over not set after a run that crosses a frame boundary) |

The leak row of guard_idle is a whole-circuit run and was not repeated here. enable_no_reset leaves a dfxtp_1,
which the event form has no model of, so `make logic` stops on ctrl_phase_events.spice for that copy. Its row
runs in Icarus from the RTL and needs no build.

## Failures found

### Low-light edges without a path

The first run of the flow bench on the two-plate phases stopped with "no path found for the min edge at slow".
The edges of phi1_low and drive_low had no path at either corner, because control.sv ties low_light low, Yosys
replaced the range register by a tie cell, and the timer carries that constant through the low-light gates,
whose outputs then have no arc from the line. phase_edges.tcl now sets case analysis on the two range pins
while it reports the edges, and the bench names the edge and corner of a missing path.
