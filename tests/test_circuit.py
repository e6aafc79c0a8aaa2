import re

import pytest

from measure import MeasureError
from measure.circuit import EDGE_KNOT, FIRST_EDGE, OPENING_FALL, PERIOD, clock_source, guard_switch, range_tied


def points(line):
    pairs = re.findall(r"([-+\d.e]+) \{([\d.]+)\*vdd\}", line.split("pwl(")[1])
    return [(float(at), float(level)) for at, level in pairs]


def corners(line):
    """The points where the clock is fully low or fully high, without the knots along its edges."""
    return [point for point in points(line) if point[1] in (0, 1)]


def running(found):
    """The points from the first rising edge on, without the opening fall."""
    return [(0.0, 0.0)] + [point for point in found if point[0] >= FIRST_EDGE - 1e-15]


@pytest.mark.parametrize("rise", [1e-9, 5e-9])
def test_clock_starts_high_and_falls_before_reset_is_released(rise):
    found = corners(clock_source(range(2), rise=rise))
    assert found[0] == (0, 1)
    assert found[1] == (pytest.approx(OPENING_FALL), 1)
    assert found[2] == (pytest.approx(OPENING_FALL + rise), 0)
    assert found[3] == (pytest.approx(FIRST_EDGE), 0)
    # the bench sources release reset 100 ns before the first edge
    assert OPENING_FALL + rise < FIRST_EDGE - 100e-9


def test_regular_clock_matches_the_pulse_train():
    found = running(corners(clock_source(range(3))))
    assert found[1] == (pytest.approx(FIRST_EDGE), 0)
    assert found[2] == (pytest.approx(FIRST_EDGE + 2e-9), 1)
    assert found[3] == (pytest.approx(FIRST_EDGE + PERIOD / 2), 1)
    assert found[4] == (pytest.approx(FIRST_EDGE + PERIOD / 2 + 2e-9), 0)
    assert found[-2] == (pytest.approx(FIRST_EDGE + 2.5 * PERIOD), 1)
    assert len(found) == 1 + 4 * 3


@pytest.mark.parametrize("rise", [1e-9, 2e-9, 5e-9])
def test_edges_carry_knots_and_rise_in_even_steps(rise):
    found = running(points(clock_source([0], rise=rise)))
    edge = found[1:1 + round(rise / EDGE_KNOT) + 1]
    steps = [later[0] - earlier[0] for earlier, later in zip(edge, edge[1:])]
    assert edge[0] == (pytest.approx(FIRST_EDGE), 0)
    assert edge[-1] == (pytest.approx(FIRST_EDGE + rise), 1)
    assert max(steps) == pytest.approx(EDGE_KNOT)
    assert [level for _, level in edge] == sorted(level for _, level in edge)
    assert len(found) == 1 + 2 * len(edge)


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_cycle_moves_the_falling_edge(duty):
    found = running(corners(clock_source(range(2), duty=duty)))
    falls = [at for (at, level), (_, following) in zip(found, found[1:]) if level == 1 and following < 1]
    assert falls[0] == pytest.approx(FIRST_EDGE + duty * PERIOD)
    assert falls[1] == pytest.approx(FIRST_EDGE + (1 + duty) * PERIOD)


def test_held_clock_stays_high_until_half_a_period_before_its_next_edge():
    found = running(corners(clock_source([0, 4, 5])))
    falls = [at for (at, level), (_, following) in zip(found, found[1:]) if level == 1 and following < 1]
    rises = [at for (at, level), (_, following) in zip(found, found[1:]) if level == 0 and following > 0]
    assert falls[0] == pytest.approx(FIRST_EDGE + 3.5 * PERIOD)
    assert rises[1] == pytest.approx(FIRST_EDGE + 4 * PERIOD)
    assert falls[1] == pytest.approx(FIRST_EDGE + 4.5 * PERIOD)


@pytest.mark.parametrize("rising", [[], [-1, 2], [0, 2, 2]])
def test_bad_edges_fail(rising):
    with pytest.raises(MeasureError):
        clock_source(rising)


@pytest.mark.parametrize("rise, duty", [(0, 0.5), (200e-9, 0.5), (2e-9, 0.1), (2e-9, 0.95)])
def test_clock_shapes_outside_the_range_fail(rise, duty):
    with pytest.raises(MeasureError):
        clock_source(range(2), rise, duty)


SCHEMATIC = """.subckt packet vdd vss vref sum dump guard phi1 drive drive_b phi1_low drive_low drive_low_b
xmd b dump sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmg b guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmr t phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends packet
.subckt core vdd vss sum vint vref dump guard phi1 drive drive_b phi1_low drive_low drive_low_b vbp vbn vcp vcn
xota vdd vss vss sum vint vbp vbn vcp vcn ota
xpacket vdd vss vref sum dump guard phi1 drive drive_b phi1_low drive_low drive_low_b packet
.ends core
"""

EXTRACTED = """.subckt core vdd vss sum vint vref dump guard phi1 drive drive_b phi1_low drive_low drive_low_b vbp vbn vcp vcn
X12 xpacket_b dump sum vss sky130_fd_pr__nfet_01v8 ad=0.1218 w=0.42 l=0.15
X26 vss guard xpacket_b vss sky130_fd_pr__nfet_01v8 ad=0.1218
+ pd=1.42 w=0.42 l=0.15
X27 xpacket_b guard vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 w=0.42 l=0.15
X30 xpacket_t guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw1 dump guard 1.37e-16
.ends
"""


def test_guard_switch_of_the_schematic():
    assert guard_switch(SCHEMATIC) == (["@m.xchip.xcore.xpacket.xmg.msky130_fd_pr__nfet_01v8[id]"], "v(xchip.xcore.xpacket.b)")


def test_guard_switch_of_an_extracted_core_takes_every_finger():
    assert guard_switch(EXTRACTED) == (["@m.xchip.xcore.x26.msky130_fd_pr__nfet_01v8[id]",
                                        "@m.xchip.xcore.x27.msky130_fd_pr__nfet_01v8[id]"], "v(xchip.xcore.xpacket_b)")


@pytest.mark.parametrize("text", ["", SCHEMATIC.replace("guard vss vss", "phi1 vss vss"),
                                  EXTRACTED.replace(" guard ", " dump "), SCHEMATIC.split(".subckt core")[0],
                                  EXTRACTED.replace("X27 xpacket_b", "X27 xpacket_t")])
def test_guard_switch_fails_without_one(text):
    with pytest.raises(MeasureError):
        guard_switch(text)


TOP = """.subckt culmen_count vdd vss iin vref clk vint dump rst_n enable
xlogic vdd vss clk rst_n cmp vss dump guard phi1 drive drive_b phi1_low drive_low drive_low_b enable ctrl_phase
.ends culmen_count
"""


def test_range_tied_moves_only_the_range_input():
    tied = range_tied(TOP, "vdd")
    assert "xlogic vdd vss clk rst_n cmp vdd dump guard phi1" in tied
    assert tied.count("vdd") == TOP.count("vdd") + 1


@pytest.mark.parametrize("text", [TOP.replace("cmp vss", "cmp vdd"), TOP.replace("rst_n cmp", "cmp rst_n"),
                                  TOP.replace("ctrl_phase", "other")])
def test_range_tied_fails_on_another_top_level(text):
    with pytest.raises(MeasureError):
        range_tied(text, "vdd")


def test_guard_switch_names_the_nets_of_a_guard_off_vss():
    with pytest.raises(MeasureError, match="join b, vref"):
        guard_switch(SCHEMATIC.replace("xmg b guard vss vss", "xmg b guard vref vss"))
