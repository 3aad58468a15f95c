# ---------------------------------------------------------------
# test_flow_figures.py  known answers for the sequencer flow figures
# ---------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "flow", "figures.py")
CASE = os.path.join(HERE, "cases", "flow")
sys.path.insert(0, os.path.dirname(SCRIPT))
import figures  # noqa: E402


def case_text(name):
    with open(os.path.join(CASE, name)) as handle:
        return handle.read()


def copy_case(folder):
    for name in os.listdir(CASE):
        shutil.copy(os.path.join(CASE, name), folder)
    return folder


def run_script(folder, route="route.log", report="drc.rpt", log="drc.log"):
    command = [sys.executable, SCRIPT,
               "--route-log", os.path.join(folder, route),
               "--drc-report", os.path.join(folder, report),
               "--drc-log", os.path.join(folder, log),
               "--timing", str(folder)]
    return subprocess.run(command, capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def set_slack(text, old, new):
    """The report with one path's slack and verdict replaced."""
    verdict = "MET" if new >= 0 else "VIOLATED"
    line = f"{old:.4f}   slack (MET)"
    assert line in text
    return text.replace(line, f"{new:.4f}   slack ({verdict})")


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


# ---------------------------------------------------------------
# Known answers from the flow run
# ---------------------------------------------------------------
def test_setup_is_the_least_of_both_groups():
    # asynchronous group 298.9035, clk group 298.8951
    assert figures.worst_slack(case_text("setup_slow.rpt")) == pytest.approx(298.8951)


def test_hold_is_the_least_of_both_groups():
    # asynchronous group 0.2485, clk group 0.1176
    assert figures.worst_slack(case_text("hold_fast.rpt")) == pytest.approx(0.1176)


def test_router_count_is_the_last_iteration():
    # the iterations report 112, 14, 23 and then 0
    assert figures.route_violations(case_text("route.log")) == 0


def test_check_drc_counts_every_marker():
    report = case_text("shifted_drc.rpt")
    assert figures.drc_violations(report, case_text("shifted_drc.log")) == 15
    assert figures.drc_violations(case_text("drc.rpt"), case_text("drc.log")) == 0


def test_whole_run(tmp_path):
    result = run_script(copy_case(tmp_path))
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(298.8951)
    assert values["hold_slack_ns"] == pytest.approx(0.1176)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.3466)


# ---------------------------------------------------------------
# Worst of two corners, in both orders
# ---------------------------------------------------------------
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_hold_takes_the_worse_corner(tmp_path, worse):
    copy_case(tmp_path)
    name = f"hold_{worse}.rpt"
    old = 0.3466 if worse == "slow" else 0.1176
    write(tmp_path, name, set_slack(case_text(name), old, -0.0420))
    values = printed(run_script(tmp_path))
    assert values["hold_slack_ns"] == pytest.approx(-0.0420)
    assert values[f"hold_slack_{worse}_ns"] == pytest.approx(-0.0420)


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_setup_takes_the_worse_corner(tmp_path, worse):
    copy_case(tmp_path)
    name = f"setup_{worse}.rpt"
    old = 298.8951 if worse == "slow" else 299.4190
    write(tmp_path, name, set_slack(case_text(name), old, 150.0))
    assert printed(run_script(tmp_path))["setup_slack_ns"] == pytest.approx(150.0)


@pytest.mark.parametrize("source", ["router", "check_drc"])
def test_violations_take_the_larger_count(tmp_path, source):
    copy_case(tmp_path)
    if source == "router":
        route = case_text("route.log").replace("Number of violations = 0.", "Number of violations = 7.")
        write(tmp_path, "route.log", route)
        result = run_script(tmp_path)
        expected = 7
    else:
        result = run_script(tmp_path, report="shifted_drc.rpt", log="shifted_drc.log")
        expected = 15
    assert result.returncode == 0, result.stderr
    assert printed(result)["route_violations"] == expected


def test_negative_slack_keeps_its_sign():
    text = set_slack(case_text("hold_fast.rpt"), 0.1176, -0.2500)
    assert figures.worst_slack(text) == pytest.approx(-0.25)


# ---------------------------------------------------------------
# Missing and garbled reports fail
# ---------------------------------------------------------------
@pytest.mark.parametrize("name", ["setup_fast.rpt", "hold_slow.rpt", "route.log", "drc.rpt", "drc.log"])
def test_missing_file_fails(tmp_path, name):
    os.remove(os.path.join(copy_case(tmp_path), name))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_report_without_paths_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slack("No paths found.\n")


@pytest.mark.parametrize("case, old, new", [
    ("setup_slow.rpt", "298.8951   slack (MET)", "INF   slack (MET)"),
    ("hold_fast.rpt", "0.1176   slack (MET)", "0.1176   slack (VIOLATED)"),
    ("setup_slow.rpt", "298.9035   slack (MET)", ""),
], ids=["slack without a number", "slack against its verdict", "path without slack"])
def test_garbled_slack_report_fails(case, old, new):
    text = case_text(case)
    assert old in text
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text.replace(old, new))


def test_unfinished_routing_fails():
    text = case_text("route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(figures.ReportError):
        figures.route_violations(text)


def test_route_log_without_count_fails():
    with pytest.raises(figures.ReportError):
        figures.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_log_without_count_fails():
    log = case_text("drc.log").replace("check_drc markers = 0", "")
    with pytest.raises(figures.ReportError):
        figures.drc_violations("", log)


def test_drc_report_cut_short_fails():
    report = case_text("shifted_drc.rpt")
    cut = report[:report.rindex("violation type:")]
    with pytest.raises(figures.ReportError):
        figures.drc_violations(cut, case_text("shifted_drc.log"))


def test_drc_report_with_stray_line_fails():
    report = "DRC report\n" + case_text("shifted_drc.rpt")
    with pytest.raises(figures.ReportError):
        figures.drc_violations(report, case_text("shifted_drc.log"))
