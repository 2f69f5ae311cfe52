"""The logic bench's reading of the testbench log, and its failure when the run can't finish."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "logic_bench.py")
CASES = os.path.join(ROOT, "tests", "cases", "logic")


def bench(*arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env=environment)


@pytest.mark.parametrize("log,count", [("clean.log", 0), ("two_failures.log", 2)])
def test_known_failure_count(log, count):
    result = bench("--log", os.path.join(CASES, log))
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"failures = {count}\n"


@pytest.mark.parametrize("log", ["garbled.log", "no_summary.log", "short_run.log", "miscounted.log"])
def test_unreadable_log_fails(log):
    result = bench("--log", os.path.join(CASES, log))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_compile_error_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = bench("--rtl", os.path.join(CASES, "broken_trim.sv"), environment=environment)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


def test_missing_icarus_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    result = bench(environment=environment)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
