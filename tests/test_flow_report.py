"""Tests of the flow bench's report reading (tools/flow_report.py): cases with
known answers, the worst of unequal slacks in both orders, and missing or
garbled reports, which must fail."""
import pathlib
import shutil
import subprocess
import sys

import pytest

from tools import flow_report as F

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def work(tmp_path, count="3", route="route_known.json", drc="drc_known.lyrdb"):
    """A work folder laid out as flow/run.sh leaves it."""
    logs = tmp_path / F.LOGS
    reports = tmp_path / F.REPORTS
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    if drc:
        shutil.copy(CASES / drc, reports / "6_drc.lyrdb")
    if count is not None:
        (reports / "6_drc_count.rpt").write_text(count + "\n")
    return tmp_path


def test_slack_known():
    assert F.worst_slack(text("sta_known.rpt")) == (0.413, 48.78, 0.413)


def test_slack_worst_in_both_orders():
    assert F.worst_slack(text("sta_setup_worse.rpt"))[0] == -0.25
    assert F.worst_slack(text("sta_hold_worse.rpt"))[0] == -0.25
    # and not the better one, nor its magnitude
    assert F.worst_slack(text("sta_setup_worse.rpt"))[1:] == (-0.25, 0.30)
    assert F.worst_slack(text("sta_hold_worse.rpt"))[1:] == (0.30, -0.25)


@pytest.mark.parametrize("name", ["sta_garbled.rpt", "sta_no_hold.rpt", "sta_error.rpt"])
def test_slack_bad_report_fails(name):
    with pytest.raises(F.FlowReportError):
        F.worst_slack(text(name))


def test_slack_empty_fails():
    with pytest.raises(F.FlowReportError):
        F.worst_slack("")


def test_power_known():
    assert F.power_uw(text("power_known.rpt")) == pytest.approx(14.92, abs=1e-6)
    assert F.annotated(text("power_known.rpt")) == 1671


def test_power_partial_annotation_fails():
    with pytest.raises(F.FlowReportError):
        F.annotated(text("power_partial.rpt"))


def test_power_bad_sum_fails():
    with pytest.raises(F.FlowReportError):
        F.power_uw(text("power_bad_sum.rpt"))


def test_power_missing_total_fails():
    garbled = "\n".join(line for line in text("power_known.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(F.FlowReportError):
        F.power_uw(garbled)


def test_violations_known(tmp_path):
    total, parts = F.violations(work(tmp_path))
    # 2 router DRC errors, 1 antenna net, 3 KLayout items (one a density rule)
    assert total == 6
    assert parts == {"route_drc": 2, "antenna_nets": 1, "klayout_drc": 3, "klayout_density": 1}


def test_violations_count_disagrees_fails(tmp_path):
    with pytest.raises(F.FlowReportError):
        F.violations(work(tmp_path, count="0"))


@pytest.mark.parametrize("missing", ["route", "drc", "count"])
def test_violations_missing_report_fails(tmp_path, missing):
    with pytest.raises(F.FlowReportError):
        F.violations(work(tmp_path, **{missing: None}))


def test_violations_garbled_fails(tmp_path):
    folder = work(tmp_path)
    (folder / F.REPORTS / "6_drc.lyrdb").write_text(text("drc_known.lyrdb")[:400])
    with pytest.raises(F.FlowReportError):
        F.violations(folder)
    folder = work(tmp_path / "b")
    (folder / F.LOGS / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": "none"}')
    with pytest.raises(F.FlowReportError):
        F.violations(folder)


def test_main_on_empty_folder_fails_and_prints_no_figure(tmp_path):
    done = subprocess.run([sys.executable, "-m", "tools.flow_report", str(tmp_path)],
                          capture_output=True, text=True, cwd=pathlib.Path(__file__).parent.parent)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_design_rule_misses_counted():
    # two fanout rows; the path's slack row is not one
    assert F.design_rule_misses(text("sta_fanout.rpt")) == 2
    assert F.design_rule_misses(text("sta_known.rpt")) == 0
