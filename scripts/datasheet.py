#!/usr/bin/env python3
"""Write doc/datasheet.rst and its plots from the last sign-off runs and the model's files."""
import argparse
import glob
import json
import math
import os
import re
import shutil
import statistics
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["culvref_core", "culvref_ctrim", "culvref_shift", "culvref_amp", "culvref_bias", "culvref_startup",
         "culvref_trim"]
# drawn leaves, each with its own sign-off configuration and one row on the block alone
LEAVES = {"culvref_core": ("core_balance", "VREF at balance against VNOM, reset code"),
          "culvref_ctrim": ("ctrim_ratio", "R3a to R3b current ratio against 4, reset code"),
          "culvref_bias": ("amp_bias_current", "amplifier bias current IBAMP"),
          "culvref_startup": ("startup_release", "VREF at which the start-up lets go")}

# command benches that simulate no analog cell, and what their figures come from
LOGIC_SOURCES = {"logic": "RTL in Icarus", "flow": "routed trim logic"}
LOGIC_ROWS = [("logic_bench", "testbench failures"), ("logic_setup_slack", "worst setup slack"),
              ("logic_hold_slack", "worst hold slack"), ("logic_route_violations", "violations after routing")]
CODES = 64
MODEL_BENCHES = ("model", "model_seeds")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


def read_text(path, what):
    if not os.path.isfile(path):
        fail(f"missing {what}: {path}")
    return open(path).read()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{what}: {text} is not finite")
    return value


# configuration

def read_config(path):
    """Rows and corners of a signoff configuration, its includes merged in."""
    config = tomllib.loads(read_text(path, "signoff configuration"))
    rows, corners = {}, []
    include = config.get("include")
    if include:
        rows, corners = read_config(os.path.join(ROOT, include))
    for row in config.get("spec", []):
        rows[row["name"]] = row
    corners = corners + config.get("corner", [])
    return rows, corners


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def worst(entries, row):
    """The entry farthest on the failing side: largest against a max, smallest against a min."""
    if not entries:
        fail(f"no values for row {row['name']}")
    if "max" in row:
        return max(entries, key=lambda entry: entry["value"])
    return min(entries, key=lambda entry: entry["value"])


# a run of signoff

def parse_where(text, corners):
    """'ss_cold temp=27 sample 13' -> ('ss_cold', {'temp': '27', 'sample': '13'})."""
    corner, _, rest = text.partition(",")
    head = corner.split()
    if not head or head[0] not in corners:
        fail(f"values.csv: no known corner in '{text}'")
    attributes = {}
    words = head[1:]
    while words:
        word = words.pop(0)
        if "=" in word:
            key, value = word.split("=", 1)
            attributes[key] = value
        elif word == "sample" and words:
            attributes["sample"] = words.pop(0)
        else:
            fail(f"values.csv: cannot read '{text}'")
    if rest.strip():
        attributes["statistic"] = rest.strip()
    return head[0], attributes


def folder_of(where):
    """Run folder of one row entry, named as signoff names it: 'tt temp=-40' -> 'tt_temp_-40'."""
    return where.replace(", ", "_").replace(" ", "_").replace("=", "_")


STATUS = re.compile(r"^(met|missed|not measured)(?: on the (?:schematic|layout|extracted \w+))?( \(stretch\))?$")


class Run:
    def __init__(self, folder, label, corners):
        self.folder = folder
        self.label = label
        self.corners = corners
        self.values = self.read_values()
        self.status = self.read_table()
        report = os.path.join(folder, "report.json")
        self.report = json.loads(read_text(report, "signoff report")) if os.path.exists(report) else None

    def path(self, *parts):
        return os.path.join(self.folder, *parts)

    def read_values(self):
        text = read_text(self.path("spec", "values.csv"), "signoff values table")
        lines = text.splitlines()
        if not lines or lines[0] != "row,where,value,unit,netlist":
            fail(f"{self.path('spec', 'values.csv')}: unexpected header")
        values = {}
        for line in lines[1:]:
            match = re.match(r'^(\w+),("[^"]*"|[^,]*),([^,]*),([^,]*),(\w+)$', line)
            if not match:
                fail(f"{self.path('spec', 'values.csv')}: cannot read '{line}'")
            name, where, value, unit, _ = match.groups()
            where = where.strip('"')
            corner, attributes = parse_where(where, self.corners)
            values.setdefault(name, []).append({
                "where": where, "corner": corner, "attributes": attributes,
                "value": number(value, f"values.csv row {name} at {where}"), "unit": unit})
        return values

    def read_table(self):
        path = self.path("spec", "table.md")
        status = {}
        for line in read_text(path, "signoff table").splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8:
                fail(f"{path}: cannot read '{line}'")
            match = STATUS.match(cells[7])
            if not match:
                fail(f"{path}: unknown status '{cells[7]}'")
            status[cells[0]] = (match.group(1), bool(match.group(2)))
        return status

    def bench_runs(self, bench):
        folders = sorted(glob.glob(self.path("spec", bench, "*", "")))
        return {os.path.basename(folder.rstrip("/")): folder for folder in folders}

    def pending(self, name):
        if self.report:
            for item in self.report["checks"].get("spec", {}).get("items", []):
                if item["name"] == name:
                    return item.get("pending") or item.get("text")
        return None


def subcircuits(text):
    """Each .subckt of a netlist by name, its text from .subckt to .ends."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def cell_netlists(run_folder, bench_folder):
    """Which netlist of the run each project cell in a bench run came from: extracted or schematic."""
    used = subcircuits(read_text(os.path.join(bench_folder, "cells.spice"), "cells of a bench run"))
    sources = {}
    for cell in CELLS:
        if cell not in used:
            continue
        matches = []
        for kind, name in (("extracted", f"{cell}.spice"), ("schematic", f"{cell}.schematic.spice")):
            path = os.path.join(run_folder, "netlists", name)
            if os.path.exists(path) and subcircuits(open(path).read()).get(cell) == used[cell]:
                matches.append(kind)
        if len(matches) != 1:
            fail(f"{bench_folder}: {cell} matches {len(matches)} netlists of {run_folder}/netlists")
        sources[cell] = matches[0]
    if not sources:
        fail(f"{bench_folder}: no cell of culvref in cells.spice")
    return sources


def source_label(sources):
    extracted = sorted(cell for cell, kind in sources.items() if kind == "extracted")
    if not extracted:
        return "schematic"
    if len(extracted) == len(sources):
        return "extracted"
    if extracted == ["culvref_core"]:
        return "extracted core"
    if extracted == sorted(LEAVES):
        return "extracted leaves"
    return "extracted " + ", ".join(extracted)


def corner_of(folder_name, corners):
    """'ss_cold_temp_27_sample_3' -> 'ss_cold'."""
    found = [c for c in corners if folder_name == c or folder_name.startswith(c + "_")]
    if len(found) != 1:
        fail(f"no single known corner in the run folder name {folder_name}")
    return found[0]


def by_corner(folders, corners):
    """Run folders of a bench with one run a corner, keyed by corner."""
    keyed = {}
    for name, folder in folders.items():
        corner = corner_of(name, corners)
        if corner in keyed:
            fail(f"more than one run at {corner}: {keyed[corner]} and {folder}")
        keyed[corner] = folder
    return keyed


def every_corner(run, bench, corners):
    """Run folders of a bench keyed by corner, or a stop when a corner has none."""
    folders = by_corner(run.bench_runs(bench), corners)
    missing = [c for c in corners if c not in folders]
    if missing:
        fail(f"{run.folder}: no {bench} run at {', '.join(missing)}")
    return folders


def log_figures(path):
    """The last 'name = number' line of each name in a log."""
    figures = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", read_text(path, "bench log"), re.M):
        figures[name] = number(value, f"{path}: {name}")
    return figures


def log_figure(path, name):
    figures = log_figures(path)
    if name not in figures:
        fail(f"{path}: no line '{name} = number'")
    return figures[name]


def read_curve(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = read_text(path, "curve").splitlines()
    if not lines or lines[0].split() != columns:
        fail(f"{path}: header is not {' '.join(columns)}")
    data = [[] for _ in columns]
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(columns):
            fail(f"{path}: cannot read '{line}'")
        for index, field in enumerate(fields):
            data[index].append(number(field, path))
    if len(data[0]) < 2:
        fail(f"{path}: fewer than two points")
    return data


# tc and trim command logs

def read_tc(path):
    """Trim code at 27 C and VREF at each temperature from a tc bench's command log."""
    text = read_text(path, "tc command log")
    codes = re.findall(rf"^code (\d+): ({NUMBER}) V at 27 C, 3\.3 V$", text, re.M)
    temps = [(number(temp, path), number(volts, path))
             for temp, volts in re.findall(rf"^at ({NUMBER}) C: ({NUMBER}) V$", text, re.M)]
    if len(codes) != 1 or len(temps) < 2:
        fail(f"{path}: no trim code or fewer than two temperatures")
    return {"code": int(codes[0][0]), "temps": [t for t, _ in temps], "vref": [v for _, v in temps]}


