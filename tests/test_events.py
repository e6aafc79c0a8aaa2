import importlib.util
import json
from pathlib import Path

import pytest

from measure import MeasureError, events

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("spice_netlist", ROOT / "flow/spice_netlist.py")
spice_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spice_netlist)

VDD = 1.8

# a register clocked by a delayed clock, a gate that drives a switch port, and a buffer between
PINS = {
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__dlygate4sd3_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__and2b_1": ["A_N", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
}


def cell(kind, connections, outputs):
    directions = {pin: "output" if pin in outputs else "input" for pin in connections}
    return {"type": kind, "connections": connections, "port_directions": directions}


def design():
    ports = {"clk": 2, "rst_n": 3, "cmp": 4, "low_light": 13, "dump": 10, "guard": 12, "phi1": 5, "drive": 6,
             "drive_b": 11, "phi1_low": 14, "drive_low": 15, "drive_low_b": 16, "enable": 7}
    module = {
        "ports": {name: {"direction": "input" if name in ("clk", "rst_n", "cmp", "low_light") else "output",
                         "bits": [bit]}
                  for name, bit in ports.items()},
        "netnames": {"late": {"bits": [8]}, "decision": {"bits": [9]}},
        "cells": {
            "late_stage": cell("sky130_fd_sc_hd__dlygate4sd3_1", {"A": [2], "X": [8]}, {"X"}),
            "register": cell("sky130_fd_sc_hd__dfrtp_1", {"CLK": [8], "D": [4], "RESET_B": [3], "Q": [9]}, {"Q"}),
            "enable_stage": cell("sky130_fd_sc_hd__dlygate4sd3_1", {"A": [9], "X": [7]}, {"X"}),
            "phi1_gate": cell("sky130_fd_sc_hd__and2b_1", {"A_N": [9], "B": [2], "X": [5]}, {"X"}),
            "drive_gate": cell("sky130_fd_sc_hd__inv_1", {"A": [9], "Y": [6]}, {"Y"}),
            "drive_inverter": cell("sky130_fd_sc_hd__inv_1", {"A": [6], "Y": [11]}, {"Y"}),
            "dump_gate": cell("sky130_fd_sc_hd__inv_1", {"A": [9], "Y": [10]}, {"Y"}),
            "guard_gate": cell("sky130_fd_sc_hd__inv_1", {"A": [10], "Y": [12]}, {"Y"}),
            "phi1_low_gate": cell("sky130_fd_sc_hd__and2b_1", {"A_N": [9], "B": [13], "X": [14]}, {"X"}),
            "drive_low_gate": cell("sky130_fd_sc_hd__inv_1", {"A": [9], "Y": [15]}, {"Y"}),
            "drive_low_inverter": cell("sky130_fd_sc_hd__inv_1", {"A": [15], "Y": [16]}, {"Y"}),
        },
    }
    return {"modules": {"ctrl_phase": module}}


def test_event_form_keeps_the_switch_drivers_as_kit_cells():
    text, timing = spice_netlist.event_netlist(design(), "ctrl_phase", PINS, "rtl/ctrl_phase.sv")
    lines = text.splitlines()
    assert lines[1] == (".subckt ctrl_phase_events vdd vss clk rst_n cmp low_light dump guard phi1 drive drive_b "
                        "phi1_low drive_low drive_low_b enable")
    assert "xphi1_gate decision clk vss vss vdd vdd phi1 sky130_fd_sc_hd__and2b_1" in lines
    assert "xdrive_inverter drive vss vss vdd vdd drive_b sky130_fd_sc_hd__inv_1" in lines
    assert "xphi1_low_gate decision low_light vss vss vdd vdd phi1_low sky130_fd_sc_hd__and2b_1" in lines
    assert "xdrive_low_inverter drive_low vss vss vdd vdd drive_low_b sky130_fd_sc_hd__inv_1" in lines
    assert "aregister cmp_event late null ~rst_n_event decision_event null event_xregister" in lines
    assert "aevent_input [clk cmp rst_n] [clk_event cmp_event rst_n_event] event_input" in lines
    assert "aevent_output_decision [decision_event] [decision] event_output_decision" in lines
    assert "aevent_output_enable [enable_event] [enable] event_output_enable" in lines
    register = next(entry for entry in timing["instances"] if entry["instance"] == "xregister")
    assert (register["causes"], register["edge"], register["reset"]) == (["late"], "rise", "rst_n")
    assert sorted(bridge["net"] for bridge in timing["bridges"]) == ["decision", "enable"]


def test_event_form_refuses_a_design_without_a_switch_port():
    broken = design()
    module = broken["modules"]["ctrl_phase"]
    module["ports"]["phi1_b"] = module["ports"].pop("drive_low_b")
    with pytest.raises(spice_netlist.NetlistError, match="drive_low_b"):
        spice_netlist.event_netlist(broken, "ctrl_phase", PINS, "rtl/ctrl_phase.sv")


def test_event_form_refuses_a_cell_it_has_no_model_of():
    broken = design()
    broken["modules"]["ctrl_phase"]["cells"]["late_stage"]["type"] = "sky130_fd_sc_hd__inv_1"
    broken["modules"]["ctrl_phase"]["cells"]["late_stage"]["connections"] = {"A": [2], "Y": [8]}
    broken["modules"]["ctrl_phase"]["cells"]["late_stage"]["port_directions"] = {"A": "input", "Y": "output"}
    spice_netlist.event_netlist(broken, "ctrl_phase", PINS, "rtl/")
    broken["modules"]["ctrl_phase"]["cells"]["register"]["type"] = "sky130_fd_sc_hd__dlxtp_1"
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.event_netlist(broken, "ctrl_phase", dict(PINS, sky130_fd_sc_hd__dlxtp_1=PINS["sky130_fd_sc_hd__dfrtp_1"]),
                                    "rtl/")


