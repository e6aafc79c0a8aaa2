"""Packet charge Q and Cf/Q from stretches of current alone, each followed by one forced dump."""

import dataclasses

from . import MeasureError
from .reading import check_window, number, numbers, rising_edges, sample

LEAST_REPETITIONS = 16
VREF_TOLERANCE = 0.02


@dataclasses.dataclass(frozen=True)
class Packet:
    q: float
    q_over_cf: float
    cf_over_q: float
    stretch: int
    repetitions: int
    vint_min: float
    vint_max: float


def forced_decisions(stretch, repetitions=LEAST_REPETITIONS):
    """One comparator decision a clock: stretch zeros, then a one, repeated."""
    if int(stretch) != stretch or stretch < 1 or int(repetitions) != repetitions or repetitions < 1:
        raise MeasureError(f"stretch {stretch} and repetitions {repetitions} must be whole and positive")
    return ([0] * int(stretch) + [1]) * int(repetitions)


def _pattern(dumped, least):
    """(stretch, repetitions) of a dump record, or MeasureError if it is not the forced pattern."""
    flags = []
    for index, flag in enumerate(dumped):
        if flag not in (0, 1):
            raise MeasureError(f"dumped[{index}] is {flag!r}, not 0 or 1")
        flags.append(int(flag))
    if 1 not in flags:
        raise MeasureError("no clock dumped a packet")
    stretch = flags.index(1)
    if stretch < 1:
        raise MeasureError("the record starts with a dump; it must start with a stretch of current alone")
    repetitions, left = divmod(len(flags), stretch + 1)
    if left or flags != forced_decisions(stretch, max(repetitions, 1)):
        raise MeasureError(f"the dumps are not repetitions of {stretch} idle clocks and one dump")
    if repetitions < least:
        raise MeasureError(f"{repetitions} repetitions, {least} or more needed")
    return stretch, repetitions


def packet_from_steps(vint, dumped, current, stretch_time, vth, least=LEAST_REPETITIONS):
    """Q and Cf/Q from vint read just before each rising edge (edges 0..K) and dumped[k] for clock k.

    In each repetition the current flows for stretch_time within clocks that dump nothing, and then one
    clock carries one dump and no current.
    """
    vint = numbers("vint", vint, 2)
    dumped = list(dumped)
    if len(vint) != len(dumped) + 1:
        raise MeasureError(f"{len(vint)} vint readings for {len(dumped)} clocks; one more reading than clocks is needed")
    stretch, repetitions = _pattern(dumped, least)
    current, stretch_time, vth = number("current", current), number("stretch time", stretch_time), number("vth", vth)
    if current <= 0 or stretch_time <= 0:
        raise MeasureError(f"current {current} A and stretch time {stretch_time} s must be positive")

    # current steps
    current_steps = []
    for repetition in range(repetitions):
        first = repetition * (stretch + 1)
        step = vint[first + stretch] - vint[first]
        if step <= 0:
            raise MeasureError(f"vint fell by {-step:.4g} V over stretch {repetition}; current alone must raise it")
        current_steps.append(step)

    # packet steps
    packet_steps = []
    for repetition in range(repetitions):
        clock = repetition * (stretch + 1) + stretch
        step = vint[clock] - vint[clock + 1]
        if step <= 0:
            raise MeasureError(f"the dump in clock {clock} gave a packet step of {-step:.4g} V; it must lower vint")
        packet_steps.append(step)

    q = current * stretch_time * sum(packet_steps) / sum(current_steps)
    cf_over_q = repetitions / sum(packet_steps)
    check_window(vint, vth, 1 / cf_over_q)
    return Packet(q, 1 / cf_over_q, cf_over_q, stretch, repetitions, min(vint), max(vint))


def guard_agreement(q, guard_charge, tolerance):
    """guard_charge - Q, where guard_charge is the charge a packet that flowed through guard into b as t returned
    to vss. It gives no result if they differ by more than the tolerance in coulombs."""
    q, guard_charge, tolerance = number("Q", q), number("guard charge", guard_charge), number("tolerance", tolerance)
    if q <= 0 or tolerance <= 0:
        raise MeasureError(f"Q {q} C and the tolerance {tolerance} C must be positive")
    difference = guard_charge - q
    if abs(difference) > tolerance:
        raise MeasureError(f"guard took {guard_charge:.4g} C a packet into b against Q = {q:.4g} C, "
                           f"{difference:+.3g} C, beyond {tolerance:.3g} C")
    return difference


def charges(times, current, windows):
    """The integral of a current over each (start, stop) window, by trapezoids on the simulator's own points."""
    times = numbers("times", times, 2)
    current = numbers("current", current, 2)
    if len(times) != len(current):
        raise MeasureError(f"{len(times)} times against {len(current)} current values")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the times are not in order")
    found = []
    for start, stop in windows:
        if not times[0] <= start < stop <= times[-1]:
            raise MeasureError(f"the window {start * 1e6:.4f} us to {stop * 1e6:.4f} us lies outside the record")
        points = [(start, sample(times, current, [start])[0])]
        points += [(time, value) for time, value in zip(times, current) if start < time < stop]
        points.append((stop, sample(times, current, [stop])[0]))
        found.append(sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:])))
    return found


def recharge_ppm(times, drive, plate, vdd, vref, settle):
    """(ppm, dumps) of t `settle` after each closing of its drive, against vref, worst of the dumps.

    drive closes where its gate rises through 10% of vdd.
    """
    vdd, vref, settle = number("vdd", vdd), number("vref", vref), number("settle time", settle)
    if vref <= 0 or settle <= 0:
        raise MeasureError(f"vref {vref} V and the settling time {settle} s must be positive")
    closings = [time + settle for time in rising_edges(times, drive, 0.1 * vdd)]
    closings = [time for time in closings if time <= times[-1]]
    if not closings:
        raise MeasureError("drive never closed long enough before the end of the record")
    worst = max(abs(level - vref) for level in sample(times, plate, closings))
    return 1e6 * worst / vref, len(closings)
