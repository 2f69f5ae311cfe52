#!/usr/bin/env python3
"""Trim of culvref at 27 C and 3.3 V, then the error over supply (trim) or the box temperature
coefficient over -40 to 125 C at the corner's supply (tc).

The trim bench trims as in production: one reading at code 32, then the code that the picker
(scripts/trim_pick.py) gives for it from the model's tt law, built in the same run. The error is
taken at that code. Beside it, the bench walks out from the picked code until VREF - VNOM changes
sign, which gives the brute-force best code because VREF is monotonic in the code, and prints how
far the pick was from it. The tc bench walks all 64 codes and fails unless VREF rises with every
code, which is what the shorter walk relies on.

Every reading comes from a transient from power-up: operating points of the whole circuit can
land on false solutions of the res_xhigh_po body model (VREF at -2 V or 4.7 V was seen).

Runs as a signoff command bench: it simulates the cells of $SIGNOFF_NETLIST with the corner's
$SIGNOFF_HEADER, one ngspice process at a time, and prints its figures."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_TEMP = 27.0
TRIM_SUPPLY = 3.3
LINE_SUPPLIES = (3.0, 3.3, 5.5)
TEMPS = [-40.0 + 15.0 * k for k in range(12)]
CODES = 64
START_CODE = 32

# Times from the waveforms, worst of the three corners with a mismatch seed, to within 10 uV:
# power-up 43 us (ss, -40 C, 3.0 V, since the folding sinks were stacked), a one-code step
# 2.1 us, a 63-code step 4.2 us, a supply step from 3.3 to 5.5 V with its 1 us edge 15 us (ss,
# 27 C). Each reading is the average over the last WINDOW of its slot, and the window before it
# must agree within SETTLED.
POWER_UP = 50e-6
SLOT = 3e-6
LINE_SLOT = 20e-6
WINDOW = 0.5e-6
SETTLED = 50e-6

# A reading further than this from VNOM is not a regulating state: the code range spans about
# -4.3 to +4.9 % and mismatch adds a few percent.
PLAUSIBLE = 0.10

# The time step is held to MAX_STEP. With ngspice's own limit, one power-up ramp at ss_cold
# (seed 9) stepped across VDD near 0.97 V, Newton failed, and the retries settled in a false
# solution of the res_xhigh_po bodies with VREF at 4.25 V, above the 3.3 V supply.
MAX_STEP = 50e-9

# A code edge is drawn as EDGE_POINTS segments, so that every segment end is a breakpoint.
# With breakpoints only at the ends of a 20 ns edge, ngspice grew its step to 4 ns and took
# the decoder, the level shifters and the tap mux in one step. Newton failed on that step, and
# the shorter retries started the res_xhigh_po bodies of the tap string from the failed
# iterate, tens of volts off, where the body resistance goes through zero and a false
# solution exists (VREF at 4.3 V, tap nodes at +-50 V, then a collapsed step).
EDGE = 20e-9
EDGE_POINTS = 10

# smallest VREF step a code at 27 C, used only to size each walk run
SMALLEST_STEP = 1.4e-3

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
RESULT = re.compile(rf"^result (\w+) {NUMBER} {NUMBER} {NUMBER}$")


def nominal_voltage():
    text = open(os.path.join(ROOT, "benches", "nominal.spice")).read()
    match = re.search(r"^\.param\s+vnom\s*=\s*([0-9.]+)", text, re.M)
    if not match:
        sys.exit("trim_search: no vnom in benches/nominal.spice")
    return float(match.group(1))


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim_search: {name} is not set; run it as a signoff command bench")
    return value


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def steps(levels, start, slot):
    """PWL points holding levels[k] from start + k * slot, each edge in EDGE_POINTS segments."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        before, after = levels[index - 1], levels[index]
        if after != before:
            time = start + index * slot
            points += [(time + EDGE * k / EDGE_POINTS, before + (after - before) * k / EDGE_POINTS)
                       for k in range(EDGE_POINTS + 1)]
    return points


def netlist(vccd, supply_points, codes, start, slot, ctrim=START_CODE):
    """culvref on the rated load, its pins driven through 1 kOhm, the code stepping as given and
    CTRIM held."""
    lines = ["* culvref trim search",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {os.path.join(ROOT, 'spice', 'culvref.spice')}",
             f"Vdd vdd_source 0 {pwl(supply_points)}",
             "Rdd vdd_source vdd 1",
             f"Vccd vccd 0 {vccd}"]
    for bit in range(6):
        levels = [vccd * ((code >> bit) & 1) for code in codes]
        lines += [f"Vt{bit} trim{bit}_source 0 {pwl(steps(levels, start, slot))}",
                  f"Rtrim{bit} trim{bit}_source trim{bit} 1k"]
    for bit in range(6):
        lines += [f"Rctrim{bit} {'vccd' if (ctrim >> bit) & 1 else '0'} ctrim{bit} 1k"]
    lines += ["Rrst vccd rst_n 1k",
              "Xdut vdd 0 vccd vref trim0 trim1 trim2 trim3 trim4 trim5 rst_n "
              "ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 culvref",
              "Cload vref 0 10p", "Rload vref 0 100k"]
    return lines


