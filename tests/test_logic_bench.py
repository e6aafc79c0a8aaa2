import importlib.util
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parents[1]

_SPEC = importlib.util.spec_from_file_location("record_model", ROOT / "tests/cases/record_model.py")
record_model = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(record_model)

SECTION = """
model_q_fc = 70.0
model_cf_ff = 420.0
model_vth_v = 0.8
model_gain = 5000
model_offset_uv = -6.0
model_vint_low_v = 0.1
model_vint_high_v = 1.7
model_vint_fit_low_v = 0.39
model_vint_fit_high_v = 1.06
model_delay_ns = 25.0
model_hysteresis_mv = 3.0
model_trip_centre_v = 0.801
model_leak_pa = -0.25
model_temp_c = 85
"""

REPORT = ("dump {0} guard 1 phi1 1 drive {0} drive_b 1 phi1_low 1 drive_low 0 drive_low_b 1 low_range {2} count {1} "
          "done 0 over 0 dark 0 counting 0")


def write(tmp_path, text):
    path = tmp_path / "parameters.toml"
    path.write_text(text)
    return path


def reset_lines(changes=None):
    changes = changes or {}
    lines = []
    for instant in logic.RESET_INSTANTS:
        phase, count, low_range = changes.get(instant, ("0", "0" * 17, "0"))
        unknown = sum(bit in "xz" for bit in phase * 2 + count + low_range)
        lines.append(f"unknown {instant} {unknown} " + REPORT.format(phase, count, low_range))
    return lines + ["end"]


# recorded parameters
def test_printed_units_become_si(tmp_path):
    values = logic.recorded_parameters(write(tmp_path, "[hot]" + SECTION), ["hot"])["hot"]
    assert values["q"] == pytest.approx(70e-15)
    assert values["cf"] / values["q"] == pytest.approx(6.0)
    assert values["offset"] == pytest.approx(-6e-6)
    assert values["delay"] == pytest.approx(25e-9)
    assert values["hysteresis"] == pytest.approx(3e-3)
    assert values["leak"] == pytest.approx(-0.25e-12)
    assert values["temp"] == 85


def test_committed_runs_give_every_case_its_corner():
    parameters = logic.recorded_parameters(logic.RECORDED, logic.CASES.values())
    assert parameters["tt"]["q"] == pytest.approx(74.34e-15, rel=1e-3)
    assert 6.0 < parameters["tt"]["cf"] / parameters["tt"]["q"] < 6.3
    assert parameters["ff_hot"]["q"] == pytest.approx(65.32e-15, rel=1e-3)
    assert parameters["tt"]["temp"] == 27 and parameters["tt_temp_85"]["temp"] == 85
    assert logic.CASES["restart_45na"] == "ff_hot"


@pytest.mark.parametrize("text, message", [
    ("[hot]" + SECTION.replace("model_gain = 5000\n", ""), "model_gain"),
    ("[hot]" + SECTION.replace("model_gain = 5000", 'model_gain = "5000"'), "model_gain"),
    ("[hot]" + SECTION.replace("model_gain = 5000", "model_gain = nan"), "model_gain"),
    ("[hot]" + SECTION.replace("model_gain = 5000", "model_gain = true"), "model_gain"),
    ("[cold]" + SECTION, "no run hot"),
    ("[hot]\nmodel_q_fc = = 70\n", "garbled"),
])
def test_missing_or_garbled_record_fails(tmp_path, text, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.recorded_parameters(write(tmp_path, text), ["hot"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.recorded_parameters(tmp_path / "none.toml", ["tt"])


# reset reports
def test_unknown_bits_add_up_over_the_reports():
    lines = reset_lines({"in_reset_low": ("x", "0" * 17, "0"), "after_frame_high": ("0", "0" * 15 + "xz", "0"),
                         "after_dump_high": ("x", "0" * 17, "0"), "in_reset_high": ("0", "0" * 17, "x")})
    total, reports = logic.reset_reports(lines)
    # the same bits unknown in two reports count twice, and the range register counts with the outputs
    assert total == 2 + 2 + 2 + 1
    assert len(reports) == len(logic.RESET_INSTANTS)


def test_known_reports_give_zero():
    assert logic.reset_reports(reset_lines())[0] == 0


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],
    lambda lines: [lines[0]] + lines[:-2] + ["end"],
    lambda lines: [lines[0].replace("unknown in_reset_low 0", "unknown in_reset_low 1")] + lines[1:],
    lambda lines: [lines[0].replace("count " + "0" * 17, "count " + "0" * 16)] + lines[1:],
    lambda lines: [lines[0].replace("drive_b 1", "drive_b 2")] + lines[1:],
    lambda lines: [lines[0].replace(" low_range 0", "")] + lines[1:],
    lambda lines: [lines[0].replace(" counting 0", "")] + lines[1:],
])
def test_garbled_reset_report_fails(edit):
    with pytest.raises(logic.BenchError):
        logic.reset_reports(edit(reset_lines()))


# recording script
def test_recording_keeps_the_printed_lines(tmp_path):
    folder = tmp_path / "run"
    for label in ("tt", "tt_temp_85"):
        (folder / "spec/model" / label).mkdir(parents=True)
        (folder / "spec/model" / label / "command.log").write_text("vth = 0.8\n" + SECTION + "count_err = 0.4\n")
    text = record_model.record("abc1234", "", [f"tt={folder}"])
    assert text.startswith("# ")
    assert f"signoff sim signoff/culmen_count.toml model --corner tt --out {folder}" in text
    assert "# commit abc1234" in text
    path = write(tmp_path, text)
    parameters = logic.recorded_parameters(path, ["tt", "tt_temp_85"])
    assert parameters["tt"]["q"] == pytest.approx(70e-15)


@pytest.mark.parametrize("log", ["model_q_fc = 70.0\nmodel_q_fc = 71.0\n", "model_q_fc = seventy\n",
                                 "model_q_fc = inf\n", "vth = 0.8\n"])
def test_recording_refuses_a_garbled_log(tmp_path, log):
    path = tmp_path / "command.log"
    path.write_text(log)
    with pytest.raises(record_model.RecordError):
        record_model.printed_parameters(path)


def test_recording_refuses_a_missing_run(tmp_path):
    with pytest.raises(record_model.RecordError):
        record_model.record("abc1234", "", [f"tt={tmp_path}"])
