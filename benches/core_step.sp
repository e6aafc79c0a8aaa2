core: fall of vint in one dump of each packet, the core alone with the bias and its pin loads
.include ../spice/bias.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbn vcp vcn vth clamp bias

* packet reference behind its source impedance and pin capacitance
vreference reference_drive 0 {vref}
rreference reference_drive vref 1k
creference vref 0 2p

* phases as the logic drives them in two dump clocks
* The 60 fF packet is dumped at the falling edge at 1 us and recharged at the rising edge at 2 us, the 6 fF
* packet at 3 us and 4 us. Each edge moves the switches in the logic's order, 5 ns apart.
vguard guard 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 2.005u 0 2.007u {vdd} 3u {vdd} 3.002u 0 4.005u 0 4.007u {vdd})
vdump dump 0 pwl(0 0 1.005u 0 1.007u {vdd} 2u {vdd} 2.002u 0 3.005u 0 3.007u {vdd} 4u {vdd} 4.002u 0)
vphi1 phi1 0 pwl(0 {vdd} 1.01u {vdd} 1.012u 0 2.015u 0 2.017u {vdd})
vdrive drive 0 pwl(0 0 1.015u 0 1.017u {vdd} 2.01u {vdd} 2.012u 0)
vdrive_b drive_b 0 pwl(0 {vdd} 1.015u {vdd} 1.017u 0 2.01u 0 2.012u {vdd})
vphi1_low phi1_low 0 pwl(0 {vdd} 3.01u {vdd} 3.012u 0 4.015u 0 4.017u {vdd})
vdrive_low drive_low 0 pwl(0 0 3.015u 0 3.017u {vdd} 4.01u {vdd} 4.012u 0)
vdrive_low_b drive_low_b 0 pwl(0 {vdd} 3.015u {vdd} 3.017u 0 4.01u 0 4.012u {vdd})

xcore vdd 0 sum vint vref dump guard phi1 drive drive_b phi1_low drive_low drive_low_b vbp vbn vcp vcn clamp core
xpd sum 0 photodiode iph=0
cpin vint 0 0.2p
.ic v(vint)=0.9 v(sum)=0

.tran 1n 4.5u 0 5n

.control
save v(vint) v(vth)
run

* each step is read after t has returned to vss, so charge coupled from t is inside it
meas tran before find v(vint) at=0.99u
meas tran after find v(vint) at=2.3u
meas tran before_low find v(vint) at=2.99u
meas tran after_low find v(vint) at=4.3u
meas tran threshold find v(vth) at=0.99u
let step_v = before - after
let step_low_v = before_low - after_low
print step_v step_low_v
echo "vint_before_v = $&before"
echo "vth_v = $&threshold"
.endc
.end
