"""Tests of the readers of the logic's timing reports and detailed-route log."""

from pathlib import Path

import pytest

from olodac import flow
from olodac.flow import (DRIVE_PORTS, FlowError, check_annotation, check_constraints, corner_slacks,
                         drive_arrivals, drive_skew, read_text, route_violations, worst, worst_slack)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Slack of one corner

def test_slow_report_gives_its_setup_and_hold_slack():
    assert corner_slacks(case("flow_timing_slow.rpt")) == (pytest.approx(7.9101, abs=1e-6),
                                                           pytest.approx(0.3656, abs=1e-6))


def test_fast_report_gives_its_setup_and_hold_slack():
    assert corner_slacks(case("flow_timing_fast.rpt")) == (pytest.approx(9.1168, abs=1e-6),
                                                           pytest.approx(0.1225, abs=1e-6))


def test_negative_slack_keeps_its_sign():
    report = case("flow_timing_slow.rpt").replace("worst slack max 7.9101", "worst slack max -7.9101")
    assert worst_slack(report, "max") == pytest.approx(-7.9101, abs=1e-6)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        corner_slacks(case("flow_timing_garbled.rpt"))


def test_report_without_hold_slack_fails():
    report = case("flow_timing_slow.rpt").replace("worst slack min", "")
    with pytest.raises(FlowError, match="0 lines"):
        worst_slack(report, "min")


def test_untimed_slack_fails():
    report = case("flow_timing_slow.rpt").replace("worst slack max 7.9101", "worst slack max 1e+30")
    with pytest.raises(FlowError, match="no path was timed"):
        worst_slack(report, "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_text(tmp_path / "timing_slow.rpt")


# Checks ahead of the slack

def test_unannotated_driver_with_a_load_fails():
    report = case("flow_timing_slow.rpt").replace("unconnected driver clkload1/X\n", "")
    with pytest.raises(FlowError, match="clkload1/X"):
        check_annotation(report)


def escaped_driver(report):
    return report.replace("\n clkload1/X\n", "\n drive_p_flop\\[3\\]/Q_N\n")


def test_unconnected_driver_with_brackets_passes():
    report = escaped_driver(case("flow_timing_slow.rpt")).replace(
        "unconnected driver clkload1/X", "unconnected driver drive_p_flop[3]/Q_N")
    check_annotation(report)


def test_unannotated_driver_with_brackets_fails():
    report = escaped_driver(case("flow_timing_slow.rpt")).replace("unconnected driver clkload1/X\n", "")
    with pytest.raises(FlowError, match=r"drive_p_flop\\\[3\\\]/Q_N"):
        check_annotation(report)


def test_partly_annotated_driver_fails():
    report = case("flow_timing_slow.rpt").replace("Found 0 partially", "Found 2 partially")
    with pytest.raises(FlowError, match="partly"):
        check_annotation(report)


def test_report_without_annotation_fails():
    report = case("flow_timing_slow.rpt").replace("unannotated drivers", "drivers")
    with pytest.raises(FlowError, match="annotation"):
        check_annotation(report)


def test_warning_of_check_setup_fails():
    report = case("flow_timing_slow.rpt").replace(
        "check_setup begin\n", "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(FlowError, match="unconstrained"):
        check_constraints(report)


def test_report_without_check_setup_fails():
    report = case("flow_timing_slow.rpt").replace("check_setup end", "")
    with pytest.raises(FlowError, match="check_setup"):
        check_constraints(report)


# Worst of the two corners

def test_worst_setup_is_the_slow_corner():
    setup = {"slow": 7.9101, "fast": 9.1168}
    assert worst(setup) == (7.9101, "slow")


def test_worst_hold_is_the_fast_corner():
    hold = {"slow": 0.3656, "fast": 0.1225}
    assert worst(hold) == (0.1225, "fast")


def test_worst_takes_the_more_negative_slack():
    assert worst({"slow": -0.2, "fast": 0.1}) == (-0.2, "slow")
    assert worst({"slow": 0.1, "fast": -0.2}) == (-0.2, "fast")


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError):
        worst({})


# Spread of the drive arrivals

def test_slow_arrivals_give_the_rise_spread():
    arrivals = drive_arrivals(case("flow_arrivals_slow.rpt"))
    assert len(arrivals) == 42
    assert arrivals["drive_n[7]"] == {"rise": pytest.approx(1.09228), "fall": pytest.approx(1.06857)}
    skew, edge = drive_skew(arrivals)
    assert skew == pytest.approx(109.82, abs=0.005)
    assert edge == "rise"


def test_spread_of_each_edge_is_its_own():
    arrivals = drive_arrivals(case("flow_arrivals_slow.rpt"))
    for port in DRIVE_PORTS:
        arrivals[port]["rise"] = 1.0
    skew, edge = drive_skew(arrivals)
    assert skew == pytest.approx(105.81, abs=0.005)
    assert edge == "fall"


def uniform(rise, fall):
    return {port: {"rise": rise, "fall": fall} for port in DRIVE_PORTS}


def test_wider_rise_spread_is_taken():
    arrivals = uniform(1.0, 0.9)
    arrivals["drive_p[0]"]["rise"] = 1.030
    arrivals["drive_n[20]"]["fall"] = 0.910
    assert drive_skew(arrivals) == (pytest.approx(30.0), "rise")


def test_wider_fall_spread_is_taken():
    arrivals = uniform(1.0, 0.9)
    arrivals["drive_p[0]"]["rise"] = 1.010
    arrivals["drive_n[20]"]["fall"] = 0.930
    assert drive_skew(arrivals) == (pytest.approx(30.0), "fall")


def test_early_port_counts_as_much_as_a_late_one():
    arrivals = uniform(1.0, 0.9)
    arrivals["drive_n[3]"]["rise"] = 0.975
    assert drive_skew(arrivals) == (pytest.approx(25.0), "rise")


def test_report_without_arrivals_fails():
    with pytest.raises(FlowError, match="no drive arrival report"):
        drive_arrivals(case("flow_timing_slow.rpt"))


def test_short_arrival_report_fails():
    with pytest.raises(FlowError, match=r"1 of the 42 drive ports: drive_n\[20\]"):
        drive_arrivals(case("flow_arrivals_short.rpt"))


def test_cut_arrival_report_fails():
    report = case("flow_arrivals_slow.rpt").replace("drive arrivals end", "")
    with pytest.raises(FlowError, match="no drive arrival report"):
        drive_arrivals(report)


def test_port_without_a_path_fails():
    with pytest.raises(FlowError, match=r"drive_p\[13\] fall arrival reads 'none'"):
        drive_arrivals(case("flow_arrivals_garbled.rpt"))


def test_garbled_arrival_fails():
    report = case("flow_arrivals_slow.rpt").replace("rise 1.03191", "rise 1.03l91")
    with pytest.raises(FlowError, match="not a number"):
        drive_arrivals(report)


def test_garbled_arrival_line_fails():
    report = case("flow_arrivals_slow.rpt").replace("drive arrival drive_p[2] rise", "drive arrival drive_p[2] rose")
    with pytest.raises(FlowError, match="garbled"):
        drive_arrivals(report)


def test_repeated_port_fails():
    report = case("flow_arrivals_slow.rpt").replace("drive_n[20]", "drive_n[19]")
    with pytest.raises(FlowError, match="two arrival lines"):
        drive_arrivals(report)


def test_untimed_arrival_fails():
    report = case("flow_arrivals_slow.rpt").replace("fall 0.96276", "fall 1e+30")
    with pytest.raises(FlowError, match="no path was timed"):
        drive_arrivals(report)


# Violations after detailed routing

def test_route_log_gives_no_violations():
    assert route_violations(case("flow_route.log")) == 0


def test_route_log_gives_the_last_count():
    assert route_violations(case("flow_route_left.log")) == 3


def test_garbled_count_fails():
    with pytest.raises(FlowError, match="'O'"):
        route_violations(case("flow_route_garbled.log"))


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="did not finish"):
        route_violations(case("flow_route_cut.log"))


