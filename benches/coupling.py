"""Largest extracted coupling from the packets' reference-side plates to the summing node or plate b."""

import math
import os
import re
import sys
from pathlib import Path

from measure import MeasureError

# nets of the flat extracted core, where the packet's x/n is xpacket_n
PLATES = {"t": "xpacket_t", "t_low": "xpacket_t_low"}
TARGETS = {"sum": "sum", "b": "xpacket_b"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def value(text):
    """A SPICE number in farads, with or without a scale suffix and a unit."""
    found = VALUE.match(text.lower())
    if found is None:
        raise MeasureError(f"'{text}' is not a capacitance")
    farads = float(found[1]) * SCALE.get(found[2], 1.0)
    if not math.isfinite(farads):
        raise MeasureError(f"'{text}' is not a finite capacitance")
    return farads


def core_lines(text, name="core"):
    """The element lines of one subcircuit, continuations joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends", joined)
    if found is None:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return [line.split() for line in found[1].splitlines() if line.strip() and line.lstrip()[0] not in "*$"]


def couplings(lines):
    """Summed capacitance between each pair of nets, and every net that any element touches."""
    pairs, nets = {}, set()
    for words in lines:
        if words[0].startswith("."):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "c":
            if len(nodes) < 3:
                raise MeasureError(f"capacitor line '{' '.join(words)}' has no value")
            first, second = nodes[0], nodes[1]
            key = frozenset((first, second))
            pairs[key] = pairs.get(key, 0.0) + value(nodes[2])
            nets.update((first, second))
        else:
            nets.update(nodes[:-1])
    return pairs, nets


def plate_couplings(text):
    """{(plate, target): farads} for the packets' plates t and t_low against sum and b in the extracted core."""
    lines = core_lines(text)
    pairs, nets = couplings(lines)
    missing = [net for net in [*PLATES.values(), *TARGETS.values()] if net not in nets]
    if missing:
        raise MeasureError(f"the core has no net {', '.join(missing)}; it must be the flat extracted core")
    for net in PLATES.values():
        if not any(net in pair for pair in pairs):
            raise MeasureError(f"the core has no capacitance on {net}, so it was not extracted with parasitics")
    return {(plate, target): pairs.get(frozenset((PLATES[plate], TARGETS[target])), 0.0)
            for plate in PLATES for target in TARGETS}


def main():
    if not os.environ.get("SIGNOFF_NETLIST"):
        raise MeasureError("SIGNOFF_NETLIST is not set: run this bench through signoff")
    path = Path(os.environ["SIGNOFF_NETLIST"])
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = plate_couplings(path.read_text())
    for (plate, target), farads in found.items():
        print(f"{plate}_{target}_ff = {farads * 1e15:.5f}")
    print(f"coupling_ff = {max(found.values()) * 1e15:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"coupling: {error}")
