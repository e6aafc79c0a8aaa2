# Phase logic

ctrl_phase holds the decision register, the dump enable register and the phase generator. It is written in
rtl/ctrl_phase.sv with the kit's cells instantiated by name, and `make logic` maps it with Yosys and writes
build/logic/ctrl_phase.spice, which the transistor benches simulate.

## Design

The decision register (dfrtp_1) samples cmp on the rising edge of the buffered clock. The dump enable
register (dfrtn_1) takes the decision on the falling edge, so the enable is stable for the whole dump phase
that follows. rst_n clears both registers asynchronously.

A line of 13 dlygate4sd3_1 cells delays the buffered clock. The early tap is 3 cells down and the late tap
is the end of the line. The phases are decoded from the clock, the two taps and the enable:

| Output | Cell | Function | Closes | Opens |
|---|---|---|---|---|
| phi1 | and2_1 | clock & late | late rises | clock falls |
| dump | nor3b_1 | enable & !clock & !late | late falls | clock rises |
| guard | a21bo_1 | (early & late) \| !enable | late rises | early falls |
| phi1_b, dump_b | inv_1 | complements | | |

In a clock whose enable is 0, guard is held high by !enable and dump is held low by the enable, so neither
moves. The enable changes just after the falling edge, while early and late are still high, which keeps both
gated terms blocked until it has settled (0.63 ns of margin at ss_cold, 0.68 ns at ff_hot). This is why
guard opens on the early tap and not on the clock.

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
| tt | 4.57 ns | 3.78 ns | 494.9 ns | 494.0 ns | 0 |
| ff_hot | 3.25 ns | 2.71 ns | 496.3 ns | 495.7 ns | 0 |
| ss_cold | 3.35 ns | 3.29 ns | 496.1 ns | 494.0 ns | 0 |

The ff_hot figures agree within 0.01 ns with a run whose maximum step is 0.05 ns.

The netlist has 21 cells and 192 transistors. It draws 0.45 uA at tt (0.8 uW) with a dump in half the clocks.

## Simulation

The deck sets `.option chgtol=1e-16`. With the default charge tolerance, a long step across a clock edge can
flip the decision register (see register-flip.md). Any run that carries this netlist needs a tolerance that
keeps the registers right. In the phases deck at tt with a 20 ns maximum step, the logic alone costs about
1.3 ms of CPU a time point and needs about 1,250 time points a clock with chgtol=1e-16, against about 300
with the default.

Note that the kit's Verilog models give the combinational cells no delay, so in Icarus the delay line is
zero and the three phases change in the same time step.
