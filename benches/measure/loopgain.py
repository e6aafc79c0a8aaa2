"""Loop gain by Tian's method, and the phase margin, unity-gain frequency and dc gain read from it."""

import cmath
import dataclasses
import math

from . import MeasureError, ngspice

# frequency, then real and imaginary parts of v(driver), v(load), i(driver to load), i(into load), v(amplifier input)
COLUMNS = 11


@dataclasses.dataclass(frozen=True)
class Point:
    frequency: float
    v_driver: complex
    v_load: complex
    i_driver: complex
    i_load: complex
    v_input: complex


@dataclasses.dataclass(frozen=True)
class Margins:
    phase_margin_deg: float
    unity_gain_hz: float
    low_frequency_gain_db: float


def points(rows):
    """Points of one injection run from rows of COLUMNS floats, as wrdata writes them."""
    found = []
    for row in rows:
        if len(row) != COLUMNS:
            raise MeasureError(f"an injection run has {len(row)} columns, {COLUMNS} expected")
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"an injection run holds {row}")
        frequency, *parts = row
        values = [complex(parts[index], parts[index + 1]) for index in range(0, COLUMNS - 1, 2)]
        found.append(Point(frequency, *values))
    if not found:
        raise MeasureError("an injection run holds no points")
    return found


def load_run(path):
    """Points of one injection run from the file that the ota_pm deck wrote."""
    return points(ngspice.read_table(path, COLUMNS))


def tian(voltage_run, current_run):
    """(frequencies, loop gains) from a voltage-injection run and a current-injection run.

    The voltage run gives Tv = -v(driver)/v(load), the current run Ti = -i(driver)/i(load), and the loop
    gain is (Tv*Ti - 1)/(Tv + Ti + 2). A negative-feedback loop has a positive real gain at low frequency.
    """
    if len(voltage_run) != len(current_run):
        raise MeasureError(f"the injection runs have {len(voltage_run)} and {len(current_run)} points")
    frequencies, gains = [], []
    for voltage, current in zip(voltage_run, current_run):
        if not math.isclose(voltage.frequency, current.frequency, rel_tol=1e-9):
            raise MeasureError(f"the injection runs differ in frequency ({voltage.frequency:g} and {current.frequency:g} Hz)")
        if voltage.v_load == 0 or current.i_load == 0:
            raise MeasureError(f"no signal reached the load at {voltage.frequency:g} Hz")
        by_voltage = -voltage.v_driver / voltage.v_load
        by_current = -current.i_driver / current.i_load
        denominator = by_voltage + by_current + 2
        if denominator == 0:
            raise MeasureError(f"Tian's formula is singular at {voltage.frequency:g} Hz")
        frequencies.append(voltage.frequency)
        gains.append((by_voltage * by_current - 1) / denominator)
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the injection runs do not sweep upwards in frequency")
    return frequencies, gains


