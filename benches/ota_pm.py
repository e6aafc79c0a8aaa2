"""Phase margin of the integrator loop at vth and both ends of the vint range, and the OTA gain over the vint range,
from the runs of benches/ota_pm.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, loopgain, ngspice  # noqa: E402

STATES = ("dump", "hold")
WINDOW = 0.05

# loads on vint: nothing but the comparator and wiring, then the benches' 0.2 pF of pin load
LOADS = ("bare", "pin")
LEVELS = ("low", "vth", "high")

# vint range about vth, beyond the packet step: the dark-frame drift below, the comparator's margin above
# The loop gain is taken at vth and at vth +/- (Q/Cf + MARGIN), the ends of the range that the datasheet gives.
DRIFT = 0.25
MARGIN = 0.1

# the deck's ac frequency for the gain, and how far the servo may leave vint from each step's target
SWEEP_HZ = 10.0
LEVEL_TOLERANCE = 0.005


def check_operating_point(folder, edge):
    """Check that vint of both states sits within WINDOW of its target at every load and level.

    Each row of operating_point.txt holds the load's index, the servo's shift from vth, vth and vint of both
    states. The shifts must be -edge, 0 and +edge for each load.
    """
    rows = ngspice.read_table(folder / "operating_point.txt", 5)
    expected = [(load, shift) for load in range(len(LOADS)) for shift in (-edge, 0.0, edge)]
    found = [(row[0], row[1]) for row in rows]
    if len(found) != len(expected) or any(load != want_load or abs(shift - want_shift) > 1e-6
                                           for (load, shift), (want_load, want_shift) in zip(found, expected)):
        raise MeasureError(f"operating_point.txt holds the points {found}, not {expected}")
    for load, shift, vth, *vints in rows:
        target = vth + shift
        for state, vint in zip(STATES, vints):
            if abs(vint - target) >= WINDOW:
                raise MeasureError(f"vint is {vint:.4f} V with the {state} switch state and the {LOADS[int(load)]} "
                                   f"load, more than {WINDOW * 1e3:.0f} mV from its target ({target:.4f} V)")


def sweep_settings(folder):
    """(vth, Q/Cf, steps) that the deck wrote for its gain sweep."""
    settings = ngspice.read_table(folder / "gain_range.txt", 3)
    if len(settings) != 1:
        raise MeasureError(f"gain_range.txt holds {len(settings)} rows, 1 expected")
    vth, step, steps = settings[0]
    if not 0 < step < 1:
        raise MeasureError(f"the packet step Q/Cf reads {step} V")
    if steps < 2 or steps != int(steps):
        raise MeasureError(f"the gain sweep reads {steps} steps")
    return vth, step, int(steps)


def range_gain(folder):
    """(low, high, RangeGain) of the ota gain over vth - Q/Cf - DRIFT to vth + Q/Cf + MARGIN."""
    vth, step, steps = sweep_settings(folder)
    low, high = vth - step - DRIFT, vth + step + MARGIN
    rows = loopgain.sweep_levels(ngspice.read_table(folder / "gain_sweep.txt", 4), steps + 1,
                                 SWEEP_HZ, LEVEL_TOLERANCE)
    return low, high, loopgain.gain_over_range(rows, low, high)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ota_pm: SIGNOFF_DIR is not set, so there are no runs to read", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        low, high, swing = range_gain(folder)
        check_operating_point(folder, sweep_settings(folder)[1] + MARGIN)
        results, amplifier = {}, {}
        for load in LOADS:
            for level in LEVELS:
                for state in STATES:
                    voltage = loopgain.load_run(folder / f"{state}_{load}_{level}_voltage.txt")
                    current = loopgain.load_run(folder / f"{state}_{load}_{level}_current.txt")
                    results[load, level, state] = loopgain.loop_margins(voltage, current)
                    amplifier[load, level, state] = loopgain.amplifier_gain_db(voltage)
        worst = {load: loopgain.worst({key: result for key, result in results.items() if key[0] == load})
                 for load in LOADS}
    except MeasureError as error:
        print(f"ota_pm: {error}", file=sys.stderr)
        return 1

    for (load, level, state), result in results.items():
        prefix = "" if load == "bare" else f"{load}_"
        print(f"{prefix}pm_{state}_{level}_deg = {result.phase_margin_deg:.2f}")
        print(f"{prefix}unity_gain_{state}_{level}_mhz = {result.unity_gain_hz / 1e6:.4f}")
        if load == "bare" and level == "vth":
            print(f"loop_gain_{state}_db = {result.low_frequency_gain_db:.2f}")
            print(f"ota_gain_{state}_db = {amplifier[load, level, state]:.2f}")
    print(f"pm_deg = {worst['bare'][1].phase_margin_deg:.2f}")
    print(f"pin_pm_deg = {worst['pin'][1].phase_margin_deg:.2f}")
    print(f"vint_low_v = {low:.4f}")
    print(f"vint_high_v = {high:.4f}")
    print(f"gain_low_db = {swing.low_db:.2f}")
    print(f"gain_high_db = {swing.high_db:.2f}")
    print(f"gain_min_at_v = {swing.minimum_at_v:.4f}")
    print(f"gain_min_db = {swing.minimum_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
