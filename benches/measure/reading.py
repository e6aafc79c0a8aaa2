"""Count plus residue, the loop state, and sampling of waveforms written by ngspice."""

import bisect
import math

from . import MeasureError

WINDOW_MARGIN = 0.1


def numbers(name, values, least=1):
    """The values as a list of finite floats, at least `least` of them."""
    try:
        found = [float(value) for value in values]
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds something that is not a number") from None
    if len(found) < least:
        raise MeasureError(f"{name} has {len(found)} values, {least} or more needed")
    for index, value in enumerate(found):
        if not math.isfinite(value):
            raise MeasureError(f"{name}[{index}] is {value}")
    return found


def number(name, value):
    return numbers(name, [value])[0]


def current_label(current):
    """A current as it names a bench's figures, 0.5 nA as 0p5na."""
    return f"{number('current', current) * 1e9:g}na".replace(".", "p")


def loop_centre(vth, a, q_over_cf):
    """Preset for vint at the centre of the loop interval, where a = I*T/Q."""
    vth, a, q_over_cf = number("vth", vth), number("a", a), number("Q/Cf", q_over_cf)
    return vth + (a - 0.5) * q_over_cf


def state(vint, vth, cf_over_q):
    """Loop state x in packets."""
    return (number("vint", vint) - number("vth", vth)) * number("Cf/Q", cf_over_q)


def residue(vint_start, vint_end, cf_over_q):
    return (number("vint at the end", vint_end) - number("vint at the start", vint_start)) * number("Cf/Q", cf_over_q)


def reading(count, vint_start, vint_end, cf_over_q):
    """Packets worth of charge that the current brought in over the window."""
    return number("count", count) + residue(vint_start, vint_end, cf_over_q)


def reading_error(reading_value, current, clocks, period, q):
    """(reading - I*N*T/Q) in percent of the reading, signed."""
    reading_value = number("reading", reading_value)
    if reading_value <= 0:
        raise MeasureError(f"the reading is {reading_value}; it must be positive")
    return 100 * count_error(reading_value, current, clocks, period, q) / reading_value


def count_error(count, current, clocks, period, q):
    """count - I*N*T/Q, signed."""
    q = number("Q", q)
    if q <= 0:
        raise MeasureError(f"Q is {q} C; it must be positive")
    return number("count", count) - number("current", current) * number("clocks", clocks) * number("period", period) / q


def check_window(readings, vth, q_over_cf):
    """Raise unless every vint reading lies within vth +/- (Q/Cf + 0.1 V)."""
    readings = numbers("vint", readings)
    vth, q_over_cf = number("vth", vth), number("Q/Cf", q_over_cf)
    if q_over_cf <= 0:
        raise MeasureError(f"Q/Cf is {q_over_cf} V; it must be positive")
    low, high = vth - q_over_cf - WINDOW_MARGIN, vth + q_over_cf + WINDOW_MARGIN
    for index, value in enumerate(readings):
        if not low <= value <= high:
            raise MeasureError(f"vint reading {index} is {value:.4f} V, outside {low:.4f} V to {high:.4f} V, so no figure is given")


def _waveform(times, values):
    times, values = numbers("times", times, 2), numbers("values", values, 2)
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise MeasureError(f"times go backwards at index {index} ({times[index - 1]} then {times[index]})")
    return times, values


def sample(times, values, instants):
    """The waveform at each instant, interpolated linearly."""
    times, values = _waveform(times, values)
    found = []
    for instant in numbers("instants", instants):
        if not times[0] <= instant <= times[-1]:
            raise MeasureError(f"instant {instant} lies outside the waveform, {times[0]} to {times[-1]}")
        right = bisect.bisect_right(times, instant)
        if right == len(times):
            found.append(values[-1])
            continue
        left = right - 1
        share = (instant - times[left]) / (times[right] - times[left])
        found.append(values[left] + share * (values[right] - values[left]))
    return found


def rising_edges(times, values, threshold):
    """Interpolated times at which the waveform crosses threshold upwards."""
    times, values = _waveform(times, values)
    threshold = number("threshold", threshold)
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def falling_edges(times, values, threshold):
    """Interpolated times at which the waveform crosses threshold downwards."""
    return rising_edges(times, [-value for value in numbers("values", values, 2)], -number("threshold", threshold))


def run_difference(reference_pulses, reference_vint, pulses, vint):
    """(clocks whose dump pulses differ, largest |vint difference|) between two runs of the same clocks."""
    if len(reference_pulses) != len(pulses) or not pulses:
        raise MeasureError(f"{len(reference_pulses)} clocks against {len(pulses)}; the runs must cover the same clocks")
    reference_vint, vint = numbers("reference vint", reference_vint), numbers("vint", vint)
    if len(reference_vint) != len(vint):
        raise MeasureError(f"{len(reference_vint)} vint readings against {len(vint)}")
    for name, counts in (("reference pulses", reference_pulses), ("pulses", pulses)):
        if any(int(count) != count or count < 0 for count in counts):
            raise MeasureError(f"{name} holds something that is not a pulse count")
    differing = sum(1 for expected, found in zip(reference_pulses, pulses) if expected != found)
    return differing, max(abs(found - expected) for expected, found in zip(reference_vint, vint))
