import re

import pytest

from measure import MeasureError
from measure.circuit import FIRST_EDGE, PERIOD, clock_source


def points(line):
    values = [float(value) for value in re.findall(r"[-+\d.e]+(?=\s|\))", line.split("pwl(")[1])]
    levels = re.findall(r"\{(\d)\*vdd\}", line)
    return list(zip(values, map(int, levels)))


def test_regular_clock_matches_the_pulse_train():
    found = points(clock_source(range(3)))
    assert found[1] == (pytest.approx(FIRST_EDGE), 0)
    assert found[2] == (pytest.approx(FIRST_EDGE + 2e-9), 1)
    assert found[3] == (pytest.approx(FIRST_EDGE + PERIOD / 2), 1)
    assert found[-2] == (pytest.approx(FIRST_EDGE + 2.5 * PERIOD), 1)
    assert len(found) == 1 + 4 * 3


def test_held_clock_stays_high_until_half_a_period_before_its_next_edge():
    found = points(clock_source([0, 4, 5]))
    assert found[3] == (pytest.approx(FIRST_EDGE + 3.5 * PERIOD), 1)
    assert found[5] == (pytest.approx(FIRST_EDGE + 4 * PERIOD), 0)
    assert found[7] == (pytest.approx(FIRST_EDGE + 4.5 * PERIOD), 1)


@pytest.mark.parametrize("rising", [[], [-1, 2], [0, 2, 2]])
def test_bad_edges_fail(rising):
    with pytest.raises(MeasureError):
        clock_source(rising)
