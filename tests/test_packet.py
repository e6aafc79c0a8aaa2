import math

import pytest

from measure import MeasureError
from measure.packet import forced_decisions, packet_from_steps, vref_agreement, recharge_ppm

Q = 60.3e-15
CF = 0.41e-12
PERIOD = 1e-6
VTH = 0.8
LEAK = 0.3e-12


def record(current, stretch, repetitions=16, start=0.74, offset=0.0, leak=LEAK):
    """vint before each rising edge, and the dumps, for an ideal integrator with a small leak and a reading offset.

    The current flows for Q/current within each stretch, spread over its clocks, and never in a dump clock.
    """
    dumped = forced_decisions(stretch, repetitions)
    vint = [start]
    for flag in dumped:
        charge = -Q if flag else Q / stretch
        vint.append(vint[-1] + (charge + leak * PERIOD) / CF)
    return [value + offset for value in vint], dumped


def expected(stretch, leak=LEAK):
    """(Q, Q/Cf) that the arithmetic must give: the leak adds to both steps in proportion to their clocks."""
    rise = Q + leak * stretch * PERIOD
    fall = Q - leak * PERIOD
    return Q * fall / rise, fall / CF


def test_forced_decisions():
    assert forced_decisions(2, 3) == [0, 0, 1, 0, 0, 1, 0, 0, 1]
    assert len(forced_decisions(30)) == 16 * 31


@pytest.mark.parametrize("current, stretch, offset", [(20e-9, 4, 0.0), (20e-9, 4, 3e-3), (0.5e-9, 121, -2e-3), (45e-9, 2, 0.0)])
def test_packet_from_synthetic_steps(current, stretch, offset):
    vint, dumped = record(current, stretch, offset=offset, leak=0.0)
    packet = packet_from_steps(vint, dumped, current, Q / current, VTH)
    assert packet.q == pytest.approx(Q, rel=1e-9)
    assert packet.cf_over_q == pytest.approx(CF / Q, rel=1e-9)
    assert packet.q_over_cf == pytest.approx(Q / CF, rel=1e-9)
    assert (packet.stretch, packet.repetitions) == (stretch, 16)
    assert packet.vint_min == min(vint) and packet.vint_max == max(vint)


def test_packet_from_steps_with_leakage():
    vint, dumped = record(0.5e-9, 121)
    q, q_over_cf = expected(121)
    packet = packet_from_steps(vint, dumped, 0.5e-9, Q / 0.5e-9, VTH)
    assert packet.q == pytest.approx(q, rel=1e-9)
    assert packet.q_over_cf == pytest.approx(q_over_cf, rel=1e-9)


def test_packet_from_steps_takes_the_current_and_time_as_given():
    vint, dumped = record(2e-9, 31, leak=0.0)
    assert packet_from_steps(vint, dumped, 4e-9, Q / 2e-9, VTH).q == pytest.approx(2 * Q, rel=1e-9)
    assert packet_from_steps(vint, dumped, 2e-9, Q / 4e-9, VTH).q == pytest.approx(Q / 2, rel=1e-9)
    assert packet_from_steps(vint, dumped, 4e-9, Q / 2e-9, VTH).cf_over_q == pytest.approx(CF / Q, rel=1e-9)


def test_a_record_that_overruns_the_window_gives_no_figure():
    vint, dumped = record(2e-9, 31, start=0.96)
    with pytest.raises(MeasureError, match="outside"):
        packet_from_steps(vint, dumped, 2e-9, Q / 2e-9, VTH)


def test_current_left_on_in_the_dump_clock_drifts_out_of_the_window():
    # each repetition then carries one clock of current more than a packet, so vint climbs 16 I T/Cf
    vint, dumped = record(20e-9, 3, start=0.6)
    vint = [value + 20e-9 * PERIOD / CF * sum(dumped[:index]) for index, value in enumerate(vint)]
    with pytest.raises(MeasureError, match="outside"):
        packet_from_steps(vint, dumped, 20e-9, Q / 20e-9, VTH)


def test_a_falling_stretch_is_refused():
    vint, dumped = record(2e-9, 31)
    vint = [2 * VTH - value for value in vint]
    with pytest.raises(MeasureError, match="current alone must raise it"):
        packet_from_steps(vint, dumped, 2e-9, Q / 2e-9, VTH)


def test_a_dump_that_raises_vint_is_refused():
    vint, dumped = record(2e-9, 31)
    vint[32:] = [value + 1.5 * Q / CF for value in vint[32:]]
    with pytest.raises(MeasureError, match="must lower vint"):
        packet_from_steps(vint, dumped, 2e-9, Q / 2e-9, VTH)


