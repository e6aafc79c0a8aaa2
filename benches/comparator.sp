culmen-count comparator delay at 10 mV overdrive and hysteresis at both ends of the vint range, against the packet step

* packet_step is the fall of vint in one dump of benches/packet_step.sp at the same corner, which
* benches/comparator.py runs first.
.csparam supply={vdd}
.csparam packet_step_v={packet_step}

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbn vcp vcn vth clamp bias

* The ota that drives vint is modelled as 5 kohm, its closed-loop output impedance near 1 MHz, with the
* 0.2 pF pin load. The threshold input sees the same 5 kohm. The control section sets every level below.

* low end of the vint range
vlow_in low_drive 0 0.46
rlow_in low_drive low_inp 5k
clow_in low_inp 0 0.2p
vlow_ref low_ref_drive 0 0.46
rlow_ref low_ref_drive low_inn 5k
xlow vdd 0 low_inp low_inn low_out vbn vbp comparator
xlow_register 0 low_out vdd 0 0 vdd vdd low_q sky130_fd_sc_hd__dfrtp_1

* high end of the vint range
vhigh_in high_drive 0 1.14
rhigh_in high_drive high_inp 5k
chigh_in high_inp 0 0.2p
vhigh_ref high_ref_drive 0 1.14
rhigh_ref high_ref_drive high_inn 5k
xhigh vdd 0 high_inp high_inn high_out vbn vbp comparator
xhigh_register 0 high_out vdd 0 0 vdd vdd high_q sky130_fd_sc_hd__dfrtp_1

* wire to the decision register, estimate
clow_out low_out 0 5f
chigh_out high_out 0 5f


* Trip points are read with Gear steps. With the trapezoidal steps of the whole-circuit benches the trip
* points at ff_hot moved by up to 0.33 mV from the Gear figures, 11% of the hysteresis.
.option method=gear

.control
let middle = supply / 2

* threshold of the started bias
save v(vth)
tran 20n 20u
meas tran vth_v find v(vth) at=20u > /dev/null
print vth_v

