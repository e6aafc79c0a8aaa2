import pytest

from measure import MeasureError
from measure import circuit
from powerup import RAMP, RESET, SLOW_CLOCK, SLOW_LIGHT, SLOW_RAMPS, SLOW_WINDOW, measures, slow_clocks, sources


def test_sources_ramp_the_supply_buffer_the_clock_and_hold_reset():
    text = sources(3)
    assert f"vsupply vdd 0 pwl(0 0 {RAMP:.9g} {{vdd}})" in text
    assert "vsupply vdd 0 {vdd}\n" not in text
    assert "xclock_buffer clock_drive 0 0 vdd vdd clock_buffered sky130_fd_sc_hd__clkbuf_1" in text
    assert "rclock clock_buffered clk 100" in text and "rclock clock_drive clk 100" not in text
    assert f"pwl(0 0 {RESET:.9g} 0 {RESET + 2e-9:.9g} {{vdd}})" in text
    assert text.count("vclock clock_drive 0 pwl(") == 1


def test_sources_keep_the_reference_and_pin_load_of_the_bench_sources():
    text = sources(3)
    for line in ("vreference reference_drive 0 {vref}", "rreference reference_drive vref 1k", "creference vref 0 2p",
                 "cpin vint 0 0.2p"):
        assert line in text


def test_sources_fail_on_bench_sources_of_another_form(tmp_path):
    other = tmp_path / "sources.spice"
    other.write_text("vsupply vdd 0 1.8\nrclock clock_drive clk 100\n")
    with pytest.raises(MeasureError, match="no single line"):
        sources(3, other)


def test_slow_clocks_start_the_clock_after_the_ramp_and_open_the_window_on_its_second_edge():
    for ramp in SLOW_RAMPS:
        start, first, last = slow_clocks(ramp)
        assert ramp + SLOW_CLOCK - 1e-12 <= circuit.edge(start) < ramp + SLOW_CLOCK + circuit.PERIOD
        assert first == start + 1 and last == first + SLOW_WINDOW
        assert circuit.edge(first) < ramp + SLOW_LIGHT


def test_slow_sources_ramp_over_the_given_time_and_clock_only_the_given_edges():
    ramp, reset = 1e-3, 1.0051e-3
    text = sources(1106, ramp=ramp, reset=reset, rising=range(1001, 1106))
    assert "vsupply vdd 0 pwl(0 0 0.001 {vdd})" in text
    assert f"pwl(0 0 {reset:.9g} 0 {reset + 2e-9:.9g} {{vdd}})" in text
    assert text.endswith(circuit.clock_source(range(1001, 1106)))


def test_measures_read_the_summing_node_and_vint_at_one_time_and_the_summing_node_at_the_end():
    text = measures(3e-6, 5e-6, "at_light", 9e-6)
    assert "ilight iin 0 pwl(0 0 3e-06 0 3.01e-06 2e-08)" in text
    assert ".meas tran sum_at_light find v(iin) at=5e-06" in text
    assert ".meas tran vint_at_light find v(vint) at=5e-06" in text
    assert text.endswith(".meas tran sum_end find v(iin) at=9e-06")
