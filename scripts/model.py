#!/usr/bin/env python3
"""VREF of culvref against temperature, TRIM code and CTRIM code, built from block simulations at
one corner.

Runs as the signoff command bench `model`: the blocks are simulated through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, then the whole circuit at the predicted TRIM code with CTRIM at its reset code
over temperature, and agree_mv is the worst distance between the two. --model-only leaves the
transistor run out, and --pair (or MODEL_PAIR=1 in the environment, as make model sets it) adds
one at the code pair predicted for two readings, which sign-off leaves out for time."""
import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_common as bench  # noqa: E402

# constants
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
RATIO = 8
CODES = bench.CODES
START_CODE = bench.START_CODE
HOT_TEMP = 125.0
TRIM_TEMP = 27.0
T1 = TRIM_TEMP + KELVIN
TEMPS = sorted(set(bench.TEMPS) | {TRIM_TEMP})
SPAN = max(TEMPS) - min(TEMPS)
BOX_LIMIT = 50.0
NOISE_FREQUENCY = 1e3
MIN_BIAS = 0.3e-6
MAX_OFFSET = 50e-3
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
SWITCH = "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58"

# emitter currents of the PNP sweeps, one unit and the eight in parallel each carry one branch
# (Q1 near 12 uA and Q2 near 3 uA at 27 C, both up by half at 125 C and low resistors)
SWEEP_START, SWEEP_STOP, SWEEP_STEP = 0.5e-6, 40.0e-6, 0.1e-6

# res_xhigh_po body coefficient that ngspice drops, from the kit's card at 2 kOhm/sq
RSHEET = 2000.0
TC1 = -1.47e-3 - 5e-7 * RSHEET
TC2 = 2.7e-6
TNOM_RES = 25.0

# kit models of the nominal tt corner, for the picker's law outside signoff
KIT = "sky130A/libs.tech/combined"
TT_MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa"]
SCHEMATIC_CELLS = ["culvref_core", "culvref_ctrim", "culvref_amp", "culvref_bias", "culvref_startup"]


class ModelError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# simulation plumbing

class Simulator:
    """Runs ngspice decks in one folder, one process at a time, on one header and cell netlist."""

    def __init__(self, workdir, header, cells, vdd):
        self.workdir, self.header, self.cells, self.vdd = workdir, header, cells, vdd
        self.cpu = 0.0
        os.makedirs(workdir, exist_ok=True)

    def run(self, name, body):
        deck = [f"* culvref model: {name}", f".include {self.header}", f".include {self.cells}"]
        path = os.path.join(self.workdir, f"{name}.sp")
        open(path, "w").write("\n".join(deck + body + [".end"]) + "\n")
        before = os.times()
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=self.workdir,
                                capture_output=True, text=True)
        after = os.times()
        self.cpu += (after.children_user - before.children_user
                     + after.children_system - before.children_system)
        open(path + ".log", "w").write(result.stdout + result.stderr)
        if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
            raise ModelError(f"ngspice failed in {name}, see {path}.log")
        return result.stdout

    def sweep(self, name, body, columns):
        """Run a deck whose control lines append to {name}.txt with wrdata, written afresh: its
        output, the scale and the columns."""
        path = os.path.join(self.workdir, f"{name}.txt")
        if os.path.exists(path):
            os.remove(path)
        text = self.run(name, body)
        return (text,) + self.table(f"{name}.txt", columns)

    def table(self, name, columns):
        """Columns of a wrdata file, every other column being the scale."""
        path = os.path.join(self.workdir, name)
        if not os.path.exists(path):
            raise ModelError(f"{path} was not written")
        data = np.atleast_2d(np.loadtxt(path))
        if data.shape[1] != 2 * columns:
            raise ModelError(f"{path} has {data.shape[1]} columns, {2 * columns} expected")
        return data[:, 0], data[:, 1::2]


def temp_loop(temps, analysis, output):
    """Control lines repeating an analysis at each temperature, appending to one wrdata file."""
    lines = ["set appendwrite"]
    for temp in temps:
        lines += [f"option temp={temp:g}", analysis(temp), output]
    return lines


def tt_header(workdir, pdk_root):
    path = os.path.join(workdir, "tt_header.spice")
    lines = ["* kit models, nominal tt, no mismatch", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(pdk_root, KIT, name)}" for name in TT_MODELS]
    lines += [".option reltol=1e-4 noopiter method=gear", ".temp 27"]
    open(path, "w").write("\n".join(lines) + "\n")
    return path


def schematic_cells(workdir):
    path = os.path.join(workdir, "cells.spice")
    open(path, "w").write("".join(open(os.path.join(ROOT, "spice", cell + ".spice")).read() + "\n"
                                  for cell in SCHEMATIC_CELLS))
    return path


