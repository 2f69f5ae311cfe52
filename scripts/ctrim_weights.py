#!/usr/bin/env python3
"""CTRIM bit weights of culvref: VREF with each CTRIM bit set alone, less VREF at CTRIM code 0,
against the bit's binary weight, in LSB of the whole range (the six steps over 63).

TRIM is at its reset code 32, at 27 C and the corner's VDD. The run powers the circuit up once,
at the reset codes, and takes VREF at CTRIM 0, 1, 2, 4, 8, 16 and 32 as operating points from
there (bench_common.DcRoute), each checked as the regulating one and by its select lines. Each
weight is a DC figure, so no reading waits for a leg to settle. Runs as a signoff command bench
on the cells of $SIGNOFF_NETLIST with the corner's $SIGNOFF_HEADER, and prints its figures."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_common import START_CODE, TRIM_TEMP, DcRoute, Point, cpu_seconds, environment, fail  # noqa: E402

BITS = 6


def weight_errors(readings):
    """{bit: weight in LSB} and the worst |weight - 2**bit|, from {ctrim code: VREF}; the LSB is
    the sum of the six bits' steps over 63."""
    base = readings[0]
    steps = {bit: readings[1 << bit] - base for bit in range(BITS)}
    lsb = sum(steps.values()) / (2 ** BITS - 1)
    if not lsb > 0:
        fail(f"the CTRIM bits do not raise VREF together (sum of their steps {lsb * 63 * 1e3:.4f} mV)")
    weights = {bit: step / lsb for bit, step in steps.items()}
    return weights, lsb, max(abs(weight - (1 << bit)) for bit, weight in weights.items())


def main():
    workdir = environment("SIGNOFF_DIR")
    vccd = float(environment("SIGNOFF_VCCD"))
    supply = float(environment("SIGNOFF_VDD"))
    route = DcRoute(vccd, workdir, Point(START_CODE, START_CODE, TRIM_TEMP, supply))
    codes = [0] + [1 << bit for bit in range(BITS)]
    readings = route.read({ctrim: Point(START_CODE, ctrim, TRIM_TEMP, supply) for ctrim in codes}, "ctrims")
    for ctrim in codes:
        print(f"at CTRIM {ctrim}: {readings[ctrim]:.6f} V")
    weights, lsb, worst = weight_errors(readings)
    for bit, weight in weights.items():
        print(f"bit {bit} weight: {weight:.4f} LSB")
    print(f"vref_c0_v = {readings[0]:.6f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"weight_error_lsb = {worst:.5f}")
    route.report()
    print(f"{route.simulations} simulations, {cpu_seconds():.1f} s of CPU in all")


if __name__ == "__main__":
    main()
