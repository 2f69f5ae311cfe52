"""The flow bench's reading of the OpenROAD flow's reports.

The cases are sections cut from the flow's own reports and metrics of two runs of
flow/config.mk: clean, and one_route_iteration, stopped after the first detailed routing
iteration (DETAILED_ROUTE_END_ITERATION=1, with an earlier configuration that timed the slow
corner at 100 C), which left six violations. The script takes each worst slack from the timer,
which already reports the worse of the two corners, so there is no pick of its own to test in
both orders."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "flow.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def bench(reports):
    return subprocess.run([sys.executable, SCRIPT, "--reports", str(reports)], capture_output=True,
                          text=True)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def edited(tmp_path, name, old, new, case="clean"):
    shutil.copytree(os.path.join(CASES, case), tmp_path / case)
    path = tmp_path / case / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return tmp_path / case


def test_clean_run():
    result = bench(os.path.join(CASES, "clean"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"setup_slack_ns": 2.5558, "hold_slack_ns": 6.214,
                                      "route_violations": 0}


def test_violations_left_by_routing():
    result = bench(os.path.join(CASES, "one_route_iteration"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"setup_slack_ns": 1.9839, "hold_slack_ns": 6.39,
                                      "route_violations": 6}


@pytest.mark.parametrize("name", ["6_finish.rpt", "6_report.json", "5_route_drc.rpt", "5_2_route.json"])
def test_missing_report_fails(tmp_path, name):
    shutil.copytree(os.path.join(CASES, "clean"), tmp_path / "clean")
    os.remove(tmp_path / "clean" / name)
    result = bench(tmp_path / "clean")
    assert result.returncode != 0
    assert "slack" not in result.stdout


@pytest.mark.parametrize("name,old,new", [
    ("6_finish.rpt", "worst slack max 2.56", "worst slack max INF"),
    ("6_finish.rpt", "6.21   slack (MET)", "No paths found."),
    ("6_finish.rpt", "Corner: fast\nGroup", "Corner: typical\nGroup"),
    ("6_report.json", "2.55582", "\"2.55582\""),
    ("6_report.json", '"finish__timing__hold__ws"', '"finish__timing__hold__tns_max"'),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": null'),
    ("6_report.json", "{", "{{"),
])
def test_garbled_report_fails(tmp_path, name, old, new):
    result = bench(edited(tmp_path, name, old, new))
    assert result.returncode != 0
    assert "slack" not in result.stdout


@pytest.mark.parametrize("name,old,new", [
    ("6_report.json", "2.55582", "-2.55582"),
    ("6_report.json", "2.55582", "5.11164"),
    ("6_report.json", "6.21402", "3.10701"),
])
def test_metric_against_report(tmp_path, name, old, new):
    result = bench(edited(tmp_path, name, old, new))
    assert result.returncode != 0
    assert "in the report" in result.stderr


def test_untimed_paths_fail(tmp_path):
    case = edited(tmp_path, "6_report.json", "2.55582", "1e+30")
    text = (case / "6_finish.rpt").read_text()
    (case / "6_finish.rpt").write_text(text.replace("worst slack max 2.56", "worst slack max 1e+30"))
    result = bench(case)
    assert result.returncode != 0
    assert "not timed" in result.stderr


def test_violation_count_against_report(tmp_path):
    text = "violation type: Short\n\tsrcs: net:net23 net:_06_\n"
    result = bench(edited(tmp_path, "5_route_drc.rpt", text, "", case="one_route_iteration"))
    assert result.returncode != 0
    assert "routing violations" in result.stderr
