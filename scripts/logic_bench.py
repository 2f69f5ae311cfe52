#!/usr/bin/env python3
"""Icarus run of the trim decoder's self-checking testbench, printed as the figure failures."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "benches", "logic", "culvref_trim_tb.sv")
RTL = os.path.join(ROOT, "rtl", "culvref_trim.sv")

# two reset checks with TRIM and CTRIM undriven, 64 code pairs in reset, 64 released, one back
# into reset
CHECKS = 131
SUMMARY = re.compile(r"^culvref_trim_tb: checks = (\d+), failures = (\d+)$", re.M)


def fail(message):
    sys.exit(f"logic_bench: {message}")


def failures(log):
    """Failure count of one testbench log; ValueError if the log is not a whole run."""
    summaries = SUMMARY.findall(log)
    if not summaries:
        raise ValueError("the testbench printed no summary line")
    if len(summaries) > 1:
        raise ValueError("the testbench printed more than one summary line")
    checks, count = (int(value) for value in summaries[0])
    if checks != CHECKS:
        raise ValueError(f"the testbench made {checks} checks, not {CHECKS}")
    listed = len(re.findall(r"^FAIL ", log, re.M))
    if listed != count:
        raise ValueError(f"the summary counts {count} failures but {listed} are listed")
    return count


def run(rtl, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "culvref_trim_tb.vvp")

    # the testbench goes first so that its timescale covers the RTL
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", image, TESTBENCH, rtl],
                                 capture_output=True, text=True)
    with open(os.path.join(work, "compile.log"), "w") as log:
        log.write(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        fail(f"iverilog failed:\n{compile_run.stderr}")

    simulation = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "simulation.log"), "w") as log:
        log.write(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        fail(f"vvp stopped with exit code {simulation.returncode}:\n{simulation.stderr}")
    return simulation.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=RTL, help="decoder source (default: rtl/culvref_trim.sv)")
    parser.add_argument("--log", help="read the failures from this simulation log, without running")
    args = parser.parse_args()

    if args.log:
        with open(args.log) as handle:
            log = handle.read()
    else:
        work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
        log = run(args.rtl, work)
        sys.stderr.write("".join(line + "\n" for line in log.splitlines() if line.startswith("FAIL ")))

    try:
        count = failures(log)
    except ValueError as error:
        fail(str(error))
    print(f"failures = {count}")


if __name__ == "__main__":
    main()
