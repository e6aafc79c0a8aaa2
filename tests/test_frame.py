import pytest

from measure import MeasureError
from measure.circuit import FIRST_EDGE, PERIOD, count_value, counted_clocks, edge
from measure.reading import falling_edges

VDD = 1.8


def levels(value):
    return [VDD if value >> bit & 1 else 0.0 for bit in range(17)]


@pytest.mark.parametrize("value", [0, 1, 70, 256, 2 ** 16 + 3, 2 ** 17 - 1])
def test_count_reads_back_its_bits(value):
    assert count_value(levels(value), VDD) == value


def test_count_bits_run_least_significant_first():
    assert count_value([0.0] * 16 + [VDD], VDD) == 2 ** 16
    assert count_value([VDD] + [0.0] * 16, VDD) == 1


@pytest.mark.parametrize("broken", [levels(5)[:16], levels(5) + [0.0], levels(5)[:3] + [0.9] + levels(5)[4:]])
def test_short_long_or_halfway_count_bits_fail(broken):
    with pytest.raises(MeasureError):
        count_value(broken, VDD)


def pulse(times, start, stop):
    return [VDD if start <= time < stop else 0.0 for time in times]


def frame(first, clocks, done_clock=None, lag=3e-9):
    times = [step * 1e-9 for step in range(0, int((edge(first + clocks + 3)) * 1e9))]
    done_clock = first + clocks if done_clock is None else done_clock
    counting = pulse(times, edge(first) + lag, edge(first + clocks) + lag)
    done = pulse(times, edge(done_clock) + lag, edge(done_clock + 1) + lag)
    return times, counting, done


def test_frame_starts_at_the_edge_where_counting_rises():
    times, counting, done = frame(3, 20)
    first, rise, end = counted_clocks(times, counting, done, 20, VDD)
    assert first == 3
    assert rise == pytest.approx(edge(3) + 3e-9, abs=1e-9)
    assert end == pytest.approx(edge(23) + 3e-9, abs=1e-9)


@pytest.mark.parametrize("clocks, set_clocks", [(20, 21), (21, 20)])
def test_frame_of_the_wrong_length_fails(clocks, set_clocks):
    times, counting, done = frame(2, clocks)
    with pytest.raises(MeasureError):
        counted_clocks(times, counting, done, set_clocks, VDD)


def test_done_a_clock_late_fails():
    times, counting, done = frame(2, 20, done_clock=23)
    with pytest.raises(MeasureError):
        counted_clocks(times, counting, done, 20, VDD)


def test_counting_that_rises_off_the_edge_fails():
    times, counting, done = frame(2, 20, lag=0.3 * PERIOD)
    with pytest.raises(MeasureError):
        counted_clocks(times, counting, done, 20, VDD)


def test_missing_done_fails():
    times, counting, done = frame(2, 20)
    with pytest.raises(MeasureError):
        counted_clocks(times, counting, [0.0] * len(done), 20, VDD)


def test_falling_edges_are_found_where_the_level_drops():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert falling_edges(times, [0.0, 1.8, 1.8, 0.0, 0.0], 0.9) == [pytest.approx(2.5)]
    assert falling_edges(times, [1.8, 0.0, 1.8, 0.0, 0.0], 0.9) == [pytest.approx(0.5), pytest.approx(2.5)]
    assert FIRST_EDGE > 0
