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


def vref_agreement(q, vref_charge, packets):
    """Relative difference between the charge drawn from vref per packet and Q."""
    q, vref_charge, packets = number("Q", q), number("vref charge", vref_charge), number("packets", packets)
    if q <= 0 or packets < 1 or int(packets) != packets:
        raise MeasureError(f"Q {q} C must be positive and packets {packets} a whole number, 1 or more")
    difference = (vref_charge / packets - q) / q
    if abs(difference) > VREF_TOLERANCE:
        raise MeasureError(f"vref gave {vref_charge / packets:.4g} C a packet against Q = {q:.4g} C, "
                           f"{100 * difference:+.2f}%, beyond {100 * VREF_TOLERANCE:.0f}%")
    return difference


def recharge_ppm(times, dump, plate, vdd, vref, period, dumps=(2, 10)):
    """(ppm, after dumps, after idle clocks) of the packet's top plate as its dump starts to close.

    The plate is read where dump passes 10% of vdd, for dumps first to last (the first dump has no clock before
    it), and each is sorted by whether dump was high in the clock before. The figure is the difference of the
    two means, in ppm of vref.
    """
    vdd, vref, period = number("vdd", vdd), number("vref", vref), number("period", period)
    closings = rising_edges(times, dump, 0.1 * vdd)
    first, last = dumps
    if len(closings) < last:
        raise MeasureError(f"{len(closings)} dumps in the record, {last} needed")
    after_dump, after_idle = [], []
    for closing in closings[first - 1:last]:
        level = sample(times, plate, [closing])[0]
        earlier = [value for time, value in zip(times, dump) if closing - 1.3 * period <= time <= closing - 0.7 * period]
        if not earlier:
            raise MeasureError(f"no record of the clock before the dump at {closing * 1e6:.3f} us")
        (after_dump if max(earlier) > 0.5 * vdd else after_idle).append(level)
    if not after_dump or not after_idle:
        raise MeasureError(f"{len(after_dump)} dumps after a dump and {len(after_idle)} after an idle clock; "
                           "the record needs one of each")
    difference = sum(after_dump) / len(after_dump) - sum(after_idle) / len(after_idle)
    return 1e6 * abs(difference) / vref, len(after_dump), len(after_idle)
