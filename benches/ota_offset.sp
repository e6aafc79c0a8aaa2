culmen-count OTA input offset at vint = vth

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbn vcp vcn vth clamp bias

* packet reference behind its source impedance
vreference reference_drive 0 {vref}
rreference reference_drive vref 1k

* The core idles with guard and both phi1 closed. The servo holds the summing node at vint less vth, so at the
* operating point the summing node is the input offset within 1/A of it.
xcore vdd 0 sum vint vref 0 vdd vdd 0 vdd vdd 0 vdd vbp vbn vcp vcn clamp core
eservo sum 0 vint vth 1

.control
op
let vint_v = v(vint)
let vth_v = v(vth)
print vint_v vth_v

* no offset from an operating point off vth
if abs(vint_v - vth_v) lt 0.05
  let offset_uv = 1e6 * v(sum)
  print offset_uv
else
  echo "vint at the operating point is more than 50 mV from vth, so no offset is given"
end
.endc
.end
