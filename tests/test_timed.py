"""tools/timed/ngspice: the CPU record, and the slot that a run takes unless its caller holds one."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure.ngspice import HELD  # noqa: E402


@pytest.fixture
def simulator(tmp_path):
    """A stand-in ngspice behind tools/timed on PATH, and a temporary folder of the wrapper's own."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\necho ran \"$@\"\n")
    fake.chmod(0o755)
    temporary = tmp_path / "tmp"
    temporary.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != HELD}
    environment |= {"PATH": f"{ROOT / 'tools' / 'timed'}{os.pathsep}{folder}{os.pathsep}{os.environ['PATH']}",
                    "TMPDIR": str(temporary)}
    return tmp_path, temporary, environment


def slots_folder(temporary):
    return temporary / f"culmen-count-slots-{os.getuid()}"


def test_a_run_of_its_own_takes_a_slot_and_is_recorded(simulator):
    root, temporary, environment = simulator
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=root, env=environment, capture_output=True, text=True)
    assert done.returncode == 0 and "ran -b deck.sp" in done.stdout
    assert list(slots_folder(temporary).glob("slot*")), "no slot was taken"
    cpu, wall = (root / "ngspice_cpu.txt").read_text().split()
    assert float(cpu) >= 0 and float(wall) >= 0


def test_a_run_whose_caller_holds_a_slot_takes_none(simulator):
    root, temporary, environment = simulator
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=root, env=environment | {HELD: "0"},
                          capture_output=True, text=True)
    assert done.returncode == 0 and "ran -b deck.sp" in done.stdout
    assert not slots_folder(temporary).exists()
    assert (root / "ngspice_cpu.txt").is_file()
