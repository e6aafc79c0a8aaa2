culmen-count packet step of one forced dump into the core, for the comparator's hysteresis
.include photodiode.spice

vsupply vdd 0 {vdd}

* One forced dump of the core with its own bias. The packet sits at rest from the start, then guard opens,
* dump closes, phi1 opens and drive closes with 4 ns gaps.
xcore_bias vdd 0 core_vbp core_vbn core_vcp core_vcn core_vth core_clamp bias
vreference reference_drive 0 {vref}
rreference reference_drive vref 1k
creference vref 0 2p
vguard guard_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rguard guard_drive guard 100
vdump dump_drive 0 pwl(0 0 2.004u 0 2.006u {vdd})
rdump dump_drive dump 100
vphi1 phi1_drive 0 pwl(0 {vdd} 2.008u {vdd} 2.010u 0)
rphi1 phi1_drive phi1 100
vdrive drive_drive 0 pwl(0 0 2.012u 0 2.014u {vdd})
rdrive drive_drive drive 100
vdrive_b drive_b_drive 0 pwl(0 {vdd} 2.012u {vdd} 2.014u 0)
rdrive_b drive_b_drive drive_b 100
vlow_rest low_rest_drive 0 {vdd}
rlow_rest low_rest_drive low_rest 100
xpd sum 0 photodiode iph=0
xcore vdd 0 sum vint vref dump guard phi1 drive drive_b low_rest 0 low_rest core_vbp core_vbn core_vcp core_vcn core_clamp core
xloop vdd 0 vint core_vth decision core_vbn core_vbp comparator
cpin vint 0 0.2p
cdecision decision 0 5f
.ic v(vint)=0.88 v(sum)=0

* Gear steps, as in benches/comparator.sp.
.option method=gear

.control
* vint just before guard opens and 480 ns after drive closes
save v(vint)
tran 20n 3u
meas tran vint_charged find v(vint) at=1.99u > /dev/null
meas tran vint_dumped find v(vint) at=2.494u > /dev/null
let packet_step_v = vint_charged - vint_dumped
print packet_step_v
.endc
.end
