"""Whole circuit converting 20 nA over one frame of 256 clocks, with Q from its own packet measurement, beside the
real-number model of the same frame, from the same preset, with parameters from block runs at the same corner."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import MeasureError, blocks, circuit, ngspice
from measure.realnumber import model
from measure.reading import count_error, reading, residue, state

CURRENT = 20e-9
LOW_CURRENT = 2e-9
CLOCKS = 256


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="length of the conversion window")
    clocks = parser.parse_args().clocks
    if clocks < 16:
        raise MeasureError(f"a window of {clocks} clocks is too short to judge a count")
    corner = circuit.corner()
    ngspice.set_priority(clocks)
    vth = circuit.threshold(corner)
    measured = circuit.packet_measurement(corner, CURRENT, vth)
    packet = measured.packet
    with ThreadPoolExecutor(2) as pool:
        low = pool.submit(circuit.packet_measurement, corner, LOW_CURRENT, vth, "packet_low", low_light=True)
        window = circuit.frame_conversion(corner, CURRENT, packet, vth, clocks)
        low_measured = low.result()
    if window.tally != window.count:
        raise MeasureError(f"count[16:0] reads {window.count}, but {window.tally} dump pulses fell in the counted clocks")
    error = count_error(window.count, CURRENT, clocks, circuit.PERIOD, packet.q)
    parameters = blocks.model_parameters(corner, vth, measured)
    modelled = model.conversion(parameters, CURRENT, clocks, corner.folder / "model")

    circuit.print_packet(measured, vth)
    circuit.print_packet(low_measured, vth, "low_")
    print(f"holdoff_clocks = {window.holdoff}")
    print(f"count = {window.count}")
    print(f"dump_tally = {window.tally}")
    print(f"over = {window.over}")
    print(f"dark = {window.dark}")
    print(f"ideal_count = {window.count - error:.6f}")
    print(f"count_err = {abs(error):.6f}")
    print(f"residue = {residue(window.vint_start, window.vint_end, packet.cf_over_q):.6f}")
    print(f"reading = {reading(window.count, window.vint_start, window.vint_end, packet.cf_over_q):.6f}")
    print(f"x_start = {state(window.vint_start, vth, packet.cf_over_q):.6f}")
    print(f"x_end = {state(window.vint_end, vth, packet.cf_over_q):.6f}")
    blocks.print_parameters(parameters)

    # the model's frame, read as the transistors' is
    transistor_reading = reading(window.count, window.vint_start, window.vint_end, packet.cf_over_q)
    model_cf_over_q = parameters["cf"] / parameters["q"]
    print(f"model_holdoff_over = {modelled.over}")
    print(f"model_count = {modelled.count}")
    print(f"model_reading = {modelled.reading:.6f}")
    print(f"model_x_start = {state(modelled.vint_start, vth, model_cf_over_q):.6f}")
    print(f"model_x_end = {state(modelled.vint_end, vth, model_cf_over_q):.6f}")
    print(f"model_diff = {abs(modelled.count - window.count)}")
    print(f"model_reading_diff = {abs(modelled.reading - transistor_reading):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError) as error:
        sys.exit(f"convert: {error}")