def spice_init(workdir):
    """signoff's start-up lines for ngspice, for runs made outside signoff."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    folder = os.path.join(workdir, "spice")
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, ".spiceinit"), "w").write("\n".join(SPICE_INIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = folder


# core netlist

def subckt_lines(netlist, cell):
    text = open(netlist).read()
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"no {cell} in {netlist}")
    return match.group(0).splitlines()


def end_units(netlist):
    """Instances of R1's units at VA (one for each parallel string) and of R2's unit at TOP, where
    the branch currents are read."""
    r1, r2 = [], []
    for line in subckt_lines(netlist, "culvref_core"):
        fields = line.split()
        if len(fields) < 5 or "res_xhigh_po" not in fields[4].lower():
            continue
        name, ends = fields[0].lower(), {fields[1].lower(), fields[2].lower()}
        if "va" in ends:
            r1.append(name)
        elif "top" in ends and not ends & {"bot", "tap1"}:
            r2.append(name)
    if not r1 or len(r2) != 1:
        raise ModelError(f"found {len(r1)} R1 units at VA and {len(r2)} R2 units at TOP in {netlist}")
    return [f"@r.xcore.{name}.x0.rend1[i]" for name in r1 + r2]


# block simulations

def pnp_sweeps(sim, temps):
    """VEB and IB of one unit and of eight units in parallel, at forced emitter currents."""
    eight = "\n".join(f"XQ2_{k} 0 b8 e8 {PNP}" for k in range(RATIO))
    body = ["Ie1 0 s1 0", "Vs1 s1 e1 0", "Vb1 b1 0 0", f"XQ1 0 b1 e1 {PNP}",
            "Fe8 0 e8 Vs1 1", "Vb8 b8 0 0", eight, ".control", "set num_threads=1"]
    sweep = f"dc Ie1 {SWEEP_START:g} {SWEEP_STOP + SWEEP_STEP / 2:g} {SWEEP_STEP:g}"
    body += temp_loop(temps, lambda temp: sweep, "wrdata pnp.txt v(e1) i(Vb1) v(e8) i(Vb8)")
    body += ["quit", ".endc"]
    _, currents, data = sim.sweep("pnp", body, 4)
    points = int(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP)) + 1
    if len(currents) != points * len(temps):
        raise ModelError(f"PNP sweep has {len(currents)} points, {points * len(temps)} expected")
    shape = (len(temps), points)
    return {"current": currents[:points], "veb1": data[:, 0].reshape(shape), "ib1": data[:, 1].reshape(shape),
            "veb8": data[:, 2].reshape(shape), "ib8": data[:, 3].reshape(shape)}


def card_rb(sim):
    """Base resistance of the unit's card at this corner, read by showmod."""
    body = ["Ie 0 e 3u", f"XQ 0 0 e {PNP}", ".control", "set num_threads=1", "op",
            f"showmod q.xq.q{PNP} : rb", "quit", ".endc"]
    text = sim.run("rb", body)
    match = re.search(r"^\s*rb\s+([-+0-9.eE]+)", text, re.M)
    if not match:
        raise ModelError("showmod printed no rb for the PNP card")
    return float(match.group(1))


def network(sim, temps, vref):
    """The core's resistors at its operating point: VREF held, both PNPs carrying their branches.

    The tap mux carries no DC current, so each code's sense voltage is read at its tap."""
    probes = end_units(sim.cells)
    taps = [f"v(xcore.tap{k})" for k in range(1, CODES)] + ["v(xcore.bot)"]
    gates = " ".join(["0"] * 16)
    body = [f"Vref vref 0 {vref:.6g}", f"Xcore vref va vs top {gates} 0 culvref_core",
            ".nodeset v(va)=0.7 v(xcore.e2)=0.65", ".control", "set num_threads=1",
            "save v(vref) v(va) v(top) v(xcore.e2) " + " ".join(taps + probes)]
    columns = ["v(vref)", "v(va)", "v(top)", "v(xcore.e2)"] + probes + taps
    body += temp_loop(temps, lambda temp: f"dc temp {temp:g} {temp:g} 1",
                      "wrdata network.txt " + " ".join(columns))
    body += ["quit", ".endc"]
    _, read_temps, data = sim.sweep("network", body, len(columns))
    if not np.allclose(read_temps, temps):
        raise ModelError("network sweep temperatures do not match")
    v_ref, v_a, v_top, v_e2 = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    strings = len(probes) - 1
    i1 = np.abs(data[:, 4:4 + strings]).sum(axis=1)
    i2 = np.abs(data[:, 4 + strings])
    v_taps = np.column_stack([v_top, data[:, 5 + strings:]])
    result = {"i1": i1, "i2": i2, "r1": (v_ref - v_a) / i1, "r2": (v_ref - v_top) / i2,
              "x": (v_top[:, None] - v_taps[:, :CODES]) / i2[:, None], "r0": (v_top - v_e2) / i2}
    result["rt"] = (v_top - v_taps[:, CODES]) / i2
    if not (np.all((v_a > 0.3) & (v_a < 1.0)) and np.all((v_e2 > 0) & (v_e2 < v_top) & (v_top < v_ref))
            and np.all((i1 > SWEEP_START) & (i1 < SWEEP_STOP) & (i2 > SWEEP_START) & (i2 < SWEEP_STOP))):
        raise ModelError("the network's operating point is not the core's (VA "
                         f"{v_a.min():.4g} to {v_a.max():.4g} V, I1 {i1.min() * 1e6:.4g} to {i1.max() * 1e6:.4g} uA)")
    if np.any(np.diff(result["x"], axis=1) <= 0):
        raise ModelError("the tap voltages do not fall with the code")
    return result


def code_currents(states):
    """Current at every CTRIM code from (temperature, state) readings: every switch off, then
    bit 0 to bit 5 each on alone."""
    states = np.asarray(states, dtype=float)
    if states.shape[-1] != 7:
        raise ModelError(f"{states.shape[-1]} leg states, 7 expected")
    off, bits = states[..., :1], states[..., 1:] - states[..., :1]
    on = np.array([[(code >> bit) & 1 for bit in range(6)] for code in range(CODES)], dtype=float)
    return off + bits @ on.T


