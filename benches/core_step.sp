core: fall of vint in one dump, the core alone with the bias and its pin loads
.include ../spice/bias.spice
.include photodiode.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbn vcp vcn vth bias

* packet reference behind its source impedance and pin capacitance
vreference reference_drive 0 {vref}
rreference reference_drive vref 1k
creference vref 0 2p

* phases as the logic drives them: phi1 charges until 1 us, then guard opens and dump closes until 2 us
vphi1 phi1 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vphi1_b phi1_b 0 pwl(0 0 1u 0 1.002u {vdd})
vguard guard 0 pwl(0 {vdd} 1.005u {vdd} 1.007u 0 2.005u 0 2.007u {vdd})
vdump dump 0 pwl(0 0 1.01u 0 1.012u {vdd} 2u {vdd} 2.002u 0)
vdump_b dump_b 0 pwl(0 {vdd} 1.01u {vdd} 1.012u 0 2u 0 2.002u {vdd})

xcore vdd 0 sum vint vref phi1 phi1_b dump dump_b guard vbp vbn vcp vcn core
xpd sum 0 photodiode iph=0
cpin vint 0 0.2p
.ic v(vint)=0.9 v(sum)=0

.tran 1n 2.5u 0 5n

.control
save v(vint) v(vth)
run
meas tran before find v(vint) at=0.99u
meas tran after find v(vint) at=2.3u
meas tran threshold find v(vth) at=0.99u
let step_v = before - after
print step_v
echo "vint_before_v = $&before"
echo "vth_v = $&threshold"
.endc
.end
