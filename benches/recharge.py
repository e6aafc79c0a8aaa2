"""Packet top plate as each dump starts to close, after a dump against after an idle clock, at 45 nA."""

import os
import sys

from measure import MeasureError, circuit, ngspice
from measure.packet import recharge_ppm

CURRENT = 45e-9
CLOCKS = 24
PRESET = 0.83

# the core is the extracted one, where the packet's top plate is the flat net xpacket_top
PLATE = "v(xchip.xcore.xpacket_top)"

# The plate is read while the dump gate moves it by several mV/ns, and at the default charge tolerance its
# reading jittered by 0.1 mV from dump to dump (63 ppm at ff and -40 C against 0.02 ppm with every cell a
# transistor at tight settings). chgtol=1e-16 gave 0.28 ppm there.
OPTIONS = "chgtol=1e-16"


def main():
    corner = circuit.corner()
    reference = os.environ.get("SIGNOFF_VREF")
    if reference is None:
        raise MeasureError("SIGNOFF_VREF is not set: run this bench through signoff")
    ngspice.set_priority(CLOCKS)

    # At 45 nA half the clocks or more dump, so the record holds dumps after dumps and dumps after idle clocks.
    body = "\n".join([
        f"xpd iin 0 photodiode iph={CURRENT:.6g}",
        f".ic v(vint)={PRESET} v(iin)=0",
    ])
    path = circuit.deck("recharge", corner, body, CLOCKS, circuit.edge(CLOCKS), written=[PLATE], options=OPTIONS)
    circuit.simulate(path, corner)
    rows = ngspice.read_table(corner.folder / "recharge.txt", 4)
    times, dump, plate = ([row[column] for row in rows] for column in (0, 2, 3))
    ppm, after_dump, after_idle = recharge_ppm(times, dump, plate, corner.vdd, float(reference), circuit.PERIOD)
    print(f"dumps_after_dump = {after_dump}")
    print(f"dumps_after_idle = {after_idle}")
    print(f"recharge_ppm = {ppm:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"recharge: {error}")
