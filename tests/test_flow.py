import json

import pytest

import flow
from measure import MeasureError

HALF = 500.0

# edge: clk edge, transition at the end, points of its path
SHAPES = {
    "guard_fall": ("fall", "fall", [("clk", "(in)"), ("phase.late[2].stage/X", "dlygate4sd3_1"),
                                    ("phase.request_gate/A_N", "and2b_1"), ("phase.request_gate/X", "and2b_1"),
                                    ("phase.guard_gate/Y", "nor2_1"), ("guard", "(out)")]),
    "dump_rise": ("fall", "rise", [("clk", "(in)"), ("phase.line[9].stage/X", "dlygate4sd3_1"),
                                   ("phase.dump_gate/X", "and2_1"), ("dump", "(out)")]),
    "phi1_fall": ("fall", "fall", [("clk", "(in)"), ("phase.line[19].stage/X", "dlygate4sd3_1"),
                                   ("phase.moving_gate/X", "or2_1"), ("phase.phi1_gate/Y", "nand2_1"), ("phi1", "(out)")]),
    "drive_rise": ("fall", "rise", [("clk", "(in)"), ("phase.line[29].stage/X", "dlygate4sd3_1"),
                                    ("phase.settled_gate/X", "and2_1"), ("phase.drive_gate/X", "and2_1"),
                                    ("drive", "(out)")]),
    "phi1_low_fall": ("fall", "fall", [("clk", "(in)"), ("phase.line[19].stage/X", "dlygate4sd3_1"),
                                       ("phase.moving_gate/X", "or2_1"), ("phase.phi1_low_gate/Y", "nand2_1"),
                                       ("phi1_low", "(out)")]),
    "drive_low_rise": ("fall", "rise", [("clk", "(in)"), ("phase.line[29].stage/X", "dlygate4sd3_1"),
                                        ("phase.settled_gate/X", "and2_1"), ("phase.drive_low_gate/X", "and2_1"),
                                        ("drive_low", "(out)")]),
    "dump_fall": ("rise", "fall", [("clk", "(in)"), ("phase.request_gate/X", "and2b_1"), ("phase.dump_gate/X", "and2_1"),
                                   ("dump", "(out)")]),
    "guard_rise": ("rise", "rise", [("clk", "(in)"), ("phase.line[9].stage/X", "dlygate4sd3_1"),
                                    ("phase.guard_gate/Y", "nor2_1"), ("guard", "(out)")]),
    "drive_b_rise": ("rise", "rise", [("clk", "(in)"), ("phase.line[19].stage/X", "dlygate4sd3_1"),
                                      ("phase.settled_gate/X", "and2_1"), ("phase.drive_gate/X", "and2_1"),
                                      ("phase.drive_inverter/Y", "inv_1"), ("drive_b", "(out)")]),
    "phi1_rise": ("rise", "rise", [("clk", "(in)"), ("phase.line[29].stage/X", "dlygate4sd3_1"),
                                   ("phase.moving_gate/X", "or2_1"), ("phase.phi1_gate/Y", "nand2_1"), ("phi1", "(out)")]),
    "drive_low_b_rise": ("rise", "rise", [("clk", "(in)"), ("phase.line[19].stage/X", "dlygate4sd3_1"),
                                          ("phase.settled_gate/X", "and2_1"), ("phase.drive_low_gate/X", "and2_1"),
                                          ("phase.drive_low_inverter/Y", "inv_1"), ("drive_low_b", "(out)")]),
    "phi1_low_rise": ("rise", "rise", [("clk", "(in)"), ("phase.line[29].stage/X", "dlygate4sd3_1"),
                                       ("phase.moving_gate/X", "or2_1"), ("phase.phi1_low_gate/Y", "nand2_1"),
                                       ("phi1_low", "(out)")]),
    "enable": ("fall", "rise", [("clk", "(in)"), ("phase.enable$_DFF_NN0_/Q", "dfrtn_1"),
                                ("phase.request_gate/B", "and2b_1")]),
}

