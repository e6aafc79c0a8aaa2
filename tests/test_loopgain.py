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


def sweep_rows(levels, gains):
    return [[level, gain] for level, gain in zip(levels, gains)]


def test_gain_over_range_interpolates_the_ends():
    # gain falling linearly towards the low end: 70 dB at 0.40 V, 80 dB at 1.10 V
    levels = [0.40 + 0.05 * index for index in range(15)]
    gains = [70 + (level - 0.40) / 0.70 * 10 for level in levels]
    result = loopgain.gain_over_range(sweep_rows(levels, gains), 0.425, 1.025)
    assert result.low_db == pytest.approx(70 + 0.025 / 0.70 * 10, abs=1e-9)
    assert result.high_db == pytest.approx(70 + 0.625 / 0.70 * 10, abs=1e-9)
    assert result.minimum_db == pytest.approx(result.low_db)
    assert result.minimum_at_v == pytest.approx(0.425)


def test_gain_over_range_finds_the_worst_in_either_order():
    levels = [0.40 + 0.05 * index for index in range(15)]
    rising = [70 + index for index in range(15)]
    falling = list(reversed(rising))
    low_worst = loopgain.gain_over_range(sweep_rows(levels, rising), 0.425, 1.025)
    high_worst = loopgain.gain_over_range(sweep_rows(levels, falling), 0.425, 1.025)
    assert low_worst.minimum_at_v == pytest.approx(0.425)
    assert high_worst.minimum_at_v == pytest.approx(1.025)
    assert low_worst.minimum_db == pytest.approx(70.5)
    assert high_worst.minimum_db == pytest.approx(71.5)


def test_gain_over_range_sees_a_dip_inside():
    levels = [0.40 + 0.05 * index for index in range(15)]
    gains = [80.0] * 15
    gains[7] = 60.0
    result = loopgain.gain_over_range(sweep_rows(levels, gains), 0.425, 1.025)
    assert result.minimum_db == 60.0
    assert result.minimum_at_v == pytest.approx(levels[7])
    # the same dip just outside the range does not count
    outside = loopgain.gain_over_range(sweep_rows(levels, gains), 0.425, 0.725)
    assert outside.minimum_db > 60.0


def test_gain_over_range_refuses_short_or_broken_sweeps():
    levels = [0.40 + 0.05 * index for index in range(15)]
    gains = [75.0] * 15
    with pytest.raises(MeasureError, match="not the range"):
        loopgain.gain_over_range(sweep_rows(levels[1:], gains[1:]), 0.425, 1.025)
    with pytest.raises(MeasureError, match="not the range"):
        loopgain.gain_over_range(sweep_rows(levels[:-3], gains[:-3]), 0.425, 1.025)
    with pytest.raises(MeasureError, match="does not rise"):
        loopgain.gain_over_range(sweep_rows(list(reversed(levels)), gains), 0.425, 1.025)
    with pytest.raises(MeasureError):
        loopgain.gain_over_range(sweep_rows(levels, gains[:5] + [math.nan] + gains[6:]), 0.425, 1.025)
    with pytest.raises(MeasureError, match="empty"):
        loopgain.gain_over_range(sweep_rows(levels, gains), 1.025, 0.425)
    with pytest.raises(MeasureError):
        loopgain.gain_over_range([], 0.425, 1.025)


def deck_rows(targets, gains, offset=0.0002, frequency=10.0):
    return [[target, target + offset, gain, frequency] for target, gain in zip(targets, gains)]


def test_sweep_levels_passes_good_rows():
    targets = [0.41 + 0.01 * index for index in range(65)]
    gains = [74 + 0.1 * index for index in range(65)]
    found = loopgain.sweep_levels(deck_rows(targets, gains), 65, 10.0, 0.005)
    assert [level for level, _ in found] == pytest.approx([target + 0.0002 for target in targets])
    assert [gain for _, gain in found] == gains


