"""Readings at five currents over 256 clocks, with the Q of one packet measurement at 20 nA, and their INL."""

import sys
from concurrent.futures import ThreadPoolExecutor

from measure import MeasureError, circuit, ngspice
from measure.inl import endpoint_inl
from measure.reading import count_error, current_label, reading, reading_error, state

CURRENTS = (0.5e-9, 10e-9, 20e-9, 30e-9, 45e-9)
PACKET_CURRENT = 20e-9
CLOCKS = 256

# currents at which the reading is held to I*N*T/Q, where a charge a packet that moves with the dump density shows
GAIN_CURRENTS = (10e-9, 20e-9, 30e-9, 45e-9)


def main():
    corner = circuit.corner()
    ngspice.set_priority(CLOCKS)
    vth = circuit.threshold(corner)
    measured = circuit.packet_measurement(corner, PACKET_CURRENT, vth)
    packet = measured.packet

    def convert(current):
        return circuit.conversion(corner, current, packet, vth, CLOCKS, name=f"conversion_{current_label(current)}")

    with ThreadPoolExecutor(len(CURRENTS)) as pool:
        windows = list(pool.map(convert, CURRENTS))

    circuit.print_packet(measured, vth)
    readings, errors, gains = [], [], []
    for current, window in zip(CURRENTS, windows):
        name = current_label(current)
        errors.append(count_error(window.count, current, CLOCKS, circuit.PERIOD, packet.q))
        readings.append(reading(window.count, window.vint_start, window.vint_end, packet.cf_over_q))
        print(f"{name}_count = {window.count}")
        print(f"{name}_count_minus_na = {errors[-1]:.6f}")
        print(f"{name}_reading = {readings[-1]:.6f}")
        if current in GAIN_CURRENTS:
            gains.append(reading_error(readings[-1], current, CLOCKS, circuit.PERIOD, packet.q))
            print(f"{name}_reading_error_pct = {gains[-1]:.6f}")
        print(f"{name}_x_start = {state(window.vint_start, vth, packet.cf_over_q):.6f}")
        print(f"{name}_x_end = {state(window.vint_end, vth, packet.cf_over_q):.6f}")

    inl, deviations = endpoint_inl(CURRENTS, readings)
    for current, deviation in zip(CURRENTS, deviations):
        print(f"{current_label(current)}_deviation_pct = {deviation:.6f}")
    if len(gains) != len(GAIN_CURRENTS):
        raise MeasureError(f"{len(gains)} of the {len(GAIN_CURRENTS)} currents for the reading against I*N*T/Q were run")
    print(f"count_err = {max(map(abs, errors)):.6f}")
    print(f"reading_error_pct = {max(map(abs, gains)):.6f}")
    print(f"inl_pct = {inl:.6f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"inl: {error}")
