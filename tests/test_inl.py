import math

import pytest

from measure import MeasureError
from measure.inl import endpoint_inl

CURRENTS = [0.5e-9, 10e-9, 20e-9, 30e-9, 45e-9]
PACKETS_PER_AMP = 256e-6 / 60e-15


def readings(bumps):
    return [current * PACKETS_PER_AMP + bump for current, bump in zip(CURRENTS, bumps)]


def test_a_straight_line_has_no_inl():
    inl, deviations = endpoint_inl(CURRENTS, readings([0, 0, 0, 0, 0]))
    assert inl == pytest.approx(0, abs=1e-12)
    assert deviations == pytest.approx([0] * 5, abs=1e-12)


def test_known_bump_in_percent_of_the_top_reading():
    values = readings([0, 0, 0.48, 0, 0])
    inl, deviations = endpoint_inl(CURRENTS, values)
    assert inl == pytest.approx(100 * 0.48 / values[-1])
    assert deviations[2] == pytest.approx(0.25)
    assert deviations[1] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("bumps, worst", [([0, 0.3, 0, -0.5, 0], 3), ([0, -0.5, 0, 0.3, 0], 1)])
def test_the_worst_deviation_wins_in_either_order(bumps, worst):
    values = readings(bumps)
    inl, deviations = endpoint_inl(CURRENTS, values)
    assert inl == pytest.approx(100 * 0.5 / values[-1])
    assert deviations[worst] == pytest.approx(-inl)


def test_inputs_in_any_order():
    values = readings([0, 0.3, 0, -0.5, 0])
    order = [3, 0, 4, 1, 2]
    inl, deviations = endpoint_inl([CURRENTS[i] for i in order], [values[i] for i in order])
    _, in_order = endpoint_inl(CURRENTS, values)
    assert inl == pytest.approx(100 * 0.5 / values[-1])
    assert deviations == pytest.approx([in_order[i] for i in order])


def test_end_points_with_an_offset_and_gain_error():
    currents, values = [1.0, 2.0, 4.0], [3.0, 5.5, 9.0]
    inl, deviations = endpoint_inl(currents, values)
    assert deviations == pytest.approx([0, 100 * 0.5 / 9.0, 0])
    assert inl == pytest.approx(100 * 0.5 / 9.0)


@pytest.mark.parametrize("currents, values, words", [
    (CURRENTS[:2], [1.0, 2.0], "2 values, 3 or more"),
    (CURRENTS, [1.0, 2.0, 3.0, 4.0], "5 currents against 4 readings"),
    ([1e-9, 2e-9, 2e-9], [1.0, 2.0, 3.0], "repeated"),
    (CURRENTS, [1.0, 2.0, math.nan, 4.0, 5.0], r"readings\[2\] is nan"),
    (CURRENTS, [1.0, 2.0, "3.o", 4.0, 5.0], "not a number"),
    (CURRENTS, None, "not a number"),
    (CURRENTS, [1.0, 2.0, "failed", 4.0, 5.0], "not a number"),
    ([1e-9, 2e-9, 3e-9], [1.0, 0.5, 0.0], "highest current is 0.0"),
])
def test_refuses(currents, values, words):
    with pytest.raises(MeasureError, match=words):
        endpoint_inl(currents, values)
