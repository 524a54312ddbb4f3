# ----------------------------------------------------------------------------
# test_flow.py   Figures read from the flow's reports
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilcm.flow_reports import (ReportError, agrees_with_metrics, clock_misses,  # noqa: E402
                               corners_read, derates, read_metrics, read_text,
                               routing_violations, slack_rows, total_power_mw,
                               worst_slacks_ns)

CASES = ROOT / "tests" / "cases"
CORNERS = ["fast", "slow"]


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_worst_slacks_from_known_report():
    rows = slack_rows(read_text(CASES / "flow_final_slack.rpt"), CORNERS)
    setup, hold = worst_slacks_ns(rows)
    assert setup == pytest.approx(-1.25025, abs=1e-9)
    assert hold == pytest.approx(0.00775, abs=1e-9)


def test_each_failing_clock_named_once():
    rows = slack_rows(read_text(CASES / "flow_final_slack.rpt"), CORNERS)
    misses = clock_misses(rows)
    assert [(check, clock, corner) for check, clock, _, corner, _ in misses] == [
        ("setup", "ck_ref4", "slow"), ("setup", "ck_ring4", "fast")]
    assert misses[1][2] == pytest.approx(-0.0035, abs=1e-9)
    assert misses[0][4] == "dac[9]$_DFFE_PN1P_/D"


def test_missing_corner_fails():
    text = read_text(CASES / "flow_final_slack.rpt")
    slow_only = "\n".join(line for line in text.splitlines() if " fast " not in line)
    with pytest.raises(ReportError, match="fast corner"):
        slack_rows(slow_only, CORNERS)


@pytest.mark.parametrize("line", ["setup slow ck_ref4 -12.5", "setup slow ck_ref4 n/a dac[9]/D",
                                  "Startpoint: dac[9]"])
def test_garbled_slack_line_fails(line):
    text = read_text(CASES / "flow_final_slack.rpt") + line + "\n"
    with pytest.raises(ReportError):
        slack_rows(text, CORNERS)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="no report"):
        read_text(tmp_path / "ilcm_final_slack.rpt")
    with pytest.raises(ReportError, match="empty"):
        read_text(write(tmp_path, "empty.rpt", "\n"))


def test_metrics_must_agree_with_report():
    rows = slack_rows(read_text(CASES / "flow_final_slack.rpt"), CORNERS)
    agrees_with_metrics(rows, {"finish__timing__setup__ws": -1250.25, "finish__timing__hold__ws": 7.75})
    # a metric in ns against a report in ps is a misread, never a pass
    with pytest.raises(ReportError, match="setup"):
        agrees_with_metrics(rows, {"finish__timing__setup__ws": -1.25025, "finish__timing__hold__ws": 7.75})
    with pytest.raises(ReportError, match="lack"):
        agrees_with_metrics(rows, {"finish__timing__setup__ws": -1250.25})


def test_corners_and_derates():
    log = "read_liberty -corner slow a.lib\nread_liberty -corner fast b.lib\nread_liberty -corner slow c.lib\n"
    assert corners_read(log) == {"slow", "fast"}
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert derates(sdc) == {"early": 0.95, "late": 1.05}
    assert derates("set_clock_uncertainty 10 [all_clocks]\n") == {}


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_violations_from_metrics_and_report():
    report = read_text(CASES / "flow_routing.rpt")
    assert routing_violations({"detailedroute__route__drc_errors": 3}, report) == (3, 2)


def test_missing_or_garbled_routing_figures_fail(tmp_path):
    report = read_text(CASES / "flow_routing.rpt")
    with pytest.raises(ReportError, match="lack"):
        routing_violations({}, report)
    with pytest.raises(ReportError, match="not a number"):
        routing_violations({"detailedroute__route__drc_errors": "N/A"}, report)
    with pytest.raises(ReportError, match="not signal_nets"):
        routing_violations({"detailedroute__route__drc_errors": 0}, "signal_nets 18860\n")
    with pytest.raises(ReportError, match="unread"):
        routing_violations({"detailedroute__route__drc_errors": 0}, report + "unrouted_nets two\n")
    with pytest.raises(ReportError, match="garbled"):
        read_metrics(write(tmp_path, "5_2_route.json", '{"detailedroute__route__drc_errors": 0'))
    assert read_metrics(write(tmp_path, "ok.json", json.dumps({"a": 1}))) == {"a": 1}


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_from_known_report():
    assert total_power_mw(read_text(CASES / "flow_power.rpt")) == pytest.approx(2.0, rel=1e-9)


def test_power_report_without_total_fails():
    text = read_text(CASES / "flow_power.rpt")
    without = "\n".join(line for line in text.splitlines() if not line.startswith("Total"))
    with pytest.raises(ReportError, match="Total"):
        total_power_mw(without)
    with pytest.raises(ReportError, match="Watts"):
        total_power_mw(text.replace("(Watts)", "(mW)"))
    with pytest.raises(ReportError, match="add up"):
        total_power_mw(text.replace("2.00e-03 100.0%", "9.00e-03 100.0%"))


# ----------------------------------------------------------------------------
# Clock-tree check of the layout fault
# ----------------------------------------------------------------------------

def flow_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import flow
    return flow


def cts_tree(folder, metrics):
    logs = folder / "logs" / "asap7" / "ilcm_logic" / "base"
    logs.mkdir(parents=True)
    (logs / "4_1_cts.json").write_text(json.dumps(metrics))
    return folder


def test_cts_slack_read_in_ns(tmp_path):
    work = cts_tree(tmp_path, {"cts__timing__setup__ws": 126.311, "cts__timing__hold__ws": -14.0})
    assert flow_bench().cts_setup_slack_ns(work) == pytest.approx(0.126311)


def test_cts_slack_missing_fails(tmp_path):
    work = cts_tree(tmp_path, {"cts__timing__hold__ws": -14.0})
    with pytest.raises(ReportError):
        flow_bench().cts_setup_slack_ns(work)


def test_cts_slack_not_a_number_fails(tmp_path):
    work = cts_tree(tmp_path, {"cts__timing__setup__ws": "ERR"})
    with pytest.raises(ReportError):
        flow_bench().cts_setup_slack_ns(work)
