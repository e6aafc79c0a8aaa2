"""Phase margin of the integrator loop, and the OTA gain over the vint range, from the runs of benches/ota_pm.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, loopgain, ngspice  # noqa: E402

STATES = ("dump", "hold")
WINDOW = 0.05

# vint range about vth, beyond the packet step: the dark-frame drift below, the comparator's margin above
DRIFT = 0.25
MARGIN = 0.1

# the deck's ac frequency for the gain, and how far the servo may leave vint from each step's target
SWEEP_HZ = 10.0
LEVEL_TOLERANCE = 0.005


def check_operating_point(folder):
    """vint of both states, which must sit within WINDOW of vth before any loop gain counts."""
    rows = ngspice.read_table(folder / "operating_point.txt", 3)
    vint_dump, vint_hold, vth = rows[0]
    for state, vint in zip(STATES, (vint_dump, vint_hold)):
        if abs(vint - vth) >= WINDOW:
            raise MeasureError(f"vint is {vint:.4f} V with the {state} switch state, "
                               f"more than {WINDOW * 1e3:.0f} mV from vth ({vth:.4f} V)")


def range_gain(folder):
    """(low, high, RangeGain) of the ota gain over vth - Q/Cf - DRIFT to vth + Q/Cf + MARGIN."""
    settings = ngspice.read_table(folder / "gain_range.txt", 3)
    if len(settings) != 1:
        raise MeasureError(f"gain_range.txt holds {len(settings)} rows, 1 expected")
    vth, step, steps = settings[0]
    if not 0 < step < 1:
        raise MeasureError(f"the packet step Q/Cf reads {step} V")
    if steps < 2 or steps != int(steps):
        raise MeasureError(f"the gain sweep reads {steps} steps")
    low, high = vth - step - DRIFT, vth + step + MARGIN
    rows = loopgain.sweep_levels(ngspice.read_table(folder / "gain_sweep.txt", 4), int(steps) + 1,
                                 SWEEP_HZ, LEVEL_TOLERANCE)
    return low, high, loopgain.gain_over_range(rows, low, high)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ota_pm: SIGNOFF_DIR is not set, so there are no runs to read", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        check_operating_point(folder)
        results, amplifier = {}, {}
        for state in STATES:
            voltage = loopgain.load_run(folder / f"{state}_voltage.txt")
            current = loopgain.load_run(folder / f"{state}_current.txt")
            results[state] = loopgain.loop_margins(voltage, current)
            amplifier[state] = loopgain.amplifier_gain_db(voltage)
        _, worst = loopgain.worst(results)
        low, high, swing = range_gain(folder)
    except MeasureError as error:
        print(f"ota_pm: {error}", file=sys.stderr)
        return 1

    for state, result in results.items():
        print(f"pm_{state}_deg = {result.phase_margin_deg:.2f}")
        print(f"unity_gain_{state}_mhz = {result.unity_gain_hz / 1e6:.4f}")
        print(f"loop_gain_{state}_db = {result.low_frequency_gain_db:.2f}")
        print(f"ota_gain_{state}_db = {amplifier[state]:.2f}")
    print(f"pm_deg = {worst.phase_margin_deg:.2f}")
    print(f"vint_low_v = {low:.4f}")
    print(f"vint_high_v = {high:.4f}")
    print(f"gain_low_db = {swing.low_db:.2f}")
    print(f"gain_high_db = {swing.high_db:.2f}")
    print(f"gain_min_at_v = {swing.minimum_at_v:.4f}")
    print(f"gain_min_db = {swing.minimum_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
