#!/usr/bin/env python3
"""Run the whole-circuit decks at one process corner, temperature and supply through signoff sim,
side by side on the machine's cores, one ngspice thread each."""
import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

TEMP_RANGE = (-40.0, 125.0)
VDD_RANGE = (3.0, 5.5)
VCCD = 1.8
PASSIVES = {"ss": "high", "ff": "low"}
CONFIG = "signoff/culvref.toml"
CARRIED = ("deck", "post", "may_fail", "minutes", "as_printed")


def kit_corners():
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                          "libs.tech", "combined", "corners")
    names = sorted(name[:-6] for name in os.listdir(folder)
                   if name.endswith(".spice") and os.path.isdir(os.path.join(folder, name[:-6])))
    if not names:
        sys.exit(f"sim: no process corners found in {folder}")
    return names


def check(args):
    corners = kit_corners()
    problems = []
    if args.corner not in corners:
        problems.append(f"CORNER={args.corner} is not a corner of the kit; allowed: {' '.join(corners)}")
    if not TEMP_RANGE[0] <= args.temp <= TEMP_RANGE[1]:
        problems.append(f"TEMP={args.temp:g} is outside the specification; allowed: "
                        f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if not VDD_RANGE[0] <= args.vdd <= VDD_RANGE[1]:
        problems.append(f"VDD={args.vdd:g} is outside the specification; allowed: "
                        f"{VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} V")
    if problems:
        sys.exit("\n".join(f"sim: {problem}" for problem in problems))


def point_file(args):
    # one file per point, so that two points can run side by side
    return f"build/sim/point_{args.corner}_{args.temp:g}_{args.vdd:g}.toml"


def write_point(args):
    config = tomllib.load(open(CONFIG, "rb"))
    decks = {bench["name"]: bench for bench in config.get("bench", []) if "deck" in bench}
    unknown = [name for name in args.benches if name not in decks]
    if unknown:
        sys.exit(f"sim: no deck bench named {' '.join(unknown)} in {CONFIG}")
    lines = ['kind = "models"', 'kit = "sky130"', "",
             "[[corner]]", 'name = "point"', f'process = "{args.corner}"',
             f"vdd = {args.vdd}", f"temp = {args.temp}", f"params = {{vccd = {VCCD}}}"]
    if args.corner in PASSIVES:
        lines += [f'res = "{PASSIVES[args.corner]}"', f'cap = "{PASSIVES[args.corner]}"']
    lines += ["", "[models]", f'no_liberty = "{config["models"]["no_liberty"]}"', "", "[library]",
              "cells = [" + ", ".join(f'"{cell}"' for cell in config["library"]["cells"]) + "]",
              f'schematic = "{config["library"]["schematic"]}"']
    # the drawn core's layout key comes along, so the point simulates what sign-off does
    for cell in config.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    if "spice" in config:
        lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in config["spice"].items()]
    for name in args.benches:
        lines += ["", "[[bench]]", f'name = "{name}"']
        lines += [f"{key} = {toml_value(decks[name][key])}" for key in CARRIED if key in decks[name]]
    path = point_file(args)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    open(path, "w").write("\n".join(lines) + "\n")
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    return path, f"{', '.join(drawn)} extracted, other blocks schematic" if drawn else "schematic"


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return str(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args()
    check(args)
    point, netlists = write_point(args)
    print(f"process {args.corner}, {args.temp:g} C, VDD {args.vdd:g} V, VCCD {VCCD:g} V ({netlists})", flush=True)
    results = run_all(point, args.benches, os.cpu_count() or 1)
    failed = []
    for name, result in zip(args.benches, results):
        print(f"== {name}")
        print(result.stdout + result.stderr, end="", flush=True)
        if result.returncode != 0:
            failed.append(name)
    if failed:
        sys.exit(f"sim: {' '.join(failed)} did not run")


def run_all(point, benches, cores):
    """Every bench through signoff sim, at most cores at a time, each into a run folder of its own
    so that no two runs empty each other's; the results in bench order."""
    stem = os.path.splitext(point)[0]

    def one(name):
        return subprocess.run(["signoff", "sim", point, name, "--corner", "point", "--out", f"{stem}_{name}"],
                              capture_output=True, text=True)

    with ThreadPoolExecutor(max_workers=max(1, min(cores, len(benches)))) as pool:
        return list(pool.map(one, benches))


if __name__ == "__main__":
    main()
