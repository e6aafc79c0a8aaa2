"""Whole-circuit transistor runs shared by the command benches."""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

from . import MeasureError, events, ngspice
from .packet import charges, forced_decisions, guard_agreement, packet_from_steps
from .reading import check_window, falling_edges, loop_centre, rising_edges, sample

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 1e-6
FIRST_EDGE = 200e-9
CHARGE = 65e-15
Q_OVER_CF = 0.15
LOW_CHARGE = 6.5e-15
LOW_Q_OVER_CF = 0.015
STRETCH_MARGIN = 150e-9
GUARD_TOLERANCE = 0.02
LOW_GUARD_TOLERANCE = 0.3e-15
GUARD_LEAD = 1e-9

# The packet measurement reads vint this long after each rising edge, after t has returned to vss, so that any
# charge coupled from t, and the dump switch's turn-off charge, fall inside the step.
PACKET_READ = 100e-9
DECISION_LEAD = 250e-9
METER_FARADS = 1e-12
EDGE_KNOT = 0.5e-9
OPENING_FALL = 50e-9
FRAME_BITS = 17
FRAME_SOURCES = ("benches/frame_cosim.sv", "rtl/ctrl_frame.sv")
READ_DELAY = 100e-9
SPARE_CLOCKS = 8
LOGIC = ("events", "cells")

# Longest time step of the whole-circuit runs. With the phase logic's event form, 50 ns kept every dump and vint
# within 0.2 mV of a run of every cell at chgtol=1e-16 and a 1 ns step over 40 clocks at 45 nA and tt.
STEP = 50e-9

# nets of ctrl_phase that are also ports of culmen_count, and so top-level nodes of the decks
TOP_NETS = ("clk", "rst_n", "enable")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def corner():
    """The corner that signoff runs this command at, from its environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: run this bench through signoff")
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def top_level(forced, logic="events", low_light=False):
    """culmen_count, or a copy whose decision register is fed from a port instead of the comparator.

    With logic "events" the phase logic is its event form (measure/events.py), with "cells" every cell is a
    transistor. With low_light the range input of the phase logic is tied to vdd in place of vss, so that every
    dump from the first falling edge on takes the low-light capacitor.
    """
    if logic not in LOGIC:
        raise MeasureError(f"the logic is '{logic}'; it must be one of {', '.join(LOGIC)}")
    text = (ROOT / "spice/culmen_count.spice").read_text()
    if logic == "events":
        text, found = re.subn(r"(?im)^(x\S+ .*) ctrl_phase\s*$", r"\1 ctrl_phase_events", text)
        if found != 1:
            raise MeasureError("spice/culmen_count.spice: no single ctrl_phase instance")
    if low_light:
        text = range_tied(text, "vdd")
    if not forced:
        return text
    body = re.search(r"(?ims)^\.subckt culmen_count (.*?)$(.*?)^\.ends", text)
    logic_lines = re.findall(r"(?im)^x\S+ .* ctrl_phase(?:_events)?\s*$", body[2]) if body else []
    if not body or len(logic_lines) != 1 or len(re.findall(r"\bcmp\b", logic_lines[0])) != 1:
        raise MeasureError("spice/culmen_count.spice: no single ctrl_phase instance fed from the net cmp")
    lines = body[2].replace(logic_lines[0], re.sub(r"\bcmp\b", "decision", logic_lines[0]))
    return f".subckt culmen_forced {body[1].strip()} decision{lines}.ends culmen_forced\n"


def range_tied(text, level):
    """The top level with the phase logic's range input (the pin after cmp) tied to level in place of vss."""
    lines = re.findall(r"(?im)^x\S+ .* ctrl_phase(?:_events)?\s*$", text)
    if len(lines) != 1:
        raise MeasureError("spice/culmen_count.spice: no single ctrl_phase instance")
    words = lines[0].split()
    if len(words) < 8 or words[5] != "cmp" or words[6] != "vss":
        raise MeasureError("spice/culmen_count.spice: the ctrl_phase instance does not tie its range input to vss "
                           "after cmp")
    words[6] = level
    return text.replace(lines[0], " ".join(words))