def test_log_without_counts_fails():
    with pytest.raises(FlowError, match="no count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


# Whole run

def test_main_fails_on_an_empty_folder(tmp_path, capsys):
    assert flow.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def routed_folder(tmp_path):
    log = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT / "5_2_route.log"
    log.parent.mkdir(parents=True)
    log.write_text(case("flow_route.log"))
    return tmp_path


def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    reports = {"slow": case("flow_timing_slow.rpt") + case("flow_arrivals_slow.rpt"),
               "fast": case("flow_timing_fast.rpt")}
    monkeypatch.setattr(flow, "time_corner", lambda results, corner, path, home: reports[corner])
    assert flow.main([str(routed_folder(tmp_path))]) == 0
    output = capsys.readouterr().out
    assert "flow:   drive_n[7]   1.09228 ns  1.06857 ns" in output
    assert output.splitlines()[-4:] == ["setup_slack_ns = 7.9101", "hold_slack_ns = 0.1225",
                                        "route_violations = 0", "drive_skew_ps = 109.82"]


def test_main_without_arrivals_prints_no_figure(tmp_path, capsys, monkeypatch):
    reports = {"slow": case("flow_timing_slow.rpt") + case("flow_arrivals_short.rpt"),
               "fast": case("flow_timing_fast.rpt")}
    monkeypatch.setattr(flow, "time_corner", lambda results, corner, path, home: reports[corner])
    assert flow.main([str(routed_folder(tmp_path))]) == 1
    captured = capsys.readouterr()
    assert "drive_n[20]" in captured.err
    assert " = " not in captured.out
