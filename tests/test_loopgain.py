import math

import pytest

from measure import MeasureError, loopgain

# two-pole amplifier driving a resistive load through its own output resistance
DC_GAIN = 1000.0
POLE_1 = 1e3
POLE_2 = 2e6
SOURCE = 20e3
LOAD = 100e3


def amplifier(frequency, dc_gain=DC_GAIN):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * POLE_1)) * (1 + s / (2 * math.pi * POLE_2)))


def known_margin(dc_gain=DC_GAIN):
    """Unity-gain frequency and phase margin of the loop gain A*LOAD/(SOURCE + LOAD), solved exactly."""
    gain = dc_gain * LOAD / (SOURCE + LOAD)
    w1, w2 = 2 * math.pi * POLE_1, 2 * math.pi * POLE_2
    a, b, c = 1 / (w1 * w1 * w2 * w2), 1 / (w1 * w1) + 1 / (w2 * w2), 1 - gain * gain
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * math.pi), 180 - math.degrees(math.atan(omega / w1) + math.atan(omega / w2))


def runs(frequencies, dc_gain=DC_GAIN, sign=1):
    """Rows of the voltage-injection and current-injection runs, in the columns that ota_pm.sp writes.

    The amplifier senses the load node and drives -A times it through SOURCE. Its input is the load node
    itself, and sign=-1 turns the loop into positive feedback.
    """
    voltage_rows, current_rows = [], []
    for frequency in frequencies:
        gain = sign * amplifier(frequency, dc_gain)

        # 1 V in series, driver side minus load side
        v_load = -1 / (1 + gain + SOURCE / LOAD)
        v_driver = v_load + 1
        current = v_load / LOAD
        voltage_rows.append(row(frequency, v_driver, v_load, current, current, v_load))

        # 1 A into the load node
        v_node = 1 / (1 / LOAD + (gain + 1) / SOURCE)
        i_driver = (-gain * v_node - v_node) / SOURCE
        current_rows.append(row(frequency, v_node, v_node, i_driver, v_node / LOAD, v_node))
    return voltage_rows, current_rows


def row(frequency, *values):
    found = [frequency]
    for value in values:
        found += [value.real, value.imag]
    return found


def sweep(start=10.0, stop=1e9, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def measured(voltage_rows, current_rows):
    return loopgain.loop_margins(loopgain.points(voltage_rows), loopgain.points(current_rows))


def test_two_pole_margin():
    unity_gain, margin = known_margin()
    result = measured(*runs(sweep()))
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.2)
    assert result.unity_gain_hz == pytest.approx(unity_gain, rel=0.005)
    assert result.low_frequency_gain_db == pytest.approx(20 * math.log10(DC_GAIN * LOAD / (SOURCE + LOAD)), abs=0.01)


def test_margin_is_not_the_driver_or_load_ratio_alone():
    # with SOURCE not zero, Tv and Ti each differ from the loop gain by more than the tolerance above
    frequencies = sweep()
    voltage_rows, current_rows = runs(frequencies)
    voltage, current = loopgain.points(voltage_rows), loopgain.points(current_rows)
    by_voltage = [-point.v_driver / point.v_load for point in voltage]
    by_current = [-point.i_driver / point.i_load for point in current]
    _, margin = known_margin()
    for gains in (by_voltage, by_current):
        try:
            wrong = loopgain.margins(frequencies, gains).phase_margin_deg
        except MeasureError:
            continue
        assert abs(wrong - margin) > 1


def test_double_gain_is_seen():
    unity_gain, margin = known_margin(2 * DC_GAIN)
    result = measured(*runs(sweep(), dc_gain=2 * DC_GAIN))
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.2)
    assert abs(result.phase_margin_deg - known_margin()[1]) > 5
    assert result.low_frequency_gain_db == pytest.approx(20 * math.log10(2 * DC_GAIN * LOAD / (SOURCE + LOAD)), abs=0.01)


def test_swapped_runs_give_another_margin():
    voltage_rows, current_rows = runs(sweep())
    _, margin = known_margin()
    try:
        swapped = measured(current_rows, voltage_rows).phase_margin_deg
    except MeasureError:
        return
    assert abs(swapped - margin) > 1


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative"):
        measured(*runs(sweep(), sign=-1))


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="never falls to unity"):
        measured(*runs(sweep(stop=1e5)))
    with pytest.raises(MeasureError, match="never rises above unity"):
        measured(*runs(sweep(), dc_gain=0.5))


def test_nan_fails():
    voltage_rows, current_rows = runs(sweep())
    voltage_rows[5][3] = math.nan
    with pytest.raises(MeasureError):
        measured(voltage_rows, current_rows)


def test_runs_of_other_frequencies_fail():
    voltage_rows, _ = runs(sweep())
    _, current_rows = runs(sweep(start=20.0, stop=2e9))
    with pytest.raises(MeasureError, match="differ in frequency"):
        measured(voltage_rows, current_rows)


def test_files_read_and_garbled_files_fail(tmp_path):
    voltage_rows, current_rows = runs(sweep())
    for name, rows in (("voltage.txt", voltage_rows), ("current.txt", current_rows)):
        (tmp_path / name).write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    result = loopgain.loop_margins(loopgain.load_run(tmp_path / "voltage.txt"), loopgain.load_run(tmp_path / "current.txt"))
    assert result.phase_margin_deg == pytest.approx(known_margin()[1], abs=0.2)

    (tmp_path / "garbled.txt").write_text("1.0 2.0 three 4 5 6 7 8 9 10 11\n")
    (tmp_path / "short.txt").write_text("1.0 2.0 3.0\n")
    (tmp_path / "nan.txt").write_text(" ".join(["nan"] * loopgain.COLUMNS) + "\n")
    (tmp_path / "empty.txt").write_text("")
    for name in ("garbled.txt", "short.txt", "nan.txt", "empty.txt", "missing.txt"):
        with pytest.raises(MeasureError):
            loopgain.load_run(tmp_path / name)


def test_amplifier_gain():
    voltage_rows, _ = runs(sweep())
    expected = abs(amplifier(sweep()[0]) + SOURCE / LOAD)
    assert loopgain.amplifier_gain_db(loopgain.points(voltage_rows)) == pytest.approx(20 * math.log10(expected), abs=0.01)


def test_worst_state_in_either_order():
    low = loopgain.Margins(61.0, 7e6, 66.0)
    high = loopgain.Margins(78.0, 8e6, 66.0)
    assert loopgain.worst({"dump": low, "hold": high}) == ("dump", low)
    assert loopgain.worst({"dump": high, "hold": low}) == ("hold", low)
    with pytest.raises(MeasureError):
        loopgain.worst({})


def test_phase_follows_past_minus_180():
    # three poles take the phase through -180 before unity gain: a negative margin, not a wrapped positive one
    frequencies = sweep()
    gains = [1e4 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e4) ** 2 for frequency in frequencies]
    result = loopgain.margins(frequencies, gains)
    assert result.phase_margin_deg < -30
