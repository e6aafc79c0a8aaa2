"""Product frames on transistors at the ends of the range, run by hand: start after the centre preset, the hold-off,
256 counted clocks, with Q from the packet measurement at 20 nA."""

import sys
from concurrent.futures import ThreadPoolExecutor

from measure import MeasureError, circuit, ngspice
from measure.reading import count_error, current_label, reading, state

CURRENTS = (0.5e-9, 45e-9)
PACKET_CURRENT = 20e-9
CLOCKS = 256

# From the centre preset at 0.5 nA the first decision of 1 comes after about 70 clocks.
SPARE = 100


def main():
    corner = circuit.corner()
    ngspice.set_priority(CLOCKS + SPARE)
    vth = circuit.threshold(corner)
    measured = circuit.packet_measurement(corner, PACKET_CURRENT, vth)
    packet = measured.packet

    def convert(current):
        return circuit.frame_conversion(corner, current, packet, vth, CLOCKS, name=f"frame_{current_label(current)}", spare=SPARE)

    with ThreadPoolExecutor(len(CURRENTS)) as pool:
        frames = list(pool.map(convert, CURRENTS))

    circuit.print_packet(measured, vth)
    errors = []
    for current, frame in zip(CURRENTS, frames):
        if frame.tally != frame.count:
            raise MeasureError(f"at {current * 1e9:g} nA count[16:0] reads {frame.count}, but {frame.tally} dump pulses "
                               "fell in the counted clocks")
        name = current_label(current)
        errors.append(count_error(frame.count, current, CLOCKS, circuit.PERIOD, packet.q))
        print(f"{name}_holdoff_clocks = {frame.holdoff}")
        print(f"{name}_count = {frame.count}")
        print(f"{name}_over = {frame.over}")
        print(f"{name}_count_minus_na = {errors[-1]:.6f}")
        value = reading(frame.count, frame.vint_start, frame.vint_end, packet.cf_over_q)
        print(f"{name}_reading = {value:.6f}")
        print(f"{name}_reading_minus_na = {value - frame.count + errors[-1]:.6f}")
        print(f"{name}_x_start = {state(frame.vint_start, vth, packet.cf_over_q):.6f}")
        print(f"{name}_x_end = {state(frame.vint_end, vth, packet.cf_over_q):.6f}")
    print(f"frame_count_err = {max(map(abs, errors)):.6f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"frames: {error}")