def read_walk(path):
    """VREF at every code from the tc bench's operating points at all 64 codes."""
    pairs = re.findall(rf"^at code (\d+): ({NUMBER}) V$", read_text(path, "tc command log"), re.M)
    walk = {int(code): number(volts, path) for code, volts in pairs}
    if len(pairs) != CODES or sorted(walk) != list(range(CODES)):
        fail(f"{path}: the walk does not hold each of the {CODES} codes once")
    return [walk[code] for code in range(CODES)]


def read_trim_code(path):
    codes = re.findall(r"^code (\d+): ", read_text(path, "trim command log"), re.M)
    if len(codes) != 1:
        fail(f"{path}: expected one trimmed code, found {len(codes)}")
    return int(codes[0])


TC2_READINGS = re.compile(rf"^readings at TRIM 32, CTRIM 32, 3\.3 V: ({NUMBER}) V at 27 C, ({NUMBER}) V at 125 C$", re.M)
TC2_PAIR = re.compile(r"^picked TRIM (\d+), CTRIM (\d+) from ", re.M)


def read_tc2(path):
    """Readings, picked pair, VREF over temperature and supply, box2 and error2 from a tc2 command log."""
    text = read_text(path, "tc2 command log")
    readings = TC2_READINGS.findall(text)
    pairs = TC2_PAIR.findall(text)
    if len(readings) != 1 or len(pairs) != 1:
        fail(f"{path}: expected one pair of readings and one picked TRIM and CTRIM")
    temps = [(number(temp, path), number(volts, path))
             for temp, volts in re.findall(rf"^at ({NUMBER}) C: ({NUMBER}) V$", text, re.M)]
    supplies = [(number(supply, path), number(volts, path))
                for supply, volts in re.findall(rf"^at ({NUMBER}) V: ({NUMBER}) V$", text, re.M)]
    if len(temps) < 2 or len(supplies) < 2:
        fail(f"{path}: fewer than two temperatures or supplies after the pick")
    figures = log_figures(path)
    for name in ("box2_ppm", "error2_pct"):
        if name not in figures:
            fail(f"{path}: no line '{name} = number'")
    return {"readings": tuple(number(v, path) for v in readings[0]), "trim": int(pairs[0][0]),
            "ctrim": int(pairs[0][1]), "temps": [t for t, _ in temps], "vref": [v for _, v in temps],
            "supplies": [s for s, _ in supplies], "vref_supply": [v for _, v in supplies],
            "box2": figures["box2_ppm"], "error2": figures["error2_pct"]}


# The post-processor also prints vn_raw_uv and vn_switches_uv, which are not part of the split.
NOISE_GROUPS = [("q1", "Q1"), ("q2", "Q2"), ("core_resistors", "core resistors"),
                ("core_switches", "tap mux switches"), ("ctrim", "culvref_ctrim"),
                ("amplifier", "culvref_amp"), ("other", "other blocks")]
NOISE_OTHERS = {"vn_1k_uv", "vn_raw_uv", "vn_switches_uv"}


def read_noise(path):
    """Total noise at 1 kHz and its split by device group from the noise bench's post-processor log."""
    figures = log_figures(path)
    names = {name for name in figures if re.fullmatch(r"vn_\w+_uv", name)}
    known = NOISE_OTHERS | {f"vn_{group}_uv" for group, _ in NOISE_GROUPS}
    missing = sorted(known - names)
    if missing:
        fail(f"{path}: no line {', '.join(missing)}")
    if names - known:
        fail(f"{path}: noise group {', '.join(sorted(names - known))} is not in the datasheet's split")
    total = figures["vn_1k_uv"]
    groups = {group: figures[f"vn_{group}_uv"] for group, _ in NOISE_GROUPS}
    # the groups are powers that add up to the total, printed to six digits
    if abs(math.sqrt(sum(value ** 2 for value in groups.values())) - total) > 1e-3 * total:
        fail(f"{path}: the noise groups do not add up to vn_1k_uv = {total}")
    return {"total": total, "groups": groups}


CTRIM_AREA = ["r3a", "r3b", "dummies", "switches", "ring_routing"]


def read_ctrim_area(path):
    """Area estimate of culvref_ctrim, written into its netlist's comments by scripts/ctrim_gen.py."""
    found = dict(re.findall(rf"^\* (\w+)_um2 = ({NUMBER})$", read_text(path, "culvref_ctrim netlist"), re.M))
    missing = [name for name in CTRIM_AREA + ["area_estimate"] if name not in found]
    if missing:
        fail(f"{path}: no comment line '* {missing[0]}_um2 = number' (make ctrim-netlist)")
    area = {name: number(found[name], path) for name in CTRIM_AREA + ["area_estimate"]}
    if abs(sum(area[name] for name in CTRIM_AREA) - area["area_estimate"]) > len(CTRIM_AREA):
        fail(f"{path}: the parts of the area estimate do not add up to area_estimate_um2")
    return area


LOOP_LINE = re.compile(rf"^code (\d+)(?:, ctrim (\d+))?: VREF line ({NUMBER}) deg at ({NUMBER}) hz, "
                       rf"MP_out gate ({NUMBER}) deg at ({NUMBER}) hz$", re.M | re.I)


def read_loop(path):
    """Margin and crossover of both probes at each code of a loop run."""
    cases = []
    for code, ctrim, main, main_hz, gate, gate_hz in LOOP_LINE.findall(read_text(path, "loop log")):
        ctrim = int(ctrim or 32)
        for probe, pm, hz in (("vref", main, main_hz), ("gate", gate, gate_hz)):
            cases.append({"code": int(code), "ctrim": ctrim, "probe": probe, "pm": number(pm, path),
                          "hz": number(hz, path)})
    if not cases:
        fail(f"{path}: no 'code N: VREF line ...' lines")
    return cases


def code_label(case):
    return str(case["code"]) if case["ctrim"] == 32 else f"{case['code']}, CTRIM {case['ctrim']}"


def loop_curve_name(case):
    suffix = "" if case["ctrim"] == 32 else f"_{case['ctrim']}"
    return f"loop_{case['probe']}_{case['code']}{suffix}.txt"


def lowest_margin(cases):
    return min(cases, key=lambda case: case["pm"])


def code_steps(walk):
    steps = [high - low for low, high in zip(walk, walk[1:])]
    return min(steps), max(steps)


def peak(time, values, margin=0.05):
    """Highest value of a waveform, when it was reached, and how long the waveform spent more than
    margin above its last value."""
    index = max(range(len(values)), key=lambda k: values[k])
    limit = values[-1] * (1 + margin)
    above = sum(later - earlier for earlier, later, value in zip(time, time[1:], values) if value > limit)
    return values[index], time[index], above


def overshoot_note(peaks):
    above = max(entry[2] for entry in peaks.values())
    if above > 0:
        return (f"VREF overshoots while the loop closes and stays more than 5 % above its final value for at "
                f"most {1e6 * above:.1f} us (the peak column and this time are read from the plot's run).")
    return "VREF never rises more than 5 % above its final value (the peak column is read from the plot's run)."


def spread(values):
    mean = statistics.fmean(values)
    return {"mean": mean, "sigma_pct": 100 * statistics.stdev(values) / mean,
            "least": min(values), "greatest": max(values), "count": len(values)}


# model

MODEL_NUMBERS = ["vos_mv", "noise_1k_uv", "beta_27c", "xtb", "rb_ohm"]
MODEL_PAIRS = {"fit": ["a", "b", "c"], "inflection_v": ["simulated", "restored"],
               "box_ppm": ["simulated", "restored"]}


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_json_object(path, what):
    """A JSON file that holds one object, or a stop that names the file."""
    try:
        value = json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        fail(f"{path}: not JSON ({error})")
    if not isinstance(value, dict):
        fail(f"{path}: not a JSON object")
    return value


def read_model(path):
    """One model.json, checked against the model's schema."""
    model = read_json_object(path, "model file")

    def need(key, check, what):
        if key not in model:
            fail(f"{path}: no {key}")
        if not check(model[key]):
            fail(f"{path}: {key} is not {what}")

    def numbers(count):
        return lambda value: isinstance(value, list) and len(value) == count and all(map(is_number, value))

    need("source", lambda value: value == "model", "'model'")
    need("corner", lambda value: isinstance(value, str) and value, "a corner name")
    need("seed", lambda value: value is None or (isinstance(value, int) and not isinstance(value, bool)),
         "a seed or null")
    need("commit", lambda value: isinstance(value, str) and value, "a commit")
    need("temps_c", lambda value: isinstance(value, list) and len(value) >= 2 and all(map(is_number, value)),
         "a list of temperatures")
    temps = len(model["temps_c"])
    need("predicted_code", lambda value: isinstance(value, int) and not isinstance(value, bool)
         and 0 <= value < CODES, f"a code from 0 to {CODES - 1}")
    need("vref_code_27c_v", numbers(CODES), f"{CODES} voltages")
    need("vref_trimmed_v", numbers(temps), f"{temps} voltages, one a temperature")
    need("transistor_vref_v", lambda value: value is None or numbers(temps)(value), f"null or {temps} voltages")
    need("agree_mv", lambda value: value is None or is_number(value), "null or a number")
    for key, names in MODEL_PAIRS.items():
        need(key, lambda value, names=names: isinstance(value, dict)
             and all(is_number(value.get(name)) for name in names), f"an object with {', '.join(names)}")
    for key in MODEL_NUMBERS:
        need(key, is_number, "a number")
    need("rb_source", lambda value: isinstance(value, str) and value, "a text")
    return model