def test_sweep_levels_refuses_stale_or_missing_rows():
    targets = [0.41 + 0.01 * index for index in range(65)]
    gains = [75.0] * 65
    rows = deck_rows(targets, gains)
    with pytest.raises(MeasureError, match="rows"):
        loopgain.sweep_levels(rows[:-1], 65, 10.0, 0.005)
    # a failed operating point keeps the previous step's vint
    stale = [row[:] for row in rows]
    stale[30][1] = stale[29][1]
    with pytest.raises(MeasureError, match="aimed"):
        loopgain.sweep_levels(stale, 65, 10.0, 0.005)
    # a failed ac run leaves the operating point plot, whose frequency is not the sweep's
    wrong = [row[:] for row in rows]
    wrong[12][3] = 0.0
    with pytest.raises(MeasureError, match="Hz"):
        loopgain.sweep_levels(wrong, 65, 10.0, 0.005)
    garbled = [row[:] for row in rows]
    garbled[3] = garbled[3][:3]
    with pytest.raises(MeasureError):
        loopgain.sweep_levels(garbled, 65, 10.0, 0.005)


def test_ota_pm_post_reads_a_sweep_folder(tmp_path):
    import ota_pm

    (tmp_path / "gain_range.txt").write_text("0.8 0.125 64\n")
    targets = [0.8 - 0.125 - 0.26 + (0.125 * 2 + 0.37) * index / 64 for index in range(65)]
    gains = [70 + 10 * index / 64 for index in range(65)]
    (tmp_path / "gain_sweep.txt").write_text(
        "\n" + "".join(" ".join(f"{value:.6f}" for value in row) + "\n" for row in deck_rows(targets, gains)))
    low, high, result = ota_pm.range_gain(tmp_path)
    assert (low, high) == pytest.approx((0.425, 1.025))
    assert result.minimum_at_v == pytest.approx(0.425)
    assert 70 < result.minimum_db < 71

    (tmp_path / "gain_range.txt").write_text("0.8 0.125\n")
    with pytest.raises(MeasureError):
        ota_pm.range_gain(tmp_path)
    (tmp_path / "gain_range.txt").write_text("0.8 0.125 64\n")
    (tmp_path / "gain_sweep.txt").unlink()
    with pytest.raises(MeasureError):
        ota_pm.range_gain(tmp_path)


def operating_rows(vth=0.8, edge=0.225, offset=-0.0002):
    return [[load, shift, vth, vth + shift + offset, vth + shift + offset]
            for load in (0, 1) for shift in (-edge, 0.0, edge)]


def write_rows(path, rows):
    path.write_text("\n" + "".join(" ".join(f"{value:.6f}" for value in row) + "\n" for row in rows))


def test_ota_pm_operating_points_at_each_load_and_level(tmp_path):
    import ota_pm

    write_rows(tmp_path / "operating_point.txt", operating_rows())
    ota_pm.check_operating_point(tmp_path, 0.225)

    # vint of one state 60 mV from its target at the low end
    rows = operating_rows()
    rows[3][4] -= 0.06
    write_rows(tmp_path / "operating_point.txt", rows)
    with pytest.raises(MeasureError, match="hold switch state and the pin load"):
        ota_pm.check_operating_point(tmp_path, 0.225)

    # a point missing, points out of order, or another edge
    write_rows(tmp_path / "operating_point.txt", operating_rows()[:5])
    with pytest.raises(MeasureError, match="points"):
        ota_pm.check_operating_point(tmp_path, 0.225)
    write_rows(tmp_path / "operating_point.txt", operating_rows()[::-1])
    with pytest.raises(MeasureError, match="points"):
        ota_pm.check_operating_point(tmp_path, 0.225)
    with pytest.raises(MeasureError, match="points"):
        ota_pm.check_operating_point(tmp_path, 0.45)

    # garbled
    (tmp_path / "operating_point.txt").write_text("0 -0.225 0.8 0.575\n")
    with pytest.raises(MeasureError):
        ota_pm.check_operating_point(tmp_path, 0.225)
