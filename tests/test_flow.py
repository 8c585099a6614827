# Flow bench report tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# worst slack over both corners, with the worse corner in either place
def test_slack_worst_setup_at_slow_hold_at_fast():
    slack = flow.read_slack(read("flow_timing_slow_setup.rpt"))
    assert slack == {"setup_slack": 0.6512, "hold_slack": 0.0831}


def test_slack_worst_setup_at_fast_hold_at_slow():
    slack = flow.read_slack(read("flow_timing_fast_setup.rpt"))
    assert slack == {"setup_slack": -0.125, "hold_slack": 0.0412}


def test_slack_missing_corner_fails():
    with pytest.raises(flow.BenchError, match="hold_slack at fast"):
        flow.read_slack(read("flow_timing_missing.rpt"))


def test_slack_garbled_fails():
    with pytest.raises(flow.BenchError, match="not a number"):
        flow.read_slack(read("flow_timing_garbled.rpt"))


def test_slack_without_timed_path_fails():
    text = read("flow_timing_slow_setup.rpt").replace("0.0831", "1000000000000000019884624838656.0000")
    with pytest.raises(flow.BenchError, match="timed path"):
        flow.read_slack(text)


def test_slack_empty_fails():
    with pytest.raises(flow.BenchError, match="lacks"):
        flow.read_slack("")


# enable outputs at slow
def test_enables_known_answer():
    enables = flow.read_enables(read("flow_enables.rpt"))
    assert enables["core_en"] == {"load": 0.0077, "max_load": 0.3, "slew": 0.0638, "max_slew": 2.5074}
    assert enables["half_en"]["slew"] == 0.0737
    assert [flow.enable_violations(values) for values in enables.values()] == [0, 0, 0]


def test_enables_over_their_limits():
    enables = flow.read_enables(read("flow_enables_over.rpt"))
    assert flow.enable_violations(enables["core_en"]) == 2
    assert flow.enable_violations(enables["full_en"]) == 1
    assert flow.enable_violations(enables["half_en"]) == 0


def test_enables_missing_port_fails():
    text = "\n".join(line for line in read("flow_enables.rpt").splitlines() if "half_en" not in line)
    with pytest.raises(flow.BenchError, match="lacks half_en"):
        flow.read_enables(text)


def test_enables_garbled_fails():
    with pytest.raises(flow.BenchError, match="not a number"):
        flow.read_enables(read("flow_enables.rpt").replace("0.0638", "0.06x8"))
    with pytest.raises(flow.BenchError, match="unexpected line"):
        flow.read_enables(read("flow_enables.rpt").replace("max_slew 2.5074\n", "\n", 1))
    with pytest.raises(flow.BenchError, match="positive"):
        flow.read_enables(read("flow_enables.rpt").replace("0.0077", "-0.0077"))


def test_enables_twice_fails():
    text = read("flow_enables.rpt")
    with pytest.raises(flow.BenchError, match="twice"):
        flow.read_enables(text + text.splitlines()[0] + "\n")


# constraint checks
def test_checks_clean():
    flow.read_checks(read("flow_checks_clean.rpt"))


def test_checks_unconstrained_fail():
    with pytest.raises(flow.BenchError, match="unconstrained endpoints"):
        flow.read_checks(read("flow_checks_unconstrained.rpt"))


# detailed routing and antenna counts from the routing log
def test_route_reads_last_iteration():
    text = read("flow_route.log")
    assert flow.read_route_violations(text) == 0
    assert flow.read_antennas(text) == 0


def test_route_left_with_violations():
    text = read("flow_route_left.log")
    assert flow.read_route_violations(text) == 186
    assert flow.read_antennas(text) == 5


def test_route_cut_off_fails():
    with pytest.raises(flow.BenchError, match="finished"):
        flow.read_route_violations(read("flow_route_cut.log"))


def test_route_without_antenna_check_fails():
    with pytest.raises(flow.BenchError, match="antenna"):
        flow.read_antennas(read("flow_route_cut.log"))


def test_antenna_garbled_fails():
    with pytest.raises(flow.BenchError, match="antenna"):
        flow.read_antennas(read("flow_route_garbled.log"))


# KLayout report database
def test_drc_counts_markers():
    assert flow.read_drc_count(read("flow_drc_markers.lyrdb")) == 4


def test_drc_clean():
    assert flow.read_drc_count(read("flow_drc_clean.lyrdb")) == 0


def test_drc_cut_off_fails():
    with pytest.raises(flow.BenchError, match="not readable"):
        flow.read_drc_count(read("flow_drc_cut.lyrdb"))


def test_drc_without_items_fails():
    with pytest.raises(flow.BenchError, match="no list of items"):
        flow.read_drc_count("<report-database><categories/></report-database>")


# area and cells from the final report
def test_area_and_cells():
    text = read("flow_report.log")
    assert flow.read_cell_area(text) == 31380
    assert flow.read_cells(text) == 1949


def test_die_area():
    assert flow.read_die_area(read("flow_die.rpt")) == pytest.approx(300.0 * 150.0)


def test_die_area_swapped_corners_fail():
    with pytest.raises(flow.BenchError, match="no area"):
        flow.read_die_area("die 300.0 150.0 0.0 0.0\n")


def test_die_area_missing_fails():
    with pytest.raises(flow.BenchError, match="once"):
        flow.read_die_area("")


def test_cell_area_missing_fails():
    with pytest.raises(flow.BenchError, match="design area"):
        flow.read_cell_area(read("flow_route.log"))


def test_cells_missing_fails():
    with pytest.raises(flow.BenchError, match="cell total"):
        flow.read_cells(read("flow_route.log"))