* benches/comparator.py gives packet_step only within 0.1 V to 0.3 V
if (vth_v gt 0.6) & (vth_v lt 1.0)

  set packet_step = $&packet_step_v

  * common modes at vth - 0.34 V and vth + 0.34 V
  let low_common = vth_v - 0.34
  let high_common = vth_v + 0.34
  let low_start = low_common - 0.03
  let low_top = low_common + 0.03
  let high_start = high_common - 0.03
  let high_top = high_common + 0.03
  alter vlow_ref dc = $&low_common
  alter vhigh_ref dc = $&high_common

  * coarse trip points on a 0.25 mV/us ramp over 60 mV
  alter @vlow_in[pwl] = [ 0 $&low_start 5u $&low_start 245u $&low_top 485u $&low_start ]
  alter @vhigh_in[pwl] = [ 0 $&high_start 5u $&high_start 245u $&high_top 485u $&high_start ]
  save v(low_inp) v(low_out) v(high_inp) v(high_out)
  tran 50n 485u
  let coarse_crossings = 0
  let last = length(time) - 1
  let before = last - 1
  foreach side low high
    let output_high = v({$side}_out) gt middle
    let changes = output_high[1,$&last] - output_high[0,$&before]
    let coarse_crossings = coarse_crossings + mean(abs(changes)) * last
  end
  print coarse_crossings

  * Each output must cross once up and once down. A comparator that chatters at its trip point gives no
  * figure, because its first crossings would not be its trip points.
  if abs(coarse_crossings - 4) lt 0.5
    meas tran low_rise_coarse find v(low_inp) when v(low_out)=$&middle rise=1 > /dev/null
    meas tran low_fall_coarse find v(low_inp) when v(low_out)=$&middle fall=1 > /dev/null
    meas tran high_rise_coarse find v(high_inp) when v(high_out)=$&middle rise=1 > /dev/null
    meas tran high_fall_coarse find v(high_inp) when v(high_out)=$&middle fall=1 > /dev/null

    * Fine trip points from 2 mV outside the coarse ones, at most 0.25 mV/us and at most 2 ns a step. A
    * 50 ns step lets the solver jump to the other output state before the trip point, which moved the
    * hysteresis by up to 0.5 mV at ff_hot.
    let low_bottom = low_fall_coarse - 0.002
    let low_peak = low_rise_coarse + 0.002
    let high_bottom = high_fall_coarse - 0.002
    let high_peak = high_rise_coarse + 0.002
    alter @vlow_in[pwl] = [ 0 $&low_bottom 5u $&low_bottom 45u $&low_peak 85u $&low_bottom ]
    alter @vhigh_in[pwl] = [ 0 $&high_bottom 5u $&high_bottom 45u $&high_peak 85u $&high_bottom ]
    tran 1n 85u 0 2n
    let fine_crossings = 0
    let last = length(time) - 1
    let before = last - 1
    foreach side low high
      let output_high = v({$side}_out) gt middle
      let changes = output_high[1,$&last] - output_high[0,$&before]
      let fine_crossings = fine_crossings + mean(abs(changes)) * last
    end
    print fine_crossings
  else
    let fine_crossings = 0
  end

  if abs(fine_crossings - 4) lt 0.5
    meas tran low_rise_v find v(low_inp) when v(low_out)=$&middle rise=1 > /dev/null
    meas tran low_fall_v find v(low_inp) when v(low_out)=$&middle fall=1 > /dev/null
    meas tran high_rise_v find v(high_inp) when v(high_out)=$&middle rise=1 > /dev/null
    meas tran high_fall_v find v(high_inp) when v(high_out)=$&middle fall=1 > /dev/null
    let hysteresis_low_mv = 1e3 * (low_rise_v - low_fall_v)
    let hysteresis_high_mv = 1e3 * (high_rise_v - high_fall_v)
    let hysteresis_low_pct = hysteresis_low_mv / (10 * $packet_step)
    let hysteresis_high_pct = hysteresis_high_mv / (10 * $packet_step)
    print hysteresis_low_mv hysteresis_high_mv
    print hysteresis_low_pct hysteresis_high_pct

    * steps from 100 mV beyond the other trip point to 10 mV past the trip point, 1 ns edges
    set low_rise = $&low_rise_v
    set low_fall = $&low_fall_v
    set high_rise = $&high_rise_v
    set high_fall = $&high_fall_v
    let low_below = low_fall_v - 0.1
    let low_over = low_rise_v + 0.01
    let low_above = low_rise_v + 0.1
    let low_under = low_fall_v - 0.01
    let high_below = high_fall_v - 0.1
    let high_over = high_rise_v + 0.01
    let high_above = high_rise_v + 0.1
    let high_under = high_fall_v - 0.01
    alter @vlow_in[pwl] = [ 0 $&low_below 4u $&low_below 4.001u $&low_over 8u $&low_over 8.001u $&low_above 12u $&low_above 12.001u $&low_under 16u $&low_under ]
    alter @vhigh_in[pwl] = [ 0 $&high_below 4u $&high_below 4.001u $&high_over 8u $&high_over 8.001u $&high_above 12u $&high_above 12.001u $&high_under 16u $&high_under ]
    tran 0.5n 16u
    meas tran low_rise_start when v(low_inp)=$low_rise rise=1 from=4u > /dev/null
    meas tran low_rise_end when v(low_out)=$&middle rise=1 from=4u > /dev/null
    meas tran low_fall_start when v(low_inp)=$low_fall fall=1 from=12u > /dev/null
    meas tran low_fall_end when v(low_out)=$&middle fall=1 from=12u > /dev/null
    meas tran high_rise_start when v(high_inp)=$high_rise rise=1 from=4u > /dev/null
    meas tran high_rise_end when v(high_out)=$&middle rise=1 from=4u > /dev/null
    meas tran high_fall_start when v(high_inp)=$high_fall fall=1 from=12u > /dev/null
    meas tran high_fall_end when v(high_out)=$&middle fall=1 from=12u > /dev/null
    let delay_rise_low_ns = 1e9 * (low_rise_end - low_rise_start)
    let delay_fall_low_ns = 1e9 * (low_fall_end - low_fall_start)
    let delay_rise_high_ns = 1e9 * (high_rise_end - high_rise_start)
    let delay_fall_high_ns = 1e9 * (high_fall_end - high_fall_start)
    let delays = vector(4)
    let delays[0] = delay_rise_low_ns
    let delays[1] = delay_fall_low_ns
    let delays[2] = delay_rise_high_ns
    let delays[3] = delay_fall_high_ns
    let delay_ns = vecmax(delays)
    print delay_rise_low_ns delay_fall_low_ns delay_rise_high_ns delay_fall_high_ns
    print delay_ns
  else
    echo "a comparator output crossed more or less than once each way on a ramp, so no trip point is given"
  end
else
  echo "vth is outside 0.6 V to 1.0 V, so no figure is given"
end
.endc
.end
