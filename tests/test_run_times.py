import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from run_times import TimesError, bench_times, main, simulations  # noqa: E402


def run_folder(root, bench, run, lines):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("log\n")
    if lines is not None:
        (folder / "ngspice_cpu.txt").write_text("".join(f"{line}\n" for line in lines))
    return folder


def test_simulations_reads_cpu_and_wall(tmp_path):
    folder = run_folder(tmp_path, "convert", "tt", ["12.5 13.0", "30.25 31.5"])
    assert simulations(folder) == [(12.5, 13.0), (30.25, 31.5)]


def test_bench_sums_its_runs_and_picks_the_costliest_in_either_order(tmp_path):
    run_folder(tmp_path, "inl", "tt", ["60 61", "120 125"])
    run_folder(tmp_path, "inl", "ss_cold", ["300 310"])
    run_folder(tmp_path, "leak", "ff_hot", ["30 31"])
    run_folder(tmp_path, "leak", "tt", ["90 95"])
    found = bench_times(tmp_path / "spec")
    assert found["inl"][:3] == (2, 300, 480)
    assert found["leak"][:3] == (2, 90, 120)


@pytest.mark.parametrize("lines", [None, [], ["12.5"], ["12.5 x"], ["-1 2"]])
def test_missing_or_garbled_record_fails(tmp_path, lines):
    run_folder(tmp_path, "convert", "tt", lines)
    with pytest.raises(TimesError):
        bench_times(tmp_path / "spec")


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path), "--wall", "60", "--cpu", "60"])


def test_report_gives_minutes(tmp_path, capsys):
    run_folder(tmp_path, "convert", "tt", ["90 91"])
    main([str(tmp_path), "--wall", "600", "--cpu", "1200"])
    out = capsys.readouterr().out
    assert "convert" in out and "1.50" in out
    assert "10.0 min wall, 20.0 CPU-min" in out


def test_a_bench_that_runs_no_ngspice_is_timed_by_its_wall_alone(tmp_path, capsys):
    run_folder(tmp_path, "convert", "tt", ["90 91"])
    (run_folder(tmp_path, "logic", "tt", None) / "other.log").write_text("log\n")
    main([str(tmp_path), "--wall", "600", "--cpu", "1200", "--unsimulated", "logic"])
    out = capsys.readouterr().out
    assert "no ngspice" in out and "costliest run: convert" in out


def test_an_unlisted_bench_without_a_record_fails_and_a_listed_one_with_a_record_fails(tmp_path):
    run_folder(tmp_path, "logic", "tt", None)
    with pytest.raises(TimesError):
        bench_times(tmp_path / "spec")
    run_folder(tmp_path, "flow", "tt", ["10 11"])
    with pytest.raises(TimesError):
        bench_times(tmp_path / "spec", ["logic", "flow"])
