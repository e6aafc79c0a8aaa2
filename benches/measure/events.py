"""The phase logic's event form: its cells' delays taken from the kit cells at the bench's corner, and the check
that no register output changes away from its clock edge."""

import json
import threading
from pathlib import Path

from . import MeasureError, ngspice
from .reading import falling_edges, numbers, rising_edges

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/logic/ctrl_phase_events.spice"
TIMING = ROOT / "build/logic/ctrl_phase_events.json"
PORTS = ("clk", "rst_n", "cmp", "low_light", "dump", "guard", "phi1", "drive", "drive_b", "phi1_low", "drive_low",
         "drive_low_b", "enable")

# decisions of the delay run, one a clock from the first edge: each cell switches both ways once
DECISIONS = (0, 1, 0)
STEP = 5e-9
DECISION_CHANGE = 0.8
LOADS = {"dump": 8e-15, "guard": 8e-15, "phi1": 8e-15, "drive": 10e-15, "drive_b": 10e-15, "phi1_low": 8e-15,
         "drive_low": 10e-15, "drive_low_b": 10e-15, "enable": 5e-15}

# A cell's output must follow its cause within this; a kit cell of sky130_fd_sc_hd switches in under 1 ns here.
CAUSE_WINDOW = 3e-9

# A fast cell on a slow input ramp can cross half the supply a few ps before its input does, when its switching
# point lies below the middle (the clock buffer at ff_hot in some mismatch samples). Such a crossing is
# taken from an input crossing at most this much later, at the least delay that the event form can hold.
CAUSE_LEAD = 0.1e-9
LEAST_DELAY = 1e-12


def load_timing(path=TIMING):
    """The timing table that flow/spice_netlist.py writes beside the event form."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run make logic")
    try:
        timing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    keys = {"instances": ("instance", "output", "causes", "edge", "reset", "rise", "fall"),
            "bridges": ("net", "rise", "fall")}
    if not isinstance(timing, dict) or any(not isinstance(timing.get(name), list) for name in keys) or \
            not isinstance(timing.get("digital"), dict):
        raise MeasureError(f"{path} is not the event form's timing table")
    for name, fields in keys.items():
        for entry in timing[name]:
            if not isinstance(entry, dict) or any(field not in entry for field in fields):
                raise MeasureError(f"{path}: an entry of {name} lacks one of {', '.join(fields)}")
    instances = timing["instances"]
    for entry in instances:
        if not entry["causes"] or entry["edge"] not in (None, "rise", "fall"):
            raise MeasureError(f"{path}: {entry['instance']} has no usable cause")
    if not instances:
        raise MeasureError(f"{path} lists no cell")
    return timing


def node(net):
    """The node of a net of ctrl_phase instanced as xlogic."""
    return net if net in PORTS else f"xlogic.{net}"


def nets(timing):
    found = {"clk", "rst_n"}
    for entry in timing["instances"]:
        found.add(entry["output"])
        found.update(entry["causes"])
    found.update(entry["net"] for entry in timing["bridges"])
    return sorted(found)


def crossings(times, values, vdd):
    middle = vdd / 2
    return rising_edges(times, values, middle), falling_edges(times, values, middle)


def cell_delays(times, waves, timing, vdd):
    """{parameter: seconds} for every cell and bridge of the timing table, from the waveforms of its nets.

    A cell's delay runs from the latest crossing of one of its causes (for a register, its clock's active edge) to
    its output's crossing, both at vdd/2, averaged over the run. A bridge's ramp is the 10% to 90% time of its
    net divided by 0.8, so that a straight ramp of that length passes both points.
    """
    times = numbers("times", times, 2)
    missing = [net for net in nets(timing) if net not in waves]
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    edges = {net: crossings(times, waves[net], vdd) for net in nets(timing)}
    found = {}
    for entry in timing["instances"]:
        if entry["edge"]:
            rises, falls = edges[entry["causes"][0]]
            causes = sorted(rises if entry["edge"] == "rise" else falls)
        else:
            causes = sorted(time for net in entry["causes"] for direction in edges[net] for time in direction)
        for direction, outputs in zip(("rise", "fall"), edges[entry["output"]]):
            delays = []
            for time in outputs:
                earlier = [cause for cause in causes if cause < time]
                if earlier and time - earlier[-1] <= CAUSE_WINDOW:
                    delays.append(time - earlier[-1])
                elif any(time <= cause <= time + CAUSE_LEAD for cause in causes):
                    delays.append(LEAST_DELAY)
                else:
                    raise MeasureError(f"{entry['instance']} output {entry['output']} {direction}s at "
                                       f"{time * 1e9:.3f} ns with no cause within {CAUSE_WINDOW * 1e9:g} ns before it")
            if not delays:
                raise MeasureError(f"{entry['output']} never {direction}s in the delay run")
            found[entry[direction]] = sum(delays) / len(delays)
    for entry in timing["bridges"]:
        values = numbers(entry["net"], waves[entry["net"]], 2)
        # a falling edge is read as the rising edge of the negated waveform
        for key, sign in (("rise", 1), ("fall", -1)):
            signed = [sign * value for value in values]
            low, high = (0.1 * vdd, 0.9 * vdd) if sign > 0 else (-0.9 * vdd, -0.1 * vdd)
            starts, ends = rising_edges(times, signed, low), rising_edges(times, signed, high)
            ramps = []
            for middle in rising_edges(times, signed, (low + high) / 2):
                before = [start for start in starts if start <= middle]
                after = [end for end in ends if end >= middle]
                if not before or not after:
                    raise MeasureError(f"{entry['net']} has an edge at {middle * 1e9:.3f} ns that does not span 10% to 90%")
                ramps.append((after[0] - before[-1]) / 0.8)
            if not ramps:
                raise MeasureError(f"{entry['net']} never {key}s in the delay run")
            found[entry[key]] = sum(ramps) / len(ramps)
    for name, value in found.items():
        if not 0 < value < CAUSE_WINDOW:
            raise MeasureError(f"{name} is {value * 1e9:.4f} ns, outside 0 to {CAUSE_WINDOW * 1e9:g} ns")
    return found


def delay_deck(corner, timing, clock, name):
    """A deck of the phase logic alone, every cell a transistor, at tight settings."""
    period, first = 1e-6, 200e-9
    points, level = [(0, 0)], 0
    for clock_index, decision in enumerate(DECISIONS):
        if decision != level:
            at = first + (clock_index - 1 + DECISION_CHANGE) * period
            points += [(at, level), (at + 2e-9, decision)]
            level = decision
    saved = [node(net) for net in nets(timing)]
    stop = first + (len(DECISIONS) - 0.4) * period
    text = f"""* {name}