def tran(end):
    return f"tran 0.2u {end:.9g} 0 {MAX_STEP:g}"


def readings(tag, keys, ends):
    """Average VREF over the window before each end time and over the window before that,
    echoed for parse_results."""
    lines = []
    for index, (key, end) in enumerate(zip(keys, ends)):
        lines += [f"meas tran reading{index} avg v(vref) from={end - WINDOW:.9g} to={end:.9g}",
                  f"meas tran earlier{index} avg v(vref) from={end - 2 * WINDOW:.9g} to={end - WINDOW:.9g}",
                  f"echo \"result {tag} {key:g} $&reading{index} $&earlier{index}\""]
    return lines


def search_deck(vccd, codes):
    """Power up at the first code, then step through the others, one slot each, at 27 C and 3.3 V."""
    start = POWER_UP - SLOT
    lines = netlist(vccd, [(0, 0), (10e-6, TRIM_SUPPLY)], codes, start, SLOT)
    ends = [start + (index + 1) * SLOT for index in range(len(codes))]
    lines += [".control", "set num_threads=1", "save v(vref)", f"option temp={TRIM_TEMP:g}",
              tran(ends[-1])]
    lines += readings("code", codes, ends) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def after_deck(vccd, code, mode, corner_vdd):
    """The chosen code over supply at 27 C (trim) or over temperature at the corner's supply (tc)."""
    if mode == "trim":
        supply_points = [(0, 0), (10e-6, LINE_SUPPLIES[0])]
        ends = [POWER_UP]
        for index in range(1, len(LINE_SUPPLIES)):
            time = POWER_UP + (index - 1) * LINE_SLOT
            supply_points += [(time, LINE_SUPPLIES[index - 1]), (time + 1e-6, LINE_SUPPLIES[index])]
            ends.append(time + LINE_SLOT)
        lines = netlist(vccd, supply_points, [code], 0, SLOT)
        lines += [".control", "set num_threads=1", "save v(vref)", f"option temp={TRIM_TEMP:g}",
                  tran(ends[-1])]
        lines += readings("supply", LINE_SUPPLIES, ends)
    else:
        return temperature_deck(vccd, code, corner_vdd, TEMPS)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def temperature_deck(vccd, code, supply, temps):
    """One code at each temperature, every reading from its own power-up at the given supply."""
    lines = netlist(vccd, [(0, 0), (10e-6, supply)], [code], 0, SLOT)
    lines += [".control", "set num_threads=1", "save v(vref)"]
    for temp in temps:
        lines += [f"option temp={temp:g}", tran(POWER_UP)]
        lines += readings("temp", [temp], [POWER_UP])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(text, name, workdir):
    path = os.path.join(workdir, name)
    open(path, "w").write(text)
    before = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    open(path + ".log", "w").write(result.stdout + result.stderr)
    print(f"{name}: {cpu_seconds() - before:.1f} s of CPU")
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
        sys.exit(f"trim_search: ngspice failed in {name}, see {path}.log")
    values = parse_results(result.stdout)
    check_regulating(values, nominal_voltage(), name)
    return values


