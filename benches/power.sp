culmen-count supply power at 45 nA
.include ../spice/culmen_count.spice
.include photodiode.spice
.param period=1u first_edge=200n
.include sources.spice

* 1 MHz clock, 2 ns edges
vclock clock_drive 0 pulse(0 {vdd} {first_edge} 2n 2n {period/2-2n} {period})

xpd iin 0 photodiode iph=45n
xchip vdd 0 iin vref clk vint dump rst_n enable culmen_count
.ic v(vint)=0.8 v(iin)=0

* 40 us of start-up, then the mean over 20 clocks
.tran 1n 60.2u 0 20n
.meas tran supply_current avg i(vsupply) from=40.2u to=60.2u
.meas tran power_uw param='-supply_current*vdd*1e6'
.end
