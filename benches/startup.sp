culmen-count bias start-up from a supply ramp and after supply dips of 1 us and 10 us
.include photodiode.spice

* supply
* A 10 us ramp from zero, then from the running state a dip to 0 V of 1 us and one of 10 us, each followed
* by the same ramp. Each ramp is read 200 us after it starts, just before the next dip.
.param ramp=10u fall=100n window=200u
.param second={window+2u+fall+1u}
.param third={second+window+2u+fall+10u}
.param stop={third+window}
.csparam window={window} second={second} third={third} stop={stop}
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd}
+ {second-1u-fall} {vdd} {second-1u} 0 {second} 0 {second+ramp} {vdd}
+ {third-10u-fall} {vdd} {third-10u} 0 {third} 0 {third+ramp} {vdd})

xbias vdd 0 vbp vbn vcp vcn vth clamp bias

* loads on the bias lines
* The core idles with guard and phi1 closed, its switch gates on the supply as the phase logic holds them.
* The servo sets vint to vth for the operating point alone, because 1 GH carries less than 1 pA within the run.
xcore vdd 0 sum vint vref 0 vdd vdd 0 vdd vdd 0 vdd vbp vbn vcp vcn clamp core
xpd sum 0 photodiode iph=0
lservo vint servo 1e9
eservo servo sum vth 0 1
cpin vint 0 0.2p
xcomparator vdd 0 vint vth decision vbn vbp comparator
cdecision decision 0 5f

* packet reference behind its source impedance and pin capacitance
vreference reference_drive 0 {vref}
rreference reference_drive vref 1k
creference vref 0 2p

* wire loads between blocks, estimate, as in the top level
cvbp vbp 0 10f
cvbn vbn 0 10f
cvcp vcp 0 5f
cvcn vcn 0 5f
cvth vth 0 10f

* reference current through a unit nmos on vbn
vsense vdd sense_drain dc 0
xsense sense_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1 Tohm from every node to ground. Near 0 V of supply the packet's plates and the OTA's inner nodes float, and
* the transient stopped there on a time step too small at one corner or another, with KLU or Sparse and with
* trapezoidal or Gear steps. 1 pA a volt is nothing against the bias's microamperes.
.option rshunt=1e12

* the started state, for the operating point only
.nodeset v(vbn)=0.64 v(vbp)={vdd-1.1}
.save i(vsense) @m.xbias.xkick.msky130_fd_pr__nfet_01v8[id]

.control
op
let reference_op_ua = 1e6 * i(vsense)
let kick_op_pa = 1e12 * abs(@m.xbias.xkick.msky130_fd_pr__nfet_01v8[id])
let pullup_na = 1e9 * abs(@m.xbias.xpullup4.msky130_fd_pr__pfet_01v8[id])
print reference_op_ua kick_op_pa pullup_na

tran 20n $&stop 0 200n
let reference_op_ua = op1.reference_op_ua
let reference = 1e6 * i(vsense)
let kick = 1e12 * abs(@m.xbias.xkick.msky130_fd_pr__nfet_01v8[id])
let starts = vector(3)
let starts[1] = second
let starts[2] = third

* final value, settling time and kick current of each ramp
let finals = vector(3)
let settles = vector(3)
let index = 0
foreach ramp first second third
  let begin = starts[index]
  let end = begin + window
  let settle_time = -1
  meas tran final find reference at=$&end > /dev/null
  meas tran kick_end find kick at=$&end > /dev/null
  let error = abs(reference - final) / abs(final)
  meas tran settle_time when error=0.02 fall=last from=$&begin to=$&end > /dev/null
  let reference_{$ramp}_ua = final
  let kick_{$ramp}_pa = kick_end
  print reference_{$ramp}_ua kick_{$ramp}_pa
  let finals[index] = final
  let settles[index] = 1e6 * (settle_time - begin)
  let index = index + 1
end

* a bias that never starts or never restarts gives no figure
let off = abs(finals - reference_op_ua) ge 0.1 * abs(reference_op_ua)
if (vecmax(off) lt 0.5) & (vecmin(settles) ge 0)
  let settle_first_us = settles[0]
  let settle_second_us = settles[1]
  let settle_third_us = settles[2]
  let settle_us = vecmax(settles)
  print settle_first_us settle_second_us settle_third_us settle_us
else
  echo "a reference current 200 us after a ramp is more than 10% from its operating point or never settles, so no settling time is given"
end
.endc
.end
