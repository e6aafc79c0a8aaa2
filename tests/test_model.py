import math
from pathlib import Path

import pytest

from measure.realnumber import model

ROOT = Path(__file__).resolve().parents[1]

TYPICAL = dict(model.TYPICAL)


def test_conversion_at_20na(tmp_path):
    result = model.conversion(TYPICAL, 20e-9, 256, tmp_path)
    ideal = 20e-9 * 256 * 1e-6 / TYPICAL["q"]
    assert abs(result.count - ideal) <= 1
    assert result.count == result.tally
    assert result.count_error == pytest.approx(result.count - ideal)
    # the residue holds the fraction, less the leakage of 0.15 pA
    assert result.reading == pytest.approx(ideal - 0.15e-12 * 256e-6 / TYPICAL["q"], abs=0.01)
    assert result.over == 0 and result.dark == 0


@pytest.mark.parametrize("current", [0.5e-9, 45e-9])
def test_window_from_the_centre_preset(current, tmp_path):
    result = model.window(TYPICAL, current, 256, tmp_path)
    ideal = current * 256 * 1e-6 / TYPICAL["q"]
    assert abs(result.count - ideal) <= 0.5 + 0.05
    assert result.reading == pytest.approx(ideal, abs=0.01)


def test_trip_centre_moves_the_loop_state_and_not_the_reading(tmp_path):
    centred = model.conversion(TYPICAL, 20e-9, 256, tmp_path / "centred")
    raised = model.conversion(dict(TYPICAL, trip_centre=TYPICAL["vth"] + 20e-3), 20e-9, 256, tmp_path / "raised")
    assert raised.vint_start - centred.vint_start > 10e-3
    assert raised.reading == pytest.approx(centred.reading, abs=0.01)


def test_conversion_follows_the_packet(tmp_path):
    doubled = dict(TYPICAL, q=2 * TYPICAL["q"], cf=2 * TYPICAL["cf"])
    result = model.conversion(doubled, 20e-9, 256, tmp_path)
    assert result.reading == pytest.approx(20e-9 * 256e-6 / doubled["q"], abs=0.01)


def test_light_and_dark_frames_at_45pa_and_85c(tmp_path):
    result = model.light_dark(dict(TYPICAL, temp=85.0), 45e-12, 100_000, tmp_path)
    assert abs(result.err_pct) < 3
    assert result.light_reading == pytest.approx(45e-12 * 0.1 / TYPICAL["q"], rel=0.03)
    assert result.light_over == 0 and result.dark_over == 0
    # 0.15 pA for 100 ms moves vint down by about 30 mV in the dark frame
    assert result.dark_vint_max - result.dark_vint_min == pytest.approx(0.15e-12 * 0.1 / TYPICAL["cf"], rel=0.1)
    assert result.vint_end < result.vint_middle


@pytest.mark.parametrize("name", ["q", "gain", "leak", "temp"])
def test_a_missing_parameter_fails(name, tmp_path):
    parameters = {key: value for key, value in TYPICAL.items() if key != name}
    with pytest.raises(model.ModelError, match=f"parameters {name} missing"):
        model.conversion(parameters, 20e-9, 256, tmp_path)


@pytest.mark.parametrize("value, words", [("0.8x", "not a number"), (math.nan, "is nan"), (None, "not a number")])
def test_a_garbled_parameter_fails(value, words, tmp_path):
    with pytest.raises(model.ModelError, match=words):
        model.conversion(dict(TYPICAL, vth=value), 20e-9, 256, tmp_path)


@pytest.mark.parametrize("changes, words", [({"q": 0.0}, "q is 0"), ({"vth": 1.5}, "outside vint_low"),
                                            ({"vint_low": 0.9}, "outside vint_low")])
def test_an_impossible_parameter_fails(changes, words, tmp_path):
    with pytest.raises(model.ModelError, match=words):
        model.conversion(dict(TYPICAL, **changes), 20e-9, 256, tmp_path)


@pytest.mark.parametrize("argument, words", [(None, r"plusarg \+gain= is missing"),
                                             ("+gain=3e3x", r"plusarg \+gain=3e3x is not a number")])
def test_the_model_itself_stops_on_a_bad_plusarg(argument, words, tmp_path):
    compiled = model.compile_model(ROOT / "model/model_tb.sv", tmp_path)
    arguments = [text for text in model.plusargs(TYPICAL) if not text.startswith("+gain=")]
    arguments += ["+mode=conversion", "+current=20e-9", "+clocks=256"] + ([argument] if argument else [])
    with pytest.raises(model.ModelError, match="stopped early") as raised:
        model.simulate(compiled, arguments, tmp_path / "run.log")
    assert raised.match(words)


def test_a_missing_or_garbled_output_line_fails():
    with pytest.raises(model.ModelError, match="printed no count"):
        model.field({"tally": "3"}, "count", int)
    with pytest.raises(model.ModelError, match="count is nan"):
        model.field({"count": "nan"}, "count", int)
    with pytest.raises(model.ModelError, match="not a whole number"):
        model.field({"count": "3.5"}, "count", int)


def test_a_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial undefined_task();\nendmodule\n")
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.compile_model(broken, tmp_path / "build")