@pytest.mark.parametrize("change, words", [
    (lambda vint, dumped: (vint, dumped[:-1] + [0]), "not repetitions"),
    (lambda vint, dumped: (vint[:-32], dumped[:-32]), "15 repetitions, 16 or more"),
    (lambda vint, dumped: (vint, [1] + dumped[1:]), "starts with a dump"),
    (lambda vint, dumped: (vint, [0] * len(dumped)), "no clock dumped"),
    (lambda vint, dumped: (vint, dumped[:5] + [2] + dumped[6:]), r"dumped\[5\] is 2"),
    (lambda vint, dumped: (vint[:-1], dumped), "one more reading than clocks"),
    (lambda vint, dumped: (vint[:7] + [math.nan] + vint[8:], dumped), r"vint\[7\] is nan"),
    (lambda vint, dumped: (vint[:7] + ["0.8 V"] + vint[8:], dumped), "not a number"),
    (lambda vint, dumped: (vint[:7] + ["failed"] + vint[8:], dumped), "not a number"),
    (lambda vint, dumped: ([], dumped), "0 values"),
])
def test_a_bad_record_gives_no_figure(change, words):
    vint, dumped = change(*record(2e-9, 31))
    with pytest.raises(MeasureError, match=words):
        packet_from_steps(vint, dumped, 2e-9, Q / 2e-9, VTH)


def test_vref_agreement():
    assert vref_agreement(60e-15, 16 * 60.6e-15, 16) == pytest.approx(0.01)
    assert vref_agreement(60e-15, 16 * 59.4e-15, 16) == pytest.approx(-0.01)


@pytest.mark.parametrize("charge", [16 * 61.3e-15, 16 * 58.7e-15, 60.6e-15, -16 * 60e-15])
def test_vref_agreement_refuses_more_than_two_percent(charge):
    with pytest.raises(MeasureError, match="beyond 2%"):
        vref_agreement(60e-15, charge, 16)


@pytest.mark.parametrize("q, packets", [(0, 16), (60e-15, 0), (60e-15, 2.5), (math.nan, 16)])
def test_vref_agreement_refuses_bad_input(q, packets):
    with pytest.raises(MeasureError):
        vref_agreement(q, 16 * 60e-15, packets)


def plate_record(levels, period=1e-6, vdd=1.8):
    """Times, dump and plate of clocks whose dumps are the non-None levels, the plate read at each dump's start."""
    times, dump, plate = [], [], []
    for clock, level in enumerate(levels):
        start = clock * period
        high = level is not None
        for offset, dump_level in ((0.0, 0.0), (0.5 * period, 0.0), (0.5 * period + 1e-9, vdd if high else 0.0),
                                   (period - 1e-9, vdd if high else 0.0)):
            times.append(start + offset)
            dump.append(dump_level)
            plate.append(level if high else 1.0)
    return times, dump, plate


def test_recharge_sorts_dumps_by_the_clock_before():
    # dumps after a dump read 1 mV low, those after an idle clock read the reference
    levels = [1.0, 0.999, None, 1.0, 0.999, 0.999, None, 1.0, None, 1.0, 0.999, None]
    times, dump, plate = plate_record(levels)
    ppm, after_dump, after_idle = recharge_ppm(times, dump, plate, 1.8, 1.0, 1e-6, dumps=(2, 8))
    assert (after_dump, after_idle) == (4, 3)
    assert ppm == pytest.approx(1000, rel=1e-3)


def test_recharge_is_the_same_whichever_side_is_lower():
    levels = [1.0, 1.001, None, 1.0, 1.001, 1.001, None, 1.0, None, 1.0, 1.001, None]
    times, dump, plate = plate_record(levels)
    assert recharge_ppm(times, dump, plate, 1.8, 1.0, 1e-6, dumps=(2, 8))[0] == pytest.approx(1000, rel=1e-3)


def test_recharge_needs_both_kinds_of_dump():
    times, dump, plate = plate_record([1.0] * 12)
    with pytest.raises(MeasureError):
        recharge_ppm(times, dump, plate, 1.8, 1.0, 1e-6, dumps=(2, 8))


def test_recharge_needs_enough_dumps():
    times, dump, plate = plate_record([1.0, None, 1.0])
    with pytest.raises(MeasureError):
        recharge_ppm(times, dump, plate, 1.8, 1.0, 1e-6)
