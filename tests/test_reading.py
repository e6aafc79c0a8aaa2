import math

import pytest

from measure import MeasureError
from measure.reading import (check_window, count_error, current_label, loop_centre, reading, reading_error, residue,
                             rising_edges,
                             run_difference, sample, state)

VTH = 0.8
Q_OVER_CF = 0.15


def test_loop_centre():
    assert loop_centre(VTH, 0.75, Q_OVER_CF) == pytest.approx(0.8375, abs=1e-12)
    assert loop_centre(VTH, 0.25, Q_OVER_CF) == pytest.approx(0.7625, abs=1e-12)


def test_state_has_the_sign_of_vint_less_vth():
    assert state(0.875, VTH, 1 / Q_OVER_CF) == pytest.approx(0.5)
    assert state(0.725, VTH, 1 / Q_OVER_CF) == pytest.approx(-0.5)


def test_reading_adds_the_rise_of_vint():
    assert residue(0.80, 0.86, 1 / Q_OVER_CF) == pytest.approx(0.4)
    assert reading(100, 0.80, 0.86, 1 / Q_OVER_CF) == pytest.approx(100.4)
    assert reading(100, 0.86, 0.80, 1 / Q_OVER_CF) == pytest.approx(99.6)


def test_count_error():
    assert count_error(85, 20e-9, 256, 1e-6, 60e-15) == pytest.approx(85 - 256 / 3)
    assert count_error(86, 20e-9, 256, 1e-6, 60e-15) == pytest.approx(86 - 256 / 3)


def test_reading_error():
    # 256 clocks at 30 nA with a 60 fC packet bring in 128 packets
    assert reading_error(128.064, 30e-9, 256, 1e-6, 60e-15) == pytest.approx(0.05 * 128 / 128.064, rel=1e-6)
    assert reading_error(127.936, 30e-9, 256, 1e-6, 60e-15) == pytest.approx(-0.05 * 128 / 127.936, rel=1e-6)


@pytest.mark.parametrize("value, q", [(0, 60e-15), (-12.0, 60e-15), (128.0, 0), (math.nan, 60e-15)])
def test_reading_error_refuses_bad_input(value, q):
    with pytest.raises(MeasureError):
        reading_error(value, 30e-9, 256, 1e-6, q)


def test_count_error_refuses_a_missing_packet():
    with pytest.raises(MeasureError, match="Q is 0"):
        count_error(85, 20e-9, 256, 1e-6, 0)


def test_check_window_passes_the_edges():
    check_window([0.551, 0.8, 1.049], VTH, Q_OVER_CF)


@pytest.mark.parametrize("readings", [[0.8, 1.06], [1.06, 0.8], [0.8, 0.54], [0.54, 0.8]])
def test_check_window_refuses_either_side_in_either_order(readings):
    with pytest.raises(MeasureError, match="outside 0.5500 V to 1.0500 V"):
        check_window(readings, VTH, Q_OVER_CF)


@pytest.mark.parametrize("readings, words", [
    ([], "0 values"),
    ([0.8, math.nan], r"vint\[1\] is nan"),
    ([0.8, "0.9x"], "not a number"),
    ([0.8, "failed"], "not a number"),
    (None, "not a number"),
])
def test_check_window_refuses_bad_readings(readings, words):
    with pytest.raises(MeasureError, match=words):
        check_window(readings, VTH, Q_OVER_CF)


def test_sample_interpolates():
    times, values = [0.0, 1.0, 2.0, 4.0], [0.0, 10.0, 20.0, 0.0]
    assert sample(times, values, [0.0, 0.5, 2.0, 3.0, 4.0]) == pytest.approx([0.0, 5.0, 20.0, 10.0, 0.0])


def test_sample_takes_the_later_of_two_equal_times():
    assert sample([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 3.0, 3.0], [1.0, 0.5]) == pytest.approx([3.0, 0.5])


@pytest.mark.parametrize("times, values, instants, words", [
    ([0.0, 1.0], [0.0, 1.0], [1.5], "outside the waveform"),
    ([0.0, 1.0], [0.0, 1.0], [-0.1], "outside the waveform"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5], "backwards at index 2"),
    ([0.0, 1.0], [0.0, math.nan], [0.5], r"values\[1\] is nan"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.5], "3 times against 2 values"),
    ([0.0], [0.0], [0.0], "1 values, 2 or more"),
    ([0.0, "one"], [0.0, 1.0], [0.5], "not a number"),
    ([0.0, 1.0], [0.0, 1.0], [], "instants has 0 values"),
])
def test_sample_refuses(times, values, instants, words):
    with pytest.raises(MeasureError, match=words):
        sample(times, values, instants)


def test_rising_edges_ignores_falling_ones():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0]
    assert rising_edges(times, values, 0.9) == pytest.approx([3.5])


def test_rising_edges_interpolates_at_the_threshold():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.8, 0.0, 0.0, 0.6]
    assert rising_edges(times, values, 0.45) == pytest.approx([0.25, 3.75])


def test_rising_edges_refuses_a_nan():
    with pytest.raises(MeasureError, match="is nan"):
        rising_edges([0.0, 1.0, 2.0], [0.0, math.nan, 1.8], 0.9)


def test_run_difference_counts_clocks_and_takes_the_largest_vint_step():
    assert run_difference([0, 1, 0, 1], [0.80, 0.70, 0.75, 0.66, 0.71],
                          [0, 1, 1, 1], [0.80, 0.7012, 0.75, 0.6597, 0.71]) == (1, pytest.approx(0.0012))
    assert run_difference([0, 1, 1, 1], [0.80, 0.7012, 0.75, 0.6597, 0.71],
                          [0, 1, 0, 1], [0.80, 0.70, 0.75, 0.66, 0.71]) == (1, pytest.approx(0.0012))


def test_run_difference_sees_a_runt_pulse_as_a_difference():
    assert run_difference([0, 1, 0], [0.8] * 4, [0, 2, 0], [0.8] * 4)[0] == 1


@pytest.mark.parametrize("pulses, vint", [([0, 1], [0.8] * 4), ([0, 1, 0], [0.8] * 3), ([0, 1.5, 0], [0.8] * 4),
                                          ([0, 1, 0], [0.8, "x", 0.8, 0.8]), ([], [0.8])])
def test_run_difference_refuses_unequal_or_garbled_runs(pulses, vint):
    with pytest.raises(MeasureError):
        run_difference([0, 1, 0], [0.8] * 4, pulses, vint)


def test_current_label_names_the_current_in_na():
    assert current_label(0.5e-9) == "0p5na"
    assert current_label(45e-9) == "45na"
    with pytest.raises(MeasureError):
        current_label("garbled")
