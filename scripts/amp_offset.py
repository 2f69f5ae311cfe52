#!/usr/bin/env python3
"""Input offset of culvref_amp split by device group, from its sensitivity to each threshold.

The kit's only MOS mismatch is a threshold shift of sigma A/sqrt(W·L) on every instance, so a
source in series with each gate stands in for it. The amplifier sits in the model's stand-in loop
(VS follows VREF shifted down to VA), each gate source is stepped by 1 mV in turn, and the change
of VS - VA is that device's gain to the offset. Runs as a signoff command bench on culvref_amp."""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_common  # noqa: E402
import model  # noqa: E402

STEP = 1e-3
VA = 0.7
VNOM = 1.216
MATCHING = {"pfet_g5v0d10v5": 12e-3, "nfet_g5v0d10v5": 8.2e-3}
GROUPS = [("pair", r"xmp[12]"), ("sinks", r"xmn[12]"), ("loads", r"xmp[34]"),
          ("ncascodes", r"xmn[34]"), ("shields", r"xmn[56]"), ("pcascodes", r"xmp[56]"),
          ("tail", r"xmpt"), ("bias", r"xm[np]b"), ("pass", r"xmpo"), ("hold", r"xm(pd|nd|ph)$")]


def with_gate_sources(lines):
    """The subcircuit with a source in series with every MOS gate, and the devices' sigma."""
    out, devices = [], []
    for line in lines:
        fields = line.split()
        kind = next((name for name in MATCHING if fields and len(fields) > 5 and name in fields[5]), None)
        if not kind or not fields[0].lower().startswith("x"):
            out.append(line)
            continue
        name = fields[0].lower()
        size = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", line))
        sigma = MATCHING[kind] / math.sqrt(float(size["w"]) * float(size["l"]))
        gate = f"g_{name}"
        out.append(f"V{name} {gate} {fields[2]} 0")
        out.append(" ".join([fields[0], fields[1], gate] + fields[3:]))
        devices.append((name, sigma))
    return out, devices


def main():
    workdir = bench_common.environment("SIGNOFF_DIR")
    header = bench_common.environment("SIGNOFF_HEADER")
    netlist = bench_common.environment("SIGNOFF_NETLIST")
    vdd = float(bench_common.environment("SIGNOFF_VDD"))
    try:
        amp, devices = with_gate_sources(model.subckt_lines(netlist, "culvref_amp"))
    except model.ModelError as error:
        sys.exit(f"amp_offset: {error}")

    body = [f"* culvref_amp offset sensitivity", f".include {header}"] + amp + [
        f"Vdd vdd 0 {vdd:g}", "Ibias ibias 0 1u",
        f"Va va 0 {VA:g}", f"Vshift shift 0 {VNOM - VA:g}", "Evs vs 0 vref shift 1",
        "Xamp vdd 0 vs va ibias out1 out1 vref culvref_amp",
        f"Rcore vref 0 {VNOM / 6e-6:.6g}", "Rload vref 0 100k", "Cload vref 0 10p",
        ".nodeset v(vref)=1.2 v(vs)=0.7",
        ".control", "set num_threads=1", "op", "let base_vos = v(vs) - v(va)", "print base_vos"]
    for name, _ in devices:
        body += [f"alter v.xamp.v{name} dc = {STEP:g}", "op",
                 f"let step_{name} = v(vs) - v(va)", f"print step_{name}", f"alter v.xamp.v{name} dc = 0"]
    body += ["quit", ".endc", ".end"]
    path = os.path.join(workdir, "amp_offset.sp")
    open(path, "w").write("\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    open(path + ".log", "w").write(result.stdout + result.stderr)
    if (result.returncode != 0 or "simulation(s) aborted" in result.stdout
            or re.search(r"^Error", result.stdout + result.stderr, re.M)):
        sys.exit(f"amp_offset: ngspice failed, see {path}.log")

    readings = {}
    for key, value in re.findall(r"^(base_vos|step_\w+) = (\S+)$", result.stdout, re.M):
        readings[key] = float(value)
    if "base_vos" not in readings or len(readings) != len(devices) + 1:
        sys.exit(f"amp_offset: {len(readings)} readings for {len(devices)} devices, see {path}.log")
    base = readings["base_vos"]
    print(f"systematic_offset_uv = {base * 1e6:.2f}")

    shares = {group: 0.0 for group, _ in GROUPS}
    print("| device | sigma Vt (mV) | gain to offset | offset share (mV) |")
    print("|---|---|---|---|")
    for name, sigma in devices:
        gain = (readings[f"step_{name}"] - base) / STEP
        group = next((group for group, pattern in GROUPS if re.match(pattern, name)), None)
        if group is None:
            sys.exit(f"amp_offset: {name} belongs to no group")
        shares[group] += (gain * sigma) ** 2
        print(f"| {name} | {sigma * 1e3:.3f} | {gain:+.4f} | {abs(gain) * sigma * 1e3:.4f} |")
    for group, _ in GROUPS:
        print(f"offset_{group}_mv = {math.sqrt(shares[group]) * 1e3:.4f}")
    print(f"offset_sigma_mv = {math.sqrt(sum(shares.values())) * 1e3:.4f}")


if __name__ == "__main__":
    main()
