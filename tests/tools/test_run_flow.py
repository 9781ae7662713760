import os

import pytest

import run_flow

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


# timing

def test_routed_report_known_answer():
    setup, hold = run_flow.worst_slacks(case("timing_routed.rpt"))
    assert setup == pytest.approx(297.736, abs=1e-6)
    assert hold == pytest.approx(0.145, abs=1e-6)


def test_routed_report_paths():
    paths = run_flow.read_paths(case("timing_routed.rpt"))
    assert len(paths) == 12
    assert paths[0] == ("slow", "max", 499.297)
    assert paths[-1] == ("fast", "min", 0.220)


@pytest.mark.parametrize("name", ["timing_fast_worse_setup.rpt", "timing_slow_worse_setup.rpt"])
def test_worst_over_corners_and_groups(name):
    setup, hold = run_flow.worst_slacks(case(name))
    assert setup == pytest.approx(-0.25, abs=1e-6)
    assert hold == pytest.approx(-0.04, abs=1e-6)


def test_missing_report_fails():
    with pytest.raises(FileNotFoundError):
        run_flow.worst_slacks(case("timing_absent.rpt"))


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.rpt", ":278: line not understood"),
    ("timing_sign.rpt", ":278: slack -0.145 marked MET"),
    ("timing_truncated.rpt", "path without slack"),
    ("timing_no_paths.rpt", ":1: expected a path report"),
    ("timing_one_corner.rpt", "no paths for max at fast, min at fast"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(ValueError, match=message):
        run_flow.worst_slacks(case(name))


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="unexpected corner 'fast'"):
        run_flow.worst_slacks(case("timing_routed.rpt"), corners=("slow",))


def test_tool_complaints():
    assert run_flow.tool_complaints(case("timing_clean.log")) == []
    complaints = run_flow.tool_complaints(case("timing_warned.log"))
    assert [line.split()[0] for line in complaints] == ["[WARNING", "Warning:"]


# routing

def test_route_violations_known_answer():
    assert run_flow.route_violations(case("drc_13.rpt"), case("route_13.log")) == 13


def test_clean_route_has_empty_report():
    assert run_flow.route_violations(case("drc_0.rpt"), case("route_0.log")) == 0


@pytest.mark.parametrize("report, log", [("drc_0.rpt", "route_13.log"), ("drc_13.rpt", "route_0.log")])
def test_report_and_log_disagreeing_fails(report, log):
    with pytest.raises(ValueError, match="lists"):
        run_flow.route_violations(case(report), case(log))


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError, match=":9: line not understood"):
        run_flow.route_violations(case("drc_garbled.rpt"), case("route_13.log"))


def test_log_without_count_fails():
    with pytest.raises(ValueError, match="no violation count"):
        run_flow.route_violations(case("drc_0.rpt"), case("timing_clean.log"))


@pytest.mark.parametrize("report, log", [("drc_absent.rpt", "route_0.log"), ("drc_0.rpt", "route_absent.log")])
def test_missing_route_file_fails(report, log):
    with pytest.raises(FileNotFoundError):
        run_flow.route_violations(case(report), case(log))
