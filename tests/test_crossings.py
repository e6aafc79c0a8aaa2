import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import tomllib

import crossings

ROOT = Path(__file__).resolve().parent.parent
RAN = """startup ss_hot: reference_op_ua=1.0301, settle_us=9.2386
row startup, met on the schematic: 9.2386 us (at most 20) at ss_hot
"""
MISSED = """phases ff_cold: gap_phi1_dump_ns=1.5, idle_moves=0
row gap_phi1_dump, missed on the schematic: 1.5 ns (at least 2) at ff_cold
row idle_moves, met on the schematic: 0 clocks (at most 0) at ff_cold
"""
FAILED = """convert ff_cold: the command of bench convert exited with 1: count = 3; see build/x/command.log
row convert_tt, not measured: 1 of 1 runs gave no value
"""
EMPTY = "nofig ff_cold: no line 'name = number' was printed\n"
ROWS = [{"name": "startup", "figure": "startup.settle_us", "max": 20},
        {"name": "gap_phi1_dump", "figure": "phases.gap_phi1_dump_ns", "min": 2},
        {"name": "idle_moves", "figure": "phases.idle_moves", "max": 0},
        {"name": "convert_tt", "figure": "convert.count_err", "max": 1}]


def test_figures_and_verdicts_of_a_run():
    result = crossings.parse("startup", "ss_hot", RAN, 0)
    assert result["status"] == "ran"
    assert result["figures"] == {"reference_op_ua": "1.0301", "settle_us": "9.2386"}
    assert crossings.cell(result, "settle_us", ROWS[0]) == "9.2386 met"


def test_a_missed_row_is_shown_as_missed():
    result = crossings.parse("phases", "ff_cold", MISSED, 1)
    assert result["status"] == "ran"
    assert crossings.cell(result, "gap_phi1_dump_ns", ROWS[1]) == "1.5 MISSED"
    assert crossings.cell(result, "idle_moves", ROWS[2]) == "0 met"


def test_a_failed_run_is_never_a_figure():
    result = crossings.parse("convert", "ff_cold", FAILED, 1)
    assert result["status"] == "failed"
    assert crossings.cell(result, "count_err", ROWS[3]) == "FAILED"
    table = crossings.render({("convert", "ff_cold"): result}, ROWS)
    assert "| convert (run) |  | FAILED |" in table
    assert "| convert.count_err | <= 1 | FAILED |" in table


def test_a_run_without_figures_says_so():
    assert crossings.parse("nofig", "ff_cold", EMPTY, 0)["status"] == "no figure"
    assert crossings.parse("nofig", "ff_cold", "", 0)["status"] == "no figure"
    assert crossings.cell(crossings.parse("nofig", "ff_cold", "", 0), "x", None) == "NO FIGURE"


def test_a_run_that_ran_but_exited_badly_is_failed():
    result = crossings.parse("startup", "ss_hot", RAN, 1)
    assert result["status"] == "failed"


def test_a_figure_missing_from_a_run_that_ran():
    result = crossings.parse("startup", "ss_hot", RAN, 0)
    assert crossings.cell(result, "settle_time", None) == "NO FIGURE"
    assert crossings.cell(crossings.parse("x", "ss_hot", "x ss_hot: y=nan\n", 0), "y", None) == "NOT A NUMBER (nan)"


def test_configuration_holds_five_crossings_and_no_locked_corner():
    text, rows = crossings.configuration(ROOT)
    config = tomllib.loads(text)
    names = [corner["name"] for corner in config["corner"]]
    assert names == ["ss_hot", "ff_cold", "ff_hot_1v62", "ss_cold_rc_low", "ff_hot_rc_high"]
    assert "include" not in config
    assert all(corner["params"] == {"vref": 1.0} for corner in config["corner"])
    assert all("corners" not in row for row in config["spec"])
    convert = [bench for bench in config["bench"] if bench["name"] == "convert"]
    assert convert[0]["command"].endswith("--clocks 64")
    assert {row["figure"].split(".")[0] for row in rows} <= set(crossings.BENCHES)


def test_printed_reads_every_figure_line_of_the_logs(tmp_path):
    (tmp_path / "command.log").write_text("convert: started\nmodel_diff = 1\nreading = 19.61\nx = nan\n")
    (tmp_path / "post.log").write_text("pm_deg = 76.0\n")
    assert crossings.printed(tmp_path) == {"model_diff": "1", "reading": "19.61", "pm_deg": "76.0"}
    assert crossings.printed(tmp_path / "absent") == {}