TIMING = {
    "instances": [
        {"instance": "xbuffer", "output": "late", "causes": ["clk"], "edge": None, "reset": None,
         "rise": "event_rise_xbuffer", "fall": "event_fall_xbuffer"},
        {"instance": "xregister", "output": "decision", "causes": ["late"], "edge": "rise", "reset": "rst_n",
         "rise": "event_rise_xregister", "fall": "event_fall_xregister"},
    ],
    "bridges": [{"net": "decision", "rise": "event_ramp_rise_decision", "fall": "event_ramp_fall_decision"}],
    "digital": {"clk": "clk_event", "late": "late", "decision": "decision_event", "rst_n": "rst_n_event"},
}


def ramp(start, width, rising):
    """Points of a straight edge from rail to rail that starts at start and lasts width."""
    return [(start, 0.0 if rising else VDD), (start + width, VDD if rising else 0.0)]


def waveform(edges, times):
    points = [(0.0, 0.0 if edges[0][2] else VDD)]
    for start, width, rising in edges:
        points += ramp(start, width, rising)
    found = []
    for time in times:
        before = [point for point in points if point[0] <= time]
        after = [point for point in points if point[0] > time]
        if not after:
            found.append(before[-1][1])
            continue
        (t0, v0), (t1, v1) = before[-1], after[0]
        found.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return found


def record(buffer_rise=0.4e-9, buffer_fall=0.3e-9, register_rise=0.2e-9, register_fall=0.25e-9):
    times = [index * 1e-11 for index in range(200_000)]
    clock = [(100e-9, 0.1e-9, True), (600e-9, 0.1e-9, False), (1100e-9, 0.1e-9, True), (1600e-9, 0.1e-9, False)]
    late = [(start + (buffer_rise if rising else buffer_fall), width, rising) for start, width, rising in clock]
    decision = [(late[0][0] + register_rise, 0.2e-9, True), (late[2][0] + register_fall, 0.1e-9, False)]
    waves = {"clk": waveform(clock, times), "late": waveform(late, times), "decision": waveform(decision, times),
             "rst_n": [VDD] * len(times)}
    return times, waves


def test_cell_delays_run_from_the_cause_to_the_output():
    times, waves = record()
    found = events.cell_delays(times, waves, TIMING, VDD)
    assert found["event_rise_xbuffer"] == pytest.approx(0.4e-9, abs=2e-12)
    assert found["event_fall_xbuffer"] == pytest.approx(0.3e-9, abs=2e-12)
    assert found["event_rise_xregister"] == pytest.approx(0.2e-9 + 0.05e-9, abs=2e-12)
    assert found["event_fall_xregister"] == pytest.approx(0.25e-9, abs=2e-12)
    assert found["event_ramp_rise_decision"] == pytest.approx(0.2e-9, rel=0.02)
    assert found["event_ramp_fall_decision"] == pytest.approx(0.1e-9, rel=0.02)


def test_cell_delays_refuse_an_output_with_no_cause():
    times, waves = record(register_rise=5e-9)
    with pytest.raises(MeasureError):
        events.cell_delays(times, waves, TIMING, VDD)


def test_cell_delays_need_every_net():
    times, waves = record()
    del waves["late"]
    with pytest.raises(MeasureError):
        events.cell_delays(times, waves, TIMING, VDD)


VCD = """$date today $end
$timescale 1 ps $end
$var wire 1 ! xchip.xlogic.late $end
$var wire 1 " xchip.xlogic.decision_event $end
$var wire 1 # xchip.xlogic.rst_n_event $end
$enddefinitions $end
$dumpvars
0!
0"
0#
$end
#100000
1#
#1000000
1!
#1000250
1"
#1500000
0!
#2000000
1!
#2400000
0"
"""


def test_vcd_changes_leave_out_the_initial_values():
    changes = events.vcd_changes(VCD)
    assert changes["xchip.xlogic.decision_event"] == [(pytest.approx(1.00025e-6), "1"), (pytest.approx(2.4e-6), "0")]
    assert changes["xchip.xlogic.rst_n_event"] == [(pytest.approx(100e-9), "1")]


def test_a_change_on_the_edge_passes_and_one_away_from_it_is_found():
    edges = events.vcd_edges(events.vcd_changes(VCD), TIMING, "xchip.xlogic.")
    checked, wrong = events.register_check(edges, TIMING)
    assert checked == 2
    assert wrong == [("decision", pytest.approx(2.4e-6))]


def test_off_edge_sees_only_changes_after_their_clock():
    assert events.off_edge([1.0001e-6], [1.0e-6]) == []
    assert events.off_edge([0.9999e-6], [1.0e-6]) == [0.9999e-6]
    assert events.off_edge([1.0001e-6, 3e-6], [1.0e-6]) == [3e-6]


def test_an_unknown_register_output_fails():
    with pytest.raises(MeasureError):
        events.vcd_edges(events.vcd_changes(VCD.replace('#2400000\n0"', '#2400000\nx"')), TIMING, "xchip.xlogic.")


@pytest.mark.parametrize("text", ["", "$timescale 1 ps $end\n$enddefinitions $end\n",
                                  VCD.replace("#1000250", "#10002x0"), VCD.replace('1"', '1?')])
def test_a_garbled_vcd_fails(text):
    with pytest.raises(MeasureError):
        events.vcd_edges(events.vcd_changes(text), TIMING, "xchip.xlogic.")


def test_a_missing_timing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        events.load_timing(tmp_path / "absent.json")
    (tmp_path / "table.json").write_text(json.dumps({"instances": [], "bridges": []}))
    with pytest.raises(MeasureError):
        events.load_timing(tmp_path / "table.json")
