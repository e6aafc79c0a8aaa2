import pytest

from measure import MeasureError
from measure.blocks import fit_range, timing_figures, transfer_figures

VDD = 1.8


def ota(gain, offset, vth=0.8):
    sums = [offset + step * 1e-5 for step in range(-5, 6)]
    return sums, [vth - gain * (found - offset) for found in sums]


@pytest.mark.parametrize("gain, offset", [(8000.0, 20e-6), (3000.0, -50e-6)])
def test_gain_and_offset_of_a_straight_transfer(gain, offset):
    found_gain, found_offset = transfer_figures(*ota(gain, offset), 0.8)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_offset == pytest.approx(offset, abs=1e-12)


def test_offset_is_taken_at_vth():
    sums, vints = ota(5000.0, 0.0, vth=0.9)
    _, offset = transfer_figures(sums, vints, 0.8)
    assert offset == pytest.approx(0.1 / 5000.0)


def test_a_transfer_that_does_not_invert_fails():
    sums, vints = ota(5000.0, 0.0)
    with pytest.raises(MeasureError):
        transfer_figures(sums, [2 * 0.8 - vint for vint in vints], 0.8)


@pytest.mark.parametrize("sums, vints", [([0.0, 1e-5], [0.8, 0.7]), ([0.0, 1e-5, float("nan")], [0.8, 0.7, 0.6]),
                                         ([0.0, 1e-5, 2e-5], [0.8, 0.7]), ([1e-5] * 3, [0.8, 0.7, 0.6])])
def test_short_garbled_or_flat_sweeps_fail(sums, vints):
    with pytest.raises(MeasureError):
        transfer_figures(sums, vints, 0.8)


def test_fit_range_follows_the_vint_budget():
    assert fit_range(0.8, 0.15) == (pytest.approx(0.4), pytest.approx(1.05))
    with pytest.raises(MeasureError):
        fit_range(0.8, -0.15)


def comparator(trip_rise, trip_fall, rise_delay, fall_delay, vth=0.8, step=1e-9):
    """Drive and output of the timing run, from an ideal comparator with those trip points and delays."""
    start, top, bottom = 5e-6, 37e-6, 69e-6
    step_up, step_down, stop = 74e-6, 76e-6, 78e-6
    low, high = vth - 4e-3, vth + 4e-3

    def drive(time):
        if time < start:
            return low
        if time < top:
            return low + (high - low) * (time - start) / (top - start)
        if time < bottom:
            return high - (high - low) * (time - top) / (bottom - top)
        if time < step_up:
            return low
        return vth + 10e-3 if time < step_down else vth - 10e-3

    times = [index * 2e-9 for index in range(int(stop / 2e-9))]
    levels = [drive(time) for time in times]
    out, state, pending = [], 0.0, []
    for time, level in zip(times, levels):
        if state == 0.0 and level >= trip_rise and not pending:
            pending = [time + rise_delay, VDD]
        if state == VDD and level <= trip_fall and not pending:
            pending = [time + fall_delay, 0.0]
        if pending and time >= pending[0]:
            state, pending = pending[1], []
        out.append(state)
    return times, levels, out, [start, top, bottom, step_up, step_down, stop]


@pytest.mark.parametrize("rise_delay, fall_delay", [(30e-9, 50e-9), (50e-9, 30e-9)])
def test_delay_is_the_later_edge_and_hysteresis_the_trip_difference(rise_delay, fall_delay):
    times, levels, out, marks = comparator(0.8012, 0.7988, rise_delay, fall_delay)
    delay, hysteresis, centre = timing_figures(times, levels, out, VDD, marks)
    assert delay == pytest.approx(50e-9, abs=3e-9)
    assert hysteresis == pytest.approx(2.4e-3, abs=0.1e-3)
    assert centre == pytest.approx(0.8, abs=0.1e-3)


@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_trip_centre_carries_the_offset_with_its_sign(offset):
    times, levels, out, marks = comparator(0.8012 + offset, 0.7988 + offset, 40e-9, 40e-9)
    _, hysteresis, centre = timing_figures(times, levels, out, VDD, marks)
    assert centre == pytest.approx(0.8 + offset, abs=0.1e-3)
    assert hysteresis == pytest.approx(2.4e-3, abs=0.1e-3)


def test_a_comparator_that_never_falls_fails():
    times, levels, out, marks = comparator(0.8012, 0.7988, 30e-9, 30e-9)
    with pytest.raises(MeasureError):
        timing_figures(times, levels, [VDD if time > 20e-6 else 0.0 for time in times], VDD, marks)