def guard_switch(netlist):
    """(current vectors, plate b) of the guard switch's devices in the core of a bench's netlist.

    The devices are the nfets of core (or of its packet) whose gate is guard and whose drain or source is vss, and
    b is their other terminal. The kit's device reports its channel current as a magnitude in either direction,
    so its sign is taken from the voltage of b against vss.
    """
    text = netlist.replace("\n+", " ")

    def body(name):
        found = re.search(rf"(?ims)^\.subckt {name}\s.*?$(.*?)^\.ends", text)
        return found[1].splitlines() if found else None

    def devices(lines):
        found = []
        for line in lines:
            words = line.split()
            if len(words) > 5 and words[0][0] in "xX" and words[5] == "sky130_fd_pr__nfet_01v8" and \
                    words[2] == "guard":
                found.append((words[0].lower(), words[1], words[3]))
        return found

    core = body("core")
    if core is None:
        raise MeasureError("the bench's netlist has no subcircuit core")
    prefix, gated = "xchip.xcore", devices(core)
    if not gated:
        packets = [line.split()[0].lower() for line in core if line.split() and line.split()[-1] == "packet"]
        packet = body("packet")
        if len(packets) != 1 or packet is None:
            raise MeasureError("the core of the bench's netlist has no guard switch and no single packet")
        prefix, gated = f"xchip.xcore.{packets[0]}", devices(packet)
    if not gated:
        raise MeasureError("no nfet with its gate on guard in the core")
    found = [(device, second if first == "vss" else first) for device, first, second in gated
             if "vss" in (first, second)]
    if len(found) != len(gated):
        joined = sorted({net for _, first, second in gated for net in (first, second)})
        raise MeasureError(f"the devices gated by guard join {', '.join(joined)}, so not every one reaches vss")
    plates = {plate for _, plate in found}
    if len(plates) != 1 or "vss" in plates:
        raise MeasureError(f"the guard devices join vss to {', '.join(sorted(plates))}, not to one plate")
    return ([f"@m.{prefix}.{device}.msky130_fd_pr__nfet_01v8[id]" for device, _ in found],
            f"v({prefix}.{plates.pop().lower()})")


def edge(clock):
    return FIRST_EDGE + clock * PERIOD


def ramp(start, rise, low, high):
    """Points of one clock edge, with a knot every EDGE_KNOT along it."""
    steps = max(1, math.ceil(rise / EDGE_KNOT - 1e-9))
    return [(start + rise * step / steps, low + (high - low) * step / steps) for step in range(steps + 1)]


def clock_source(rising, rise=2e-9, duty=0.5):
    """The bench clock, rising at those clocks' edges and high until (1 - duty) of a period before the next.

    rise is the time of each edge, rising and falling. The knots along each edge are breakpoints, so the
    simulator restarts with a short step while the clock buffer and the registers switch.

    The clock starts high and falls at OPENING_FALL, while the registers are still in reset, as if it had been
    running. The packet's top plate then starts charged to vref, as before every edge in use. Started low, the
    plate's first charge coupled into the summing node through the drawn core's wiring and moved the first
    reading of vint by about 5 mV.
    """
    rising = sorted(rising)
    if not rising or rising[0] < 0 or any(later - earlier < 1 for earlier, later in zip(rising, rising[1:])):
        raise MeasureError("the clock needs one or more rising edges at distinct whole clocks from 0")
    if not 0 < rise < 0.1 * PERIOD or not 0.2 <= duty <= 0.8:
        raise MeasureError(f"a clock edge of {rise * 1e9:g} ns or a duty cycle of {duty:g} is outside the bench's range")
    points = [(0, 1)] + ramp(OPENING_FALL, rise, 1, 0)
    for index, clock in enumerate(rising):
        fall = edge(rising[index + 1]) - (1 - duty) * PERIOD if index + 1 < len(rising) else edge(clock) + duty * PERIOD
        points += ramp(edge(clock), rise, 0, 1) + ramp(fall, rise, 1, 0)
    return "vclock clock_drive 0 pwl(" + " ".join(f"{at:.12g} {{{level:.6g}*vdd}}" for at, level in points) + ")"


