"""Plate t of the packet 300 ns after its drive closes, against vref, at 45 nA."""

import os
import re
import sys

from measure import MeasureError, circuit, ngspice
from measure.packet import recharge_ppm

CURRENT = 45e-9
CLOCKS = 24
PRESET = 0.83
SETTLE = 300e-9

# The plate is read while the drive gate moves it by several mV/ns, and at the default charge tolerance a
# reading of this kind jittered by 0.1 mV from dump to dump (63 ppm at ff and -40 C against 0.02 ppm with every
# cell a transistor at tight settings). chgtol=1e-16 gave 0.28 ppm there.
OPTIONS = "chgtol=1e-16"


def plate(netlist):
    """Plate t as a node of the deck: a flat net of the extracted core, or a net of the schematic's packet."""
    if re.search(r"(?m)^\.subckt core\b", netlist) is None:
        raise MeasureError("the bench's netlist has no subcircuit core")
    if re.search(r"\bxpacket_t\b", netlist):
        return "v(xchip.xcore.xpacket_t)"
    if re.search(r"(?m)^\.subckt packet\b", netlist):
        return "v(xchip.xcore.xpacket.t)"
    raise MeasureError("the core of the bench's netlist has neither the net xpacket_t nor a packet subcircuit")


def main():
    corner = circuit.corner()
    reference = os.environ.get("SIGNOFF_VREF")
    if reference is None:
        raise MeasureError("SIGNOFF_VREF is not set: run this bench through signoff")
    ngspice.set_priority(CLOCKS)

    body = "\n".join([
        f"xpd iin 0 photodiode iph={CURRENT:.6g}",
        f".ic v(vint)={PRESET} v(iin)=0",
    ])
    node = plate(corner.netlist.read_text())
    path = circuit.deck("recharge", corner, body, CLOCKS, circuit.edge(CLOCKS), written=["v(xchip.drive)", node],
                        options=OPTIONS)
    circuit.simulate(path, corner)
    rows = ngspice.read_table(corner.folder / "recharge.txt", 5)
    times, drive, level = ([row[column] for row in rows] for column in (0, 3, 4))
    ppm, dumps = recharge_ppm(times, drive, level, corner.vdd, float(reference), SETTLE)
    print(f"dumps = {dumps}")
    print(f"recharge_ppm = {ppm:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"recharge: {error}")
