culmen-count supply power at 45 nA
.include ../spice/culmen_count.spice
.include photodiode.spice
.param period=1u first_edge=200n
.include sources.spice
.csparam supply={vdd}

* 1 MHz clock, 2 ns edges
vclock clock_drive 0 pulse(0 {vdd} {first_edge} 2n 2n {period/2-2n} {period})

xpd iin 0 photodiode iph=45n
xchip vdd 0 iin vref clk vint dump rst_n enable culmen_count
.ic v(vint)=0.8 v(iin)=0

* The phase logic is every cell a transistor, so its own supply current counts. At the whole-circuit
* benches' settings its registers flipped off their clock edges, so the charge tolerance and the step are
* tightened, and benches/registers.py gives the figure only if no register output changed away from its edge.
* Gear steps at ngspice's trtol of 7 took 887 s of CPU at tt against 1,448 s for trapezoidal steps at the
* benches' trtol of 1 (that run with more beside it), and moved the power by 0.2%. With a 5 ns step two
* register outputs changed away from their edges.
.option chgtol=1e-16 method=gear trtol=7

* The transient runs from the control section alone, because with a .tran line beside it the run was made twice.
.control
save v(dump) i(vsupply) v(xchip.xlogic.clock) v(xchip.xlogic.clock_tap_3) v(xchip.xlogic.decision) v(enable) v(xchip.xlogic.low_range) v(rst_n)
tran 1n 60.2u 0 1n

* 40 us of start-up, then the mean over 20 clocks
meas tran supply_current avg i(vsupply) from=40.2u to=60.2u
let supply_power_uw = -supply_current * supply * 1e6
print supply_power_uw
set wr_singlescale
wrdata registers.txt v(xchip.xlogic.clock) v(xchip.xlogic.clock_tap_3) v(xchip.xlogic.decision) v(enable) v(xchip.xlogic.low_range) v(rst_n)
.endc
.end