# point delays, so that the arrival (from the clk edge) of each edge is known
DELAYS = {
    "guard_fall": {"min": [0.05, 1.25, 0.0, 0.14, 0.05, 0.0], "max": [0.06, 1.40, 0.0, 0.15, 0.05, 0.04]},
    "dump_rise": {"min": [0.05, 5.15, 0.10, 0.0], "max": [0.06, 5.60, 0.12, 0.0]},
    "phi1_fall": {"min": [0.05, 9.00, 0.15, 0.05, 0.0], "max": [0.06, 9.80, 0.17, 0.06, 0.0]},
    "drive_rise": {"min": [0.05, 12.80, 0.12, 0.10, 0.0], "max": [0.06, 13.90, 0.14, 0.12, 0.0]},
    "phi1_low_fall": {"min": [0.05, 9.00, 0.15, 0.07, 0.0], "max": [0.06, 9.80, 0.17, 0.08, 0.0]},
    "drive_low_rise": {"min": [0.05, 12.80, 0.12, 0.11, 0.0], "max": [0.06, 13.90, 0.14, 0.13, 0.0]},
    "dump_fall": {"min": [0.10, 1.70, 0.12, 0.0], "max": [0.11, 1.85, 0.14, 0.0]},
    "guard_rise": {"min": [0.10, 5.10, 0.15, 0.0], "max": [0.11, 5.50, 0.16, 0.0]},
    "drive_b_rise": {"min": [0.10, 8.90, 0.12, 0.10, 0.05, 0.0], "max": [0.11, 9.70, 0.14, 0.12, 0.06, 0.0]},
    "phi1_rise": {"min": [0.10, 12.70, 0.15, 0.05, 0.0], "max": [0.11, 13.80, 0.17, 0.06, 0.0]},
    "drive_low_b_rise": {"min": [0.10, 8.90, 0.12, 0.11, 0.06, 0.0], "max": [0.11, 9.70, 0.14, 0.13, 0.07, 0.0]},
    "phi1_low_rise": {"min": [0.10, 12.70, 0.15, 0.08, 0.0], "max": [0.11, 13.80, 0.17, 0.09, 0.0]},
    "enable": {"max": [0.06, 0.60, 0.01]},
}

# arrivals from the edges above, min and max: guard_fall 1.49 1.70, dump_rise 5.30 5.78, phi1_fall 9.25 10.09,
# drive_rise 13.07 14.22, phi1_low_fall 9.27 10.11, drive_low_rise 13.08 14.23, dump_fall 1.92 2.10,
# guard_rise 5.35 5.77, drive_b_rise 9.27 10.13, phi1_rise 13.00 14.14, drive_low_b_rise 9.29 10.15,
# phi1_low_rise 13.03 14.17; late clock min 1.30, enable max 0.67
KNOWN_GAPS = {
    "guard_dump_fall": 3.60, "dump_phi1_fall": 3.47, "phi1_drive_fall": 2.98, "dump_phi1_low_fall": 3.49,
    "phi1_drive_low_fall": 2.97, "guard_dump_rise": 3.25, "dump_phi1_rise": 10.90, "phi1_drive_rise": 2.87,
    "dump_phi1_low_rise": 10.93, "phi1_drive_low_rise": 2.88,
}


def path_text(edge, corner, delay, delays=None, start=None):
    clock_edge, end, points = SHAPES[edge]
    clock_edge = start or clock_edge
    delays = delays or DELAYS[edge][delay]
    time = HALF if clock_edge == "fall" else 0.0
    lines = ["Startpoint: clk (clock source 'clk')", "Endpoint: x (output port)", "Path Group: unconstrained",
             f"Path Type: {delay}", f"Corner: {corner}", "", "    Delay      Time   Description",
             "-" * 61]
    for index, ((pin, cell), step) in enumerate(zip(points, delays)):
        time += step
        if index == 0:
            mark = "v" if clock_edge == "fall" else "^"
        elif index == len(points) - 1:
            mark = "^" if end == "rise" else "v"
        else:
            mark = "^"
        description = f"{pin} {cell}" if cell.startswith("(") else f"{pin} (sky130_fd_sc_hd__{cell})"
        lines.append(f"{step:9.4f} {time:9.4f} {mark} {description}")
    lines += [f"          {time:9.4f}   data arrival time", "-" * 61, "(Path is unconstrained)", "", ""]
    return lines