def read_models(pattern, what):
    paths = sorted(glob.glob(pattern, recursive=True))
    if not paths:
        fail(f"missing {what}: no file matches {pattern}")
    return [read_model(path) for path in paths]


def model_corners(models, corners):
    by_corner = {}
    for model in models:
        if model["corner"] in by_corner:
            fail(f"two sign-off model files for corner {model['corner']}")
        if model["agree_mv"] is None:
            fail(f"the sign-off model file of {model['corner']} has no agree_mv")
        by_corner[model["corner"]] = model
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        fail(f"no sign-off model file for corner {', '.join(missing)}")
    return by_corner


SEED_ROUTES = [("one_reading", "one-reading route"), ("two_readings", "two-reading route")]


def read_seed_trim(path):
    """One seed_trim.json of the model's seed run, checked against what scripts/seed_trim.py writes."""
    record = read_json_object(path, "seed file")

    def need(value, check, what):
        if not check(value):
            fail(f"{path}: {what}")

    is_code = lambda value: isinstance(value, int) and not isinstance(value, bool) and 0 <= value < CODES
    need(record.get("source"), lambda value: value == "model", "source is not 'model'")
    need(record.get("corner"), lambda value: isinstance(value, str) and value, "no corner")
    need(record.get("seed"), lambda value: isinstance(value, int) and not isinstance(value, bool), "no seed")
    need(record.get("commit"), lambda value: isinstance(value, str) and value, "no commit")
    temps = record.get("temps_c")
    need(temps, lambda value: isinstance(value, list) and len(value) >= 2 and all(map(is_number, value)),
         "no temps_c (a seed run before the curves were written; run make model-seeds)")
    for route, _ in SEED_ROUTES:
        if route not in record:
            fail(f"{path}: no {route}")
        value = record[route]
        if value is None:
            continue
        need(value, lambda value: isinstance(value, dict) and is_code(value.get("trim"))
             and is_code(value.get("ctrim")) and is_number(value.get("box_ppm")),
             f"{route} is not null or a TRIM, CTRIM and box_ppm")
        need(value.get("vref_v"), lambda curve: isinstance(curve, list) and len(curve) == len(temps)
             and all(map(is_number, curve)), f"{route} has no vref_v of {len(temps)} voltages")
    return record


def read_seed_run(folder, corners):
    """seed_trim.json of every seed at every corner, as make model-seeds writes them."""
    paths = sorted(glob.glob(os.path.join(folder, "*", "seed*", "seed_trim.json")))
    if not paths:
        fail(f"missing the model's seed run: no {folder}/<corner>/seedNN/seed_trim.json (make model-seeds)")
    by_corner = {}
    for path in paths:
        record = read_seed_trim(path)
        corner = os.path.basename(os.path.dirname(os.path.dirname(path)))
        if record["corner"] != corner:
            fail(f"{path}: corner {record['corner']} in the folder of {corner}")
        if corner not in corners:
            fail(f"{path}: {corner} is not a corner of the specification")
        by_corner.setdefault(corner, []).append(record)
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        fail(f"{folder}: the seed run has no seeds at {', '.join(missing)}")
    for corner, records in by_corner.items():
        seeds = [record["seed"] for record in records]
        if len(set(seeds)) != len(seeds):
            fail(f"{folder}/{corner}: a seed appears twice")
        by_corner[corner] = sorted(records, key=lambda record: record["seed"])
    return by_corner


def seed_summary(records):
    """Box over the seeds of one corner for each route: median, worst seed, count above 50 ppm/C, and
    the seeds for which the route picked no codes."""
    summary = {"count": len(records)}
    for route, _ in SEED_ROUTES:
        picked = [record for record in records if record[route] is not None]
        boxes = [record[route]["box_ppm"] for record in picked]
        top = max(picked, key=lambda record: record[route]["box_ppm"]) if picked else None
        summary[route] = {"median": statistics.median(boxes) if boxes else None,
                          "worst": top[route]["box_ppm"] if top else None, "seed": top["seed"] if top else None,
                          "over": sum(box > 50 for box in boxes),
                          "unpicked": [record["seed"] for record in records if record[route] is None]}
    return summary


def seed_run_label(by_corner, folder):
    commits = sorted({record["commit"] for records in by_corner.values() for record in records})
    counts = sorted({len(records) for records in by_corner.values()})
    seeds = " or ".join(str(count) for count in counts)
    return f"model seed run in {folder}, {seeds} seeds a corner, model commit {', '.join(commits)}"


# text

DECIMALS = {"V": 4, "dB": 1, "deg": 1, "us": 1, "uA": 1, "ppm/C": 1, "uV/rtHz": 2, "LSB": 0}


def fmt(value, unit=""):
    if unit == "LSB" and not float(value).is_integer():
        # a code distance is whole, a bit weight error is a fraction of an LSB
        text = f"{value:.3g}"
    elif unit in DECIMALS:
        text = f"{value:.{DECIMALS[unit]}f}"
    else:
        text = f"{value:.3g}"
    return f"{text} {unit}".strip()


def table(header, rows):
    """An RST simple table."""
    rows = [[str(cell) if str(cell) else "-" for cell in row] for row in rows]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule, ""])


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


class Sheet:
    """Figures of the runs, looked up by row and bench, each with its source and run."""

    def __init__(self, runs, leaf_runs, rows, leaf_rows, corners):
        self.runs = runs
        self.leaf_runs = leaf_runs
        self.rows = rows
        self.leaf_rows = leaf_rows
        self.corners = corners
        self.sources = {}

    def run_of_row(self, name):
        for run in self.runs:
            if name in run.values:
                return run
        return None

    def run_of_bench(self, bench, filename=None):
        """The first run holding this bench at every run folder, and the file in each if asked."""
        for run in self.runs:
            folders = run.bench_runs(bench)
            if folders and (filename is None
                            or all(os.path.exists(os.path.join(f, filename)) for f in folders.values())):
                return run
        wanted = f"spec/{bench}/*/{filename}" if filename else f"spec/{bench}"
        fail(f"no run holds {wanted} ({', '.join(run.folder for run in self.runs)})")

    def source(self, run, bench):
        key = (run.folder, bench)
        if key not in self.sources:
            labels = {source_label(cell_netlists(run.folder, folder)) for folder in run.bench_runs(bench).values()}
            if len(labels) != 1:
                fail(f"{run.folder}: runs of bench {bench} used different netlists ({', '.join(sorted(labels))})")
            self.sources[key] = labels.pop()
        return self.sources[key]

    def row(self, name, leaf=None):
        rows = self.leaf_rows[leaf] if leaf else self.rows
        if name not in rows:
            fail(f"row {name} is in no configuration")
        row = rows[name]
        runs = [self.leaf_runs[leaf]] if leaf else self.runs
        key = row.get("about", name)
        for run in runs:
            if key not in run.status:
                continue
            status, stretch = run.status[key]
            bench = row["figure"].split(".")[0]
            result = {"row": row, "run": run, "status": status, "stretch": stretch or row.get("stretch", False)}
            if status == "not measured":
                result["reason"] = run.pending(name)
                if name in run.values:
                    fail(f"{run.folder}: row {name} is not measured but has values")
                if any(key in later.status and later.status[key][0] != "not measured" for later in runs):
                    continue
                return result
            entries = run.values.get(name)
            if not entries:
                fail(f"{run.folder}: row {name} is {status} but has no values")
            result.update(entries=entries, worst=worst(entries, row),
                          source=("model" if bench in MODEL_BENCHES else LOGIC_SOURCES[bench]
                                  if bench in LOGIC_SOURCES else self.source(run, bench)))
            result["corners"] = {corner: worst([e for e in entries if e["corner"] == corner], row)
                                 for corner in self.corners if any(e["corner"] == corner for e in entries)}
            return result
        fail(f"row {name} is in no run's spec/table.md ({', '.join(run.folder for run in runs)})")


def status_text(result):
    return result["status"] + (" (stretch)" if result["stretch"] else "")


def corner_cells(result, unit, corners):
    if "corners" not in result:
        return ["not measured"] * len(corners)
    return [fmt(result["corners"][corner]["value"], unit) if corner in result["corners"] else "-"
            for corner in corners]


# plots

def figure_axes(rows=1, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(5.4, height), dpi=100, sharex=True, squeeze=False)
    return plt, figure, [axis for (axis,) in axes]


