phases: non-overlap, phase widths and idle clocks of ctrl_phase in both ranges

.param vdd=1.8 period=1u clocks=13
.csparam supply={vdd}
.csparam period={period}
.csparam clocks={clocks}

vsupply vdd 0 {vdd}

* clock, first rising edge at 0.5 us
vclock clock_drive 0 pulse(0 {vdd} 0.5u 2n 2n {period/2-2n} {period})
rclock clock_drive clk 100

vreset reset_drive 0 pwl(0 0 0.2u 0 0.202u {vdd})
rreset reset_drive rst_n 1k

* decisions 0 1 0 1 1 0 1 1 1 0 1 0 0, changing in either half of the clock before
vcmp cmp_drive 0 pwl(0 0 0.75u 0 0.752u {vdd} 2.25u {vdd} 2.252u 0 2.75u 0 2.752u {vdd} 4.75u {vdd} 4.752u 0
+ 6.25u 0 6.252u {vdd} 9.25u {vdd} 9.252u 0 9.75u 0 9.752u {vdd} 11.25u {vdd} 11.252u 0)
rcmp cmp_drive cmp 1k

* range, low light in clocks 6 to 8 and 11 to 12
* It changes once inside a dump of the other range (5.25 us), once between dumps of the two ranges (8.75 us)
* and twice around idle clocks (10.75 us and 12.25 us).
vlow_light low_light_drive 0 pwl(0 0 5.25u 0 5.252u {vdd} 8.75u {vdd} 8.752u 0 10.75u 0 10.752u {vdd}
+ 12.25u {vdd} 12.252u 0)
rlow_light low_light_drive low_light 1k

xlogic vdd 0 clk rst_n cmp low_light dump guard phi1 drive drive_b phi1_low drive_low drive_low_b enable ctrl_phase

* packet switch gates and wire, estimate
cdump dump 0 8f
cguard guard 0 8f
cphi1 phi1 0 8f
cdrive drive 0 10f
cdrive_b drive_b 0 10f
cphi1_low phi1_low 0 8f
cdrive_low drive_low 0 10f
cdrive_low_b drive_low_b 0 10f
cenable enable 0 5f

* The default charge tolerance (10 fC) hides the charge on a cell's inner nodes from the truncation
* error check, and a long step across a clock edge then flips the decision register. Gear steps, because
* the gaps are read to 0.01 ns. The whole-circuit benches' trtol of 1 is put back to ngspice's 7 here, which
* moved no gap by more than 0.01 ns at tt and took a third less time.
.option chgtol=1e-16 method=gear trtol=7
.tran 0.1n {0.5u + (clocks + 0.2) * period} 0 5n

.control
save v(clk) v(cmp) v(low_light) v(dump) v(guard) v(phi1) v(drive) v(drive_b) v(phi1_low) v(drive_low) v(drive_low_b)
run

let low = 0.1 * supply
let high = 0.9 * supply
let middle = 0.5 * supply
let lead = 0.1 * period

let gap_gd = period
let gap_pd = period
let gap_phd = period
let width_dump = period
let width_drive = period
let moves = 0
let dumps_normal = 0
let dumps_low = 0

