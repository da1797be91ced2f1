"""Short tests of the flow's report reader: known answers, the worst corner in both orders, bad input."""

import shutil
from pathlib import Path

import pytest

from measure import MeasureError
from measure.flow_reports import ROUTE_LOG, corner_slacks, flow_figures, main, route_violations

CASES = Path(__file__).parent / "cases" / "flow"


def swap_corners(text):
    return text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


def flow_folders(tmp_path, slow=None, fast=None, drc="route_drc_3.rpt", log="route_3.log"):
    """A reports and a logs folder as the flow leaves them, from the hand-written cases."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    slow = (CASES / "timing_slow.rpt").read_text() if slow is None else slow
    fast = (CASES / "timing_fast.rpt").read_text() if fast is None else fast
    (reports / "6_timing_slow.rpt").write_text(slow)
    (reports / "6_timing_fast.rpt").write_text(fast)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / log, logs / ROUTE_LOG)
    return reports, logs


# known answers

def test_route_violations_counted():
    assert route_violations(CASES / "route_drc_3.rpt", CASES / "route_3.log") == 3


def test_clean_route_is_zero():
    assert route_violations(CASES / "route_drc_clean.rpt", CASES / "route_0.log") == 0


def test_corner_slacks():
    assert corner_slacks(CASES / "timing_slow.rpt", "slow") == (8.027, 0.809)
    assert corner_slacks(CASES / "timing_fast.rpt", "fast") == (9.139, 0.228)


def test_figures_printed(tmp_path, capsys):
    reports, logs = flow_folders(tmp_path)
    assert main([str(reports), str(logs)]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "route_violations = 3", "setup_slack_ns = 8.027", "hold_slack_ns = 0.228", ""]


# worst over the corners, both orders

def test_setup_slow_hold_fast(tmp_path):
    figures = flow_figures(*flow_folders(tmp_path))
    assert figures == {"route_violations": 3, "setup_slack_ns": 8.027, "hold_slack_ns": 0.228}


def test_setup_fast_hold_slow(tmp_path):
    slow = swap_corners((CASES / "timing_fast.rpt").read_text())
    fast = swap_corners((CASES / "timing_slow.rpt").read_text())
    figures = flow_figures(*flow_folders(tmp_path, slow=slow, fast=fast))
    assert figures["setup_slack_ns"] == 8.027
    assert figures["hold_slack_ns"] == 0.228
    assert corner_slacks(tmp_path / "reports" / "6_timing_fast.rpt", "fast") == (8.027, 0.809)
    assert corner_slacks(tmp_path / "reports" / "6_timing_slow.rpt", "slow") == (9.139, 0.228)


def test_violated_slack_is_negative(tmp_path):
    fast = (CASES / "timing_fast.rpt").read_text().replace("0.407   slack (MET)", "-0.412   slack (VIOLATED)")
    figures = flow_figures(*flow_folders(tmp_path, fast=fast))
    assert figures["hold_slack_ns"] == -0.412
    assert figures["setup_slack_ns"] == 8.027


# missing or garbled input

@pytest.mark.parametrize("old, new, why", [
    ("== hold\n", "", "hold section"),                                    # section missing
    ("corner slow\n", "corner fast\n", "not slow"),                       # another corner's report
    ("Corner: slow\n\n   Delay", "Corner: fast\n\n   Delay", "corner slow"),  # a path of the other corner
    ("Path Type: min", "Path Type: max", "type min"),                     # setup path under hold
    (" time 1ns", " time 1ps", "ns"),                                     # other time unit
    ("8.027   slack (MET)", "8.O27   slack (MET)", "not a number"),       # garbled number
    ("8.027   slack (MET)", "-8.027   slack (MET)", "marked MET"),        # sign and state disagree
    ("8.027   slack (MET)", "8.027   slack", "slack lines"),              # slack line cut
    ("0.809   slack (MET)", "0.809   slack (MET)\n0.700   slack (MET)", "slack lines"),   # two slacks in a path
])
def test_garbled_timing_fails(tmp_path, old, new, why):
    text = (CASES / "timing_slow.rpt").read_text()
    assert old in text
    with pytest.raises(MeasureError, match=why):
        flow_figures(*flow_folders(tmp_path, slow=text.replace(old, new, 1)))


def test_no_paths_fails(tmp_path):
    text = (CASES / "timing_slow.rpt").read_text()
    hold = text.index("== hold\n") + len("== hold\n")
    with pytest.raises(MeasureError, match="unparsed|no path"):
        flow_figures(*flow_folders(tmp_path, slow=text[:hold] + "No paths found.\n"))
    with pytest.raises(MeasureError, match="no path"):
        flow_figures(*flow_folders(tmp_path / "empty", slow=text[:hold]))


@pytest.mark.parametrize("name", ["6_timing_fast.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = flow_folders(tmp_path)
    (reports / name).unlink()
    with pytest.raises(MeasureError, match="can't read"):
        flow_figures(reports, logs)


def test_missing_log_fails(tmp_path):
    reports, logs = flow_folders(tmp_path)
    (logs / ROUTE_LOG).unlink()
    with pytest.raises(MeasureError, match="can't read"):
        flow_figures(reports, logs)


def test_report_and_log_disagree_fails():
    # an empty report left by a router that stopped early
    with pytest.raises(MeasureError, match="ends on 3"):
        route_violations(CASES / "route_drc_clean.rpt", CASES / "route_3.log")
    with pytest.raises(MeasureError, match="lists 3 violations"):
        route_violations(CASES / "route_drc_3.rpt", CASES / "route_0.log")


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(MeasureError, match="count is missing"):
        route_violations(CASES / "route_drc_clean.rpt", log)


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    text = (CASES / "route_drc_3.rpt").read_text()
    report.write_text(text.replace("\tbbox = (16.2600", "\tbox (16.2600"))
    with pytest.raises(MeasureError, match="unparsed"):
        route_violations(report, CASES / "route_3.log")


def test_main_fails_without_figures(tmp_path, capsys):
    reports, logs = flow_folders(tmp_path)
    (reports / "6_timing_slow.rpt").write_text("")
    assert main([str(reports), str(logs)]) == 1
    assert capsys.readouterr().out == ""