def finish(plt, figure, axes, title, caption, path):
    axes[0].set_title(f"{title}\n{caption}", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_temperature(tc, caption, path):
    plt, figure, (axis,) = figure_axes()
    for corner, data in tc.items():
        axis.plot(data["temps"], [1e3 * v for v in data["vref"]], marker="o", markersize=2,
                  label=f"{corner}, code {data['code']}")
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("VREF (mV)", fontsize=8)
    finish(plt, figure, [axis], "VREF after trim at 27 C, 3.3 V, at the corner's VDD", caption, path)


def plot_code(walks, caption, path):
    plt, figure, (axis,) = figure_axes()
    for corner, walk in walks.items():
        axis.plot(range(CODES), [1e3 * v for v in walk], marker="o", markersize=1.5, label=corner)
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("VREF (mV)", fontsize=8)
    finish(plt, figure, [axis], "VREF against the trim code at 27 C, 3.3 V", caption, path)


def plot_seeds(by_corner, vnom, caption, path):
    plt, figure, axes = figure_axes(2, 4.6)
    colors = {corner: f"C{index}" for index, corner in enumerate(by_corner)}
    for axis, (route, title) in zip(axes, SEED_ROUTES):
        for corner, records in by_corner.items():
            label = corner
            for record in records:
                if record[route] is None:
                    continue
                axis.plot(record["temps_c"], [1e3 * v for v in record[route]["vref_v"]], color=colors[corner],
                          linewidth=0.7, alpha=0.7, label=label)
                label = None
        axis.axhline(1e3 * vnom, color="grey", linestyle=":", linewidth=1)
        axis.set_ylabel("VREF (mV)", fontsize=8)
        axis.text(0.02, 0.04, title, transform=axis.transAxes, fontsize=7)
    axes[-1].set_xlabel("temperature (C)", fontsize=8)
    finish(plt, figure, axes, "VREF of each mismatch seed after trim, model", caption, path)


def plot_psrr(curves, caption, path):
    plt, figure, (axis,) = figure_axes()
    for corner, (frequency, rejection) in curves.items():
        axis.semilogx(frequency, rejection, label=corner)
    axis.axhline(40, color="grey", linestyle=":", linewidth=1)
    axis.axvline(10e3, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("rejection (dB)", fontsize=8)
    finish(plt, figure, [axis], "Supply rejection, rated load, reset code", caption, path)


def plot_loop(curve, case, where, caption, path):
    plt, figure, (gain_axis, phase_axis) = figure_axes(2, 4.0)
    frequency, gain, phase = curve
    gain_axis.semilogx(frequency, gain)
    phase_axis.semilogx(frequency, phase)
    for axis in (gain_axis, phase_axis):
        axis.axvline(case["hz"], color="grey", linestyle=":", linewidth=1)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)", fontsize=8)
    phase_axis.set_ylabel("phase (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
    probe = "VREF line" if case["probe"] == "vref" else "MP_out gate"
    title = (f"Loop gain at {where}, code {code_label(case)}, {probe} probe: "
             f"{case['pm']:.1f} deg at {case['hz'] / 1e3:.0f} kHz")
    finish(plt, figure, [gain_axis, phase_axis], title, caption, path)


def plot_transient(curves, start, end, title, caption, path):
    plt, figure, (supply_axis, vref_axis) = figure_axes(2, 4.0)
    for label, (time, vref, vdd) in curves.items():
        shown = [k for k, t in enumerate(time) if start <= t <= end]
        lines = vref_axis.plot([1e6 * time[k] for k in shown], [vref[k] for k in shown], linewidth=1, label=label)
        supply_axis.plot([1e6 * time[k] for k in shown], [vdd[k] for k in shown], linewidth=1,
                         color=lines[0].get_color())
    supply_axis.set_ylabel("VDD (V)", fontsize=8)
    vref_axis.set_ylabel("VREF (V)", fontsize=8)
    vref_axis.set_xlabel("time (us)", fontsize=8)
    finish(plt, figure, [supply_axis, vref_axis], title, caption, path)


# the document

ENTRIES = [
    ("VREF, untrimmed", "vref_typical", "V", "reset code, 27 C, 3.3 V"),
    ("VREF error against VNOM, untrimmed", "vref_corners", "%", "reset code"),
    ("error after trim", "trim_error", "%", "trimmed at 27 C, 3.3 V, worst of 3.0 to 5.5 V and 20 seeds"),
    ("box temperature coefficient", "tc_box", "ppm/C", "-40 to 125 C after trim"),
    ("error after the two-reading trim", "error2", "%", "trimmed at 27 and 125 C, 27 C, worst of 3.0 to 5.5 V"),
    ("box after the two-reading trim", "box2", "ppm/C", "-40 to 125 C, nominal part"),
    ("box over seeds, two-reading trim", "seed_box2", "ppm/C", "model, worst seed"),
    ("box over seeds, one-reading trim", "seed_box1", "ppm/C", "model, worst seed"),
    ("CTRIM bit weight error", "ctrim_weight", "LSB", "27 C, TRIM 32, worst bit"),
    ("supply current", "supply_current", "uA", "3.3 V, 27 C, load current excluded"),
    ("supply rejection at 10 kHz", "psrr_10k", "dB", "rated load, reset code"),
    ("recovery to 0.1 % after a supply step", "line_recovery", "us", "VDD 3.0 to 5.5 V and back, 1 us edges"),
    ("output noise at 1 kHz", "noise_1k", "uV/rtHz", "rated load, reset code"),
    ("phase margin", "phase_margin", "deg", "rated load, TRIM and CTRIM 0 and 63 in four pairs and 32, -40 and 125 C"),
    ("phase margin, ss at 125 C", "phase_margin_ss_hot", "deg", "ss, 125 C, 5.5 V"),
    ("start-up time to 1 %", "startup", "us", "10 us VDD ramp from zero to 3.0 and to 5.5 V"),
    ("start-up final value against VNOM", "startup_level", "%", "as start-up"),
    ("VREF peak during start-up", "startup_peak", "V", "as start-up"),
    ("bias start-up to 2 %", "bias_startup", "us", "10 us VDD ramp, bias and start-up blocks"),
    ("VREF shift while VCCD ramps", "vccd_sequencing", "%", "VCCD from zero in 10 us and 1 ms, VDD up"),
    ("untrimmed spread, sigma/mean", "untrimmed_spread", "", "tt, 20 seeds"),
    ("trim pick against brute-force code", "trim_pick", "LSB", "20 seeds a corner"),
    ("model against transistors", "model_agreement", "mV", "same code, worst over temperature"),
]

PINS = [
    ("VDD", "supply", "3.0 to 5.5 V", "analog supply"),
    ("VSS", "ground", "", "common ground and substrate"),
    ("VCCD", "supply", "1.6 to 1.95 V", "trim logic only, in either order with VDD"),
    ("VREF", "output", "VDD", "reference, rated load 10 pF in parallel with 100 kOhm"),
    ("TRIM[5:0]", "input", "VCCD", "trim code, unsigned, VREF rises with the code"),
    ("CTRIM[5:0]", "input", "VCCD", "CTAT weight code, unsigned, k = R1/R3a rises with the code"),
    ("RST_N", "input", "VCCD", "low forces TRIM and CTRIM to 32 whatever the pins hold (one-trim mode)"),
]

CONDITIONS = [
    ("VDD", "3.0", "3.3", "5.5", "V"),
    ("VCCD", "1.6", "1.8", "1.95", "V"),
    ("junction temperature", "-40", "27", "125", "C"),
    ("load capacitance at VREF", "", "10", "", "pF"),
    ("load resistance at VREF", "", "100", "", "kOhm"),
    ("trim code TRIM", "0", "32 (reset)", "63", ""),
    ("CTAT weight code CTRIM", "0", "32 (reset)", "63", ""),
]

DIAGRAM = """\
          VDD 3.0 to 5.5 V
   +-------------+-----------------+----------------------------+
   |             |                 |                            |
 culvref_bias  culvref_startup   culvref_amp                    |
 beta multiplier kick, VREF      PMOS pair, folded cascode      |
   |              pre-charge  -->  OUT1 ------------> MP_out ---+-- VREF
   |                               ^ VS      ^ VA      Cc       |
   |            culvref_core       |         |                  |
   |              tap mux ---------+         R1, Q1 x1   R2, R0, Q2 x8, TOP
   |              64-unit Rp across Rt       |                  |
   |                 ^ HI[7:0], LO[7:0]    culvref_ctrim: R3a legs from VA and R3b legs
   |                 |                     from TOP to VSS, switched by C[5:0]
 culvref_shift <-- SEL_HI, SEL_LO, SEL_C <-- culvref_trim <-- TRIM[5:0], CTRIM[5:0], RST_N (VCCD)
 level shifters, VCCD detector forcing both codes to 32 while VCCD is low"""


def short(label):
    return label.split(",")[0].strip()


def described(label):
    name, _, rest = label.partition(",")
    return f"{name.strip()} ({rest.strip()})" if rest.strip() else name.strip()


def same_figures(rows, bench, first, second):
    """Whether two runs printed the same figures for every row of a bench that both hold."""
    names = [name for name, row in rows.items() if row["figure"].split(".")[0] == bench
             and name in first.values and name in second.values]
    if not names:
        return False
    for name in names:
        pairs = lambda run: sorted((entry["where"], entry["value"]) for entry in run.values[name])
        left, right = pairs(first), pairs(second)
        if [where for where, _ in left] != [where for where, _ in right]:
            return False
        if any(not math.isclose(a, b, rel_tol=1e-6) for (_, a), (_, b) in zip(left, right)):
            return False
    return True


def plot_note(sheet, bench, table_run, plot_run, source):
    """Where a plot's run is not its table's, say so, and stop unless both printed the same figures."""
    if plot_run is table_run:
        return ""
    if not same_figures(sheet.rows, bench, table_run, plot_run):
        fail(f"the {bench} plot's run {plot_run.folder} and the table's run {table_run.folder} "
             "printed different figures")
    return (f" The plot is from {short(plot_run.label)} ({source}), whose {bench} figures equal "
            f"{short(table_run.label)}'s.")


def nominal_voltage():
    path = os.path.join(ROOT, "benches", "nominal.spice")
    match = re.search(rf"^\.param\s+vnom\s*=\s*({NUMBER})", read_text(path, "nominal voltage"), re.M)
    if not match:
        fail(f"{path}: no .param vnom")
    return number(match.group(1), path)


def hertz(value):
    return f"{value / 1e6:.2f} MHz" if value >= 1e6 else f"{value / 1e3:.0f} kHz"


def tagged(result):
    if "source" not in result:
        return "-"
    return f"{result['source']}, {short(result['run'].label)}"


def collect(sheet, doc, plots, seeds):
    """Every figure and curve of the datasheet, its plots drawn into the folder plots."""
    data = {"rows": {}}
    for _, name, _, _ in ENTRIES:
        data["rows"][name] = sheet.row(name)
    data["others"] = [sheet.row(name) for name in sheet.rows if name not in data["rows"]]
    data["leaf_rows"] = {leaf: sheet.row(name, leaf=leaf) for leaf, (name, _) in LEAVES.items()}
    corners = sheet.corners

    # untrimmed output and supply current at each corner, from the vref deck
    run = sheet.run_of_bench("vref")
    folders = run.bench_runs("vref")
    data["vref"] = {c: log_figures(os.path.join(folders[c], "run.log")) for c in corners if c in folders}
    for corner, figures in data["vref"].items():
        for name in ("vref_v", "idd_ua"):
            if name not in figures:
                fail(f"{folders[corner]}/run.log: no line '{name} = number'")
    samples = [log_figure(os.path.join(folder, "run.log"), "vref_v")
               for name, folder in folders.items() if re.fullmatch(r"tt_sample_\d+", name)]
    if len(samples) < 2:
        fail(f"{run.folder}: fewer than two untrimmed samples in spec/vref/tt_sample_*")
    data["spread"] = spread(samples)
    data["vref_source"] = (sheet.source(run, "vref"), run)

    # trim: codes picked by the trim bench, the walk and the temperature sweep of tc
    run = sheet.run_of_bench("trim")
    codes = {}
    for name, folder in run.bench_runs("trim").items():
        codes.setdefault(corner_of(name, corners), []).append(read_trim_code(os.path.join(folder, "command.log")))
    data["trim_codes"] = codes
    run = sheet.run_of_bench("tc")
    folders = run.bench_runs("tc")
    missing = [c for c in corners if c not in folders]
    if missing:
        fail(f"{run.folder}: no tc run at {', '.join(missing)}")
    data["tc"] = {c: read_tc(os.path.join(folders[c], "command.log")) for c in corners}
    data["walk"] = {c: read_walk(os.path.join(folders[c], "command.log")) for c in corners}
    data["tc_source"] = (sheet.source(run, "tc"), run)
    caption = f"{data['tc_source'][0]}, {short(run.label)}"
    plot_temperature(data["tc"], caption, os.path.join(plots, "vref_temperature.png"))
    plot_code(data["walk"], caption, os.path.join(plots, "vref_code.png"))

    # two-reading trim on transistors, nominal part at each corner
    run = sheet.run_of_bench("tc2")
    folders = every_corner(run, "tc2", corners)
    data["tc2"] = {c: read_tc2(os.path.join(folders[c], "command.log")) for c in corners}
    for name, key in (("box2", "box2"), ("error2", "error2")):
        for corner, entry in data["rows"][name].get("corners", {}).items():
            if abs(entry["value"] - data["tc2"][corner][key]) > 0.01:
                fail(f"{folders[corner]}/command.log: {key} {data['tc2'][corner][key]} is not the row's "
                     f"{entry['value']}")
    data["tc2_source"] = (sheet.source(run, "tc2"), run)

    # the model's seeds after both routes
    by_seed_corner, seed_label = seeds
    data["seeds"] = {c: seed_summary(by_seed_corner[c]) for c in corners}
    data["seed_label"] = seed_label
    plot_seeds({c: by_seed_corner[c] for c in corners}, nominal_voltage(), seed_label,
               os.path.join(plots, "vref_seeds.png"))

    # supply rejection
    run = sheet.run_of_bench("psrr")
    folders = by_corner(run.bench_runs("psrr"), corners)
    data["psrr_100"] = {c: log_figure(os.path.join(folder, "run.log"), "psrr_100_db") for c, folder in folders.items()}
    data["psrr_source"] = (sheet.source(run, "psrr"), run)
    run = sheet.run_of_bench("psrr", "psrr_curve.txt")
    folders = by_corner(run.bench_runs("psrr"), corners)
    curves = {c: read_curve(os.path.join(folders[c], "psrr_curve.txt"), ["frequency", "rejection_db"])
              for c in corners if c in folders}
    data["psrr_plot"] = (sheet.source(run, "psrr"), run)
    plot_psrr(curves, f"{data['psrr_plot'][0]}, {short(run.label)}", os.path.join(plots, "psrr.png"))

    # loop: the run, code and probe that set the phase margin row
    margin = data["rows"]["phase_margin"]
    run = margin["run"]
    where = margin["worst"]["where"]
    folder = run.path("spec", "loop", folder_of(where))
    cases = read_loop(os.path.join(folder, "run.log"))
    case = lowest_margin(cases)
    if abs(case["pm"] - margin["worst"]["value"]) > 0.01:
        fail(f"{folder}: lowest margin {case['pm']} is not the row's {margin['worst']['value']}")
    data["loop_cases"] = {}
    for name, loop_folder in run.bench_runs("loop").items():
        data["loop_cases"][name] = lowest_margin(read_loop(os.path.join(loop_folder, "run.log")))
    run_with_curve = sheet.run_of_bench("loop", loop_curve_name(case))
    curve = read_curve(os.path.join(run_with_curve.path("spec", "loop", folder_of(where)), loop_curve_name(case)),
                       ["frequency", "gain_db", "phase_deg"])
    data["loop_plot"] = (case, where, sheet.source(run_with_curve, "loop"), run_with_curve)
    plot_loop(curve, case, where.replace("temp=", "").replace(" ", ", ") + " C",
              f"{data['loop_plot'][2]}, {short(run_with_curve.label)}", os.path.join(plots, "loop.png"))

    # start-up and line transient curves
    run = sheet.run_of_bench("startup", "startup_curve.txt")
    curves = {}
    data["startup_peak"] = {}
    folders = run.bench_runs("startup")
    for name in sorted(folders, key=lambda name: (corners.index(corner_of(name, corners)), name)):
        time, vref, vdd = read_curve(os.path.join(folders[name], "startup_curve.txt"), ["time", "v(vref)", "v(vdd)"])
        curves[name.replace("_vdd_", ", ") + " V"] = (time, vref, vdd)
        data["startup_peak"][name] = peak(time, vref)
    data["startup_plot"] = (sheet.source(run, "startup"), run)
    plot_transient(curves, 0.0, 60e-6, "Start-up after a 10 us VDD ramp, reset code, rated load",
                   f"{data['startup_plot'][0]}, {short(run.label)}", os.path.join(plots, "startup.png"))

    run = sheet.run_of_bench("line", "line_curve.txt")
    folders = by_corner(run.bench_runs("line"), corners)
    data["line"] = {}
    curves = {}
    for corner in corners:
        if corner not in folders:
            fail(f"{run.folder}: no line run at {corner}")
        figures = log_figures(os.path.join(folders[corner], "run.log"))
        for name in ("peak_mv", "recovery_us", "line_uv_per_v"):
            if name not in figures:
                fail(f"{folders[corner]}/run.log: no line '{name} = number'")
        data["line"][corner] = figures
        curves[corner] = read_curve(os.path.join(folders[corner], "line_curve.txt"), ["time", "v(vref)", "v(vdd)"])
    data["line_source"] = (sheet.source(run, "line"), run)
    plot_transient(curves, 50e-6, 180e-6, "Line transient, VDD 3.0 to 5.5 V and back with 1 us edges",
                   f"{data['line_source'][0]}, {short(run.label)}", os.path.join(plots, "line_transient.png"))

    # noise split by device group
    run = sheet.run_of_bench("noise", "post.log")
    folders = every_corner(run, "noise", corners)
    data["noise"] = {c: read_noise(os.path.join(folders[c], "post.log")) for c in corners}
    for corner, entry in data["rows"]["noise_1k"].get("corners", {}).items():
        if abs(entry["value"] - data["noise"][corner]["total"]) > 1e-3 * entry["value"]:
            fail(f"{folders[corner]}/post.log: vn_1k_uv {data['noise'][corner]['total']} is not the row's "
                 f"{entry['value']}")
    data["noise_source"] = (sheet.source(run, "noise"), run)

    # the drawn leaves, each from its own sign-off run
    data["leaves"] = {}
    for leaf, run in sheet.leaf_runs.items():
        if run.report is None:
            fail(f"{run.folder}: no report.json")
        area = run.report["figures"].get(f"{leaf}.area_um2")
        wiring = run.report["figures"].get(f"{leaf}.wiring_fF")
        if not is_number(area) or not is_number(wiring):
            fail(f"{run.folder}/report.json: no {leaf}.area_um2 or {leaf}.wiring_fF figure")
        drawn = {}
        for check in ("drc", "lvs", "pex"):
            items = run.report["checks"].get(check, {}).get("items", [])
            if len(items) != 1:
                fail(f"{run.folder}/report.json: no single {check} item")
            drawn[check] = items[0]
        data["leaves"][leaf] = {"area": area, "wiring": wiring, "drawn": drawn}
        if not os.path.isfile(os.path.join(doc, f"{leaf}_layout.png")):
            fail(f"missing the layout picture {os.path.join(doc, f'{leaf}_layout.png')} (make layout-png)")
    data["ctrim_area"] = read_ctrim_area(os.path.join(ROOT, "spice", "culvref_ctrim.spice"))
    return data


def render(sheet, data, model):
    corners = sheet.corners
    rows = data["rows"]
    out = []
    add = out.append
    runs = sheet.runs + list(sheet.leaf_runs.values())
    labels = list(dict.fromkeys(run.label for run in runs))
    tags = " and ".join(described(label) for label in labels)
    vnom = nominal_voltage()

    add(".. Generated by scripts/datasheet.py (make datasheet) from the sign-off runs and the model's files.\n"
        ".. Edit the generator, not this file.\n")
    add(heading("culvref: trimmed 1.2 V bandgap reference for SKY130", "="))
    add(f"This datasheet is generated by ``make datasheet`` from {tags}.\n")

    add(heading("Design", "-"))
    add(f"culvref gives a trimmed {vnom:.3f} V reference (VNOM) from a 3.0 to 5.5 V supply. A Kuijk core of "
        "pnp_05v5 transistors (one unit against eight, Q1 at four times Q2's current because R1 = R2/4) and "
        "res_xhigh_po resistors is held at balance by a "
        "folded-cascode error amplifier, whose PMOS output device drives VREF and forms the "
        "Miller-compensated second stage. The core and output stage are biased by a beta multiplier, and a "
        "start-up block kicks the bias and pre-charges VREF until the loop takes over.\n")
    add("A 6-bit trim (TRIM) moves the amplifier's sense point along R0 through a 64-tap resistor string and "
        "a two-level switch mux. VNOM sits between the core's simulated inflection voltage and the one with "
        "the resistors' temperature coefficient restored, so one trim at 27 C sets both the level and the "
        "temperature coefficient. A second 6-bit code (CTRIM) sets the CTAT weight of culvref_ctrim, whose "
        "binary legs R3a (VA to VSS) and R3b (TOP to VSS) make VREF = (1 + k)·VEB1 + G·ΔVEB with "
        "k = R1/R3a. TRIM moves the gain G and CTRIM moves k, so a part read at 27 C and at 125 C can be "
        "trimmed for both level and slope. With CTRIM at its reset code the part is trimmed once, which "
        "is how every row of the locked specification is judged.\n")
    add("Both codes arrive on 1.8 V logic with its own supply (VCCD). Level shifters bring them to VDD, and "
        "a detector holds both codes at 32 while VCCD is low, so the two supplies may come up in either "
        "order.\n")
    add("::\n\n" + "\n".join("   " + line for line in DIAGRAM.splitlines()) + "\n")

    add(heading("Pins", "-"))
    add(table(["pin", "direction", "domain", "function"], PINS))
    add(heading("Operating conditions", "-"))
    add(table(["parameter", "min", "typ", "max", "unit"], CONDITIONS))
    add("Every figure below is simulated with the rated load at VREF. Other loads were not simulated.\n")
    add("The specification's corners, at which every row is simulated unless it names fewer:\n")
    add(table(["corner", "process", "VDD", "temperature", "resistors and capacitors", "VCCD"],
              [[c["name"], c["process"], f"{c['vdd']:g} V", f"{c['temp']:g} C",
                c.get("res", "typical"), f"{c['params']['vccd']:g} V"] for c in sheet.corner_specs]))

    add(heading("Characteristics", "-"))
    add("Each corner's figure is the worst of the row's runs there (temperatures, supplies, codes, seeds). "
        "A dash marks a corner at which the row is not run, and the open rows at the end say why a row is "
        "not measured. The source column gives the netlists and the run: ``extracted leaves`` is a bench of "
        "the whole circuit with culvref_core, culvref_ctrim, culvref_bias and culvref_startup simulated from "
        "their C-extracted layouts (culvref_ctrim's with each leg merged into the unit at its switch and the "
        "rest) and the amplifier, level shifters and trim decoder from their schematics with estimated wire "
        "loads, ``extracted core`` the same with culvref_core alone drawn, ``extracted`` a bench of drawn leaves "
        "alone (one leaf's own bench, or the bias with the start-up), "
        "``schematic`` a bench of schematics only, and ``model`` the VREF model built from block "
        "simulations.\n")
    body = []
    for title, name, unit, conditions in ENTRIES:
        result = rows[name]
        body.append([title, conditions] + corner_cells(result, unit, corners)
                    + [limit_text(result["row"]), status_text(result), tagged(result)])
    add(table(["parameter", "conditions"] + corners + ["limit", "status", "source"], body))

    add(heading("Output voltage and trim", "~"))
    source, run = data["vref_source"]
    error = max(data["vref"][c]["error_pct"] for c in data["vref"])
    add(f"At the reset code the output is within {fmt(error, '%')} of VNOM ({vnom:.3f} V) at every corner. "
        "The supply current is the VDD current less the load's share.\n")
    add(table(["corner", "VREF at code 32", "error against VNOM", "VDD current"],
              [[c, fmt(data["vref"][c]["vref_v"], "V"), fmt(data["vref"][c]["error_pct"], "%"),
                fmt(data["vref"][c]["idd_ua"], "uA")] for c in corners if c in data["vref"]]))
    add(f"Source: vref bench, {source}, {short(run.label)}. Only the supply current at tt is a sign-off row.\n")
    spread_data = data["spread"]
    result = rows["untrimmed_spread"]
    add(f"Over {spread_data['count']} mismatch seeds at tt the untrimmed output runs from "
        f"{fmt(spread_data['least'], 'V')} to {fmt(spread_data['greatest'], 'V')} (mean "
        f"{fmt(spread_data['mean'], 'V')}). signoff's sigma/mean is {result['worst']['value']:.4f}, a 3-sigma "
        f"spread of {300 * result['worst']['value']:.2f} %, against the stretch row's "
        f"{300 * result['row']['max']:.2f} %, so that stretch row is {result['status']}. The trim takes this "
        "spread out.\n")

    add("The part is trimmed once at 27 C and 3.3 V: read VREF at code 32, pick the code nearest VNOM, "
        "and write it to TRIM[5:0] with CTRIM[5:0] at 32 and RST_N high. VREF rises with every code. The "
        "steps grow along the range because the sense point also changes the gain R2/R0.")
    if rows["trim_pick"]["status"] == "not measured":
        add("In this run the picker's code is not measured, so the error after trim is that of the best code, "
            "found by walking the codes until VREF crosses VNOM.")
    add("")
    body = []
    for corner in corners:
        walk = data["walk"][corner]
        low, high = code_steps(walk)
        picked = data["trim_codes"].get(corner)
        body.append([corner, fmt(walk[0], "V"), fmt(walk[-1], "V"),
                     f"{1e3 * low:.2f} to {1e3 * high:.2f} mV",
                     f"{min(picked)} to {max(picked)}" if picked else "not run",
                     fmt(rows["trim_error"]["corners"][corner]["value"], "%")
                     if corner in rows["trim_error"].get("corners", {}) else "not run"])
    add(table(["corner", "code 0", "code 63", "step", "codes picked over the seeds", "error after trim"], body))
    source, run = data["tc_source"]
    add(f"Source: the walk over all 64 codes of the tc bench ({source}, {short(run.label)}) and the trim "
        f"bench ({tagged(rows['trim_error'])}), which trims each seed at 27 C and 3.3 V and reads it from "
        "3.0 to 5.5 V.\n")
    add(".. image:: vref_code.png\n")

    add(heading("Temperature", "~"))
    body = []
    for corner in corners:
        tc = data["tc"][corner]
        body.append([corner, str(tc["code"]), fmt(min(tc["vref"]), "V"), fmt(max(tc["vref"]), "V"),
                     fmt(rows["tc_box"]["corners"][corner]["value"], "ppm/C")])
    add(table(["corner", "trim code", "lowest VREF", "highest VREF", "box, -40 to 125 C"], body))
    add(f"Source: tc bench, {tagged(rows['tc_box'])}. Each corner's part is trimmed at 27 C and 3.3 V "
        "and then swept at the corner's VDD. The box over mismatch seeds is under Second trim temperature.\n")
    add(".. image:: vref_temperature.png\n")

    add(heading("Second trim temperature", "~"))
    add("In the two-reading route the part is read at the reset codes (TRIM and CTRIM at 32) at 27 C and at "
        "125 C, both at 3.3 V. The picker (scripts/trim_pick.py) books both readings against the model's tt "
        "law over temperature and gives the TRIM and CTRIM pair with the smallest predicted box. The tc2 "
        "bench takes this route on the nominal part at each corner: both readings, each from its own "
        "power-up, the picker's pair from the tt law built in the same run, then VREF from -40 to 125 C at "
        "the corner's VDD and the 27 C error from 3.0 to 5.5 V.\n")
    body = []
    for corner in corners:
        tc2 = data["tc2"][corner]
        cold, hot = tc2["readings"]
        body.append([corner, fmt(cold, "V"), fmt(hot, "V"), str(tc2["trim"]), str(tc2["ctrim"]),
                     fmt(min(tc2["vref"]), "V"), fmt(max(tc2["vref"]), "V"), fmt(tc2["box2"], "ppm/C"),
                     fmt(tc2["error2"], "%")])
    add(table(["corner", "reading, 27 C", "reading, 125 C", "TRIM", "CTRIM", "lowest VREF", "highest VREF",
               "box2", "error2"], body))
    source, run = data["tc2_source"]
    add(f"Source: tc2 bench, {source}, {short(run.label)}. Rows box2 ({limit_text(rows['box2']['row'])}) "
        f"and error2 ({limit_text(rows['error2']['row'])}) are {status_text(rows['box2'])} and "
        f"{status_text(rows['error2'])}.\n")
    add("The tc rows hold a part without mismatch. Amplifier offset is trimmed out at 27 C but returns as "
        "a slope, so each seed has a box of its own. The model's seed run stands each seed's own model in "
        "for the part, trims it by both routes on the tt law and reads its box at the picked codes. A seed "
        "whose reading lies outside what the picker accepts gets no codes and is counted apart.\n")
    body = []
    for corner in corners:
        summary = data["seeds"][corner]
        for route, title in SEED_ROUTES:
            entry = summary[route]
            if entry["worst"] is None:
                body.append([corner, title, "no codes", "no codes", f"0 of {summary['count']}",
                             f"{len(entry['unpicked'])} of {summary['count']}"])
                continue
            body.append([corner, title, fmt(entry["median"], "ppm/C"),
                         f"{fmt(entry['worst'], 'ppm/C')} (seed {entry['seed']})",
                         f"{entry['over']} of {summary['count'] - len(entry['unpicked'])}",
                         (f"{len(entry['unpicked'])} (seed {', '.join(map(str, entry['unpicked']))})"
                          if entry["unpicked"] else "none")])
    add(table(["corner", "route", "median box", "worst box", "above 50 ppm/C", "seeds without codes"], body))
    add(f"Source: model, {data['seed_label']}. signoff's own rows seed_box2 and seed_box1 (stretch) take "
        f"{rows['seed_box2']['row'].get('samples', 'the')} seeds a corner and are in the characteristics "
        "table.\n")
    add(".. image:: vref_seeds.png\n")

    add(heading("Supply", "~"))
    body = []
    for corner in corners:
        psrr = rows["psrr_10k"]["corners"].get(corner)
        line = data["line"][corner]
        body.append([corner, fmt(data["psrr_100"][corner], "dB") if corner in data["psrr_100"] else "not run",
                     fmt(psrr["value"], "dB") if psrr else "not run", fmt(line["peak_mv"], "mV"),
                     fmt(line["recovery_us"], "us"), f"{line['line_uv_per_v']:.1f} uV/V"])
    add(table(["corner", "rejection, 100 Hz", "rejection, 10 kHz", "line step, peak",
               "back within 0.1 %", "DC line regulation"], body))
    source, run = data["psrr_source"]
    line_source, line_run = data["line_source"]
    recovery = rows["line_recovery"]
    add(f"Source: psrr bench ({source}, {short(run.label)}) and line bench ({line_source}, "
        f"{short(line_run.label)}).{plot_note(sheet, 'psrr', run, data['psrr_plot'][1], data['psrr_plot'][0])} The line bench powers up at 3.0 V, steps VDD to 5.5 V and back "
        "with 1 us edges through 1 Ohm, and holds VREF's peak distance from the level before each step and "
        "the time from each step's start until VREF stays within 0.1 % of its new level. The peak is large "
        "because a 2.5 V/us edge reaches past the loop's bandwidth. A chip that needs VREF undisturbed "
        "must slew its supply more slowly or wait out the recovery time. The project's own row "
        f"line_recovery holds the recovery to {limit_text(recovery['row'])}, so that a supply step costs a "
        "50 kS/s converter one sample.\n")
    add(".. image:: psrr.png\n")
    add(".. image:: line_transient.png\n")

    add(heading("Noise", "~"))
    result = rows["noise_1k"]
    add("The output noise density at 1 kHz comes from ``.noise``, with each on mux switch's channel noise "
        "taken as the thermal noise of its on-resistance and the kit's negative noise sources left out "
        "(benches/noise_sum.py). The post-processor also splits the total by device group. Each group's "
        f"share at VREF is listed below, and the shares add as powers to the total. The stretch row "
        f"noise_1k asks for {limit_text(result['row'])} and is {result['status']}.\n")
    body = [[title] + [fmt(data["noise"][corner]["groups"][group], "uV/rtHz") for corner in corners]
            for group, title in NOISE_GROUPS]
    body.append(["total"] + [fmt(data["noise"][corner]["total"], "uV/rtHz") for corner in corners])
    add(table(["device group"] + corners, body))
    source, run = data["noise_source"]
    add(f"Source: noise bench and its post-processor benches/noise_sum.py, {source}, {short(run.label)}.\n")

    add(heading("Stability", "~"))
    body = []
    order = lambda item: (corners.index(corner_of(item[0], corners)), len(item[0]), item[0])
    for name, case in sorted(data["loop_cases"].items(), key=order):
        body.append([name.replace("_temp_", ", ").replace("_vdd_", " C, ") + (" V" if "_vdd_" in name else " C"),
                     fmt(case["pm"], "deg"), hertz(case["hz"]), code_label(case),
                     "VREF line" if case["probe"] == "vref" else "MP_out gate"])
    add(table(["corner and point", "phase margin", "crossover", "code", "probe"], body))
    case, where, source, run = data["loop_plot"]
    add(f"Source: loop bench, {tagged(rows['phase_margin'])}. Each run breaks the loop twice with Tian "
        "probes, in the VREF line feeding the core and between OUT1 and MP_out's gate, at TRIM and CTRIM "
        "codes 0 and 0, 0 and 63, 32 and 32, 63 and 0, 63 and 63, and the table gives the lowest of the ten. The plot shows the case that sets the phase margin "
        f"row.{plot_note(sheet, 'loop', rows['phase_margin']['run'], run, source)}\n")
    add(".. image:: loop.png\n")

    add(heading("Start-up", "~"))
    body = []
    for corner in corners:
        for entry in rows["startup"]["entries"]:
            if entry["corner"] != corner:
                continue
            level = next(e for e in rows["startup_level"]["entries"] if e["where"] == entry["where"])
            high, when, _ = data["startup_peak"][folder_of(entry["where"])]
            body.append([corner, f"{entry['attributes']['vdd']} V", fmt(entry["value"], "us"),
                         fmt(level["value"], "%"), f"{high:.2f} V at {1e6 * when:.1f} us"])
    add(table(["corner", "VDD", "settled within 1 %", "final value against VNOM", "VREF peak during the ramp"],
              body))
    source, run = data["startup_plot"]
    add(f"Source: startup bench, {tagged(rows['startup'])}. VDD ramps from zero in 10 us with VCCD up. "
        f"The bias alone settles within 2 % in at most {fmt(rows['bias_startup']['worst']['value'], 'us')} "
        f"({tagged(rows['bias_startup'])}).{plot_note(sheet, 'startup', rows['startup']['run'], run, source)} "
        f"{overshoot_note(data['startup_peak'])}\n")
    add(".. image:: startup.png\n")

    add(heading("Supply sequencing", "~"))
    result = rows["vccd_sequencing"]
    add(f"With VDD up and VCCD ramped from zero in 10 us and in 1 ms, VREF stays within "
        f"{fmt(result['worst']['value'], '%')} of its code-32 value ({result['worst']['where']}, "
        f"{tagged(result)}), against the project's own limit of {result['row']['max']:g} %. The "
        "detector in culvref_shift holds code 32 until VCCD passes about 1.2 V.\n")

    add(heading("Trim logic", "~"))
    logic = {result["row"]["name"]: result for result in data["others"]}
    body = []
    for name, what in LOGIC_ROWS:
        if name not in logic:
            fail(f"row {name} is in no run")
        result = logic[name]
        limit = (f"at least {result['row']['min']:g}" if "min" in result["row"]
                 else f"at most {result['row']['max']:g}")
        value = fmt(result["worst"]["value"], result["row"].get("unit", "")) if "worst" in result else "not measured"
        body.append([what, value, f"{limit} {result['row'].get('unit', '')}".strip(), result["status"],
                     tagged(result)])
    add("The trim decoder is combinational: code = RST_N ? TRIM : 32, with SEL_HI one-hot of the upper "
        "three bits and SEL_LO of the lower three, and SEL_C = RST_N ? CTRIM : 32 for the legs of "
        "culvref_ctrim. Its testbench drives every TRIM and every CTRIM code with RST_N high and low and "
        "counts any unknown output after reset as a failure; the stock OpenROAD flow hardens it "
        "for sky130hd and times it at the slow (ss, -40 C, 1.6 V) and fast (ff, -40 C, 1.95 V) views "
        "with a 5 % derate against a virtual clock.\n")
    add(table(["figure", "value", "limit", "status", "source"], body))

    add(heading("Layout", "-"))
    add("culvref_core, culvref_ctrim, culvref_bias and culvref_startup are drawn in Magic, each signed off "
        "alone with its drawn checks and one row on the block. The core holds the 64-unit Rp string as a "
        "serpentine, the tap mux beside it, Cff, the R1, R2 and R0 field interleaved with dummies, and the PNP "
        "array in common centroid (Q1 in the centre, the eight Q2 units around it, sixteen dummies outside). "
        "culvref_ctrim is one field of 0.35 um res_xhigh_po strips of the R3a unit's length, each R3b unit "
        "four of them, in groups of B B A B B with a dummy group at each end, and its 30 switches in one row "
        "above the field. culvref_bias holds the 1:4 pair and the amplifier's sink in one common-centroid "
        "row with dummies, the cascodes and the PMOS mirror as matched pairs, and RDEG, RN and RP in one "
        "field with dummies. culvref_startup holds the leak chain, the kick capacitor, the clamp and the "
        "follower. Each leaf is in a substrate tap ring. The amplifier and the level shifters are not drawn "
        "yet, so the macro's own area is not known.\n")
    body = []
    for leaf in LEAVES:
        figures = data["leaves"][leaf]
        run = sheet.leaf_runs[leaf]
        source = f"extracted, {short(run.label)}"
        body.append([leaf, f"{figures['area']:,.0f} um2", figures["drawn"]["drc"]["text"],
                     figures["drawn"]["lvs"]["text"], f"{figures['wiring']:.1f} fF", source])
    add(table(["leaf", "area", "Magic DRC", "netgen LVS", "wiring capacitance", "source"], body))
    add(f"culvref_ctrim's area estimate from the kit's rules, made before it was drawn, was about "
        f"{data['ctrim_area']['area_estimate']:,.0f} um2 (scripts/ctrim_gen.py).\n")
    body = []
    for leaf, (_, what) in LEAVES.items():
        result = data["leaf_rows"][leaf]
        unit = result["row"].get("unit", "")
        body.append([leaf, what,
                     ", ".join(f"{e['value']:.4g} {unit} {c}" for c, e in result["corners"].items()),
                     limit_text(result["row"]), status_text(result), tagged(result)])
    add(table(["leaf", "row on the block alone", "figure", "limit", "status", "source"], body))
    for leaf in LEAVES:
        add(f".. image:: {leaf}_layout.png\n")

    add(heading("Model", "-"))
    out.extend(render_model(model, corners))

    add(heading("Open and unmet rows", "-"))
    open_rows = [r for r in list(rows.values()) + data["others"] if r["status"] != "met"]
    if not open_rows:
        add("Every row is met.\n")
    for result in open_rows:
        name = result["row"]["name"]
        if result["status"] == "not measured":
            reason = result.get("reason") or "no reason given in the run's report"
            add(f"- ``{name}`` ({result['row'].get('about', name)}, {limit_text(result['row'])}) is not measured "
                f"in {short(result['run'].label)}, whose report gives the reason as: {reason}.")
        else:
            add(f"- ``{name}`` is {status_text(result)}: {fmt(result['worst']['value'], result['row'].get('unit', ''))} "
                f"at {result['worst']['where']} against {limit_text(result['row'])} ({tagged(result)}).")
    add("")

    add(heading("Sources", "-"))
    folders = {}
    for run in runs:
        folders.setdefault(run.label, []).append(run.folder)
    add(table(["run", "what it is", "folders"],
              [[short(label), label.partition(",")[2].strip() or label, ", ".join(paths)]
               for label, paths in folders.items()]))
    body = []
    for run in sheet.runs:
        for bench in sorted(os.listdir(run.path("spec"))):
            if not os.path.isdir(run.path("spec", bench)):
                continue
            if bench in LOGIC_SOURCES:
                body.append([bench, short(run.label), "none", f"none ({LOGIC_SOURCES[bench]})"])
                continue
            cells = {}
            for folder in run.bench_runs(bench).values():
                for cell, kind in cell_netlists(run.folder, folder).items():
                    cells.setdefault(kind, set()).add(cell)
            body.append([bench, short(run.label), ", ".join(sorted(cells.get("extracted", []))) or "none",
                         ", ".join(sorted(cells.get("schematic", []))) or "none"])
    add("Which netlist each bench simulated, read from the cells of each of its runs against the run's "
        "``netlists/`` folder:\n")
    add(table(["bench", "run", "extracted", "schematic"], body))
    return "\n".join(out).rstrip() + "\n"


def render_model(model, corners):
    out = []
    if model is None:
        out.append("The model section was not generated for this edition: ``make datasheet`` was run with "
                   "``--no-model`` because the runs above hold no model files. The model's figures (the "
                   "predicted code, both inflection voltages and box temperature coefficients at each "
                   "corner) are therefore not given here. The seed run is under Second trim temperature.\n")
        return out
    by_corner, label = model
    out.append("The model builds VREF as a + bT + cT ln T from block simulations at each corner (VEB and "
               "beta of the PNPs, the resistor network at every code, the amplifier's offset and noise) "
               "and predicts the trim code. It gives the box with the simulated resistors and with the "
               "card's temperature coefficient of res_xhigh_po restored, which ngspice drops. The restored "
               "figure is the estimate for silicon.\n")
    body = []
    for corner in corners:
        m = by_corner[corner]
        body.append([corner, str(m["predicted_code"]), fmt(m["inflection_v"]["simulated"], "V"),
                     fmt(m["inflection_v"]["restored"], "V"), fmt(m["box_ppm"]["simulated"], "ppm/C"),
                     fmt(m["box_ppm"]["restored"], "ppm/C"), f"{m['agree_mv']:.2f} mV"])
    out.append(table(["corner", "predicted code", "inflection, simulated", "inflection, restored",
                      "box, simulated", "box, restored", "agreement"], body))
    body = []
    for corner in corners:
        m = by_corner[corner]
        body.append([corner, f"{m['vos_mv']:.2f} mV", fmt(m["noise_1k_uv"], "uV/rtHz"), f"{m['beta_27c']:.1f}",
                     f"{m['xtb']:.2f}", f"{m['rb_ohm']:.0f} Ohm ({m['rb_source']})"])
    out.append(table(["corner", "offset", "noise at 1 kHz", "beta at 27 C", "XTB", "base resistance"], body))
    commits = sorted({by_corner[c]["commit"] for c in corners})
    out.append(f"Source: model, {described(label)}, model commit {', '.join(commits)}.\n")
    over = [c for c in corners if by_corner[c]["box_ppm"]["restored"] > 50]
    if over:
        out.append(f"The restored box is above the specification's 50 ppm/C at {', '.join(over)}.\n")

    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff",
                        help="folder with the sign-off runs of culvref and of each drawn leaf")
    parser.add_argument("--label", required=True, help="the run named beside the figures")
    parser.add_argument("--extra", nargs=2, action="append", default=[], metavar=("FOLDER", "LABEL"),
                        help="a later run of signoff/culvref.toml for benches or files the sign-off run lacks")
    parser.add_argument("--seeds", default="build/model/seeds",
                        help="folder of the model's seed run, <corner>/seedNN/seed_trim.json")
    parser.add_argument("--no-model", action="store_true", help="leave the model section out, and say so")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    try:
        rows, corner_specs = read_config(os.path.join(ROOT, "signoff", "culvref.toml"))
        leaf_rows = {leaf: read_config(os.path.join(ROOT, "signoff", f"{leaf}.toml"))[0] for leaf in LEAVES}
        corners = [corner["name"] for corner in corner_specs]
        runs = [Run(os.path.join(args.run, "culvref"), args.label, corners)]
        runs += [Run(folder, label, corners) for folder, label in args.extra]
        leaf_runs = {leaf: Run(os.path.join(args.run, leaf), args.label, corners) for leaf in LEAVES}

        model = None
        if not args.no_model:
            signoff_models = read_models(os.path.join(runs[0].folder, "spec", "model", "*", "model.json"),
                                         "sign-off model files (the model bench of signoff/culvref.toml)")
            model = (model_corners(signoff_models, corners), args.label)
        by_seed_corner = read_seed_run(args.seeds, corners)
        seeds = (by_seed_corner, seed_run_label(by_seed_corner, args.seeds))

        sheet = Sheet(runs, leaf_runs, rows, leaf_rows, corners)
        sheet.corner_specs = corner_specs
        with tempfile.TemporaryDirectory() as plots:
            data = collect(sheet, args.out, plots, seeds)
            text = render(sheet, data, model)
            for name in sorted(os.listdir(plots)):
                shutil.move(os.path.join(plots, name), os.path.join(args.out, name))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}; nothing was written")
    with open(os.path.join(args.out, "datasheet.rst"), "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {os.path.join(args.out, 'datasheet.rst')} and its plots")


if __name__ == "__main__":
    main()
