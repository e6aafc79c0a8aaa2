"""Block runs at one corner that give the real-number model its parameters."""

import math
import os

from . import MeasureError, circuit, ngspice
from .reading import falling_edges, number, numbers, reading, rising_edges, sample

OTA_SPAN = 20e-3
TARGET_STEP = 20e-3
RAMP_SPAN = 10e-3
RAMP_RATE = 500.0
RESET_DRIVE = 30e-3
OVERDRIVE = 10e-3
STATIC_TIME = 60e-6
STATIC_SETTLE = 10e-6
CURRENT = 20e-9
DARK_CLOCKS = 300


def _deck(corner, name, body, control):
    text = f"""* {name}
.include "{corner.header}"
.include "{corner.netlist}"
{body}
.control
set num_threads=1
set wr_singlescale
{control}
.endc
.end
"""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    return path


def ota_transfer(corner, vth, q_over_cf, name="ota_transfer"):
    """(gain, offset, vint_low, vint_high, vint_fit_low, vint_fit_high) of the OTA inside the core.

    A DC servo sets the summing node to vint less a target, and the target is swept over the range that vint
    covers in use, from vth - Q/Cf - 0.25 V to vth + Q/Cf + 0.1 V. The gain is the slope of a straight line
    through vint against the summing node, and the offset is the summing-node voltage at vint = vth. Two more
    copies of the core have their summing node held OTA_SPAN below and above it, for the output limits.
    """
    fit_low, fit_high = fit_range(vth, q_over_cf)
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 vbp vbn vcp vcn vth clamp bias",
        "vreference reference_drive 0 {vref}",
        "rreference reference_drive vref 1k",
        "* switches at rest",
        "vdump dump 0 0",
        "vguard guard 0 {vdd}",
        "vphi1 phi1 0 {vdd}",
        "vdrive drive 0 0",
        "vdrive_b drive_b 0 {vdd}",
        "* servo, DC only",
        "vtarget target 0 0",
        "eservo sum 0 vint target 1",
        "xcore vdd 0 sum vint vref dump guard phi1 drive drive_b phi1 drive drive_b vbp vbn vcp vcn clamp core",
        "* output limits",
        f"vsum_low sum_low 0 {OTA_SPAN:.6g}",
        "xcore_low vdd 0 sum_low vint_low vref dump guard phi1 drive drive_b phi1 drive drive_b vbp vbn vcp vcn clamp core",
        f"vsum_high sum_high 0 {-OTA_SPAN:.6g}",
        "xcore_high vdd 0 sum_high vint_high vref dump guard phi1 drive drive_b phi1 drive drive_b vbp vbn vcp vcn clamp core",
    ])
    control = (f"dc vtarget {fit_low:.6g} {fit_high:.6g} {TARGET_STEP:.6g}\n"
               f"wrdata {name}.txt v(sum) v(vint) v(vint_low) v(vint_high)")
    path = _deck(corner, name, body, control)
    ngspice.run(path, corner.folder / f"{name}.log")
    rows = ngspice.read_table(corner.folder / f"{name}.txt", 5)
    columns = [[row[column] for row in rows] for column in (1, 2, 3, 4)]
    gain, offset = transfer_figures(columns[0], columns[1], vth)
    vint_low, vint_high = min(columns[2]), max(columns[3])
    if not vint_low < fit_low or not vint_high > fit_high:
        raise MeasureError(f"vint swings only from {vint_low:.3f} V to {vint_high:.3f} V, "
                           f"inside the range {fit_low:.3f} V to {fit_high:.3f} V that it must cover")
    return gain, offset, vint_low, vint_high, fit_low, fit_high


def fit_range(vth, q_over_cf):
    """The range that vint covers in use, over which the OTA gain is taken."""
    vth, q_over_cf = number("vth", vth), number("Q/Cf", q_over_cf)
    if q_over_cf <= 0:
        raise MeasureError(f"Q/Cf is {q_over_cf} V; it must be positive")
    return vth - q_over_cf - 0.25, vth + q_over_cf + 0.1


