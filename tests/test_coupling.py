import subprocess
import sys
from pathlib import Path

import pytest

from coupling import plate_couplings, value
from measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "coupling.py"

EXTRACTED = """\
* core, extracted by Magic
.subckt core vdd vss sum vint vref dump guard
X0 xpacket_b dump sum vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 xpacket_b xpacket_t sky130_fd_pr__cap_mim_m3_1 l=3.71 w=3.71
X2 xpacket_b xpacket_t_low sky130_fd_pr__cap_mim_m3_1 l=1.56 w=1.56
Cw1 sum xpacket_t 1.5e-17
Cw2 xpacket_t xpacket_b 0.12f
Cw3 xpacket_b
+ xpacket_t 30a
Cw4 xpacket_t_low sum 2.0e-17
Cw5 xpacket_t vss 3.4e-15
Cw6 xpacket_t_low vss 1.9fF
.ends core
.subckt other a b
C1 a b 1p
.ends other
"""


def test_value_reads_suffixes_and_units():
    assert value("1.494e-17") == pytest.approx(1.494e-17)
    assert value("0.12f") == pytest.approx(0.12e-15)
    assert value("1.9fF") == pytest.approx(1.9e-15)
    assert value("30a") == pytest.approx(30e-18)
    assert value("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        value("c=1f")


def test_pairs_are_summed_in_either_order():
    found = plate_couplings(EXTRACTED)
    assert found[("t", "sum")] == pytest.approx(1.5e-17)
    assert found[("t", "b")] == pytest.approx(0.15e-15)
    assert found[("t_low", "sum")] == pytest.approx(2.0e-17)
    assert found[("t_low", "b")] == 0.0


def test_other_subcircuits_are_left_out():
    text = EXTRACTED.replace(".subckt other a b\nC1 a b 1p", ".subckt other a b\nC1 xpacket_t sum 1p")
    assert plate_couplings(text)[("t", "sum")] == pytest.approx(1.5e-17)


def test_a_missing_net_is_an_error():
    text = EXTRACTED.replace("xpacket_t_low", "xpacket_tlow")
    with pytest.raises(MeasureError, match="xpacket_t_low"):
        plate_couplings(text)


def test_a_schematic_core_is_an_error():
    text = """\
.subckt core vdd vss sum vint vref dump guard phi1 drive drive_b phi1_low drive_low drive_low_b
xcf sum vint sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 m=16 mf=16
xpacket vdd vss vref sum dump guard phi1 drive drive_b phi1_low drive_low drive_low_b packet
.ends core
"""
    with pytest.raises(MeasureError, match="no net"):
        plate_couplings(text)


def test_a_core_without_parasitics_is_an_error():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("Cw", "+")))
    with pytest.raises(MeasureError, match="no capacitance"):
        plate_couplings(text)


def test_no_core_is_an_error():
    with pytest.raises(MeasureError, match="no subcircuit core"):
        plate_couplings(".subckt other a b\nC1 a b 1p\n.ends other\n")


def run(environment):
    return subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)


def test_the_bench_prints_the_largest(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(EXTRACTED)
    done = run({"SIGNOFF_NETLIST": str(netlist)})
    assert done.returncode == 0, done.stderr
    assert "coupling_ff = 0.15000" in done.stdout.splitlines()
    assert "t_sum_ff = 0.01500" in done.stdout.splitlines()


def test_the_bench_fails_without_its_netlist(tmp_path):
    assert run({}).returncode != 0
    done = run({"SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})
    assert done.returncode != 0 and "missing" in done.stderr
