import pytest

from eisrot import flow_reports


def text(cases, name):
    return (cases / "flow" / name).read_text()


# SLACK

def test_worst_setup_at_slow_hold_at_fast(cases):
    setup, hold, by_corner = flow_reports.worst_slacks(text(cases, "slack_slow_worst.txt"))
    assert setup == pytest.approx(1.122)
    assert hold == pytest.approx(0.047)
    assert by_corner[("slow", "max")] == pytest.approx(1.122)
    assert by_corner[("fast", "max")] == pytest.approx(2.5)
    assert by_corner[("slow", "min")] == pytest.approx(0.118)
    assert by_corner[("fast", "min")] == pytest.approx(0.047)


def test_worst_setup_at_fast_hold_at_slow_listed_first(cases):
    setup, hold, by_corner = flow_reports.worst_slacks(text(cases, "slack_fast_first.txt"))
    assert setup == pytest.approx(0.300)
    assert hold == pytest.approx(0.070)
    assert by_corner[("slow", "max")] == pytest.approx(1.122)
    assert by_corner[("fast", "min")] == pytest.approx(0.150)


def test_negative_slack_in_ps(cases):
    setup, hold, by_corner = flow_reports.worst_slacks(text(cases, "slack_negative_ps.txt"))
    assert setup == pytest.approx(-0.035)
    assert hold == pytest.approx(0.012)
    assert by_corner[("slow", "min")] == pytest.approx(0.118)


def test_time_unit():
    assert flow_reports.time_unit_ns(" time 1ns\n") == 1.0
    assert flow_reports.time_unit_ns(" time 1ps\n") == pytest.approx(1e-3)
    assert flow_reports.time_unit_ns(" time 10ps\n") == pytest.approx(1e-2)


@pytest.mark.parametrize("name", ["slack_missing_fast_hold.txt", "slack_garbled.txt", "slack_sign_mismatch.txt",
                                  "slack_no_units.txt"])
def test_bad_slack_report_fails(cases, name):
    with pytest.raises(ValueError):
        flow_reports.worst_slacks(text(cases, name))


def test_empty_slack_report_fails():
    with pytest.raises(ValueError):
        flow_reports.worst_slacks("")


# CONSTRAINTS

def test_check_setup_clean():
    assert flow_reports.check_setup_findings(" time 1ns\ncheck_setup begin\ncheck_setup end\nGroup\n") == []


def test_check_setup_findings(cases):
    findings = flow_reports.check_setup_findings(text(cases, "check_setup_unconstrained.txt"))
    assert len(findings) == 5
    assert findings[0] == "Warning: There are 3 input ports missing set_input_delay."


@pytest.mark.parametrize("report", ["", "check_setup begin\nWarning: x\n",
                                    "check_setup begin\ncheck_setup end\ncheck_setup begin\ncheck_setup end\n"])
def test_check_setup_section_missing_or_doubled_fails(report):
    with pytest.raises(ValueError):
        flow_reports.check_setup_findings(report)


# POWER

def test_power_in_watts(cases):
    assert flow_reports.total_power_mw(text(cases, "power_watts.txt")) == pytest.approx(2.6961)


def test_power_in_mw(cases):
    assert flow_reports.total_power_mw(text(cases, "power_mw.txt")) == pytest.approx(4.7005)


def test_power_in_uw(cases):
    assert flow_reports.total_power_mw(text(cases, "power_uw.txt")) == pytest.approx(0.9002)


@pytest.mark.parametrize("name", ["power_no_total.txt", "power_garbled.txt", "power_parts_mismatch.txt"])
def test_bad_power_report_fails(cases, name):
    with pytest.raises(ValueError):
        flow_reports.total_power_mw(text(cases, name))


def test_power_without_header_fails(cases):
    body = "\n".join(line for line in text(cases, "power_watts.txt").splitlines() if "(Watts)" not in line)
    with pytest.raises(ValueError):
        flow_reports.total_power_mw(body)


# ROUTING

def test_clean_route(cases):
    assert flow_reports.route_violations(text(cases, "drc_clean.rpt"), text(cases, "route_clean.log")) == 0


def test_route_with_violations(cases):
    assert flow_reports.route_violations(text(cases, "drc_three.rpt"), text(cases, "route_three.log")) == 3


@pytest.mark.parametrize("report, log", [("drc_clean.rpt", "route_three.log"), ("drc_three.rpt", "route_clean.log"),
                                         ("drc_clean.rpt", "route_no_count.log"),
                                         ("drc_clean.rpt", "route_garbled.log")])
def test_route_report_and_log_disagree_or_unread(cases, report, log):
    with pytest.raises(ValueError):
        flow_reports.route_violations(text(cases, report), text(cases, log))


# AREA

def test_design_area():
    area, utilization = flow_reports.design_area("Design area 41234 um^2 56% utilization.\n")
    assert area == pytest.approx(41234)
    assert utilization == pytest.approx(56)


@pytest.mark.parametrize("report", ["", "Design area um^2 56% utilization.\n",
                                    "Design area 1 um^2 5% utilization.\nDesign area 2 um^2 6% utilization.\n"])
def test_bad_design_area_fails(report):
    with pytest.raises(ValueError):
        flow_reports.design_area(report)


# CELLS

def test_cell_count():
    metrics = '{"finish__design__instance__count__stdcell": 2493, "finish__design__instance__count": 13060}'
    assert flow_reports.cell_count(metrics) == 2493


@pytest.mark.parametrize("metrics", ['{}', '{"finish__design__instance__count__stdcell": "N/A"}',
                                     '{"finish__design__instance__count__stdcell": -1}', '{"finish__'])
def test_bad_cell_count_fails(metrics):
    with pytest.raises(ValueError):
        flow_reports.cell_count(metrics)