def deck(name, corner, body, clocks, stop, forced=False, rising=None, step=STEP, saved=(), clock=None, options=None,
         written=(), logic="events", low_light=False, sources=None):
    """A deck of the whole circuit with the bench's sources, run to stop with at most that time step.

    The clock rises at every edge from 0 to clocks - 1, or only at the edges listed in rising, unless clock gives
    the whole source line. sources, where given, stands for benches/sources.spice and the clock, and must drive
    vdd, clk, vref and rst_n. options adds an .option line to the configuration's own. Only vint, dump
    and the vectors in saved are kept: with every node kept, a 256-clock run held over 1 GB and grew to the end,
    and the parallel runs of one signoff run were killed for want of memory. The register outputs and their
    clocks are written beside, for simulate() to check.
    """
    top = "culmen_forced" if forced else "culmen_count"
    extra = " decision" if forced else ""
    timing = events.load_timing()
    if logic == "events":
        delays = events.parameters(corner, clock_source(range(len(events.DECISIONS))))
        logic_lines = [f'.include "{events.NETLIST}"', *events.parameter_lines(delays)]
        nodes = [f"xchip.xlogic.{timing['digital'][net]}" for net in events.register_nets(timing)]
        record = [f"eprvcd {' '.join(nodes)} > {name}.vcd"]
        register_vectors = []
    else:
        logic_lines = []
        register_vectors = [f"v({logic_node(net)})" for net in events.register_nets(timing)]
        record = [f"wrdata {name}_registers.txt {' '.join(register_vectors)}"]
    text = f"""* {name}
.include "{corner.header}"
.include "{corner.netlist}"
.include "{ROOT / 'benches/photodiode.spice'}"
{chr(10).join(logic_lines)}

{top_level(forced, logic, low_light)}

.param period={PERIOD} first_edge={FIRST_EDGE}
{sources or bench_sources(clock or clock_source(range(clocks) if rising is None else rising))}

xchip vdd 0 iin vref clk vint dump rst_n enable{extra} {top}
{body}
{f".option {options}" if options else ""}
.save {" ".join(["v(vint)", "v(dump)", *written, *saved, *register_vectors])}
.control
set num_threads=1
set wr_singlescale
tran 1n {stop:.9g} 0 {step:.3g}
wrdata {name}.txt {" ".join(["v(vint)", "v(dump)", *written])}
{chr(10).join(record)}
.endc
.end
"""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    return path


def bench_sources(clock):
    path = ROOT / "benches/sources.spice"
    return f'.include "{path}"\n{clock}'


def logic_node(net):
    """The deck's node of a net of ctrl_phase, instanced as xlogic inside xchip."""
    if net in TOP_NETS:
        return net
    if net in events.PORTS:
        return f"xchip.{net}"
    return f"xchip.xlogic.{net}"


def simulate(path, corner, logic="events"):
    """Run a deck of deck(), and give no result if a register output changed away from its clock edge."""
    name = Path(path).stem
    log = ngspice.run(path, corner.folder / f"{name}.log")
    timing = events.load_timing()
    if logic == "events":
        record = corner.folder / f"{name}.vcd"
        if not record.is_file():
            raise MeasureError(f"{record} was not written")
        edges = events.vcd_edges(events.vcd_changes(record.read_text(errors="replace")), timing, "xchip.xlogic.")
    else:
        edges = events.table_edges(corner.folder / f"{name}_registers.txt", timing, corner.vdd)
    checked, wrong = events.register_check(edges, timing)
    if wrong:
        net, time = wrong[0]
        raise MeasureError(f"{name}: {len(wrong)} register changes away from their clock edges, the first of {net} at "
                           f"{time * 1e6:.4f} us")
    return log


def waveforms(corner, name):
    rows = ngspice.read_table(corner.folder / f"{name}.txt", 3)
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def pulses_per_clock(times, dump, clocks, vdd):
    """Rising edges of the dump phase in each clock."""
    pulses = [0] * clocks
    for time in rising_edges(times, dump, vdd / 2):
        clock = math.floor((time - FIRST_EDGE) / PERIOD)
        if 0 <= clock < clocks:
            pulses[clock] += 1
    return pulses


def dumps_per_clock(times, dump, clocks, vdd):
    """Whether each clock dumped a packet, from the rising edges of the dump phase."""
    pulses = pulses_per_clock(times, dump, clocks, vdd)
    for clock, count in enumerate(pulses):
        if count > 1:
            raise MeasureError(f"{count} dump pulses in clock {clock}")
    return [count == 1 for count in pulses]


