#!/usr/bin/env python3
"""Plot VREF against temperature after trim and against the trim code from a sign-off run's tc logs."""
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMP_LINE = re.compile(r"^at (\S+) C: (\S+) V$")
CODE_LINE = re.compile(r"^result code (\d+) (\S+)$")
TRIMMED = re.compile(r"^code (\d+): ")


def read(folder, corner):
    log = os.path.join(folder, "spec", "tc", corner, "command.log")
    # the tc bench walks all 64 codes in its one search run
    search = os.path.join(folder, "spec", "tc", corner, "search1.sp.log")
    if not (os.path.exists(log) and os.path.exists(search)):
        sys.exit(f"plots: no tc run for {corner} in {folder}")
    temps, values, code = [], [], None
    for line in open(log):
        match = TEMP_LINE.match(line.strip())
        if match:
            temps.append(float(match.group(1)))
            values.append(float(match.group(2)))
        match = TRIMMED.match(line.strip())
        if match:
            code = int(match.group(1))
    codes = [(int(m.group(1)), float(m.group(2))) for m in map(CODE_LINE.match, map(str.strip, open(search))) if m]
    if len(temps) < 2 or len(codes) != 64 or code is None:
        sys.exit(f"plots: incomplete tc run for {corner}")
    return temps, values, code, codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/culvref")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", required=True, help="the run named in the captions")
    args = parser.parse_args()
    runs = {corner: read(args.run, corner) for corner in CORNERS}

    temperature = {f"{corner}, code {code}": (temps, values) for corner, (temps, values, code, _) in runs.items()}
    trim_law = {corner: ([code for code, _ in codes], [value for _, value in codes])
                for corner, (_, _, _, codes) in runs.items()}
    plot(temperature, "temperature (C)", "VREF (mV)",
         f"VREF after trim at 27 C, 3.3 V ({args.label})", os.path.join(args.out, "vref_temperature.png"))
    plot(trim_law, "trim code", "VREF at 27 C, 3.3 V (mV)",
         f"Trim law ({args.label})", os.path.join(args.out, "vref_code.png"))


def plot(curves, xlabel, ylabel, title, path):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for label, (x_values, volts) in curves.items():
        axis.plot(x_values, [value * 1e3 for value in volts], marker="o", markersize=2, label=label)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    main()
