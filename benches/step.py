"""Light above full scale, then a frame: 80 nA for 50 clocks, then 45 nA with start asserted at the step."""

import sys

from measure import MeasureError, circuit, ngspice
from measure.reading import count_error, reading, state

PACKET_CURRENT = 20e-9
# At 160 nA the run stopped on a time step too small once the summing node reached -0.267 V, until the photodiode
# bench model kept its depletion formula past that forward bias (doc/notes/frame-control.md).
OVER_CURRENT = 80e-9
OVER_CLOCKS = 50
CURRENT = 45e-9
CLOCKS = 256

# recovery from the rail takes up to about 120 clocks at 45 nA
SPARE_CLOCKS = 200


def main():
    corner = circuit.corner()
    ngspice.set_priority(OVER_CLOCKS + CLOCKS + SPARE_CLOCKS)
    vth = circuit.threshold(corner)
    measured = circuit.packet_measurement(corner, PACKET_CURRENT, vth)
    packet = measured.packet
    frame = circuit.frame_conversion(corner, CURRENT, packet, vth, CLOCKS, name="step", spare=SPARE_CLOCKS,
                                     before=(OVER_CLOCKS, OVER_CURRENT))
    if frame.tally != frame.count:
        raise MeasureError(f"count[16:0] reads {frame.count}, but {frame.tally} dump pulses fell in the counted clocks")
    error = count_error(frame.count, CURRENT, CLOCKS, circuit.PERIOD, packet.q)

    circuit.print_packet(measured, vth)
    print(f"holdoff_clocks = {frame.holdoff}")
    print(f"count = {frame.count}")
    print(f"dump_tally = {frame.tally}")
    print(f"over = {frame.over}")
    print(f"count_err = {abs(error):.6f}")
    print(f"reading = {reading(frame.count, frame.vint_start, frame.vint_end, packet.cf_over_q):.6f}")
    print(f"x_start = {state(frame.vint_start, vth, packet.cf_over_q):.6f}")
    print(f"x_end = {state(frame.vint_end, vth, packet.cf_over_q):.6f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"step: {error}")