* A switch is closing once its gate passes 10% of the swing, and open once its gate is back within 10% of
* its rail, for drive both gates. A failed measure is unlet, so anything built on it voids the run.
let k = 1
while k le clocks
  unlet edge_rise edge_fall edge_next level in_low
  let following = k + 1
  meas tran edge_rise when v(clk)=$&middle rise=$&k > /dev/null
  meas tran edge_fall when v(clk)=$&middle fall=$&k > /dev/null
  meas tran edge_next when v(clk)=$&middle rise=$&following > /dev/null
  meas tran level find v(cmp) at=$&edge_rise > /dev/null
  meas tran in_low find v(low_light) at=$&edge_fall > /dev/null

  if in_low gt middle
    set phi = phi1_low
    set drv = drive_low
    set drv_b = drive_low_b
    set other_phi = phi1
    set other_drv = drive
    set other_drv_b = drive_b
  else
    set phi = phi1
    set drv = drive
    set drv_b = drive_b
    set other_phi = phi1_low
    set other_drv = drive_low
    set other_drv_b = drive_low_b
  end

  let start = edge_rise + 0.25 * period
  let stop = edge_next + 0.05 * period

  if level gt middle
    if in_low gt middle
      let dumps_low = dumps_low + 1
    else
      let dumps_normal = dumps_normal + 1
    end

    * falling edge: guard opens, dump closes, phi1 opens, drive closes
    unlet guard_open dump_close dump_full phi1_open drive_close_true drive_close_comp drive_full_true drive_full_comp
    let start = edge_fall - lead
    meas tran guard_open when v(guard)=$&low fall=1 td=$&start > /dev/null
    meas tran dump_close when v(dump)=$&low rise=1 td=$&start > /dev/null
    meas tran dump_full when v(dump)=$&high rise=1 td=$&start > /dev/null
    meas tran phi1_open when v($phi)=$&low fall=1 td=$&start > /dev/null
    meas tran drive_close_true when v($drv)=$&low rise=1 td=$&start > /dev/null
    meas tran drive_close_comp when v($drv_b)=$&high fall=1 td=$&start > /dev/null
    meas tran drive_full_true when v($drv)=$&high rise=1 td=$&start > /dev/null
    meas tran drive_full_comp when v($drv_b)=$&low fall=1 td=$&start > /dev/null
    let drive_close = (drive_close_true + drive_close_comp - abs(drive_close_true - drive_close_comp)) / 2
    let drive_full = (drive_full_true + drive_full_comp + abs(drive_full_true - drive_full_comp)) / 2
    let gap = dump_close - guard_open
    let gap_gd = (gap_gd + gap - abs(gap_gd - gap)) / 2
    let gap = phi1_open - dump_close
    let gap_pd = (gap_pd + gap - abs(gap_pd - gap)) / 2
    let gap = drive_close - phi1_open
    let gap_phd = (gap_phd + gap - abs(gap_phd - gap)) / 2

    * rising edge: dump opens, guard closes, drive opens, phi1 closes
    unlet dump_leave dump_open guard_close drive_leave_true drive_leave_comp drive_open_true drive_open_comp phi1_close
    let start = edge_next - lead
    meas tran dump_leave when v(dump)=$&high fall=1 td=$&start > /dev/null
    meas tran dump_open when v(dump)=$&low fall=1 td=$&start > /dev/null
    meas tran guard_close when v(guard)=$&low rise=1 td=$&start > /dev/null
    meas tran drive_leave_true when v($drv)=$&high fall=1 td=$&start > /dev/null
    meas tran drive_leave_comp when v($drv_b)=$&low rise=1 td=$&start > /dev/null
    meas tran drive_open_true when v($drv)=$&low fall=1 td=$&start > /dev/null
    meas tran drive_open_comp when v($drv_b)=$&high rise=1 td=$&start > /dev/null
    meas tran phi1_close when v($phi)=$&low rise=1 td=$&start > /dev/null
    let drive_leave = (drive_leave_true + drive_leave_comp - abs(drive_leave_true - drive_leave_comp)) / 2
    let drive_open = (drive_open_true + drive_open_comp + abs(drive_open_true - drive_open_comp)) / 2
    let gap = guard_close - dump_open
    let gap_gd = (gap_gd + gap - abs(gap_gd - gap)) / 2
    let gap = phi1_close - dump_open
    let gap_pd = (gap_pd + gap - abs(gap_pd - gap)) / 2
    let gap = phi1_close - drive_open
    let gap_phd = (gap_phd + gap - abs(gap_phd - gap)) / 2
    let span = dump_leave - dump_full
    let width_dump = (width_dump + span - abs(width_dump - span)) / 2
    let span = drive_leave - drive_full
    let width_drive = (width_drive + span - abs(width_drive - span)) / 2

    * the other range's capacitor stays on vss through the whole clock
    unlet phi1_lowest drive_highest drive_b_lowest
    let start = edge_rise + 0.25 * period
    meas tran phi1_lowest min v($other_phi) from=$&start to=$&stop > /dev/null
    meas tran drive_highest max v($other_drv) from=$&start to=$&stop > /dev/null
    meas tran drive_b_lowest min v($other_drv_b) from=$&start to=$&stop > /dev/null
    if (phi1_lowest lt high) | (drive_highest gt low) | (drive_b_lowest lt high)
      let moves = moves + 1
    end
  else
    * idle clock: no switch gate moves from after the rising edge to just after the next one
    unlet guard_lowest dump_highest phi1_lowest drive_highest drive_b_lowest
    unlet phi1_low_lowest drive_low_highest drive_low_b_lowest
    meas tran guard_lowest min v(guard) from=$&start to=$&stop > /dev/null
    meas tran dump_highest max v(dump) from=$&start to=$&stop > /dev/null
    meas tran phi1_lowest min v(phi1) from=$&start to=$&stop > /dev/null
    meas tran drive_highest max v(drive) from=$&start to=$&stop > /dev/null
    meas tran drive_b_lowest min v(drive_b) from=$&start to=$&stop > /dev/null
    meas tran phi1_low_lowest min v(phi1_low) from=$&start to=$&stop > /dev/null
    meas tran drive_low_highest max v(drive_low) from=$&start to=$&stop > /dev/null
    meas tran drive_low_b_lowest min v(drive_low_b) from=$&start to=$&stop > /dev/null
    let held_high = (guard_lowest lt high) | (phi1_lowest lt high) | (drive_b_lowest lt high)
    let held_high = held_high | (phi1_low_lowest lt high) | (drive_low_b_lowest lt high)
    let held_low = (dump_highest gt low) | (drive_highest gt low) | (drive_low_highest gt low)
    if held_high | held_low
      let moves = moves + 1
    end
  end
  let k = k + 1
end

* Both ranges must have dumped, or the gaps and widths would stand at their starting values.
if (dumps_normal gt 0) & (dumps_low gt 0)
  let gap_guard_dump_ns = gap_gd * 1e9
  let gap_phi1_dump_ns = gap_pd * 1e9
  let gap_phi1_drive_ns = gap_phd * 1e9
  let dump_min_ns = width_dump * 1e9
  let drive_min_ns = width_drive * 1e9
  echo "gap_guard_dump_ns = $&gap_guard_dump_ns"
  echo "gap_phi1_dump_ns = $&gap_phi1_dump_ns"
  echo "gap_phi1_drive_ns = $&gap_phi1_drive_ns"
  echo "dump_min_ns = $&dump_min_ns"
  echo "drive_min_ns = $&drive_min_ns"
  echo "idle_moves = $&moves"
else
  echo "phases: $&dumps_normal dump clocks in the normal range and $&dumps_low in the low-light range"
end
echo "normal_dump_clocks = $&dumps_normal"
echo "low_dump_clocks = $&dumps_low"
.endc

.end
