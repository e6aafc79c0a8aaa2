"""OpenROAD flow of the control logic: routing and antenna violations, slack, and the phase gaps after routing."""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
MIN_GAP = 2.0
SLACK_TOLERANCE = 0.001

# edge: (clk edge that starts it, transition at its end)
# A transmission gate closes as drive rises and is open once drive_b has risen. The enable ends at the request
# gate, and either way.
EDGES = {
    "guard_fall": ("fall", "fall"),
    "dump_rise": ("fall", "rise"),
    "phi1_fall": ("fall", "fall"),
    "drive_rise": ("fall", "rise"),
    "phi1_low_fall": ("fall", "fall"),
    "drive_low_rise": ("fall", "rise"),
    "dump_fall": ("rise", "fall"),
    "guard_rise": ("rise", "rise"),
    "drive_b_rise": ("rise", "rise"),
    "phi1_rise": ("rise", "rise"),
    "drive_low_b_rise": ("rise", "rise"),
    "phi1_low_rise": ("rise", "rise"),
    "enable": ("fall", None),
}

# gap name, with the clk edge that starts it: (earlier edge, later edge)
GAPS = {
    "guard_dump_fall": ("guard_fall", "dump_rise"),
    "dump_phi1_fall": ("dump_rise", "phi1_fall"),
    "phi1_drive_fall": ("phi1_fall", "drive_rise"),
    "dump_phi1_low_fall": ("dump_rise", "phi1_low_fall"),
    "phi1_drive_low_fall": ("phi1_low_fall", "drive_low_rise"),
    "guard_dump_rise": ("dump_fall", "guard_rise"),
    "dump_phi1_rise": ("dump_fall", "phi1_rise"),
    "phi1_drive_rise": ("drive_b_rise", "phi1_rise"),
    "dump_phi1_low_rise": ("dump_fall", "phi1_low_rise"),
    "phi1_drive_low_rise": ("drive_low_b_rise", "phi1_low_rise"),
}

LATE_CLOCK_PIN = "phase.request_gate/A_N"
ENABLE_PIN = "phase.request_gate/B"

RULE = re.compile(r"^=+$")
EDGE_TITLE = re.compile(r"^edge (\w+) corner (\w+) delay (min|max)$")
SLACK_TITLE = re.compile(r"^worst slack corner (\w+)$")
SLACK_LINE = re.compile(r"^(setup|hold) (-?\d+(?:\.\d+)?)$")
POINT = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)(?:\s+\(.*\))?$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")
TRANSITIONS = {"^": "rise", "v": "fall"}


@dataclass
class TimingPath:
    corner: str
    delay: str
    launch: float
    start: str
    end: str
    arrival: float
    points: dict

    def at(self, pin):
        if pin not in self.points:
            raise MeasureError(f"the {self.delay} path at {self.corner} does not pass {pin}")
        return self.points[pin] - self.launch

    @property
    def delay_ns(self):
        return self.arrival - self.launch


