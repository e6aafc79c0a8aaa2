culmen-count bias start-up from a 10 us supply ramp

vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vdd 0 vbp vbn vcp vcn vth bias

* reference current through a unit nmos on vbn
vsense vdd sense_drain dc 0
xsense sense_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the started state, for the operating point only
.nodeset v(vbn)=0.64 v(vbp)={vdd-1.1}
.save i(vsense)

.control
op
let reference_op_ua = 1e6 * i(vsense)

tran 20n 200u
let reference = i(vsense)
let reference_op_ua = op1.reference_op_ua
let reference_final_ua = 1e6 * reference[length(reference) - 1]
print reference_op_ua reference_final_ua

* a bias that never started gives no figure
if abs(reference_final_ua - reference_op_ua) < 0.1 * abs(reference_op_ua)
  let error = abs(1e6 * reference - reference_final_ua) / abs(reference_final_ua)
  meas tran settle_time when error=0.02 fall=last
  let settle_us = 1e6 * settle_time
  print settle_us
else
  echo "the reference current at 200 us is more than 10% from its operating point, so no settling time is given"
end
.endc
.end
