recharge: packet top plate before each dump, after a dump against after an idle clock, 45 nA
.include ../spice/culmen_count.spice
.include photodiode.spice
.param period=1u first_edge=200n
.include sources.spice
.csparam supply={vdd}
.csparam reference={vref}
.csparam period={period}

* 1 MHz clock, 2 ns edges, twenty-four pulses
vclock clock_drive 0 pulse(0 {vdd} {first_edge} 2n 2n {period/2-2n} {period} 24)

* At 45 nA half the clocks or more dump, so the record holds dumps after dumps and dumps after idle clocks.
xpd iin 0 photodiode iph=45n
xchip vdd 0 iin vref clk vint dump rst_n enable culmen_count
.ic v(vint)=0.83 v(iin)=0

.tran 1n 24.2u 0 20n

.control
* the core is the extracted one, where the packet's top plate is the flat net xpacket_top
save v(dump) v(xchip.xcore.xpacket_top)
run

let start = 0.1 * supply
let middle = 0.5 * supply
let after_dump = 0
let after_idle = 0
let sum_dump = 0
let sum_idle = 0

* The plate is read as dump starts to close, with phi1 already open. The first dump has no clock before it,
* and 24 clocks at 45 nA hold at least ten dumps with the 84 fC packet of the extracted core at ss_cold.
let j = 2
while j le 10
  unlet closing plate earlier
  meas tran closing when v(dump)=$&start rise=$&j > /dev/null
  let from_time = closing - 1.3 * period
  let to_time = closing - 0.7 * period
  * Read at the crossing itself. A time passed on as $&closing keeps six digits, so 0.1 ns past 10 us,
  * and the rising dump gate moves the plate by several mV/ns through the switch overlap.
  meas tran plate find v(xchip.xcore.xpacket_top) when v(dump)=$&start rise=$&j > /dev/null
  meas tran earlier max v(dump) from=$&from_time to=$&to_time > /dev/null
  if earlier gt middle
    let after_dump = after_dump + 1
    let sum_dump = sum_dump + plate
  else
    let after_idle = after_idle + 1
    let sum_idle = sum_idle + plate
  end
  let j = j + 1
end

echo "dumps_after_dump = $&after_dump"
echo "dumps_after_idle = $&after_idle"
if (after_dump gt 0) & (after_idle gt 0)
  let recharge_ppm = 1e6 * abs(sum_dump / after_dump - sum_idle / after_idle) / reference
  echo "recharge_ppm = $&recharge_ppm"
else
  echo "the record lacks a dump after a dump or a dump after an idle clock, so no figure is given"
end
.endc
.end