def threshold(corner, name="operating_point"):
    """vth at the corner, from an operating point of the whole circuit with no light."""
    text = f"""* {name}
.include "{corner.header}"
.include "{corner.netlist}"
.include "{ROOT / 'benches/photodiode.spice'}"
{top_level(False, "cells")}
vsupply vdd 0 {{vdd}}
vclock clk 0 0
vreference vref 0 {{vref}}
vreset rst_n 0 0
xpd iin 0 photodiode iph=0
xchip vdd 0 iin vref clk vint dump rst_n enable culmen_count
.ic v(vint)=0.8 v(iin)=0
.control
set num_threads=1
op
print v(xchip.vth)
.endc
.end
"""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    log = ngspice.run(path, corner.folder / f"{name}.log")
    return ngspice.values(log, ["v(xchip.vth)"])["v(xchip.vth)"]


def packet_pilot(corner, current, vth, name="packet", low_light=False):
    """Q and Cf/Q from one repetition, which sizes the stretches of the packet measurement."""
    charge, q_over_cf = (LOW_CHARGE, LOW_Q_OVER_CF) if low_light else (CHARGE, Q_OVER_CF)
    return _packet_run(corner, current, vth, f"{name}_pilot", 1, charge, q_over_cf, low_light).packet


def packet_measurement(corner, current, vth, name="packet", repetitions=16, pilot=None, low_light=False):
    """Q and Cf/Q at this current: stretches of current alone worth about one packet, each followed by one forced dump.

    A pilot of one repetition sizes the stretches first, unless one is given. Q and Cf both move by about 11%
    with the capacitor corner, and stretches worth a fixed charge would walk vint out of its window within 16
    repetitions. With low_light every dump takes the low-light capacitor.
    """
    pilot = pilot or packet_pilot(corner, current, vth, name, low_light)
    measured = _packet_run(corner, current, vth, name, repetitions, pilot.q, pilot.q_over_cf, low_light)
    tolerance = LOW_GUARD_TOLERANCE if low_light else GUARD_TOLERANCE * measured.packet.q
    guard_agreement(measured.packet.q, measured.guard_charge, tolerance)
    return measured


@dataclasses.dataclass(frozen=True)
class Measured:
    """A packet measurement with the charge a packet that guard took into b and that vref gave."""

    packet: object
    guard_charge: float
    vref_charge: float