def transfer_figures(sums, vints, vth):
    """(gain, offset) from vint against the summing node: the slope of a straight line, and the node at vint = vth."""
    sums, vints = numbers("summing-node voltages", sums, 3), numbers("vint", vints, 3)
    vth = number("vth", vth)
    if len(sums) != len(vints):
        raise MeasureError(f"{len(sums)} summing-node voltages against {len(vints)} vint values")
    mean_sum = sum(sums) / len(sums)
    mean_vint = sum(vints) / len(vints)
    spread = sum((found - mean_sum) ** 2 for found in sums)
    if spread == 0:
        raise MeasureError("the summing node did not move over the sweep")
    slope = sum((found - mean_sum) * (vint - mean_vint) for found, vint in zip(sums, vints)) / spread
    if slope >= 0:
        raise MeasureError(f"vint rises with the summing node (slope {slope:.4g}); the OTA must invert")
    return -slope, mean_sum + (vth - mean_vint) / slope


def comparator_timing(corner, vth, name="comparator_timing"):
    """(delay, hysteresis, trip-point centre) of the comparator alone, fed from 5 kohm with 0.2 pF as from the OTA.

    The input starts RESET_DRIVE below vth, so the output starts low whatever state the operating point left it
    in. A ramp of RAMP_RATE V/s up and down across vth then gives the two trip points, less the drift of the ramp
    over the delay. The delay is the later of the two outputs' crossings after steps from OVERDRIVE below vth to
    OVERDRIVE above it and back.
    """
    vth = number("vth", vth)
    ramp = 2 * RAMP_SPAN / RAMP_RATE
    low, high = vth - RAMP_SPAN, vth + RAMP_SPAN
    start = 5e-6
    top = start + ramp
    bottom = top + ramp
    step_up = bottom + 5e-6
    step_down = step_up + 2e-6
    stop = step_down + 2e-6
    drive = [(0, vth - RESET_DRIVE), (start - 1e-6, vth - RESET_DRIVE), (start, low), (top, high), (bottom, low),
             (step_up, vth - OVERDRIVE), (step_up + 1e-9, vth + OVERDRIVE),
             (step_down, vth + OVERDRIVE), (step_down + 1e-9, vth - OVERDRIVE), (stop, vth - OVERDRIVE)]
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 vbp vbn vcp vcn vth clamp bias",
        "vinput input_drive 0 pwl(" + " ".join(f"{at:.12g} {level:.6g}" for at, level in drive) + ")",
        "rinput input_drive inp 5k",
        "cinput inp 0 0.2p",
        f"vreference_input threshold_drive 0 {vth:.6g}",
        "rreference_input threshold_drive inn 5k",
        "xcomparator vdd 0 inp inn out vbn vbp comparator",
        "xregister 0 out vdd 0 0 vdd vdd decision sky130_fd_sc_hd__dfrtp_1",
        "cout out 0 5f",
        ".option method=gear",
    ])
    control = "\n".join([
        "save v(inp) v(out) v(input_drive)",
        f"tran 1n {stop:.9g} 0 5n",
        f"wrdata {name}.txt v(input_drive) v(out)",
    ])
    path = _deck(corner, name, body, control)
    ngspice.run(path, corner.folder / f"{name}.log")
    rows = ngspice.read_table(corner.folder / f"{name}.txt", 3)
    times, drive_levels, out = ([row[column] for row in rows] for column in range(3))
    return timing_figures(times, drive_levels, out, corner.vdd, [start, top, bottom, step_up, step_down, stop])


def timing_figures(times, drive_levels, out, vdd, marks):
    """(delay, hysteresis, trip-point centre) from the input drive and the output over the ramp and the two steps."""
    start, top, bottom, step_up, step_down, stop = numbers("marks", marks, 6)
    times, out = numbers("times", times, 3), numbers("output", out, 3)
    middle = number("vdd", vdd) / 2

    def one(edges, after, before, what):
        found = [time for time in edges if after <= time < before]
        if len(found) != 1:
            raise MeasureError(f"the comparator output {what} {len(found)} times where it must once")
        return found[0]

    rises, falls = rising_edges(times, out, middle), falling_edges(times, out, middle)
    rise_ramp = one(rises, start, top, "rose on the upward ramp")
    fall_ramp = one(falls, top, bottom, "fell on the downward ramp")
    rise_step = one(rises, step_up, step_down, "rose after the step up")
    fall_step = one(falls, step_down, stop, "fell after the step down")
    delay = max(rise_step - step_up, fall_step - step_down)
    if not 0 < delay < 1e-6:
        raise MeasureError(f"a comparator delay of {delay * 1e9:.1f} ns is outside 0 to 1000 ns")

    # the trip points lie where the input was one delay before each crossing
    trip_rise, trip_fall = sample(times, drive_levels, [rise_ramp - delay, fall_ramp - delay])
    hysteresis = trip_rise - trip_fall
    if not 0 < hysteresis < 0.02:
        raise MeasureError(f"a hysteresis of {hysteresis * 1e3:.3f} mV is outside 0 to 20 mV")
    return delay, hysteresis, (trip_rise + trip_fall) / 2


