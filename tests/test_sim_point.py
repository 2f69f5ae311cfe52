"""make sim refuses a point outside the kit or the specification and names what is allowed."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "sim_point.py")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments, "vref"], capture_output=True,
                          text=True, cwd=ROOT)


@pytest.mark.parametrize("arguments,message", [
    (["--corner", "nokit"], "allowed: ff fs sf ss tt"),
    (["--temp", "-41"], "allowed: -40 to 125 C"),
    (["--temp", "126"], "allowed: -40 to 125 C"),
    (["--vdd", "2.9"], "allowed: 3 to 5.5 V"),
    (["--vdd", "5.6"], "allowed: 3 to 5.5 V"),
])
def test_point_outside_is_refused(arguments, message):
    result = run(*arguments)
    assert result.returncode != 0
    assert message in result.stderr


def test_unknown_bench_is_refused():
    result = subprocess.run([sys.executable, SCRIPT, "nobench"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no deck bench named nobench" in result.stderr


def test_benches_run_side_by_side_and_come_back_in_order(tmp_path, monkeypatch):
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import sim_point
    # a stand-in for signoff: the first bench finishes last, and the bench named bad fails
    fake = tmp_path / "signoff"
    fake.write_text("#!/bin/sh\n"
                    "[ \"$3\" = slow ] && sleep 1\n"
                    "echo \"ran $3 into $7\"\n"
                    "[ \"$3\" != bad ]\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    results = sim_point.run_all("build/sim/point_tt_27_3.3.toml", ["slow", "fast", "bad"], 3)
    assert [result.stdout for result in results] == [
        "ran slow into build/sim/point_tt_27_3.3_slow\n", "ran fast into build/sim/point_tt_27_3.3_fast\n",
        "ran bad into build/sim/point_tt_27_3.3_bad\n"]
    assert [result.returncode for result in results] == [0, 0, 1]