def _packet_run(corner, current, vth, name, repetitions, charge, q_over_cf, low_light=False):
    stretch_time = charge / current
    stretch = math.ceil((stretch_time + 2 * STRETCH_MARGIN) / PERIOD)
    decisions = forced_decisions(stretch, repetitions)
    clocks = len(decisions)
    guard, plate = guard_switch(corner.netlist.read_text())
    plate_phase = "v(xchip.phi1_low)" if low_light else "v(xchip.phi1)"

    pulses = []
    for repetition in range(repetitions):
        start = edge(repetition * (stretch + 1)) + (stretch * PERIOD - stretch_time) / 2
        pulses += [(start - 5e-9, 0), (start + 5e-9, current), (start + stretch_time - 5e-9, current), (start + stretch_time + 5e-9, 0)]
    points, level = [(0, 0)], 0
    for clock, decision in enumerate(decisions):
        if decision != level:
            at = edge(clock) - DECISION_LEAD
            points += [(at, level), (at + 2e-9, decision)]
            level = decision
    body = "\n".join([
        "* photodiode, dark, with the current stretches beside it",
        "xpd iin 0 photodiode iph=0",
        "istretch iin 0 pwl(0 0 " + " ".join(f"{at:.12g} {amps:.6g}" for at, amps in pulses) + ")",
        "* forced decisions",
        "vdecision decision_drive 0 pwl(" + " ".join(f"{at:.12g} {{{level}*vdd}}" for at, level in points) + ")",
        "rdecision decision_drive decision 1k",
        f".ic v(vint)={vth - q_over_cf / 2:.6g} v(iin)=0",
        "* charge meter",
        "* The reference current is integrated on a bench capacitor rather than by .meas integ, because the",
        "* trapezoid of its sampled spikes was found 3% to 6% off the charge that the simulator conserves.",
        "fmeter 0 charge_meter vreference 1",
        f"cmeter charge_meter 0 {METER_FARADS:g}",
        "rmeter charge_meter 0 1e15",
        ".ic v(charge_meter)=0",
        f".meas tran meter_start find v(charge_meter) at={edge(0) + PERIOD / 2:.12g}",
        f".meas tran meter_end find v(charge_meter) at={edge(clocks) + PERIOD / 2:.12g}",
    ])

    # The clock is held high through each stretch, because the idle clocks there would cost as much time as
    # clocks of a conversion. The packet still rests for a phase of normal length before its dump.
    rising = [clock for clock, decision in enumerate(decisions) if decision or clock == 0 or decisions[clock - 1]]
    # A held clock leaves long quiet stretches, where a 100 ns step gave the same readings within 11 uV as 20 ns.
    # Gear steps, because trapezoidal steps ring on the guard devices' current and scattered the low-light
    # packet's meter by 0.2 fC from one dump to the next. Q moved by less than 0.1% between the two.
    written = ["v(xchip.guard)", plate_phase, plate, *guard]
    path = deck(name, corner, body, clocks + 1, edge(clocks) + 0.6 * PERIOD, forced=True, rising=rising + [clocks],
                step=100e-9, saved=["v(charge_meter)"], written=written, options="method=gear", low_light=low_light)
    log = simulate(path, corner)
    meter = ngspice.values(log, ["meter_start", "meter_end"])
    drawn = -(meter["meter_end"] - meter["meter_start"]) * METER_FARADS
    rows = ngspice.read_table(corner.folder / f"{name}.txt", 3 + len(written))
    times, vint, dump, guard_gate, plate_gate, plate_level = ([row[column] for row in rows] for column in range(6))
    # into b, positive while b sits below vss
    guard_current = [-math.copysign(sum(row[6:]), level) for row, level in zip(rows, plate_level)]
    readings = sample(times, vint, [edge(clock) + PACKET_READ for clock in range(clocks + 1)])
    dumped = dumps_per_clock(times, dump, clocks, corner.vdd)
    if dumped != [bool(decision) for decision in decisions]:
        raise MeasureError(f"{name}: the dumps do not follow the forced decisions")
    packet = packet_from_steps(readings, dumped, current, stretch_time, vth, least=repetitions)

    # charge through guard into b as t returns to vss, from just before phi1 starts to close to the reading
    # The window opens after guard has closed, because guard's own closing recharges b from the few mV that
    # dump's opening left on it, and that charge is not the packet's.
    windows = []
    for clock in (clock for clock, flag in enumerate(dumped) if flag):
        rise = edge(clock + 1)
        closed = [time for time in rising_edges(times, guard_gate, 0.9 * corner.vdd) if time > rise]
        grounded = [time for time in rising_edges(times, plate_gate, 0.1 * corner.vdd) if time > rise]
        if not closed or not grounded or not closed[0] < grounded[0] - GUARD_LEAD < rise + PACKET_READ:
            raise MeasureError(f"{name}: after the dump of clock {clock}, guard did not close before t returned to vss "
                               "ahead of the reading")
        windows.append((grounded[0] - GUARD_LEAD, rise + PACKET_READ))
    guard_charge = sum(charges(times, guard_current, windows)) / len(windows)
    return Measured(packet, guard_charge, drawn / sum(dumped))


def print_packet(measured, vth, prefix=""):
    packet = measured.packet
    print(f"{prefix}vth = {vth:.6f}")
    print(f"{prefix}q_fc = {packet.q * 1e15:.6f}")
    print(f"{prefix}cf_over_q = {packet.cf_over_q:.6f}")
    print(f"{prefix}packet_vint_min = {packet.vint_min:.6f}")
    print(f"{prefix}packet_vint_max = {packet.vint_max:.6f}")
    print(f"{prefix}guard_charge_fc = {measured.guard_charge * 1e15:.6f}")
    print(f"{prefix}guard_difference_fc = {(measured.guard_charge - packet.q) * 1e15:.6f}")
    print(f"{prefix}vref_charge_fc = {measured.vref_charge * 1e15:.6f}")


@dataclasses.dataclass
class Window:
    count: int
    vint_start: float
    vint_end: float
    static_slope: float = math.nan


def conversion(corner, current, packet, vth, clocks, name="conversion", hold=0.0):
    """The whole circuit converting a constant current from vint preset to the centre of the loop interval.

    With a hold, the clock stops low one pulse after the window, and the slope of vint over the hold, less its
    first 10 us, is the static figure.
    """
    a = current * PERIOD / packet.q
    start = loop_centre(vth, a, packet.q_over_cf) - a * FIRST_EDGE / PERIOD * packet.q_over_cf
    body = "\n".join([
        f"xpd iin 0 photodiode iph={current:.6g}",
        f".ic v(vint)={start:.6g} v(iin)=0",
    ])
    stop = edge(clocks + 1) + hold if hold else edge(clocks) + 0.1 * PERIOD
    path = deck(name, corner, body, clocks + 1, stop)
    simulate(path, corner)
    times, vint, dump = waveforms(corner, name)
    readings = sample(times, vint, [edge(clock) for clock in range(clocks + 1)])
    check_window(readings, vth, packet.q_over_cf)
    window = Window(sum(dumps_per_clock(times, dump, clocks, corner.vdd)), readings[0], readings[-1])
    if hold:
        settled = edge(clocks + 1) + 10e-6
        if hold <= 20e-6:
            raise MeasureError(f"a hold of {hold * 1e6:g} us leaves no time after the first 10 us")
        low, high = sample(times, vint, [settled, stop])
        window.static_slope = (high - low) / (stop - settled)
    return window