def margins(frequencies, gains):
    """Phase margin and unity-gain frequency, and the loop gain's peak below its crossing.

    The sweep is read from the point of largest gain upwards. Below that point the bench servo and the
    summing node's leakage shape the gain, which is no part of the loop's stability. Where the gain
    crosses unity more than once, the smallest margin of all crossings is returned with the first crossing.
    """
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise MeasureError("a loop gain needs at least two points")
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in gains):
        raise MeasureError("the loop gain holds a value that is not finite")
    if any(value == 0 for value in gains):
        raise MeasureError("the loop gain is zero at some frequency")
    peak = max(range(len(gains)), key=lambda index: abs(gains[index]))
    frequencies, gains = frequencies[peak:], gains[peak:]
    magnitude = [20 * math.log10(abs(value)) for value in gains]
    if magnitude[0] <= 0:
        raise MeasureError(f"the loop gain never rises above unity (at most {magnitude[0]:.1f} dB)")
    phase = [math.degrees(cmath.phase(gains[0]))]
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the loop gain has a phase of {phase[0]:.1f} deg at its peak ({frequencies[0]:g} Hz), "
                           "so the feedback is not negative")
    for value in gains[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        phase.append(phase[-1] + step - 360 * round(step / 360))

    crossings = []
    for index in range(len(gains) - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low > 0) != (high > 0):
            share = low / (low - high)
            start, stop = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
            frequency = 10 ** (start + share * (stop - start))
            margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
            crossings.append((frequency, margin))
    if not crossings:
        raise MeasureError(f"the loop gain never falls to unity below {frequencies[-1]:g} Hz")
    return Margins(min(margin for _, margin in crossings), crossings[0][0], magnitude[0])


def amplifier_gain_db(voltage_run):
    """Gain of the amplifier from its input to the driver side of the probe, at the lowest frequency."""
    first = voltage_run[0]
    if first.v_input == 0:
        raise MeasureError("no signal at the amplifier input")
    return 20 * math.log10(abs(first.v_driver / first.v_input))


@dataclasses.dataclass(frozen=True)
class RangeGain:
    minimum_db: float
    minimum_at_v: float
    low_db: float
    high_db: float


def sweep_levels(rows, count, frequency, tolerance):
    """(vint, gain in dB) rows of a gain sweep from rows of (target, vint, gain in dB, frequency).

    A failed operating point or ac run in the deck's loop leaves the previous vectors in place, so every row
    must hold vint within tolerance of its own target and a gain read at the sweep's frequency.
    """
    if len(rows) != count:
        raise MeasureError(f"the gain sweep has {len(rows)} rows, {count} expected")
    found = []
    for row in rows:
        if len(row) != 4 or not all(map(math.isfinite, row)):
            raise MeasureError(f"a gain sweep row holds {row}")
        target, level, gain, at = row
        if abs(level - target) > tolerance:
            raise MeasureError(f"vint is {level:.4f} V at a step that aimed for {target:.4f} V")
        if not math.isclose(at, frequency, rel_tol=1e-6):
            raise MeasureError(f"a gain at {target:.4f} V was read at {at:g} Hz, not {frequency:g} Hz")
        found.append((level, gain))
    return found


def gain_over_range(rows, low, high):
    """Smallest gain over vint from low to high, from rows of (vint, gain in dB) rising in vint.

    The sweep must reach past both ends, and the gain at each end is interpolated between the points
    either side of it.
    """
    if not low < high:
        raise MeasureError(f"the vint range from {low:.4f} V to {high:.4f} V is empty")
    if len(rows) < 2:
        raise MeasureError("a gain sweep needs at least two points")
    for row in rows:
        if len(row) != 2 or not all(map(math.isfinite, row)):
            raise MeasureError(f"a gain sweep holds {row}")
    levels = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("the gain sweep does not rise in vint")
    if levels[0] > low or levels[-1] < high:
        raise MeasureError(f"the gain sweep covers {levels[0]:.4f} V to {levels[-1]:.4f} V, "
                           f"not the range from {low:.4f} V to {high:.4f} V")

    def at(level):
        for (start, start_db), (stop, stop_db) in zip(rows, rows[1:]):
            if start <= level <= stop:
                return start_db + (level - start) / (stop - start) * (stop_db - start_db)
        raise MeasureError(f"no gain at {level:.4f} V")

    found = [(at(low), low), (at(high), high)]
    found += [(gain, level) for level, gain in rows if low < level < high]
    minimum_db, minimum_at = min(found)
    return RangeGain(minimum_db, minimum_at, found[0][0], found[1][0])


def loop_margins(voltage_run, current_run):
    return margins(*tian(voltage_run, current_run))


def worst(results):
    """(name, margins) of the entry with the smallest phase margin, from {name: Margins}."""
    if not results:
        raise MeasureError("no loop gain to compare")
    return min(results.items(), key=lambda item: item[1].phase_margin_deg)
