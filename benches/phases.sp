phases: non-overlap, phase widths and idle clocks of ctrl_phase

.param vdd=1.8 period=1u clocks=16
.csparam supply={vdd}
.csparam period={period}
.csparam clocks={clocks}

vsupply vdd 0 {vdd}

* clock, first rising edge at 0.5 us
vclock clock_drive 0 pulse(0 {vdd} 0.5u 2n 2n {period/2-2n} {period})
rclock clock_drive clk 100

vreset reset_drive 0 pwl(0 0 0.2u 0 0.202u {vdd})
rreset reset_drive rst_n 1k

* decisions 0 1 0 0 1 1 1 0 1 0 0 0 1 1 0 1, changing in either half of the clock before
vcmp cmp_drive 0 pwl(0 0 0.75u 0 0.752u {vdd} 2.25u {vdd} 2.252u 0 3.75u 0 3.752u {vdd}
+ 7.25u {vdd} 7.252u 0 7.75u 0 7.752u {vdd} 9.25u {vdd} 9.252u 0 11.75u 0 11.752u {vdd}
+ 14.25u {vdd} 14.252u 0 14.75u 0 14.752u {vdd})
rcmp cmp_drive cmp 1k

xlogic vdd 0 clk rst_n cmp phi1 phi1_b dump dump_b guard enable ctrl_phase

* packet switch gates and wire, estimate
cphi1 phi1 0 15f
cphi1_b phi1_b 0 20f
cdump dump 0 10f
cdump_b dump_b 0 10f
cguard guard 0 8f

* The default charge tolerance (10 fC) hides the charge on a cell's inner nodes from the truncation
* error check, and a long step across a clock edge then flips the decision register. Gear steps, because
* the gaps are read to 0.01 ns.
.option chgtol=1e-16 method=gear
.tran 0.1n {0.5u + (clocks + 0.2) * period} 0 1n

.control
save v(clk) v(cmp) v(phi1) v(phi1_b) v(dump) v(dump_b) v(guard)
run

let low = 0.1 * supply
let high = 0.9 * supply
let middle = 0.5 * supply
let lead = 0.1 * period

let gap_pd = period
let gap_gd = period
let width_phi1 = period
let width_dump = period
let moves = 0
let dumps = 0