def frame_control(corner, frame, name="frame"):
    """Deck lines that run ctrl_frame beside the circuit through d_cosim in Icarus, with frame set to a constant.

    The counter takes clk, rst_n, start and the dump enable from the circuit's nodes, and gives counting, done,
    over, dark and count_0 to count_16 back as nodes.
    """
    if not 0 < frame < 2 ** FRAME_BITS or int(frame) != frame:
        raise MeasureError(f"a frame of {frame} clocks does not fit the {FRAME_BITS}-bit frame input")
    compiled = corner.folder / f"{name}.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *(str(ROOT / source) for source in FRAME_SOURCES)],
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("iverilog is not on PATH, so the frame control can't run") from None
    if done.returncode != 0 or not compiled.is_file():
        raise MeasureError(f"iverilog failed on the frame control: {(done.stderr or done.stdout).strip()[:300]}")

    threshold = corner.vdd / 2
    frame_bits = [f"d_frame_{bit}" for bit in range(FRAME_BITS)]
    count_bits = [f"d_count_{bit}" for bit in range(FRAME_BITS)]
    inputs = frame_bits[::-1] + ["d_enable", "d_start", "d_rst_n", "d_clk"]
    outputs = count_bits[::-1] + ["d_dark", "d_over", "d_done", "d_counting"]
    lines = [
        "* packet counter and frame control, ctrl_frame in Icarus",
        "* A bridge's unknown state between two thresholds gave the registers a second rising edge, so each input",
        "* bridge has one threshold. d_cosim takes the vectors most significant bit first.",
        f".model frame_input adc_bridge(in_low={threshold:.6g} in_high={threshold:.6g})",
        f".model frame_output dac_bridge(out_low=0 out_high={corner.vdd:.6g} t_rise=1n t_fall=1n)",
        ".model frame_high d_pullup",
        ".model frame_low d_pulldown",
        f'.model frame_logic d_cosim simulation="ivlng" sim_args=["{compiled}"]',
        "aframe_input [clk rst_n start enable] [d_clk d_rst_n d_start d_enable] frame_input",
    ]
    lines += [f"aframe_{bit} {node} {'frame_high' if frame >> bit & 1 else 'frame_low'}" for bit, node in enumerate(frame_bits)]
    lines += [
        f"aframe [{' '.join(inputs)}] [{' '.join(outputs)}] frame_logic",
        f"aframe_output [d_counting d_done d_over d_dark {' '.join(count_bits)}] "
        f"[counting done over dark {' '.join(bit[2:] for bit in count_bits)}] frame_output",
    ]
    return lines


def logic_level(name, level, vdd):
    """0 or 1 from the level of a logic node, within 10% of a rail."""
    if abs(level) < 0.1 * vdd:
        return 0
    if abs(level - vdd) < 0.1 * vdd:
        return 1
    raise MeasureError(f"{name} is at {level:.3f} V, neither low nor high")


def count_value(levels, vdd):
    """count[16:0] from the levels of its nodes, least significant first."""
    if len(levels) != FRAME_BITS:
        raise MeasureError(f"{len(levels)} count bits, {FRAME_BITS} expected")
    return sum(logic_level(f"count bit {bit}", level, vdd) << bit for bit, level in enumerate(levels))


