import math

import pytest

from measure import MeasureError
from measure.packet import charges, forced_decisions, guard_agreement, packet_from_steps, recharge_ppm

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


def test_guard_agreement():
    assert guard_agreement(60e-15, 60.6e-15, 1.2e-15) == pytest.approx(0.6e-15)
    assert guard_agreement(60e-15, 59.4e-15, 1.2e-15) == pytest.approx(-0.6e-15)
    assert guard_agreement(6e-15, 6.25e-15, 0.3e-15) == pytest.approx(0.25e-15)


@pytest.mark.parametrize("charge", [61.3e-15, 58.7e-15, 120e-15, 30e-15, -60e-15])
def test_guard_agreement_refuses_more_than_its_tolerance(charge):
    with pytest.raises(MeasureError, match="beyond"):
        guard_agreement(60e-15, charge, 1.2e-15)


@pytest.mark.parametrize("q, tolerance", [(0, 1e-15), (60e-15, 0), (math.nan, 1e-15), ("60 fC", 1e-15)])
def test_guard_agreement_refuses_bad_input(q, tolerance):
    with pytest.raises(MeasureError):
        guard_agreement(q, 60e-15, tolerance)


def test_charges_of_a_triangle_and_a_square():
    # 1 uA for 10 ns and a triangle of 2 uA peak over 20 ns, sampled unevenly
    times = [0, 1e-9, 3e-9, 13e-9, 14e-9, 20e-9, 30e-9, 40e-9, 50e-9]
    current = [0, 1e-6, 1e-6, 1e-6, 0, 0, 2e-6, 0, 0]
    first, second = charges(times, current, [(0.5e-9, 13.5e-9), (20e-9, 40e-9)])
    assert first == pytest.approx(0.25e-15 + 12e-15 + 0.25e-15, rel=1e-9)
    assert second == pytest.approx(20e-15, rel=1e-9)


@pytest.mark.parametrize("times, current, windows", [
    ([0, 1e-9, 2e-9], [0, 1e-6, 0], [(0, 3e-9)]),
    ([0, 1e-9, 2e-9], [0, 1e-6, 0], [(1.5e-9, 1e-9)]),
    ([0, 2e-9, 1e-9], [0, 1e-6, 0], [(0, 1e-9)]),
    ([0, 1e-9, 2e-9], [0, 1e-6], [(0, 1e-9)]),
    ([0, 1e-9, 2e-9], [0, "x", 0], [(0, 1e-9)]),
])
def test_charges_refuse_a_bad_record(times, current, windows):
    with pytest.raises(MeasureError):
        charges(times, current, windows)


def drive_record(levels, period=1e-6, vdd=1.8, vref=1.0):
    """Times, drive and plate of clocks whose dumps settle t to the non-None levels, 300 ns after drive closes."""
    times, drive, plate = [], [], []
    for clock, level in enumerate(levels):
        start = clock * period
        high = level is not None
        for offset, drive_level, plate_level in ((0.0, 0.0, 0.0), (0.5 * period, 0.0, 0.0),
                                                 (0.5 * period + 2e-9, vdd if high else 0.0, 0.9 * vref if high else 0.0),
                                                 (0.8 * period, vdd if high else 0.0, level if high else 0.0),
                                                 (period - 1e-9, vdd if high else 0.0, level if high else 0.0)):
            times.append(start + offset)
            drive.append(drive_level)
            plate.append(plate_level)
    return times, drive, plate


def test_recharge_is_the_worst_dump_against_vref():
    levels = [1.0, None, 0.9995, 1.0, None, 0.9999, None]
    times, drive, plate = drive_record(levels)
    ppm, dumps = recharge_ppm(times, drive, plate, 1.8, 1.0, 300e-9)
    assert dumps == 4
    assert ppm == pytest.approx(500, rel=1e-3)


def test_recharge_is_the_same_whichever_side_and_order():
    low = drive_record([1.0002, None, 0.9995])
    high = drive_record([0.9995, None, 1.0002])
    assert recharge_ppm(*low, 1.8, 1.0, 300e-9)[0] == pytest.approx(500, rel=1e-3)
    assert recharge_ppm(*high, 1.8, 1.0, 300e-9)[0] == pytest.approx(500, rel=1e-3)


def test_recharge_reads_the_settled_plate_not_the_edge():
    # 100 ns after drive closes the plate is still at 0.9 vref
    times, drive, plate = drive_record([1.0, 1.0])
    assert recharge_ppm(times, drive, plate, 1.8, 1.0, 300e-9)[0] == pytest.approx(0, abs=1e-6)
    assert recharge_ppm(times, drive, plate, 1.8, 1.0, 1e-9)[0] > 1e4


def test_recharge_needs_a_dump():
    times, drive, plate = drive_record([None, None])
    with pytest.raises(MeasureError):
        recharge_ppm(times, drive, plate, 1.8, 1.0, 300e-9)


@pytest.mark.parametrize("vref, settle", [(0, 300e-9), (1.0, 0), (math.nan, 300e-9)])
def test_recharge_refuses_bad_input(vref, settle):
    times, drive, plate = drive_record([1.0])
    with pytest.raises(MeasureError):
        recharge_ppm(times, drive, plate, 1.8, vref, settle)