.include "{corner.header}"
.include "{corner.netlist}"

vsupply vdd 0 {{vdd}}
{clock}
rclock clock_drive clk 100
vreset reset_drive 0 pwl(0 0 {first - 100e-9:.9g} 0 {first - 98e-9:.9g} {{vdd}})
rreset reset_drive rst_n 100
vcmp cmp_drive 0 pwl({" ".join(f"{at:.12g} {{{value}*vdd}}" for at, value in points)})
rcmp cmp_drive cmp 1k
* the range follows the decisions, so that the dump clock runs on the low-light capacitor
rlow_light cmp_drive low_light 1k

xlogic vdd 0 clk rst_n cmp low_light dump guard phi1 drive drive_b phi1_low drive_low drive_low_b enable ctrl_phase
{chr(10).join(f"cload_{port} {port} 0 {farads:.3g}" for port, farads in LOADS.items())}

* The cells' inner nodes hold a few fC, below the default charge tolerance, so it is tightened for the delays.
* At 1e-15 every delay at tt came within 1.7 ps of the run at 1e-16 for 61% of its CPU; at the default it was 15 ps.
.option chgtol=1e-15 method=gear
.save {" ".join(f"v({net})" for net in saved)}
.control
set num_threads=1
set wr_singlescale
tran 0.1n {stop:.9g} 0 {STEP:.3g}
wrdata {name}.txt {" ".join(f"v({net})" for net in saved)}
.endc
.end
"""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    return path, nets(timing)


def measure(corner, clock, name="event_delays"):
    """{parameter: seconds} of the event form, from a run of the kit cells at this corner."""
    timing = load_timing()
    path, order = delay_deck(corner, timing, clock, name)
    ngspice.run(path, corner.folder / f"{name}.log")
    rows = ngspice.read_table(corner.folder / f"{name}.txt", len(order) + 1)
    times = [row[0] for row in rows]
    waves = {net: [row[index + 1] for row in rows] for index, net in enumerate(order)}
    return cell_delays(times, waves, timing, corner.vdd)


_measured = {}
_lock = threading.Lock()


def parameters(corner, clock):
    """The event form's delays at this corner, measured once in this bench run and used by all its decks."""
    with _lock:
        if corner.folder not in _measured:
            _measured[corner.folder] = measure(corner, clock)
        return dict(_measured[corner.folder])


def parameter_lines(found):
    return [f".param {name}={value:.6g}" for name, value in sorted(found.items())]