def section(title, body):
    return ["=" * 74, title, "-" * 74] + body


def report(skip=(), replace=None, slack=None):
    replace = replace or {}
    slack = slack or {"slow": (103.1544, 0.8616), "fast": (101.0382, 0.2341)}
    lines = []
    for corner in ("slow", "fast"):
        setup, hold = slack[corner]
        lines += section(f"worst slack corner {corner}", [f"setup {setup:.4f}", f"hold {hold:.4f}"])
        for edge, table in DELAYS.items():
            for delay in table:
                key = (edge, corner, delay)
                if key in skip:
                    continue
                body = replace.get(key) or path_text(edge, corner, delay)
                lines += section(f"edge {edge} corner {corner} delay {delay}", body)
    return "\n".join(lines) + "\n"


def measured(text):
    paths, slack = flow.parse_report(text)
    return {corner: flow.gaps(paths, corner) for corner in flow.CORNERS}, paths, slack


def test_known_report_gives_known_gaps():
    table, paths, _ = measured(report())
    for corner in flow.CORNERS:
        assert sorted(table[corner]) == sorted(KNOWN_GAPS)
        for name, gap in KNOWN_GAPS.items():
            assert table[corner][name] == pytest.approx(gap, abs=1e-6)
        assert flow.enable_lead(paths, corner) == pytest.approx(0.63, abs=1e-6)
    assert flow.judge(table, {"slow": 0.63, "fast": 0.63}) == []


def test_swapped_edge_is_out_of_order():
    early_dump = {"min": [0.05, 1.05, 0.10, 0.0]}
    text = report(replace={("dump_rise", "fast", "min"): path_text("dump_rise", "fast", "min", early_dump["min"])})
    table, _, _ = measured(text)
    assert table["fast"]["guard_dump_fall"] == pytest.approx(-0.50, abs=1e-6)
    assert table["slow"]["guard_dump_fall"] == pytest.approx(3.60, abs=1e-6)
    reasons = flow.judge(table, {"slow": 0.63, "fast": 0.63})
    assert any("dump_rise can come before guard_fall at fast" in reason for reason in reasons)
    assert not any("at slow" in reason for reason in reasons)


def test_low_light_phi1_closing_early_is_out_of_order():
    # phi1_low rising 4 ns after the rising edge closes it while the dump is still closed
    early = [0.10, 3.80, 0.15, 0.08, 0.0]
    text = report(replace={("phi1_low_rise", "slow", "min"): path_text("phi1_low_rise", "slow", "min", early)})
    table, _, _ = measured(text)
    assert table["slow"]["dump_phi1_low_rise"] == pytest.approx(4.13 - 2.10, abs=1e-6)
    assert table["slow"]["phi1_drive_low_rise"] == pytest.approx(4.13 - 10.15, abs=1e-6)
    assert table["slow"]["phi1_drive_rise"] == pytest.approx(2.87, abs=1e-6)
    reasons = flow.judge(table, {"slow": 0.63, "fast": 0.63})
    assert reasons == ["phi1_low_rise can come before drive_low_b_rise at slow (-6.0200 ns)"]


def test_short_gap_and_late_enable_fail():
    table = {"slow": dict(KNOWN_GAPS), "fast": dict(KNOWN_GAPS, phi1_drive_low_rise=1.95)}
    reasons = flow.judge(table, {"slow": 0.63, "fast": 0.63})
    assert len(reasons) == 1 and "drive_low_b_rise to phi1_low_rise at fast is 1.9500 ns, under 2 ns" in reasons[0]
    reasons = flow.judge({"slow": dict(KNOWN_GAPS), "fast": dict(KNOWN_GAPS)}, {"slow": -0.1, "fast": 0.63})
    assert len(reasons) == 1 and "enable can settle after the late clock falls at slow" in reasons[0]


