"""The real-number model over the whole range at this corner, with its parameters from block runs at the corner.

Run outside CI by `make sweep`. Each current is a 256-clock window from the centre preset, as in the inl bench, and the readings from
0.5 nA up give the endpoint INL.
"""

import csv
import math
import sys

from measure import MeasureError, blocks, circuit, ngspice
from measure.inl import endpoint_inl
from measure.realnumber import model

LOWEST = 11e-12
HIGHEST = 45e-9
POINTS = 120
PACKET_CURRENT = 20e-9
CLOCKS = 256
INL_FROM = 0.5e-9
INL_LIMIT = 0.25


def currents():
    """POINTS currents spaced evenly in log from LOWEST to HIGHEST, with the INL bench's five among them."""
    spaced = [LOWEST * (HIGHEST / LOWEST) ** (index / (POINTS - 1)) for index in range(POINTS)]
    return sorted(set(float(f"{current:.4g}") for current in spaced) | {0.5e-9, 10e-9, 20e-9, 30e-9, 45e-9})


def main():
    corner = circuit.corner()
    ngspice.set_priority(0)
    vth = circuit.threshold(corner)
    measured = circuit.packet_measurement(corner, PACKET_CURRENT, vth)
    parameters = blocks.model_parameters(corner, vth, measured)
    blocks.print_parameters(parameters)

    results = [model.window(parameters, current, CLOCKS, corner.folder / "sweep" / f"{current:.4g}")
               for current in currents()]
    inl_points = [result for result in results if result.current >= INL_FROM]
    inl, deviations = endpoint_inl([result.current for result in inl_points], [result.reading for result in inl_points])
    deviation_of = {result.current: deviation for result, deviation in zip(inl_points, deviations)}

    failures = 0
    with open(corner.folder / "sweep.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "current_a", "count", "count_err", "reading", "deviation_pct", "fails"])
        for result in results:
            deviation = deviation_of.get(result.current, math.nan)
            fails = abs(result.count_error) > 1 or abs(deviation) > INL_LIMIT
            failures += fails
            writer.writerow([corner.name, f"{result.current:.4g}", result.count, f"{result.count_error:.4f}",
                             f"{result.reading:.4f}", "" if math.isnan(deviation) else f"{deviation:.5f}", int(fails)])

    print(f"points = {len(results)}")
    print(f"count_err = {max(abs(result.count_error) for result in results):.6f}")
    print(f"inl_pct = {inl:.6f}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError) as error:
        sys.exit(f"sweep: {error}")