# register check

def vcd_changes(text):
    """{signal: [(time in s, value)]} of the changes after the initial values in a VCD file of one-bit signals."""
    scales = {"1 ps": 1e-12, "1ps": 1e-12, "1 fs": 1e-15, "1fs": 1e-15, "1 ns": 1e-9, "1ns": 1e-9}
    scale, now = None, None
    codes, changes = {}, {}
    body = initial = False
    for index, line in enumerate(text.splitlines()):
        line = line.strip()
        if line.startswith("$timescale"):
            unit = line.removeprefix("$timescale").removesuffix("$end").strip()
            if unit not in scales:
                raise MeasureError(f"VCD timescale '{unit}' is not one that is read here")
            scale = scales[unit]
        elif line.startswith("$var"):
            parts = line.split()
            if len(parts) < 6 or parts[2] != "1":
                raise MeasureError(f"VCD line {index + 1} is not a one-bit variable: {line}")
            codes[parts[3]] = parts[4]
            changes[parts[4]] = []
        elif line.startswith("$enddefinitions"):
            body = True
        elif line.startswith("$dumpvars"):
            initial = True
        elif line.startswith("$end"):
            initial = False
        elif not body or not line or line.startswith("$"):
            continue
        elif line.startswith("#"):
            if scale is None:
                raise MeasureError("the VCD file has no timescale")
            try:
                now = int(line[1:]) * scale
            except ValueError:
                raise MeasureError(f"VCD line {index + 1} is not a time: {line}") from None
        elif line[0] in "01xXzZ" and line[1:] in codes:
            if not initial:
                if now is None:
                    raise MeasureError(f"VCD line {index + 1} changes {codes[line[1:]]} before any time")
                changes[codes[line[1:]]].append((now, line[0].lower()))
        else:
            raise MeasureError(f"VCD line {index + 1} is not read here: {line}")
    if not body or not codes:
        raise MeasureError("the VCD file defines no signal")
    return changes


def off_edge(changes, clock_edges, reset_edges=(), window=CAUSE_WINDOW):
    """Times at which a register output changed with no clock edge (or reset edge) up to `window` before it."""
    causes = sorted(numbers("clock edges", clock_edges, 0) + numbers("reset edges", reset_edges, 0))
    found = []
    for time in numbers("output changes", changes, 0):
        if not any(0 <= time - cause <= window for cause in causes):
            found.append(time)
    return found


def registers(timing):
    """(output, clock, active edge, reset) of every register of the event form."""
    found = [(entry["output"], entry["causes"][0], entry["edge"], entry["reset"]) for entry in timing["instances"]
             if entry["edge"]]
    if not found:
        raise MeasureError("the timing table lists no register")
    return found


def register_nets(timing):
    return sorted({net for output, clock, _, reset in registers(timing) for net in (output, clock, reset)})


def vcd_edges(changes, timing, prefix=""):
    """{net: (rises, falls)} of the register nets, from the VCD changes of their event-form nodes under prefix."""
    edges = {}
    for net in register_nets(timing):
        signal = prefix + timing["digital"].get(net, "")
        if net not in timing["digital"] or signal not in changes:
            raise MeasureError(f"no record of {net} in the event run")
        unknown = [time for time, value in changes[signal] if value not in "01"]
        if unknown:
            raise MeasureError(f"{net} is unknown at {unknown[0] * 1e9:.3f} ns")
        edges[net] = ([time for time, value in changes[signal] if value == "1"],
                      [time for time, value in changes[signal] if value == "0"])
    return edges


def table_edges(path, timing, vdd):
    """{net: (rises, falls)} of the register nets, from a wrdata table of time and then the nets in the order of
    register_nets."""
    nets = register_nets(timing)
    rows = ngspice.read_table(path, len(nets) + 1)
    times = [row[0] for row in rows]
    return {net: crossings(times, [row[index + 1] for row in rows], vdd) for index, net in enumerate(nets)}


def register_check(edges, timing):
    """(changes checked, [(net, time)] of changes away from their clock edge) over a run."""
    checked, wrong = 0, []
    for output, clock, edge, reset in registers(timing):
        for net in (output, clock, reset):
            if net not in edges:
                raise MeasureError(f"no record of {net}")
        rises, falls = edges[clock]
        changes = sorted(edges[output][0] + edges[output][1])
        checked += len(changes)
        wrong += [(output, time) for time in off_edge(changes, rises if edge == "rise" else falls,
                                                       edges[reset][0] + edges[reset][1])]
    return checked, wrong