def test_smallest_gap_is_the_least_of_both_corners():
    least, name, _ = flow.smallest_gap(measured(report())[0])
    assert (least, name) == (pytest.approx(2.87, abs=1e-6), "phi1_drive_rise")
    for first, second in ((2.2, 2.9), (2.9, 2.2)):
        table = {"slow": {"guard_dump_fall": first, "phi1_drive_low_rise": 3.0},
                 "fast": {"guard_dump_fall": 3.1, "phi1_drive_low_rise": second}}
        corner = "slow" if first < second else "fast"
        name = "guard_dump_fall" if first < second else "phi1_drive_low_rise"
        assert flow.smallest_gap(table) == (2.2, name, corner)
    with pytest.raises(MeasureError):
        flow.smallest_gap({"slow": {}, "fast": {}})


def test_path_from_the_wrong_clock_edge_fails():
    text = report(replace={("dump_rise", "slow", "min"): path_text("dump_rise", "slow", "min", start="rise")})
    paths, _ = flow.parse_report(text)
    with pytest.raises(MeasureError, match="from the rise of clk"):
        flow.gaps(paths, "slow")


def test_worst_slack_is_the_least_of_both_corners():
    for slow, fast in (((103.0, 0.9), (101.0, 0.2)), ((99.0, 0.1), (101.0, 0.2))):
        _, slack = flow.parse_report(report(slack={"slow": slow, "fast": fast}))
        setup = min(slow[0], fast[0])
        hold = min(slow[1], fast[1])
        worst = flow.worst_slack({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}, slack)
        assert worst == {"setup": pytest.approx(setup), "hold": pytest.approx(hold)}


def test_slack_that_disagrees_with_the_flow_fails():
    _, slack = flow.parse_report(report())
    with pytest.raises(MeasureError, match="not the least"):
        flow.worst_slack({"finish__timing__setup__ws": 101.0382, "finish__timing__hold__ws": 0.8616}, slack)


def test_missing_path_fails():
    paths, _ = flow.parse_report(report(skip={("guard_rise", "fast", "min")}))
    flow.gaps(paths, "slow")
    with pytest.raises(MeasureError, match="no min path of guard_rise at fast"):
        flow.gaps(paths, "fast")


def test_no_path_found_fails():
    with pytest.raises(MeasureError, match="no path found for the max path of enable at slow"):
        flow.parse_report(report(replace={("enable", "slow", "max"): ["No paths found."]}))


def test_low_light_edge_on_a_constant_range_fails():
    # a range pin held constant leaves the low-light capacitor's edges without a path
    with pytest.raises(MeasureError, match="no path found for the min path of drive_low_rise at fast"):
        flow.parse_report(report(replace={("drive_low_rise", "fast", "min"): ["No paths found."]}))


def test_garbled_report_fails():
    garbled = [line.replace("data arrival time", "data arrival") for line in path_text("phi1_fall", "fast", "max")]
    with pytest.raises(MeasureError, match="no data arrival time"):
        flow.parse_report(report(replace={("phi1_fall", "fast", "max"): garbled}))
    with pytest.raises(MeasureError, match="stands under max of phi1_fall at slow"):
        flow.parse_report(report(replace={("phi1_fall", "slow", "max"): path_text("phi1_fall", "fast", "max")}))
    with pytest.raises(MeasureError, match="unread slack line"):
        flow.parse_report(report().replace("hold 0.2341", "hold n/a"))
    _, slack = flow.parse_report(report().replace("setup 101.0382\n", ""))
    with pytest.raises(MeasureError, match="no setup slack at fast"):
        flow.worst_slack({"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 1.0}, slack)


def test_violations_add_drc_and_antenna():
    assert flow.violations({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}) == (3, 2)
    with pytest.raises(MeasureError, match="no detailedroute__antenna__violating__nets"):
        flow.violations({"detailedroute__route__drc_errors": 0})
    with pytest.raises(MeasureError, match="not a number"):
        flow.violations({"detailedroute__route__drc_errors": "N/A", "detailedroute__antenna__violating__nets": 0})


def test_missing_or_garbled_metrics_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="is missing"):
        flow.read_json(tmp_path / "5_2_route.json")
    broken = tmp_path / "6_report.json"
    broken.write_text('{"finish__timing__setup__ws": ')
    with pytest.raises(MeasureError, match="can't be read"):
        flow.read_json(broken)
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow.read_json(good) == {"detailedroute__route__drc_errors": 0}