def static_leak(corner, vth, cf, name="static_leak"):
    """Dark current into the summing node with the clock stopped low, from the slope of vint, positive when it falls.

    The clock starts high, so the packet is charged, and stops low 50 ns in, with dump and drive open and guard and
    phi1 closed. The first STATIC_SETTLE of the run is left out of the slope.
    """
    cf = number("Cf", cf)
    if cf <= 0:
        raise MeasureError(f"Cf is {cf} F; it must be positive")
    clock = "vclock clock_drive 0 pwl(0 {vdd} " + f"{circuit.OPENING_FALL:.9g} " + "{vdd} " + f"{circuit.OPENING_FALL + 2e-9:.9g} 0)"
    body = "\n".join([
        "xpd iin 0 photodiode iph=0",
        f".ic v(vint)={number('vth', vth):.6g} v(iin)=0",
    ])
    # A stopped clock leaves nothing to resolve, so the step is long. At ff_hot and 85 C it read -0.2919 pA,
    # against -0.2898 pA with a 20 ns step and with a 1 ns step at chgtol=1e-16, with no dump pulse in any.
    path = circuit.deck(name, corner, body, 0, STATIC_TIME, clock=clock, step=500e-9)
    circuit.simulate(path, corner)
    times, vint, _ = circuit.waveforms(corner, name)
    settled, end = sample(times, vint, [STATIC_SETTLE, STATIC_TIME])
    return -cf * (end - settled) / (STATIC_TIME - STATIC_SETTLE)


def dark_reading(corner, vth, packet, clocks=DARK_CLOCKS, name="dark"):
    """Current into the summing node from a dark reading with the clock running, positive when vint falls.

    It is (count + residue)*Q/(N*T) over `clocks` clocks from the centre of the loop interval, as the leak bench
    reads it, with the sign of a current into the node (the opposite of a photocurrent's).
    """
    window = circuit.conversion(corner, 0.0, packet, vth, clocks, name=name)
    return -reading(window.count, window.vint_start, window.vint_end, packet.cf_over_q) * packet.q / (clocks * circuit.PERIOD)


def model_parameters(corner, vth, measured):
    """Every parameter of the model from block runs at this corner, with q and cf from a packet measurement.

    The hot leakage is the running-clock dark reading. The slope with the clock stopped is returned beside it as
    static_leak, which the model does not take: a stopped clock cannot see what acts in idle clocks.
    """
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set: run this bench through signoff")
    packet = measured.packet
    gain, offset, vint_low, vint_high, fit_low, fit_high = ota_transfer(corner, vth, packet.q_over_cf)
    delay, hysteresis, centre = comparator_timing(corner, vth)
    cf = packet.q * packet.cf_over_q
    parameters = {
        "q": packet.q, "cf": cf, "vth": vth, "gain": gain, "offset": offset, "vint_low": vint_low,
        "vint_high": vint_high, "vint_fit_low": fit_low, "vint_fit_high": fit_high, "delay": delay,
        "hysteresis": hysteresis, "trip_centre": centre, "leak": dark_reading(corner, vth, packet),
        "static_leak": static_leak(corner, vth, cf), "temp": number("SIGNOFF_TEMP", temperature),
    }
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {key} is {value}")
    return parameters


def print_parameters(parameters, prefix=""):
    units = {"q": 1e15, "cf": 1e15, "leak": 1e12, "static_leak": 1e12, "delay": 1e9, "hysteresis": 1e3, "offset": 1e6}
    names = {"q": "q_fc", "cf": "cf_ff", "leak": "leak_pa", "static_leak": "static_leak_pa", "delay": "delay_ns",
             "hysteresis": "hysteresis_mv", "trip_centre": "trip_centre_v", "offset": "offset_uv", "vth": "vth_v",
             "vint_low": "vint_low_v", "vint_high": "vint_high_v", "vint_fit_low": "vint_fit_low_v",
             "vint_fit_high": "vint_fit_high_v", "temp": "temp_c"}
    for key, value in parameters.items():
        print(f"{prefix}model_{names.get(key, key)} = {value * units.get(key, 1):.6g}")
