culmen-count integrator loop gain by Tian's method, dump closed and dump open, at vth and both ends of the vint range, and the OTA gain over the vint range
.include ../spice/ota.spice
.include ../spice/packet.spice
.include photodiode.spice

* The loop closes inside core, so it is rebuilt here from the schematic of core's own parts to open it at
* the ota output. This deck therefore simulates the schematic, not the extracted core.

* packet step, two packet units against the sixteen of cf
.param qcf={vref * 2 / 16}
.csparam qcf={qcf}

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbn vcp vcn vth clamp bias

* packet reference behind its source impedance and pin capacitance
vreference reference_drive 0 {vref}
rreference reference_drive vref 1k
creference vref 0 2p

* dump closed: guard and phi1 open, drive closed, the low-light plate at rest
xota_dump vdd 0 0 sum_dump ota_dump vbp vbn vcp vcn ota
vprobe_dump ota_dump vint_dump dc 0 ac 0
iinject_dump 0 vint_dump dc 0 ac 0
vload_dump vint_dump load_dump dc 0
xcf_dump sum_dump load_dump sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 m=16 mf=16  $ exactly xcf of core
xcsum_dump sum_dump 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ exactly xcsum of core
xclamp_dump sum_dump 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ xclamp of core, open
xpacket_dump vdd 0 vref sum_dump vdd 0 0 vdd 0 vdd 0 vdd packet
xpd_dump sum_dump 0 photodiode iph=20n
xcomparator_dump vdd 0 load_dump vth decision_dump vbn vbp comparator
cpin_dump load_dump 0 0
lservo_dump load_dump servo_dump 1e9
vlevel_dump level_dump vth dc 0
eservo_dump servo_dump sum_dump level_dump 0 1

* dump open: guard and phi1 closed, drive open
xota_hold vdd 0 0 sum_hold ota_hold vbp vbn vcp vcn ota
vprobe_hold ota_hold vint_hold dc 0 ac 0
iinject_hold 0 vint_hold dc 0 ac 0
vload_hold vint_hold load_hold dc 0
xcf_hold sum_hold load_hold sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 m=16 mf=16  $ exactly xcf of core
xcsum_hold sum_hold 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ exactly xcsum of core
xclamp_hold sum_hold 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ xclamp of core, open
xpacket_hold vdd 0 vref sum_hold 0 vdd vdd 0 vdd vdd 0 vdd packet
xpd_hold sum_hold 0 photodiode iph=20n
xcomparator_hold vdd 0 load_hold vth decision_hold vbn vbp comparator
cpin_hold load_hold 0 0
lservo_hold load_hold servo_hold 1e9
vlevel_hold level_hold vth dc 0
eservo_hold servo_hold sum_hold level_hold 0 1

* wire load, estimate, as in core
csum_dump sum_dump 0 5f
cvint_dump load_dump 0 5f
csum_hold sum_hold 0 5f
cvint_hold load_hold 0 5f

* Sparse 1.3 in place of the configuration's KLU: with KLU the operating point of the open loop at tt settled
* with vint at 0.03 V, and the deck is short enough that the solver costs nothing here.
.option sparse

.save v(vth) v(sum_dump) v(ota_dump) v(vint_dump) i(vprobe_dump) i(vload_dump)
.save v(sum_hold) v(ota_hold) v(vint_hold) i(vprobe_hold) i(vload_hold)

.control
set wr_singlescale
op
let vth_v = v(vth)
set vth_text = "$&vth_v"

* loop gain with nothing on vint but the comparator and wiring, then with 0.2 pF of pin load, each at vth and
* at both ends of the vint range
* vlevel moves the servo's target, and with it vint. Each operating point is recorded with its load and shift,
* and no loop gain is taken from one whose vint is more than 50 mV from its target.
setplot const
let edge = qcf + 0.1
echo > operating_point.txt
foreach load bare pin
  strcmp bare_load $load bare
  if $bare_load ne 0
    alter cpin_dump 0.2p
    alter cpin_hold 0.2p
    let load_code = 1
  else
    alter cpin_dump 0
    alter cpin_hold 0
    let load_code = 0
  end
  foreach level low vth high
    setplot const
    strcmp low_level $level low
    strcmp high_level $level high
    let shift = 0
    if $low_level = 0
      let shift = -edge
    end
    if $high_level = 0
      let shift = edge
    end
    alter vlevel_dump dc = $&shift
    alter vlevel_hold dc = $&shift
    op
    let vint_dump_v = v(vint_dump)
    let vint_hold_v = v(vint_hold)
    let target_v = v(vth) + const.shift
    let offset_dump_uv = 1e6 * v(sum_dump)
    let offset_hold_uv = 1e6 * v(sum_hold)
    print vint_dump_v vint_hold_v target_v offset_dump_uv offset_hold_uv
    echo "$&const.load_code $&const.shift $vth_text $&vint_dump_v $&vint_hold_v" >> operating_point.txt
    if (abs(vint_dump_v - target_v) < 0.05) & (abs(vint_hold_v - target_v) < 0.05)
      alter vprobe_dump acmag=1
      ac dec 20 100 1g
      wrdata dump_{$load}_{$level}_voltage.txt v(ota_dump) v(vint_dump) i(vprobe_dump) i(vload_dump) v(sum_dump)
      alter vprobe_dump acmag=0
      alter iinject_dump acmag=1
      ac dec 20 100 1g
      wrdata dump_{$load}_{$level}_current.txt v(ota_dump) v(vint_dump) i(vprobe_dump) i(vload_dump) v(sum_dump)
      alter iinject_dump acmag=0
      alter vprobe_hold acmag=1
      ac dec 20 100 1g
      wrdata hold_{$load}_{$level}_voltage.txt v(ota_hold) v(vint_hold) i(vprobe_hold) i(vload_hold) v(sum_hold)
      alter vprobe_hold acmag=0
      alter iinject_hold acmag=1
      ac dec 20 100 1g
      wrdata hold_{$load}_{$level}_current.txt v(ota_hold) v(vint_hold) i(vprobe_hold) i(vload_hold) v(sum_hold)
      alter iinject_hold acmag=0
    else
      echo "vint is more than 50 mV from its target at the operating point, so no loop gain is taken"
    end
  end
end
alter vlevel_dump dc = 0
alter vlevel_hold dc = 0

* gain over the vint range
* The servo steps vint from 10 mV below vth - qcf - 0.25 V to 10 mV above vth + qcf + 0.1 V, so that the
* post script can interpolate at both ends. At each step the ota gain is v(out)/v(sum) at 10 Hz, far below
* the ota's own pole. Each row carries the target, vint and the frequency of the ac plot that it was read
* from, because a failed operating point or ac run leaves the previous vectors in place.
setplot const
let range_low = $vth_text - qcf - 0.26
let range_high = $vth_text + qcf + 0.11
let steps = 64
echo "$vth_text $&qcf $&steps" > gain_range.txt
alter vprobe_hold acmag=1
let step = 0
echo > gain_sweep.txt
while step <= steps
  setplot const
  let target = range_low + (range_high - range_low) * step / steps
  let shift = target - $vth_text
  set target_text = "$&target"
  alter vlevel_hold dc = $&shift
  op
  let vint_level = v(vint_hold)
  set vint_text = "$&vint_level"
  ac lin 1 10 10
  let gain_level = db(v(ota_hold) / v(sum_hold))
  let gain_frequency = real(frequency)
  echo "$target_text $vint_text $&gain_level $&gain_frequency" >> gain_sweep.txt
  let step = step + 1
end
.endc
.end
