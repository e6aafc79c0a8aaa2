"""Summing-node leakage: the dark reading over running clocks, then the slope with the clock stopped."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import MeasureError, circuit, ngspice
from measure.reading import reading

CURRENT = 20e-9
HOLD = 60e-6
DARK_FRAME = 0.1

# At ff_hot and 85 C, 300 clocks read within 0.02 pA of 1,000 (doc/notes/cpu-time.md).
CLOCKS = 300


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="length of the dark reading")
    clocks = parser.parse_args().clocks
    if clocks < 100:
        raise MeasureError(f"a dark reading of {clocks} clocks is too short to resolve the leakage")
    corner = circuit.corner()
    ngspice.set_priority(clocks)
    vth = circuit.threshold(corner)

    # The dark run needs Q/Cf only for its preset and window, so it runs beside the packet measurement with the
    # pilot's figures, and the reading takes the measurement's.
    pilot = circuit.packet_pilot(corner, CURRENT, vth)
    with ThreadPoolExecutor(1) as pool:
        measuring = pool.submit(circuit.packet_measurement, corner, CURRENT, vth, pilot=pilot)
        window = circuit.conversion(corner, 0.0, pilot, vth, clocks, name="dark", hold=HOLD)
        measured = measuring.result()
    packet = measured.packet

    # signed as a photocurrent: positive pulls charge out of the summing node
    signed = reading(window.count, window.vint_start, window.vint_end, packet.cf_over_q) * packet.q / (clocks * circuit.PERIOD)
    static = window.static_slope * packet.q * packet.cf_over_q

    circuit.print_packet(measured, vth)
    print(f"dark_clocks = {clocks}")
    print(f"dark_count = {window.count}")
    print(f"leak_pa = {abs(signed) * 1e12:.6f}")
    print(f"leak_signed_pa = {signed * 1e12:.6f}")
    print(f"static_pa = {static * 1e12:.6f}")
    print(f"dark_drift_v = {abs(signed) * DARK_FRAME / (packet.q * packet.cf_over_q):.6f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"leak: {error}")
