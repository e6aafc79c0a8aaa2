import importlib.util
from pathlib import Path

from measure.circuit import Corner

BENCH = Path(__file__).resolve().parents[1] / "benches" / "comparator.py"
SPEC = importlib.util.spec_from_file_location("comparator_bench", BENCH)
comparator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(comparator)


def test_deck_takes_header_netlist_and_parameters(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title line\n.include photodiode.spice\nvsupply vdd 0 {vdd}\n.end\n")
    corner = Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    lines = comparator.deck_text(corner, source, [("packet_step", 0.1253)]).splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert lines[3] == ".param packet_step=0.1253"
    assert lines[4] == f'.include "{comparator.BENCHES / "photodiode.spice"}"'
    assert lines[5:] == ["vsupply vdd 0 {vdd}", ".end"]


def test_every_deck_of_the_bench_exists():
    for name in ("comparator.sp", "packet_step.sp", "photodiode.spice"):
        assert (comparator.BENCHES / name).is_file()
