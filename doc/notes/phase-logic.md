# Phase logic

ctrl_phase holds the decision register, the dump enable register and the phase generator. It is written in
rtl/ctrl_phase.sv with the kit's cells instantiated by name, and `make logic` maps it with Yosys and writes
build/logic/ctrl_phase.spice, which the transistor benches simulate.

## Design

The decision register (dfrtp_1) samples cmp on the rising edge of its own clock, which is the buffered clock
delayed by two dlygate4sd3_1 cells (about 0.6 ns at ff_hot). The dump enable register (dfrtn_1) takes the
decision on the falling edge of the buffered clock, so the enable is stable for the whole dump phase that
follows. rst_n clears both registers asynchronously.

The dump request is high in the low phase of a clock whose enable and decision are both 1 (and3b_1). The
decision is stable through the low phase, so it masks the request while the enable register is still
switching just after the falling edge. Only the request enters a line of 10 dlygate4sd3_1 cells, so the line
switches in dump clocks alone. The phases are decoded from the clock, the request and the end of the line:

| Output | Cell | Function | Closes | Opens |
|---|---|---|---|---|
| phi1 | and2b_1 | clock & !delayed | clock rises, or the line falls after a dump | clock falls |
| dump | and2_1 | request & delayed | the line rises | the request falls at the rising edge |
| guard | nor2_1 | !(request \| delayed) | the line falls | the request rises |
| phi1_b, dump_b | inv_1 | complements | | |

In a clock whose enable is 0 the request stays low, so guard, dump and the line never move. Each gap is the
delay of the line, about 2.5 ns at ff_hot.

### Decision clock

The two cells on the decision register's clock are there for the simulator. When cmp rises late in the high
phase, the decision register's master opens at the falling edge while its slave closes. With a slow clock edge,
a time step that spanned both let the new cmp through to the decision, and the enable register took it in the
same step, so a packet was dumped a clock early. With the decision register's clock 0.6 ns late, the enable has
taken the decision before the decision register moves, and the request needs both. See register-flip.md.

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
| tt | 3.457 ns | 3.54 ns | 495.9 ns | 495.6 ns | 0 |
| ss_cold | 2.27 ns | 2.818 ns | 496.2 ns | 496.2 ns | 0 |
| ff_hot | 2.468 ns | 2.53 ns | 497.0 ns | 496.8 ns | 0 |

These are from `signoff sim signoff/culmen_count.toml phases --corner CORNER` on the logic of commit 01da924. The same
decks with a maximum step of 0.05 ns in place of 1 ns (run by hand with `ngspice -b` on copies of the run
decks) gave the same figures within 0.001 ns at all three corners. The smallest gap at the crossings is
2.18 ns, at ff, 1.98 V and -40 C (crossings.md).

The netlist has 21 cells and 188 transistors.

## Simulation

The phases deck sets `.option chgtol=1e-16`, because its gaps are read to 0.01 ns. The whole-circuit benches
run Gear steps at trtol=1 with the default charge tolerance, and their registers are kept right by the decision
clock above and by the knots on the bench clock's edges (register-flip.md).

Note that the kit's Verilog models give the combinational cells no delay, so in Icarus the delay line is
zero and the three phases change in the same time step.
