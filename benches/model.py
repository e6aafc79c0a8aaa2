"""The real-number model at this corner, with every parameter from block runs at the same corner and temperature."""

import sys

from measure import MeasureError, blocks, circuit, ngspice
from measure.reading import current_label, state
from measure.realnumber import model

CURRENTS = (0.5e-9, 10e-9, 20e-9, 30e-9, 45e-9)
PACKET_CURRENT = 20e-9
CLOCKS = 256
FRAME = 100_000
DARK_CURRENTS = {"45": 45e-12, "11": 11e-12}


def main():
    corner = circuit.corner()
    ngspice.set_priority(0)
    vth = circuit.threshold(corner)
    measured = circuit.packet_measurement(corner, PACKET_CURRENT, vth)
    parameters = blocks.model_parameters(corner, vth, measured)
    folder = corner.folder / "model"

    circuit.print_packet(measured, vth)
    blocks.print_parameters(parameters)

    errors = []
    for current in CURRENTS:
        result = model.window(parameters, current, CLOCKS, folder / f"window_{current:.3g}")
        label = current_label(current)
        print(f"{label}_count = {result.count}")
        print(f"{label}_count_minus_na = {result.count_error:.6f}")
        print(f"{label}_reading = {result.reading:.6f}")
        errors.append(abs(result.count_error))
    print(f"count_err = {max(errors):.6f}")

    # The product's frame starts after a decision of 1 then 0, near the bottom of the loop interval, not at
    # its centre, so the same currents are counted through it as well.
    frame_errors = []
    cf_over_q = parameters["cf"] / parameters["q"]
    for current in CURRENTS:
        result = model.conversion(parameters, current, CLOCKS, folder / f"frame_{current:.3g}")
        label = current_label(current)
        print(f"{label}_frame_count = {result.count}")
        print(f"{label}_frame_count_minus_na = {result.count_error:.6f}")
        print(f"{label}_frame_reading = {result.reading:.6f}")
        print(f"{label}_frame_x_start = {state(result.vint_start, parameters['vth'], cf_over_q):.6f}")
        print(f"{label}_frame_x_end = {state(result.vint_end, parameters['vth'], cf_over_q):.6f}")
        frame_errors.append(abs(result.count_error))
    print(f"frame_count_err = {max(frame_errors):.6f}")

    # The dark frame must stay where the OTA gain was taken, so the margin to the fitted range is printed.
    margins = []
    for name, current in DARK_CURRENTS.items():
        result = model.light_dark(parameters, current, FRAME, folder / f"light_dark_{name}pa")
        print(f"light{name}_reading = {result.light_reading:.6f}")
        print(f"dark{name}_reading = {result.dark_reading:.6f}")
        print(f"dark{name}_vint_min = {result.dark_vint_min:.6f}")
        print(f"dark{name}_vint_max = {result.dark_vint_max:.6f}")
        print(f"err{name}_signed_pct = {result.err_pct:.6f}")
        print(f"err{name}_pct = {abs(result.err_pct):.6f}")
        margins += [result.dark_vint_min - parameters["vint_fit_low"], parameters["vint_fit_high"] - result.dark_vint_max]
    print(f"dark_margin_v = {min(margins):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError) as error:
        sys.exit(f"model: {error}")