def sections(text):
    """Split a flow report into (title, body lines) at its ruled headers."""
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        if RULE.match(lines[index]) and index + 2 < len(lines) and lines[index + 2].startswith("---"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not RULE.match(lines[index]):
                body.append(lines[index])
                index += 1
            found.append((title, body))
        else:
            index += 1
    return found


def parse_path(body, name, corner, delay):
    """One report_checks path, unconstrained, with its points and data arrival time."""
    where = f"the {delay} path of {name} at {corner}"
    if any("No paths found" in line for line in body):
        raise MeasureError(f"no path found for {where}")
    header = {}
    for line in body:
        for key in ("Corner", "Path Type"):
            if line.startswith(key + ":"):
                header[key] = line.split(":", 1)[1].strip()
    if header.get("Corner") != corner or header.get("Path Type") != delay:
        raise MeasureError(f"a path reported as {header.get('Path Type')} at {header.get('Corner')} stands under "
                           f"{delay} of {name} at {corner}")

    points = []
    arrival = None
    for line in body:
        point = POINT.match(line)
        if point:
            points.append((float(point.group(1)), float(point.group(2)), TRANSITIONS[point.group(3)], point.group(4)))
            continue
        match = ARRIVAL.match(line)
        if match:
            arrival = float(match.group(1))
    if not points or arrival is None:
        raise MeasureError(f"{where} has no points or no data arrival time")
    if points[0][3] != "clk":
        raise MeasureError(f"{where} starts at {points[0][3]}, not at clk")
    if abs(points[-1][1] - arrival) > 1e-3:
        raise MeasureError(f"{where} ends at {points[-1][1]}, but arrives at {arrival}")

    first_delay, first_time, start, _ = points[0]
    return TimingPath(corner=corner, delay=delay, launch=first_time - first_delay, start=start, end=points[-1][2],
                 arrival=arrival, points={pin: time for _, time, _, pin in points})


def parse_report(text):
    """Edge paths by (edge, corner, delay) and worst slack by (check, corner) from 6_phase_edges.rpt."""
    paths = {}
    slack = {}
    for title, body in sections(text):
        edge = EDGE_TITLE.match(title)
        if edge:
            name, corner, delay = edge.groups()
            if name not in EDGES:
                raise MeasureError(f"unknown edge {name} in the phase edge report")
            paths[(name, corner, delay)] = parse_path(body, name, corner, delay)
            continue
        worst = SLACK_TITLE.match(title)
        if worst:
            corner = worst.group(1)
            for line in body:
                line = line.strip()
                if not line:
                    continue
                match = SLACK_LINE.match(line)
                if not match:
                    raise MeasureError(f"unread slack line at {corner}: {line!r}")
                slack[(match.group(1), corner)] = float(match.group(2))
            continue
        raise MeasureError(f"unknown section {title!r} in the phase edge report")
    return paths, slack


def edge_path(paths, edge, corner, delay):
    key = (edge, corner, delay)
    if key not in paths:
        raise MeasureError(f"the report has no {delay} path of {edge} at {corner}")
    path = paths[key]
    start, end = EDGES[edge]
    if path.start != start:
        raise MeasureError(f"{edge} at {corner} is reported from the {path.start} of clk, not its {start}")
    if end is not None and path.end != end:
        raise MeasureError(f"{edge} at {corner} ends in a {path.end}")
    return path


def gaps(paths, corner):
    """Gaps in ns at one corner, the earliest later edge less the latest earlier edge."""
    result = {}
    for name, (earlier, later) in GAPS.items():
        latest = edge_path(paths, earlier, corner, "max").delay_ns
        earliest = edge_path(paths, later, corner, "min").delay_ns
        result[name] = earliest - latest
    return result


def smallest_gap(gap_table):
    """(gap in ns, gap name, corner) of the smallest gap over both corners."""
    found = [(gap, name, corner) for corner, table in gap_table.items() for name, gap in table.items()]
    if not found:
        raise MeasureError("no phase gap was measured")
    return min(found)


def enable_lead(paths, corner):
    """Time in ns by which the enable settles before the late clock falls at the request gate."""
    late_clock = edge_path(paths, "guard_fall", corner, "min").at(LATE_CLOCK_PIN)
    enable = edge_path(paths, "enable", corner, "max")
    if ENABLE_PIN not in enable.points:
        raise MeasureError(f"the enable path at {corner} does not end at {ENABLE_PIN}")
    return late_clock - enable.at(ENABLE_PIN)


def judge(gap_table, leads):
    """Reasons why the phase edges fail, empty when every edge is in order with its gap."""
    reasons = []
    for corner, table in gap_table.items():
        for name, gap in table.items():
            earlier, later = GAPS[name]
            if gap <= 0:
                reasons.append(f"{later} can come before {earlier} at {corner} ({gap:.4f} ns)")
            elif gap < MIN_GAP:
                reasons.append(f"the gap from {earlier} to {later} at {corner} is {gap:.4f} ns, under {MIN_GAP:g} ns")
    for corner, lead in leads.items():
        if lead <= 0:
            reasons.append(f"the enable can settle after the late clock falls at {corner} ({lead:.4f} ns)")
    return reasons


def metric(metrics, key, source):
    if key not in metrics:
        raise MeasureError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{key} in {source} is {value!r}, not a number")
    return value


def read_json(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} can't be read: {error}") from None


def violations(route_metrics, source="5_2_route.json"):
    """Routing DRC and antenna violations after detailed routing."""
    drc = metric(route_metrics, "detailedroute__route__drc_errors", source)
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets", source)
    if drc < 0 or antenna < 0:
        raise MeasureError(f"{source} gives {drc} DRC and {antenna} antenna violations")
    return int(drc), int(antenna)


def worst_slack(final_metrics, corner_slack, source="6_report.json"):
    """Worst setup and hold slack of the routed design, checked against each corner's own."""
    worst = {}
    for check in ("setup", "hold"):
        flow = metric(final_metrics, f"finish__timing__{check}__ws", source)
        missing = [corner for corner in CORNERS if (check, corner) not in corner_slack]
        if missing:
            raise MeasureError(f"the phase edge report has no {check} slack at {', '.join(missing)}")
        least = min(corner_slack[(check, corner)] for corner in CORNERS)
        if abs(least - flow) > SLACK_TOLERANCE:
            raise MeasureError(f"the flow's worst {check} slack {flow} ns is not the least of its corners, {least} ns")
        worst[check] = least
    return worst


def run_flow(out):
    log = out / "flow.log"
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(out)], cwd=ROOT, stdout=subprocess.DEVNULL)
    if result.returncode != 0:
        raise MeasureError(f"the flow stopped with status {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="run folder when run by hand (default: $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true", help="judge the reports of an earlier run")
    options = parser.parse_args()
    folder = options.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        raise MeasureError("give --out or set SIGNOFF_DIR")
    out = folder.resolve() / "flow"

    if not options.reports_only:
        run_flow(out)

    logs = out / "logs" / "sky130hd" / "control" / "base"
    report = out / "reports" / "sky130hd" / "control" / "base" / "6_phase_edges.rpt"
    drc, antenna = violations(read_json(logs / "5_2_route.json"))
    if not report.is_file():
        raise MeasureError(f"{report} is missing")
    paths, corner_slack = parse_report(report.read_text())
    slack = worst_slack(read_json(logs / "6_report.json"), corner_slack)
    gap_table = {corner: gaps(paths, corner) for corner in CORNERS}
    leads = {corner: enable_lead(paths, corner) for corner in CORNERS}

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    for corner in CORNERS:
        for name, gap in gap_table[corner].items():
            print(f"gap_{name}_{corner}_ns = {gap:.4f}")
    least, name, corner = smallest_gap(gap_table)
    print(f"gap_min_ns = {least:.4f}")
    print(f"smallest gap: {name} at {corner}")
    for corner in CORNERS:
        print(f"enable_lead_{corner}_ns = {leads[corner]:.4f}")

    reasons = judge(gap_table, leads)
    if reasons:
        for reason in reasons:
            print(f"flow: no slack figures, because {reason}")
        return
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corner_slack[('setup', corner)]:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_slack[('hold', corner)]:.4f}")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"flow: {error}")
