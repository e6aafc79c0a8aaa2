import pytest

from measure import MeasureError
from powerup import RAMP, RESET, sources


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