* A switch is closing once its gate passes 10% of the swing, and open once both gates are back
* within 10% of their rails. A failed measure is unlet, so anything built on it stops with an error.
let k = 1
while k le clocks
  unlet edge_rise edge_fall edge_next level
  let following = k + 1
  meas tran edge_rise when v(clk)=$&middle rise=$&k > /dev/null
  meas tran edge_fall when v(clk)=$&middle fall=$&k > /dev/null
  meas tran edge_next when v(clk)=$&middle rise=$&following > /dev/null
  meas tran level find v(cmp) at=$&edge_rise > /dev/null

  * phi1, fully driven
  unlet on_true on_comp off_true off_comp
  let start = edge_rise - lead
  meas tran on_true when v(phi1)=$&high rise=1 td=$&start > /dev/null
  meas tran on_comp when v(phi1_b)=$&low fall=1 td=$&start > /dev/null
  meas tran off_true when v(phi1)=$&high fall=1 td=$&start > /dev/null
  meas tran off_comp when v(phi1_b)=$&low rise=1 td=$&start > /dev/null
  let span = (off_true + off_comp - abs(off_true - off_comp)) / 2 - (on_true + on_comp + abs(on_true - on_comp)) / 2
  let width_phi1 = (width_phi1 + span - abs(width_phi1 - span)) / 2

  if level gt middle
    let dumps = dumps + 1

    * falling edge: phi1 and guard open, then dump closes
    unlet phi1_open_true phi1_open_comp guard_open dump_close_true dump_close_comp dump_full_true dump_full_comp
    let start = edge_fall - lead
    meas tran phi1_open_true when v(phi1)=$&low fall=1 td=$&start > /dev/null
    meas tran phi1_open_comp when v(phi1_b)=$&high rise=1 td=$&start > /dev/null
    meas tran guard_open when v(guard)=$&low fall=1 td=$&start > /dev/null
    meas tran dump_close_true when v(dump)=$&low rise=1 td=$&start > /dev/null
    meas tran dump_close_comp when v(dump_b)=$&high fall=1 td=$&start > /dev/null
    meas tran dump_full_true when v(dump)=$&high rise=1 td=$&start > /dev/null
    meas tran dump_full_comp when v(dump_b)=$&low fall=1 td=$&start > /dev/null
    let phi1_open = (phi1_open_true + phi1_open_comp + abs(phi1_open_true - phi1_open_comp)) / 2
    let dump_close = (dump_close_true + dump_close_comp - abs(dump_close_true - dump_close_comp)) / 2
    let dump_full = (dump_full_true + dump_full_comp + abs(dump_full_true - dump_full_comp)) / 2
    let gap = dump_close - phi1_open
    let gap_pd = (gap_pd + gap - abs(gap_pd - gap)) / 2
    let gap = dump_close - guard_open
    let gap_gd = (gap_gd + gap - abs(gap_gd - gap)) / 2

    * rising edge: dump opens, then guard and phi1 close
    unlet dump_leave_true dump_leave_comp dump_open_true dump_open_comp guard_close phi1_close_true phi1_close_comp
    let start = edge_next - lead
    meas tran dump_leave_true when v(dump)=$&high fall=1 td=$&start > /dev/null
    meas tran dump_leave_comp when v(dump_b)=$&low rise=1 td=$&start > /dev/null
    meas tran dump_open_true when v(dump)=$&low fall=1 td=$&start > /dev/null
    meas tran dump_open_comp when v(dump_b)=$&high rise=1 td=$&start > /dev/null
    meas tran guard_close when v(guard)=$&low rise=1 td=$&start > /dev/null
    meas tran phi1_close_true when v(phi1)=$&low rise=1 td=$&start > /dev/null
    meas tran phi1_close_comp when v(phi1_b)=$&high fall=1 td=$&start > /dev/null
    let dump_leave = (dump_leave_true + dump_leave_comp - abs(dump_leave_true - dump_leave_comp)) / 2
    let dump_open = (dump_open_true + dump_open_comp + abs(dump_open_true - dump_open_comp)) / 2
    let phi1_close = (phi1_close_true + phi1_close_comp - abs(phi1_close_true - phi1_close_comp)) / 2
    let gap = phi1_close - dump_open
    let gap_pd = (gap_pd + gap - abs(gap_pd - gap)) / 2
    let gap = guard_close - dump_open
    let gap_gd = (gap_gd + gap - abs(gap_gd - gap)) / 2
    let span = dump_leave - dump_full
    let width_dump = (width_dump + span - abs(width_dump - span)) / 2
  else
    * idle clock: guard, dump and dump_b must stay put from after the rising edge to the next one
    unlet guard_lowest dump_highest dump_b_lowest
    let start = edge_rise + 0.25 * period
    let stop = edge_next + 0.05 * period
    meas tran guard_lowest min v(guard) from=$&start to=$&stop > /dev/null
    meas tran dump_highest max v(dump) from=$&start to=$&stop > /dev/null
    meas tran dump_b_lowest min v(dump_b) from=$&start to=$&stop > /dev/null
    if (guard_lowest lt high) | (dump_highest gt low) | (dump_b_lowest lt high)
      let moves = moves + 1
    end
  end
  let k = k + 1
end

let gap_phi1_dump_ns = gap_pd * 1e9
let gap_guard_dump_ns = gap_gd * 1e9
let phi1_min_ns = width_phi1 * 1e9
let dump_min_ns = width_dump * 1e9
echo "gap_phi1_dump_ns = $&gap_phi1_dump_ns"
echo "gap_guard_dump_ns = $&gap_guard_dump_ns"
echo "phi1_min_ns = $&phi1_min_ns"
echo "dump_min_ns = $&dump_min_ns"
echo "idle_moves = $&moves"
echo "dump_clocks = $&dumps"
.endc

.end
