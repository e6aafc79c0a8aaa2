# Phase logic

ctrl_phase holds the decision register, the dump enable register and the phase generator. It is written in
rtl/ctrl_phase.sv with the kit's cells instantiated by name, and `make logic` maps it with Yosys and writes
build/logic/ctrl_phase.spice, which the transistor benches simulate.

## Design

The buffered clock passes three dlygate4sd3_1 cells to give a late clock, about 1 ns behind it. The decision
register (dfrtp_1) samples cmp on the rising edge of the late clock. The dump enable register (dfrtn_1) takes
the decision on the falling edge of the buffered clock, so the enable is stable for the whole dump phase that
follows. rst_n clears both registers asynchronously.

The dump request is high while the late clock is low in a clock whose enable is 1 (and2b_1). The late clock
falls after the enable has settled, so an enable that falls at the edge never pulses the request. Only the
request enters a line of 10 dlygate4sd3_1 cells, so the line switches in dump clocks alone. The phases are
decoded from the clock, the request and the end of the line:

| Output | Cell | Function | Closes | Opens |
|---|---|---|---|---|
| phi1 | and2b_1 | clock & !delayed | clock rises, or the line falls after a dump | clock falls |
| dump | and2_1 | request & delayed | the line rises | the request falls, 1 ns after the rising edge |
| guard | nor2_1 | !(request \| delayed) | the line falls | the request rises |
| phi1_b, dump_b | inv_1 | complements | | |

In a clock whose enable is 0 the request stays low, so guard, dump and the line never move. Each gap is the
delay of the line, about 2.5 ns at ff_hot.

### Why the late clock

Both uses of the late clock keep the dump right in coarse time steps. The enable register takes the decision
at the falling edge about 1 ns before the decision register's own clock falls, so a decision register that
moves at that edge in a long step cannot reach the enable in the same step. And the request depends on the
enable alone, whose register keeps its master shut through the low phase, so a change of cmp in the low
phase cannot reach a dump. A first version gated the request with the decision too, and a time point in which
cmp switched within one step collapsed the decision and the request for a nanosecond and split a dump in two
(register-flip.md).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | Cell supplies and wells (VPWR and VPB to vdd, VGND and VNB to vss) |
| clk | in | 1 MHz conversion clock |
| rst_n | in | Asynchronous clear of both registers, active low |
| cmp | in | Comparator output, sampled on the rising edge |
| phi1, phi1_b | out | Packet top plate to vref, while clk is high |
| dump, dump_b | out | Packet top plate to the summing node, while clk is low in a dump clock |
| guard | out | T-switch middle node to vss, low only inside a dump clock |

## Results

The phases testbench (benches/phases.sp) runs 16 clocks with the decisions 0 1 0 0 1 1 1 0 1 0 0 0 1 1 0 1
and gate loads estimated for the packet switches. A switch counts as closing once its gate passes 10% of the
swing, and as open once its gate and its complement are back within 10% of their rails. Phase widths are
taken between the points where the gate and its complement are fully driven (within 10% of their rails). An
idle clock counts as a move if guard or dump_b leaves the top 10% of the swing or dump leaves the bottom
10%, from a quarter clock after its rising edge to just after the next one. The requirement is at least 2 ns
for each gap at ff_hot and at least 450 ns for each phase at ss_cold.

| Corner | phi1 to dump gap | guard to dump gap | Shortest phi1 | Shortest dump | Idle clocks with a move |
|---|---|---|---|---|---|
| tt | 3.62 ns | 3.54 ns | 494.8 ns | 495.8 ns | 0 |
| ss_cold | 2.97 ns | 2.818 ns | 495.4 ns | 496.4 ns | 0 |
| ff_hot | 2.59 ns | 2.53 ns | 496.2 ns | 496.9 ns | 0 |

These are from `signoff sim signoff/culmen_count.toml phases --corner CORNER` at commit 1341178. The same
decks with a maximum step of 0.05 ns in place of 1 ns (`ngspice -b` on copies of the run decks) gave the same
figures within 0.001 ns at all three corners. The smallest gap at the crossings is 2.25 ns, at ff, 1.98 V and -40 C (crossings.md).

The netlist has 22 cells and 194 transistors.

## Simulation

The phases deck sets `.option chgtol=1e-16 method=gear`, because its gaps are read to 0.01 ns. The
whole-circuit benches run trapezoidal steps at trtol=1 with the default charge tolerance, and their registers are kept right by the decision
clock above and by the knots on the bench clock's edges (register-flip.md).

Note that the kit's Verilog models give the combinational cells no delay, so in Icarus the delay line is
zero and the three phases change in the same time step.