def parse_results(text):
    """Readings echoed by the deck as 'result TAG KEY VALUE EARLIER'; any other result line is an
    error, and so is a reading whose two windows differ by more than SETTLED."""
    values = {}
    for line in text.splitlines():
        if not line.strip().startswith("result"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            sys.exit(f"trim_search: unreadable result line: {line.strip()}")
        key = float(match.group(2))
        if key in values:
            sys.exit(f"trim_search: two readings for {match.group(1)} {match.group(2)}")
        value, earlier = float(match.group(3)), float(match.group(4))
        if abs(value - earlier) > SETTLED:
            sys.exit(f"trim_search: VREF had not settled at {match.group(1)} {match.group(2)}: "
                     f"{earlier:.6f} V, then {value:.6f} V")
        values[key] = value
    return values


def check_regulating(values, vnom, name):
    """Exit unless every reading lies within PLAUSIBLE of vnom."""
    for key, value in sorted(values.items()):
        if abs(value - vnom) > PLAUSIBLE * vnom:
            sys.exit(f"trim_search: {name} read {value:.5f} V at {key:g}, off the regulating state")


def require(values, keys, what):
    missing = [key for key in keys if key not in values]
    if missing or len(values) != len(keys):
        sys.exit(f"trim_search: {len(missing)} of {len(keys)} {what} gave no reading")


def walk(read, start, vnom, codes=CODES, step=SMALLEST_STEP, around=0):
    """Readings from the start code out to the first code where VREF - vnom has changed sign.

    read(list of codes) returns {code: VREF}. Each call is one transient from power-up, so
    each is asked for enough codes to reach the sign change at the smallest step a code. The
    first call reads the start code and `around` codes on each side of it."""
    first_codes = [code for code in range(start - around, start + around + 1) if 0 <= code < codes]
    found = read(first_codes)
    require(found, first_codes, "codes")
    check_monotonic(found)
    distances = [found[code] - vnom for code in first_codes]
    if min(distances) <= 0 <= max(distances):
        return found
    direction = 1 if distances[0] < 0 else -1
    code = first_codes[-1] if direction > 0 else first_codes[0]
    first = found[code] - vnom
    while True:
        count = max(1, math.ceil(abs(found[code] - vnom) / step))
        batch = [code + direction * k for k in range(1, count + 1) if 0 <= code + direction * k < codes]
        if not batch:
            sys.exit(f"trim_search: VREF - VNOM keeps its sign from code {start} to code {code}, "
                     "the end of the code range")
        new = read(batch)
        require(new, batch, "codes")
        for next_code in batch:
            if (new[next_code] - found[code]) * direction <= 0:
                sys.exit(f"trim_search: VREF does not rise with the code from code {min(code, next_code)} "
                         f"to {max(code, next_code)} ({found[code]:.5f} V, {new[next_code]:.5f} V)")
            found[next_code] = new[next_code]
            code = next_code
            if (found[code] - vnom) * first <= 0:
                return found


def check_monotonic(found):
    """Exit unless VREF rises with every code."""
    codes = sorted(found)
    for low, high in zip(codes, codes[1:]):
        if found[high] <= found[low]:
            sys.exit(f"trim_search: VREF is not monotonic in the code: code {low:g} reads "
                     f"{found[low]:.5f} V, code {high:g} reads {found[high]:.5f} V")


def pick(readings, vnom):
    """Code whose output lies nearest the nominal voltage."""
    return int(min(readings, key=lambda code: abs(readings[code] - vnom)))


def picked_code(reading, vnom, workdir):
    """The production picker's code for one reading at code 32, from the tt law built in this run."""
    import model
    import trim_pick
    try:
        law = model.tt_law(os.path.join(workdir, "law"))
        code = trim_pick.pick(reading, law, vnom)
    except (model.ModelError, trim_pick.ReadingError) as error:
        sys.exit(f"trim_search: no code picked: {error}")
    print(f"picked code {code} from the model's tt law at 27 C ({law['cpu_s']:.1f} s of CPU)")
    return code


def error_pct(values, vnom):
    return max(abs(value - vnom) for value in values) / vnom * 100


def box_ppm(values, vnom, span):
    return (max(values) - min(values)) / vnom / span * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["trim", "tc"])
    args = parser.parse_args()
    workdir = environment("SIGNOFF_DIR")
    vccd = float(environment("SIGNOFF_VCCD"))
    corner_vdd = float(environment("SIGNOFF_VDD"))
    vnom = nominal_voltage()

    def read(codes):
        read.runs += 1
        found = run(search_deck(vccd, codes), f"search{read.runs}.sp", workdir)
        require(found, [float(code) for code in codes], "codes")
        return {code: found[float(code)] for code in codes}
    read.runs = 0

    if args.mode == "trim":
        reading = read([START_CODE])[START_CODE]
        print(f"reading at code {START_CODE}: {reading:.5f} V at {TRIM_TEMP:g} C, {TRIM_SUPPLY:g} V")
        code = picked_code(reading, vnom, workdir)
        readings_by_code = walk(read, code, vnom, around=1)
        print("walk: " + ", ".join(f"code {key} {volts:.5f} V" for key, volts in sorted(readings_by_code.items())))
        best = pick(readings_by_code, vnom)
        print(f"brute-force best code {best}: {readings_by_code[best]:.5f} V")
        print(f"pick_miss_lsb = {abs(code - best)}")
    else:
        readings_by_code = read(list(range(CODES)))
        check_monotonic(readings_by_code)
        print(f"VREF rises with every code, from {readings_by_code[0]:.5f} V at code 0 "
              f"to {readings_by_code[CODES - 1]:.5f} V at code {CODES - 1}")
        code = pick(readings_by_code, vnom)
    print(f"code {code}: {readings_by_code[code]:.5f} V at {TRIM_TEMP:g} C, {TRIM_SUPPLY:g} V")

    values = run(after_deck(vccd, code, args.mode, corner_vdd), "after.sp", workdir)
    require(values, list(LINE_SUPPLIES) if args.mode == "trim" else TEMPS, "points")
    if args.mode == "trim":
        for supply, value in sorted(values.items()):
            print(f"at {supply:g} V: {value:.5f} V")
        print(f"error_pct = {error_pct(values.values(), vnom):.4f}")
    else:
        span = TEMPS[-1] - TEMPS[0]
        for temp, value in sorted(values.items()):
            print(f"at {temp:g} C: {value:.5f} V")
        print(f"box_ppm = {box_ppm(values.values(), vnom, span):.2f}")
    print(f"{read.runs + 1} simulations, {cpu_seconds():.1f} s of CPU in all")


if __name__ == "__main__":
    main()
