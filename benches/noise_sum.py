#!/usr/bin/env python3
"""Output noise of the noise bench as the sum of every device's own contribution.

The kit's channel noise of a fully-on nfet_g5v0d10v5 is negative at most points, and ngspice
subtracts it from its total. Every negative noise source is left out here. The on mux switches
carry a resistor of their on-resistance in the deck (Rsw_h4 for the HI4 switch, Rsw_l8 for the
LO0 switch of group 1 and so on), so their channel noise is taken from that resistor. The kit's
channel noise of every MOS in the core is left out: they are all mux switches, the off ones make
next to none, and the extracted core renumbers them, so they are found by kind, not by name.
The same goes for the CTRIM switches in culvref_ctrim: each sits in series with a leg of megohms,
so its on-resistance adds nothing worth counting.
vn_raw_uv is the simulator's total for the circuit without those resistors.

The vn_*_uv figures after the total split it by device group. The core's devices are told apart
by their model and, for the PNPs, by the emitter net, read from the run's cells.spice.
"""
import os
import re
import sys

LIST = "noise_devices.txt"
STAND_IN = re.compile(r"^onoise_rsw_([hl])(\d+)$")
CHANNEL = re.compile(r"\.xdut\.x(core|ctrim)\.[^.]+\.msky130_fd_pr__nfet_g5v0d10v5\.id$")
SWITCHES = 72 + 30
SWITCHES_ON = 9
CELLS = "cells.spice"
GROUPS = ("q1", "q2", "core_resistors", "core_switches", "ctrim", "amplifier", "other")


def read(path):
    powers = {}
    for line in open(path):
        match = re.match(r"^(onoise\S+)\s*=\s*(\S+)", line)
        if match:
            powers[match.group(1)] = float(match.group(2))
    return powers


def core_devices(path):
    """Instance name of each device of culvref_core in the run's netlist, with its group."""
    kinds = {}
    inside = False
    for line in open(path):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "culvref_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), "")
            if "pnp" in model:
                kinds[words[0]] = {"va": "q1", "e2": "q2"}.get(words[3], "other")
            elif "res_" in model:
                kinds[words[0]] = "core_resistors"
            else:
                kinds[words[0]] = "core_switches"
    return kinds


def group_of(device, kinds):
    if STAND_IN.match(device):
        return "core_switches"
    path = device.split(".")
    if "xdut" not in path or len(path) < path.index("xdut") + 3:
        return "other"
    block, instance = path[path.index("xdut") + 1:path.index("xdut") + 3]
    if block == "xcore":
        return kinds.get(instance, "other")
    return {"xctrim": "ctrim", "xamp": "amplifier"}.get(block, "other")


def owner(name, powers):
    for mark in "._":
        if mark in name and name.rsplit(mark, 1)[0] in powers:
            return name.rsplit(mark, 1)[0]
    return name


def group_powers(powers, devices, dropped, kinds):
    """Each group's noise power at VREF, with the dropped sources taken out of their devices."""
    totals = dict.fromkeys(GROUPS, 0.0)
    for device in devices:
        totals[group_of(device, kinds)] += powers[device]
    for name in dropped:
        totals[group_of(owner(name, powers), kinds)] -= powers[name]
    return totals


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), LIST)
    if not os.path.exists(path):
        sys.exit(f"noise_sum: {path} was not written")
    powers = read(path)
    spectrum = powers.pop("onoise_spectrum", None)
    if spectrum is None or not powers:
        sys.exit(f"noise_sum: no total or no device powers in {path}")
    if any(value != value for value in powers.values()):
        sys.exit("noise_sum: the list holds nan, so it is in V/rtHz; the deck must set sqrnoise")

    # A name is a noise source of a device when the device's own name plus "." or "_" starts it.
    sources = {name for name in powers
               if any(name.rsplit(mark, 1)[0] in powers for mark in "._" if mark in name)}
    devices = set(powers) - sources

    # The devices must add up to the simulator's total, or the names were split wrongly.
    if abs(sum(powers[device] for device in devices) - spectrum) > 1e-6 * spectrum:
        sys.exit("noise_sum: the device powers do not add up to onoise_spectrum")

    stand_ins = [device for device in devices if STAND_IN.match(device)]
    if len(stand_ins) != SWITCHES_ON:
        sys.exit(f"noise_sum: {len(stand_ins)} on-switch resistors, {SWITCHES_ON} expected")
    channels = [name for name in sources if CHANNEL.search(name)]
    if len(channels) != SWITCHES:
        sys.exit(f"noise_sum: {len(channels)} switch channel sources in the core, {SWITCHES} expected")

    negative = [name for name in sources if powers[name] < 0 and name not in channels]
    dropped = sum(powers[name] for name in negative + channels)
    switches = sum(powers[device] for device in stand_ins)

    print(f"vn_1k_uv = {(spectrum - dropped) ** 0.5 * 1e6:.6g}")
    print(f"vn_raw_uv = {(spectrum - switches) ** 0.5 * 1e6:.6g}")
    print(f"vn_switches_uv = {switches ** 0.5 * 1e6:.6g}")
    print(f"negative_sources = {len(negative) + sum(powers[name] < 0 for name in channels)}")

    folder = os.environ.get("SIGNOFF_DIR", ".")
    kinds = core_devices(os.path.join(folder, CELLS))
    if sorted(kinds.values()).count("q1") != 1:
        sys.exit(f"noise_sum: no single Q1 (emitter on VA) in culvref_core of {CELLS}")
    for group, power in group_powers(powers, devices, negative + channels, kinds).items():
        print(f"vn_{group}_uv = {max(power, 0.0) ** 0.5 * 1e6:.6g}")


if __name__ == "__main__":
    main()
