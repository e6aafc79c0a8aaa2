"""Comparator hysteresis and delay from benches/comparator.sp, against the packet step of benches/packet_step.sp.

The packet step runs in a deck of its own, so that the core is not simulated through the comparator's long
ramps.
"""

import re
import sys
from pathlib import Path

from measure import MeasureError, circuit, ngspice

BENCHES = Path(__file__).resolve().parent
FIGURES = ("vth_v", "coarse_crossings", "fine_crossings", "hysteresis_low_mv", "hysteresis_high_mv",
           "hysteresis_low_pct", "hysteresis_high_pct", "delay_rise_low_ns", "delay_fall_low_ns",
           "delay_rise_high_ns", "delay_fall_high_ns", "delay_ns")
STEP_RANGE = (0.1, 0.3)


def deck_text(corner, source, parameters=()):
    """The deck of source with the corner's header and netlist, and its own includes made absolute."""
    lines = Path(source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line)
        body.append(f'.include "{BENCHES / match[1]}"' if match else line)
    head = [lines[0], f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    head += [f".param {name}={value:.9g}" for name, value in parameters]
    return "\n".join(head + body) + "\n"


def run(corner, name, source, parameters=()):
    path = corner.folder / f"{name}.sp"
    path.write_text(deck_text(corner, source, parameters))
    return ngspice.run(path, corner.folder / f"{name}.log")


def main():
    corner = circuit.corner()
    step = ngspice.values(run(corner, "packet_step", BENCHES / "packet_step.sp"), ["packet_step_v"])["packet_step_v"]
    if not STEP_RANGE[0] < step < STEP_RANGE[1]:
        raise MeasureError(f"the packet step reads {step:.4f} V, outside {STEP_RANGE[0]} V to {STEP_RANGE[1]} V")
    found = ngspice.values(run(corner, "comparator", BENCHES / "comparator.sp", [("packet_step", step)]), FIGURES)
    print(f"packet_step_v = {step:.6g}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"comparator: {error}")
