"""Summing-node leakage: the dark reading over 1,000 running clocks, then the slope with the clock stopped."""

import sys
from concurrent.futures import ThreadPoolExecutor

from measure import MeasureError, circuit, ngspice
from measure.reading import reading

CURRENT = 20e-9
CLOCKS = 1000
HOLD = 60e-6


def main():
    corner = circuit.corner()
    ngspice.set_priority(CLOCKS)
    vth = circuit.threshold(corner)

    # The dark run needs Q/Cf only for its preset and window, so it runs beside the packet measurement with the
    # pilot's figures, and the reading takes the measurement's.
    pilot = circuit.packet_pilot(corner, CURRENT, vth)
    with ThreadPoolExecutor(1) as pool:
        measuring = pool.submit(circuit.packet_measurement, corner, CURRENT, vth, pilot=pilot)
        window = circuit.conversion(corner, 0.0, pilot, vth, CLOCKS, name="dark", hold=HOLD)
        measured = measuring.result()
    packet = measured.packet

    # signed as a photocurrent: positive pulls charge out of the summing node
    signed = reading(window.count, window.vint_start, window.vint_end, packet.cf_over_q) * packet.q / (CLOCKS * circuit.PERIOD)
    static = window.static_slope * packet.q * packet.cf_over_q

    circuit.print_packet(measured, vth)
    print(f"dark_count = {window.count}")
    print(f"leak_pa = {abs(signed) * 1e12:.6f}")
    print(f"leak_signed_pa = {signed * 1e12:.6f}")
    print(f"static_pa = {static * 1e12:.6f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"leak: {error}")