def ctrim_legs(sim, temps, va, top):
    """Conductances of R3a and R3b at every CTRIM code, the legs held at the core's VA and TOP.

    The legs meet only at VA, TOP and VSS, which are held, so each leg's current adds: the block
    is simulated with every switch off and with each bit's switch on alone, and every code is
    summed from those seven states. Returns arrays (temperature, code) in siemens."""
    gates = [f"Vc{bit} c{bit} 0 0" for bit in range(6)]
    body = ["Va va 0 0.7", "Vtop top 0 0.7", *gates,
            "Xctrim va top c0 c1 c2 c3 c4 c5 0 culvref_ctrim", ".control", "set num_threads=1",
            "set appendwrite"]
    for temp, level_a, level_top in zip(temps, va, top):
        body += [f"option temp={temp:g}", f"alter Va dc = {level_a:.6g}", f"alter Vtop dc = {level_top:.6g}"]
        for state in range(7):
            body += [f"alter Vc{bit} dc = {sim.vdd if state == bit + 1 else 0:g}" for bit in range(6)]
            body += [f"dc temp {temp:g} {temp:g} 1", "wrdata legs.txt i(Va) i(Vtop) v(va) v(top)"]
    body += ["quit", ".endc"]
    _, read_temps, data = sim.sweep("legs", body, 4)
    if len(read_temps) != 7 * len(temps) or not np.allclose(read_temps, np.repeat(temps, 7)):
        raise ModelError(f"the legs' sweep has {len(read_temps)} points, {7 * len(temps)} expected")
    states = data.reshape(len(temps), 7, 4)
    g3a = -code_currents(states[:, :, 0]) / states[:, :1, 2]
    g3b = -code_currents(states[:, :, 1]) / states[:, :1, 3]
    if np.any(g3a <= 0) or np.any(g3b <= 0):
        raise ModelError("a CTRIM leg draws no current from VA or TOP")
    if np.any(np.diff(g3a, axis=1) <= 0) or np.any(np.diff(g3b, axis=1) <= 0):
        raise ModelError("the legs' conductance does not rise with every CTRIM code")
    return {"g3a": g3a, "g3b": g3b}