def counted_clocks(times, counting, done, clocks, vdd):
    """(first counted clock, time counting rises, time done rises) of one frame of `clocks` counted clocks."""
    rises = rising_edges(times, counting, vdd / 2)
    falls = falling_edges(times, counting, vdd / 2)
    ends = rising_edges(times, done, vdd / 2)
    if len(rises) != 1 or len(ends) != 1 or len(falls) != 1:
        raise MeasureError(f"counting rose {len(rises)} times and fell {len(falls)} times and done rose {len(ends)} times; "
                           "one frame needs one of each")

    def clock_of(time, what):
        clock = round((time - FIRST_EDGE) / PERIOD)
        if not 0 <= time - edge(clock) < 0.1 * PERIOD:
            raise MeasureError(f"{what} at {time * 1e6:.4f} us is not just after a rising edge")
        return clock

    first = clock_of(rises[0], "counting rises")
    if clock_of(ends[0], "done rises") != first + clocks or clock_of(falls[0], "counting falls") != first + clocks:
        raise MeasureError(f"counting rose at clock {first} and done rose at clock {clock_of(ends[0], 'done rises')}; "
                           f"a frame of {clocks} clocks was set")
    return first, rises[0], ends[0]


@dataclasses.dataclass
class Frame:
    count: int
    tally: int
    holdoff: int
    vint_start: float
    vint_end: float
    over: int
    dark: int


def frame_conversion(corner, current, packet, vth, clocks, name="conversion", spare=SPARE_CLOCKS, before=None):
    """One frame of the product's control, converting a constant current from vint preset to the loop centre.

    start is asserted at the first edge, so the hold-off runs from the preset, and the run lasts `spare` clocks
    past the frame at most. vint is read READ_DELAY after counting rises and after done rises. With before =
    (clocks, current), that current flows first for that many clocks from vint preset to vth, and start is
    asserted at the edge where the current steps.
    """
    opening, lead = 0, current
    if before is not None:
        opening, lead = before
    a = lead * PERIOD / packet.q
    preset = loop_centre(vth, a, packet.q_over_cf) - a * FIRST_EDGE / PERIOD * packet.q_over_cf if before is None else vth
    total = opening + clocks + spare
    at = edge(opening)
    photocurrent = (f"xpd iin 0 photodiode iph=0\nistep iin 0 pwl(0 {lead:.6g} {at - 1e-9:.12g} {lead:.6g} {at:.12g} "
                    f"{current:.6g})" if before is not None else f"xpd iin 0 photodiode iph={current:.6g}")
    threshold = corner.vdd / 2
    body = "\n".join([
        photocurrent,
        f".ic v(vint)={preset:.6g} v(iin)=0",
        "* start, sampled at one rising edge alone",
        f"vstart start_drive 0 pwl(0 0 {at - 0.3 * PERIOD:.12g} 0 {at - 0.3 * PERIOD + 2e-9:.12g} {{vdd}} "
        f"{at + 0.3 * PERIOD:.12g} {{vdd}} {at + 0.3 * PERIOD + 2e-9:.12g} 0)",
        "rstart start_drive start 100",
        *frame_control(corner, clocks),
        *(f".meas tran count_bit_{bit} find v(count_{bit}) when v(done)={threshold:.6g} fall=1" for bit in range(FRAME_BITS)),
        *(f".meas tran {flag}_level find v({flag}) when v(done)={threshold:.6g} fall=1" for flag in ("over", "dark")),
    ])
    path = deck(name, corner, body, total + 1, edge(total) + 0.6 * PERIOD, written=["v(counting)", "v(done)"],
                saved=[f"v(count_{bit})" for bit in range(FRAME_BITS)] + ["v(over)", "v(dark)"])
    log = simulate(path, corner)
    levels = ngspice.values(log, [f"count_bit_{bit}" for bit in range(FRAME_BITS)] + ["over_level", "dark_level"])
    count = count_value([levels[f"count_bit_{bit}"] for bit in range(FRAME_BITS)], corner.vdd)
    over, dark = (logic_level(flag, levels[f"{flag}_level"], corner.vdd) for flag in ("over", "dark"))

    rows = ngspice.read_table(corner.folder / f"{name}.txt", 5)
    times, vint, dump, counting, done = ([row[column] for row in rows] for column in range(5))
    first, counting_rise, done_rise = counted_clocks(times, counting, done, clocks, corner.vdd)
    check_window(sample(times, vint, [edge(clock) for clock in range(first, first + clocks + 1)]), vth, packet.q_over_cf)
    vint_start, vint_end = sample(times, vint, [counting_rise + READ_DELAY, done_rise + READ_DELAY])
    pulses = dumps_per_clock(times, dump, total, corner.vdd)
    return Frame(count, sum(pulses[first:first + clocks]), first - opening, vint_start, vint_end, over, dark)