def amplifier(sim, temps, va, vnom, core_current, noise_temp=None):
    """Offset of culvref_amp in a stand-in loop: VS follows VREF shifted down to VA, so the amplifier
    balances its inputs as in the core, and VREF - VNOM is the offset VS - VA. The bias block and
    the start-up feed and load it as in the macro, and the core is a resistor at VREF drawing
    core_current."""
    body = [f"Vdd vdd 0 {sim.vdd:g}", "Vbias ibias ibias_sink 0",
            "Xbias vdd 0 ibias_sink biasp biasn culvref_bias",
            "Xstartup vdd 0 vref biasp biasn culvref_startup",
            "Va va 0 0.7 AC 1", "Vshift shift 0 0.5", "Evs vs 0 vref shift 1",
            "Xamp vdd 0 vs va ibias out1 out1 vref culvref_amp",
            f"Rcore vref 0 {vnom / core_current:.6g}", "Rload vref 0 100k", "Cload vref 0 10p",
            ".nodeset v(vref)=1.2 v(vs)=0.7",
            f".nodeset v(biasn)=0.8 v(biasp)={sim.vdd - 1.2:g} v(ibias)={sim.vdd - 1.2:g}",
            ".control", "set num_threads=1",
            # Each operating point comes from a power-up transient with the supply ramped over
            # 10 us. Found by iteration alone, one temperature in about a hundred landed in the
            # bias block's zero-current state under mismatch, with its neighbours regulating.
            "optran 0 0 0 50n 60u 10u"]
    body.append("set appendwrite")
    for temp, level in zip(temps, va):
        body += [f"option temp={temp:g}", f"alter Va dc = {level:.6g}",
                 f"alter Vshift dc = {vnom - level:.6g}", f"dc temp {temp:g} {temp:g} 1",
                 "let vos = v(vs) - v(va)", "wrdata amp.txt vos v(out1) i(Vbias)"]
    if noise_temp is not None:
        level = float(np.interp(noise_temp, temps, va))
        body += [f"option temp={noise_temp:g}", f"alter Va dc = {level:.6g}",
                 f"alter Vshift dc = {vnom - level:.6g}",
                 f"noise v(vref) Va lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                 "print inoise_spectrum onoise_spectrum"]
    body += ["quit", ".endc"]
    text, read_temps, data = sim.sweep("amp", body, 3)
    if not np.allclose(read_temps, temps):
        raise ModelError("amplifier sweep temperatures do not match")
    if np.any(data[:, 2] < MIN_BIAS):
        raise ModelError(f"the bias current fell to {data[:, 2].min() * 1e6:.3f} uA: a zero-current state")
    if np.any(np.abs(data[:, 0]) > MAX_OFFSET):
        raise ModelError(f"the amplifier's offset reached {np.abs(data[:, 0]).max() * 1e3:.1f} mV: "
                         "not a regulating operating point")
    result = {"vos": data[:, 0], "out1": data[:, 1], "bias": data[:, 2], "vn": None}
    if noise_temp is not None:
        match = re.search(r"^inoise_spectrum\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise ModelError("the amplifier's noise run printed no inoise_spectrum")
        result["vn"] = float(match.group(1))
    return result


def core_noise(sim, temp, guess, code=START_CODE):
    """Output noise of the core at 1 kHz with its loop closed by a noiseless ideal amplifier.

    The kit gives a fully-on nfet_g5v0d10v5 negative channel noise, so every switch channel of the
    core is left out of the sum, and the two on switches between the tap and VS get a resistor of
    their own on-resistance with a negative conductance across it (thermal noise, no load)."""
    group, low = divmod(code, 8)
    gates = [f"V{kind}{k} {kind.lower()}{k} 0 {sim.vdd if k == on else 0:g}"
             for kind, on in (("HI", group), ("LO", low)) for k in range(8)]
    tap = "top" if code == 0 else f"xcore.tap{code}"
    body = gates + [
        "Bamp drive 0 v = max(0.9, 1.2 + 1e5*(v(va) - v(vs)))",
        "Vin drive vref DC 0 AC 1",
        "Xcore vref va vs top hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 culvref_core",
        ".param ron_h=1k ron_l=1k",
        f"Rsw_h vs xcore.g{group} {{ron_h}}", f"Gsw_h vs xcore.g{group} vs xcore.g{group} {{-1/ron_h}}",
        f"Rsw_l xcore.g{group} {tap} {{ron_l}}", f"Gsw_l xcore.g{group} {tap} xcore.g{group} {tap} {{-1/ron_l}}",
        "Erep_h rep_h 0 vs 0 1", f"Xrep_h rep_h hi{group} rep_h 0 {SWITCH}",
        f"Erep_l rep_l 0 {tap} 0 1", f"Xrep_l rep_l lo{low} rep_l 0 {SWITCH}",
        ".option keepopinfo",
        ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items()),
        ".control", "set num_threads=1", "set sqrnoise", f"option temp={temp:g}",
        "optran 1 1 0 1n 1n 0", "op",
        "print v(vref) v(va) v(vs)",
        "let ron = 1 / @m.xrep_h.msky130_fd_pr__nfet_g5v0d10v5[gds]", "alterparam ron_h = $&ron",
        "let ron = 1 / @m.xrep_l.msky130_fd_pr__nfet_g5v0d10v5[gds]", "alterparam ron_l = $&ron",
        "reset", "optran 1 1 0 1n 1n 0", f"noise v(vref) Vin lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
        "set noise_plot = $curplot", "setplot previous", "print v(vref) v(va) v(vs)",
        "setplot $noise_plot", "print all > core_noise.txt", "quit", ".endc"]
    text = sim.run("core_noise", body)
    for node in ("vref", "va"):
        values = [float(value) for value in re.findall(rf"^v\({node}\)\s*=\s*(\S+)", text, re.M)]
        if len(values) != 2 or any(abs(value - guess[node]) > 0.02 * guess["vref"] for value in values):
            raise ModelError(f"the core's noise run took a false operating point: v({node}) = "
                             f"{values} V against {guess[node]:.4f} V")
    powers = {}
    for line in open(os.path.join(sim.workdir, "core_noise.txt")):
        match = re.match(r"^(onoise\S+)\s*=\s*(\S+)", line)
        if match:
            powers[match.group(1)] = float(match.group(2))
    spectrum = powers.pop("onoise_spectrum", None)
    if spectrum is None or not powers or any(value != value for value in powers.values()):
        raise ModelError("the core's noise list has no total, no devices or a nan")
    channels = [name for name in powers
                if re.search(r"\.xcore\.[^.]+\.msky130_fd_pr__nfet_g5v0d10v5\.id$", name)]
    if len(channels) != 72:
        raise ModelError(f"{len(channels)} switch channel sources in the core, 72 expected")
    if not all(name in powers for name in ("onoise_rsw_h", "onoise_rsw_l")):
        raise ModelError("the on-switch resistors are not in the core's noise list")
    dropped = sum(powers[name] for name in channels)
    return math.sqrt(spectrum - dropped)


def operating_point(temps, temp, solution, net, code=START_CODE):
    """Node voltages of the core from the model's solution without offset or legs, as nodesets
    for its noise run, where an ideal amplifier closes the loop on the core alone."""
    t = int(np.argmin(np.abs(np.array(temps) - temp)))
    vref, va, i2 = solution["vref"][t, code], solution["veb1"][t, code], solution["i2"][t, code]
    top = vref - i2 * net["r2"][t]
    tap = top - i2 * net["x"][t][code]
    return {"vref": vref, "va": va, "vs": tap, f"xcore.tap{code}" if code else "top": tap,
            "top": top, "xcore.bot": top - i2 * net["rt"][t], "xcore.e2": top - i2 * net["r0"][t]}


# branch equations

def veb_curve(sweep_currents, veb):
    """VEB against emitter current for arrays, interpolated in ln I. Outside the sweep it runs on
    at the end slopes, only so that the bisection can step past the ends: compose rejects a
    solution that lies there."""
    log_currents = np.log(sweep_currents)
    low_slope = (veb[1] - veb[0]) / (log_currents[1] - log_currents[0])
    high_slope = (veb[-1] - veb[-2]) / (log_currents[-1] - log_currents[-2])

    def of(current):
        log_current = np.log(np.maximum(current, 1e-15))
        inside = np.interp(log_current, log_currents, veb)
        below = veb[0] + low_slope * (log_current - log_currents[0])
        above = veb[-1] + high_slope * (log_current - log_currents[-1])
        return np.where(log_current < log_currents[0], below,
                        np.where(log_current > log_currents[-1], above, inside))
    return of


def solve_branches(r1, r2, x, r0, vos, veb1_of, veb8_of, g3a=0.0, g3b=0.0, low=SWEEP_START, high=SWEEP_STOP,
                   missing=False):
    """Both branch equations of the core with VS = VA + Vos, and the CTAT legs G3a at VA and G3b
    at TOP drawing their currents through R1 and R2:

        TOP = VEB8(I2) + I2·R0              VA = TOP - I2·x - Vos
        VREF = TOP + R2·(I2 + G3b·TOP)      I1 = (VREF - VA)/R1 - G3a·VA
        VEB1(I1) = VA

    solved for I2 by bisection, element by element over arrays of x, G3a and G3b. Returns I1, I2,
    VEB1, the PNP pair's delta VEB and G, where VREF = (1 + k)·(VEB1 + Vos) + G·(delta VEB + Vos)
    with k = R2·G3b and G = (R2 + (1 + k)·x)/(R0 - x). With missing, an element that has no
    solution comes back as nan instead of raising ModelError."""
    shape = np.broadcast(np.asarray(x), np.asarray(g3a), np.asarray(g3b)).shape

    def state(i2):
        top = veb8_of(i2) + i2 * r0
        va = top - i2 * x - vos
        vref = top + r2 * (i2 + g3b * top)
        return va, (vref - va) / r1 - g3a * va

    def mismatch(i2):
        va, i1 = state(i2)
        return veb1_of(i1) - va

    # Bracket the last crossing from positive to negative on a log grid first. Where the legs
    # draw more than R1 carries, I1 goes negative at low I2 and the mismatch is negative there
    # too, so the bounds alone do not bracket the solution.
    grid = np.geomspace(low, high, 97)
    signs = np.array([mismatch(np.full(shape, value)) > 0 for value in grid])
    falls = signs[:-1] & ~signs[1:]
    solved = falls.any(axis=0)
    if not (missing or np.all(solved)):
        raise ModelError("no branch solution inside the PNP sweep")
    last = len(grid) - 2 - np.argmax(falls[::-1], axis=0)
    low, high = grid[last].astype(float), grid[last + 1].astype(float)
    for _ in range(40):
        middle = 0.5 * (low + high)
        above = mismatch(middle) > 0
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    i2 = np.where(solved, 0.5 * (low + high), np.nan)
    i1 = state(i2)[1]
    veb1 = veb1_of(i1)
    k = r2 * g3b
    return i1, i2, veb1, veb1 - veb8_of(i2), (r2 + (1 + k) * x) / (r0 - x)


def vref_of(veb1, vos, gain, delta_veb, k=0.0):
    """VREF = (1 + k)·(VEB1 + Vos) + G·(delta VEB + Vos)."""
    return (1 + k) * (veb1 + vos) + gain * (delta_veb + vos)


def resistor_factor(temp, restored):
    """The card's body coefficient, restored on every resistor alike, or none as simulated."""
    if not restored:
        return 1.0
    dt = temp - TNOM_RES
    return 1.0 + TC1 * dt + TC2 * dt * dt


def compose(temps, pnp, net, vos, legs=None, restored=False):
    """VREF and its parts at every temperature, TRIM code and CTRIM code, as arrays indexed
    [temperature, TRIM, CTRIM]. Without legs there is one CTRIM column, with no leg current.
    A code pair where the legs starve Q1, so that no branch solution lies inside the PNP sweep,
    is left as nan; one at CTRIM's reset code is an error."""
    columns = CODES if legs else 1
    shape = (len(temps), CODES, columns)
    names = ("vref", "veb1", "delta_veb", "gain", "k", "i1", "i2")
    out = {name: np.zeros(shape) for name in names}
    for t, temp in enumerate(temps):
        scale = resistor_factor(temp, restored)
        g3a = legs["g3a"][t][None, :] / scale if legs else np.zeros((1, 1))
        g3b = legs["g3b"][t][None, :] / scale if legs else np.zeros((1, 1))
        r2 = net["r2"][t] * scale
        i1, i2, veb1, delta_veb, gain = solve_branches(
            net["r1"][t] * scale, r2, net["x"][t][:, None] * scale, net["r0"][t] * scale, vos[t],
            veb_curve(pnp["current"], pnp["veb1"][t]), veb_curve(pnp["current"], pnp["veb8"][t]),
            g3a=g3a, g3b=g3b, missing=legs is not None)
        outside = ~((i1 >= pnp["current"][0]) & (i1 <= pnp["current"][-1])
                    & (i2 >= pnp["current"][0]) & (i2 <= pnp["current"][-1]))
        reset = outside[:, START_CODE if legs else 0]
        if np.any(reset):
            currents = np.concatenate([i1[:, START_CODE if legs else 0][reset], i2[:, START_CODE if legs else 0][reset]])
            raise ModelError(f"no branch solution inside the PNP sweep at {temp:g} C with CTRIM at its reset code "
                             f"(branch currents {np.nanmin(currents) * 1e6:.3f} to {np.nanmax(currents) * 1e6:.3f} uA)")
        if np.any(outside):
            i1, i2, veb1, delta_veb, gain = (np.where(outside, np.nan, value) for value in (i1, i2, veb1, delta_veb, gain))
        k = np.broadcast_to(r2 * g3b, shape[1:])
        out["vref"][t] = vref_of(veb1, vos[t], gain, delta_veb, k)
        out["veb1"][t], out["delta_veb"][t], out["gain"][t], out["k"][t] = veb1, delta_veb, gain, k
        out["i1"][t], out["i2"][t] = i1, i2
    return out


# figures of the composed VREF

def beta_fit(temps, pnp, current):
    """beta(T) = beta(T1)·(T/T1)^XTB fitted to the unit's IB(T) at its branch current."""
    betas = []
    for t in range(len(temps)):
        ib = float(np.interp(math.log(current[t]), np.log(pnp["current"]), pnp["ib1"][t]))
        betas.append((current[t] - ib) / ib)
    kelvin = np.array(temps) + KELVIN
    xtb, intercept = np.polyfit(np.log(kelvin / T1), np.log(betas), 1)
    return math.exp(intercept), xtb, betas


def fit_curve(temps_c, vref):
    """a, b, c of VREF = a + b·T + c·T·ln T, T in kelvin, by least squares."""
    kelvin = np.asarray(temps_c, dtype=float) + KELVIN
    basis = np.column_stack([np.ones_like(kelvin), kelvin, kelvin * np.log(kelvin)])
    scale = np.abs(basis).max(axis=0)
    solution = np.linalg.lstsq(basis / scale, np.asarray(vref, dtype=float), rcond=None)[0] / scale
    return tuple(float(value) for value in solution)


def reaches(vref_27c, vnom):
    """Whether VNOM lies within the code range at 27 C, to half a step beyond each end."""
    return vref_27c[0] - (vref_27c[1] - vref_27c[0]) / 2 <= vnom <= vref_27c[-1] + (vref_27c[-1] - vref_27c[-2]) / 2


def nearest_code(vref_27c, vnom):
    return int(np.argmin(np.abs(np.asarray(vref_27c) - vnom)))


def inflection(temps, vref, vnom):
    """VREF at 27 C on the trim setting, between codes, with the smallest box."""
    fine = np.linspace(0, CODES - 1, 20 * (CODES - 1) + 1)
    curves = np.array([np.interp(fine, np.arange(CODES), vref[t]) for t in range(len(temps))])
    boxes = (curves.max(axis=0) - curves.min(axis=0)) / vnom / SPAN * 1e6
    best = int(np.argmin(boxes))
    return float(curves[temps.index(TRIM_TEMP), best]), float(fine[best])


def box_middle(vref):
    """Middle of the highest and lowest VREF over temperature, [TRIM, CTRIM] for vref indexed
    [temperature, TRIM, CTRIM]."""
    vref = np.asarray(vref)
    return (vref.max(axis=0) + vref.min(axis=0)) / 2


def best_pair(vref, temps, vnom):
    """(TRIM, CTRIM, box in ppm/C) of the smallest box over temps among the pairs whose box is
    centred on VNOM: for each CTRIM the TRIM that puts the middle of the highest and lowest VREF
    nearest VNOM, where VNOM lies within the TRIM range, then the CTRIM with the smallest box.
    A pair with no solution at some temperature is never taken. None when no CTRIM reaches VNOM."""
    vref = np.asarray(vref)
    span = max(temps) - min(temps)

    # The box is centred rather than 27 C put on VNOM: the curvature holds 27 C near the top of
    # the bow, so a pair aimed at 27 C leaves both ends of the range below VNOM.
    middle = box_middle(vref)
    best = None
    for ctrim in range(vref.shape[2]):
        valid = np.flatnonzero(np.isfinite(middle[:, ctrim]))
        if len(valid) < 2 or not reaches(middle[valid, ctrim], vnom):
            continue
        trim = int(valid[nearest_code(middle[valid, ctrim], vnom)])
        box = bench.box_ppm(vref[:, trim, ctrim], vnom, span)
        if best is None or box < best[2]:
            best = (trim, ctrim, float(box))
    return best


# the whole model from its block simulations

def build(sim, temps, vnom, noise_temp=None, restored=True):
    """Block simulations at the simulator's corner, and VREF composed from them."""
    pnp = pnp_sweeps(sim, temps)
    net = network(sim, temps, vnom)

    # branch currents without offset or legs, which set the amplifier's input level and the
    # voltages at which the legs are simulated
    first = compose(temps, pnp, net, np.zeros(len(temps)))
    va = first["veb1"][:, START_CODE, 0]
    top = va + first["i2"][:, START_CODE, 0] * net["x"][:, START_CODE]
    legs = ctrim_legs(sim, temps, va, top)
    t = temps.index(TRIM_TEMP)
    core_current = (first["i1"][t, START_CODE, 0] + first["i2"][t, START_CODE, 0]
                    + legs["g3a"][t, START_CODE] * va[t] + legs["g3b"][t, START_CODE] * top[t])
    amp = amplifier(sim, temps, va, vnom, core_current, noise_temp=noise_temp)

    model = {"pnp": pnp, "net": net, "first": first, "legs": legs, "amp": amp,
             "simulated": compose(temps, pnp, net, amp["vos"], legs)}
    model["restored"] = compose(temps, pnp, net, amp["vos"], legs, restored=True) if restored else None
    return model


def ctat_part(solution):
    """(1 + k)·VEB1, the part of VREF that CTRIM weighs."""
    return (1 + solution["k"]) * solution["veb1"]


def offset_gain(solution):
    """1 + k + G, the gain from an input offset to VREF."""
    return 1 + solution["k"] + solution["gain"]


# the law that the picker inverts

def tt_law(workdir, pdk_root=None, temps=None):
    """The model's VREF at nominal tt on the schematic core, split into its CTAT part (1 + k)·VEB1
    and the rest, which the picker scales. With temps of 27 C alone it is the one-reading law
    (CTRIM at its reset code); over several temperatures it also holds every code pair.

    The core's C-only extraction changes nothing at DC, so the schematic serves."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    temps = list(temps or [TRIM_TEMP])
    os.makedirs(workdir, exist_ok=True)
    spice_init(workdir)
    sim = Simulator(workdir, tt_header(workdir, pdk_root), schematic_cells(workdir), bench.TRIM_SUPPLY)
    vnom = bench.nominal_voltage()
    model = build(sim, temps, vnom, restored=False)
    solution = model["simulated"]
    vref, ctat = solution["vref"], ctat_part(solution)
    t = temps.index(TRIM_TEMP)
    law = {"source": "model, tt, schematic core", "vnom": vnom, "cpu_s": sim.cpu, "temps_c": temps,
           "ctat_v": ctat[t, :, START_CODE].tolist(), "ptat_v": (vref - ctat)[t, :, START_CODE].tolist()}
    if len(temps) > 1:
        law.update({"vref_v": vref, "ctat_grid_v": ctat, "offset_gain": offset_gain(solution)})
    return law


# bench

def commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + ("+dirty" if git("status", "--porcelain", "--untracked-files=no") else "")


def transistor_run(corner_vdd, vccd, code, workdir, ctrim=START_CODE, name="transistors"):
    """The whole circuit at one code pair over the model's temperatures, one power-up at 27 C and
    an operating point at each temperature."""
    route = bench.DcRoute(vccd, workdir, bench.Point(code, ctrim, TRIM_TEMP, corner_vdd), f"{name}_powerup")
    values = route.read({temp: bench.Point(code, ctrim, temp, corner_vdd) for temp in TEMPS}, name)
    bench.require(values, TEMPS, "temperatures")
    route.report()
    return [values[temp] for temp in TEMPS]


def agreement(model_values, transistor):
    print("| temp (C) | model (V) | transistors (V) | distance (mV) |")
    print("|---|---|---|---|")
    for temp, model_value, measured in zip(TEMPS, model_values, transistor):
        print(f"| {temp:g} | {model_value:.5f} | {measured:.5f} | {(model_value - measured) * 1e3:+.3f} |")
    return max(abs(model_value - measured) for model_value, measured in zip(model_values, transistor)) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true", help="leave out the transistor run")
    parser.add_argument("--pair", action="store_true", default=os.environ.get("MODEL_PAIR") == "1",
                        help="also run the transistors at the predicted code pair (MODEL_PAIR=1)")
    args = parser.parse_args()
    workdir = bench.environment("SIGNOFF_DIR")
    corner = bench.environment("SIGNOFF_CORNER")
    corner_vdd = float(bench.environment("SIGNOFF_VDD"))
    corner_temp = float(bench.environment("SIGNOFF_TEMP"))
    vccd = float(bench.environment("SIGNOFF_VCCD"))
    seed = os.environ.get("SIGNOFF_SEED") or None
    sim = Simulator(os.path.join(workdir, "blocks"), bench.environment("SIGNOFF_HEADER"),
                    bench.environment("SIGNOFF_NETLIST"), corner_vdd)
    vnom = bench.nominal_voltage()

    try:
        rb, rb_source = card_rb(sim), "card"
        model = build(sim, TEMPS, vnom, noise_temp=corner_temp)
        net, amp, pnp, legs = model["net"], model["amp"], model["pnp"], model["legs"]
        first = {name: value[:, :, 0] for name, value in model["first"].items()}
        noise_core = core_noise(sim, corner_temp, operating_point(TEMPS, corner_temp, first, net))
    except ModelError as error:
        sys.exit(f"model: {error}")

    # the one-trim mode: CTRIM at its reset code
    simulated = {name: value[:, :, START_CODE] for name, value in model["simulated"].items()}
    restored = {name: value[:, :, START_CODE] for name, value in model["restored"].items()}
    trim_index = TEMPS.index(TRIM_TEMP)
    hot_index = TEMPS.index(HOT_TEMP)
    corner_index = int(np.argmin(np.abs(np.array(TEMPS) - corner_temp)))
    code = nearest_code(simulated["vref"][trim_index], vnom)
    restored_code = nearest_code(restored["vref"][trim_index], vnom)
    beta_27c, xtb, betas = beta_fit(TEMPS, pnp, simulated["i1"][:, code])
    fit = fit_curve(TEMPS, simulated["vref"][:, code])
    inflection_simulated = inflection(TEMPS, simulated["vref"], vnom)
    inflection_restored = inflection(TEMPS, restored["vref"], vnom)
    box_simulated = bench.box_ppm(simulated["vref"][:, code], vnom, SPAN)
    box_restored = bench.box_ppm(restored["vref"][:, restored_code], vnom, SPAN)
    box_reset = bench.box_ppm(simulated["vref"][:, START_CODE], vnom, SPAN)
    box_reset_restored = bench.box_ppm(restored["vref"][:, START_CODE], vnom, SPAN)
    gain = simulated["gain"][corner_index, START_CODE]
    noise = math.sqrt(noise_core ** 2 + ((1 + gain) * amp["vn"]) ** 2)
    ib_rb = rb * float(np.interp(math.log(simulated["i1"][trim_index, code]), np.log(pnp["current"]),
                                 pnp["ib1"][trim_index]))
    k = net["r1"][trim_index] * legs["g3a"][trim_index]
    difference = simulated["vref"][trim_index, START_CODE] - simulated["vref"][hot_index, START_CODE]
    difference_restored = restored["vref"][trim_index, START_CODE] - restored["vref"][hot_index, START_CODE]

    # the two-reading mode for a nominal part, and the same with the coefficient restored
    pair = best_pair(model["simulated"]["vref"], TEMPS, vnom)
    pair_restored = best_pair(model["restored"]["vref"], TEMPS, vnom)

    print(f"corner {corner}, seed {seed or 'none'}, VNOM {vnom:.3f} V, {len(TEMPS)} temperatures")
    print(f"rb_ohm = {rb:.4g}")
    print(f"RB from the {rb_source}; VEB is swept at forced emitter current, so IB·RB is inside it "
          f"({ib_rb * 1e6:.2f} uV at 27 C)")
    print(f"beta_27c = {beta_27c:.4g}")
    print(f"xtb = {xtb:.4g}")
    print(f"R1 {net['r1'][trim_index] / 1e3:.3f} kOhm, R2 {net['r2'][trim_index] / 1e3:.3f} kOhm, "
          f"R0 {net['r0'][trim_index] / 1e3:.3f} kOhm, Rt loaded {net['rt'][trim_index] / 1e3:.4f} kOhm, "
          f"x at code 63 {net['x'][trim_index][CODES - 1] / 1e3:.4f} kOhm at 27 C")
    print(f"R3a {1 / legs['g3a'][trim_index, START_CODE] / 1e6:.4f} MOhm, "
          f"R3b {1 / legs['g3b'][trim_index, START_CODE] / 1e6:.4f} MOhm at CTRIM {START_CODE}, 27 C; "
          f"R3b/R3a {legs['g3a'][trim_index, START_CODE] / legs['g3b'][trim_index, START_CODE]:.4f} "
          f"against R2/R1 {net['r2'][trim_index] / net['r1'][trim_index]:.4f}")
    steps = np.diff(k)
    print(f"k = R1/R3a from {k[0] * 100:.4f} % at CTRIM 0 to {k[START_CODE] * 100:.4f} % at {START_CODE} "
          f"and {k[-1] * 100:.4f} % at 63, steps {steps.min() * 100:.4f} to {steps.max() * 100:.4f} %, 27 C")
    print(f"k_reset_pct = {k[START_CODE] * 100:.4f}")
    print(f"G from {simulated['gain'][trim_index, 0]:.4f} at code 0 to "
          f"{simulated['gain'][trim_index, CODES - 1]:.4f} at code 63, 27 C, CTRIM {START_CODE}")
    print("| temp (C) | bias (uA) | Vos (uV) | I1 (uA) | I2 (uA) | VEB1 (V) | delta VEB (mV) | "
          "Vt ln(8(R2+x)/R1) (mV) | k (%) | VREF (V) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for t, temp in enumerate(TEMPS):
        ideal = thermal_voltage(temp) * math.log(RATIO * (net["r2"][t] + net["x"][t][code]) / net["r1"][t])
        print(f"| {temp:g} | {amp['bias'][t] * 1e6:.3f} | {amp['vos'][t] * 1e6:.1f} | {simulated['i1'][t, code] * 1e6:.4f} | "
              f"{simulated['i2'][t, code] * 1e6:.4f} | {simulated['veb1'][t, code]:.5f} | "
              f"{simulated['delta_veb'][t, code] * 1e3:.4f} | {ideal * 1e3:.4f} | "
              f"{simulated['k'][t, code] * 100:.4f} | {simulated['vref'][t, code]:.5f} |")
    print(f"predicted_code = {code}")
    print(f"vref_predicted_27c_v = {simulated['vref'][trim_index, code]:.5f}")
    print(f"fit at code {code}: a = {fit[0]:.6g} V, b = {fit[1]:.6g} V/K, c = {fit[2]:.6g} V/K")
    print(f"inflection_simulated_v = {inflection_simulated[0]:.4f}")
    print(f"inflection_restored_v = {inflection_restored[0]:.4f}")
    for name, (volts, place) in (("simulated", inflection_simulated), ("restored", inflection_restored)):
        if place in (0, CODES - 1):
            print(f"the {name} inflection lies at or beyond code {place:g}, the end of the trim range")
    print(f"box_reset_simulated_ppm = {box_reset:.2f}")
    print(f"box_reset_restored_ppm = {box_reset_restored:.2f}")
    print(f"box_simulated_ppm = {box_simulated:.2f}")
    print(f"box_restored_ppm = {box_restored:.2f}")
    print(f"one-trim boxes of the nominal part at CTRIM {START_CODE}: simulated at TRIM {code}, restored "
          f"(the silicon estimate) at TRIM {restored_code}, "
          f"{'met' if max(box_simulated, box_restored) <= BOX_LIMIT else 'UNMET'} against {BOX_LIMIT:g} ppm/C")
    print(f"reset_difference_mv = {difference * 1e3:.4f}")
    print(f"reset_difference_restored_mv = {difference_restored * 1e3:.4f}")
    unsolved = np.isnan(model["simulated"]["vref"]).any(axis=0)
    if unsolved.any():
        print(f"{int(unsolved.sum())} of {CODES * CODES} code pairs have no branch solution at some temperature "
              f"(the lowest CTRIM among them {int(np.argmax(unsolved.any(axis=0)))}): the legs starve Q1")
    for name, found in (("simulated", pair), ("restored", pair_restored)):
        if found is None:
            print(f"no code pair brings the {name} model to VNOM")
        else:
            print(f"pair {name}: TRIM {found[0]}, CTRIM {found[1]}, box {found[2]:.2f} ppm/C")
    if pair is not None:
        print(f"predicted_trim = {pair[0]}")
        print(f"predicted_ctrim = {pair[1]}")
        print(f"box_pair_simulated_ppm = {pair[2]:.2f}")
    if pair_restored is not None:
        print(f"box_pair_restored_ppm = {pair_restored[2]:.2f}")
    print(f"vos_mv = {amp['vos'][corner_index] * 1e3:.4f}")
    print(f"noise_core_uv = {noise_core * 1e6:.4f}")
    print(f"noise_amp_input_uv = {amp['vn'] * 1e6:.4f}")
    print(f"noise_1k_uv = {noise * 1e6:.4f}")
    print(f"block simulations: {sim.cpu:.1f} s of CPU")

    transistor, agree, transistor_pair, agree_pair = None, None, None, None
    if not args.model_only:
        transistor = transistor_run(corner_vdd, vccd, code, workdir)
        print(f"at TRIM {code}, CTRIM {START_CODE}")
        agree = agreement(simulated["vref"][:, code], transistor)
        print(f"agree_mv = {agree:.4f}")
    if args.pair and pair is not None:
        transistor_pair = transistor_run(corner_vdd, vccd, pair[0], workdir, pair[1], "transistors_pair")
        print(f"at TRIM {pair[0]}, CTRIM {pair[1]}")
        agree_pair = agreement(model["simulated"]["vref"][:, pair[0], pair[1]], transistor_pair)
        print(f"agree_pair_mv = {agree_pair:.4f}")

    record = {
        "corner": corner, "seed": int(seed) if seed else None, "source": "model", "commit": commit(),
        "temps_c": TEMPS, "vnom_v": vnom, "predicted_code": code,
        "vref_code_27c_v": simulated["vref"][trim_index].tolist(),
        "vref_trimmed_v": simulated["vref"][:, code].tolist(),
        "transistor_vref_v": transistor, "agree_mv": agree,
        "fit": {"a": fit[0], "b": fit[1], "c": fit[2]},
        "inflection_v": {"simulated": inflection_simulated[0], "restored": inflection_restored[0]},
        "box_ppm": {"simulated": box_simulated, "restored": box_restored},
        "restored_code": restored_code,
        "one_trim_vref_v": {"simulated": simulated["vref"].tolist(), "restored": restored["vref"].tolist()},
        "vos_mv": float(amp["vos"][corner_index] * 1e3), "noise_1k_uv": noise * 1e6,
        "beta_27c": beta_27c, "xtb": xtb, "rb_ohm": rb, "rb_source": rb_source,
        "k_27c": k.tolist(), "reset_difference_mv": difference * 1e3,
        "reset_difference_restored_mv": difference_restored * 1e3,
        "pair": None if pair is None else {"trim": pair[0], "ctrim": pair[1], "box_ppm": pair[2]},
        "transistor_pair_vref_v": transistor_pair, "agree_pair_mv": agree_pair,
        "constants": {"r1_ohm": net["r1"].tolist(), "r2_ohm": net["r2"].tolist(),
                      "r0_ohm": net["r0"].tolist(), "x_ohm": net["x"].tolist(),
                      "g3a_s": legs["g3a"].tolist(), "g3b_s": legs["g3b"].tolist(),
                      "vos_v": amp["vos"].tolist(), "beta": betas},
    }
    folder = os.path.join(ROOT, "build", "model", "seeds" if seed else corner)
    if seed:
        folder = os.path.join(folder, f"seed{int(seed):02d}")
    for place in (workdir, folder):
        os.makedirs(place, exist_ok=True)
        json.dump(record, open(os.path.join(place, "model.json"), "w"), indent=1)
    print(f"model.json in {folder}")


if __name__ == "__main__":
    main()
