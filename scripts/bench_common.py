"""Plumbing shared by the trim, tc, tc2 and model benches and the picker: the whole circuit's
decks from power-up, their readings, and the figures taken from them.

Every reading comes from a transient from power-up: operating points of the whole circuit can
land on false solutions of the res_xhigh_po body model (VREF at -2 V or 4.7 V was seen)."""
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROGRAM = os.path.splitext(os.path.basename(sys.argv[0] or "bench"))[0]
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

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
RESULT = re.compile(rf"^result (\w+) {NUMBER} {NUMBER} {NUMBER}$")


def fail(message):
    sys.exit(f"{PROGRAM}: {message}")


def nominal_voltage():
    text = open(os.path.join(ROOT, "benches", "nominal.spice")).read()
    match = re.search(r"^\.param\s+vnom\s*=\s*([0-9.]+)", text, re.M)
    if not match:
        fail("no vnom in benches/nominal.spice")
    return float(match.group(1))


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run it as a signoff command bench")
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


def readings(tag, keys, ends, first=0):
    """Average VREF over the window before each end time and over the window before that,
    echoed for parse_results; first numbers the measures after those of an earlier call."""
    lines = []
    for index, (key, end) in enumerate(zip(keys, ends), start=first):
        lines += [f"meas tran reading{index} avg v(vref) from={end - WINDOW:.9g} to={end:.9g}",
                  f"meas tran earlier{index} avg v(vref) from={end - 2 * WINDOW:.9g} to={end - WINDOW:.9g}",
                  f"echo \"result {tag} {key:g} $&reading{index} $&earlier{index}\""]
    return lines


def temperature_deck(vccd, code, supply, temps, ctrim=START_CODE):
    """One code pair at each temperature, every reading from its own power-up at the given supply."""
    lines = netlist(vccd, [(0, 0), (10e-6, supply)], [code], 0, SLOT, ctrim)
    lines += [".control", "set num_threads=1", "save v(vref)"]
    for temp in temps:
        lines += [f"option temp={temp:g}", tran(POWER_UP)]
        lines += readings("temp", [temp], [POWER_UP])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_deck(vccd, code, ctrim=START_CODE):
    """One code pair at 27 C, powered up at 3.0 V and stepped through the line supplies."""
    supply_points = [(0, 0), (10e-6, LINE_SUPPLIES[0])]
    ends = [POWER_UP]
    for index in range(1, len(LINE_SUPPLIES)):
        time = POWER_UP + (index - 1) * LINE_SLOT
        supply_points += [(time, LINE_SUPPLIES[index - 1]), (time + 1e-6, LINE_SUPPLIES[index])]
        ends.append(time + LINE_SLOT)
    lines = netlist(vccd, supply_points, [code], 0, SLOT, ctrim)
    lines += [".control", "set num_threads=1", "save v(vref)", f"option temp={TRIM_TEMP:g}",
              tran(ends[-1])]
    lines += readings("supply", LINE_SUPPLIES, ends)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(text, name, workdir, by_tag=False):
    """The deck's readings as {key: VREF}, or as {tag: {key: VREF}} with by_tag."""
    path = os.path.join(workdir, name)
    open(path, "w").write(text)
    before = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    open(path + ".log", "w").write(result.stdout + result.stderr)
    print(f"{name}: {cpu_seconds() - before:.1f} s of CPU")
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
        fail(f"ngspice failed in {name}, see {path}.log")
    tagged = parse_tagged(result.stdout)
    for values in tagged.values():
        check_regulating(values, nominal_voltage(), name)
    if by_tag:
        return tagged
    return merged(tagged)


def merged(tagged):
    values = {}
    for readings_by_key in tagged.values():
        for key, value in readings_by_key.items():
            if key in values:
                fail(f"two readings for {key:g}")
            values[key] = value
    return values


def parse_results(text):
    """Readings echoed by the deck as 'result TAG KEY VALUE EARLIER', as {key: VREF}."""
    return merged(parse_tagged(text))


def parse_tagged(text):
    """Readings echoed by the deck as 'result TAG KEY VALUE EARLIER', as {tag: {key: VREF}}; any
    other result line is an error, and so is a reading whose two windows differ by more than
    SETTLED."""
    tagged = {}
    for line in text.splitlines():
        if not line.strip().startswith("result"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            fail(f"unreadable result line: {line.strip()}")
        key = float(match.group(2))
        values = tagged.setdefault(match.group(1), {})
        if key in values:
            fail(f"two readings for {match.group(1)} {match.group(2)}")
        value, earlier = float(match.group(3)), float(match.group(4))
        if abs(value - earlier) > SETTLED:
            fail(f"VREF had not settled at {match.group(1)} {match.group(2)}: "
                 f"{earlier:.6f} V, then {value:.6f} V")
        values[key] = value
    return tagged


def check_regulating(values, vnom, name):
    """Exit unless every reading lies within PLAUSIBLE of vnom."""
    for key, value in sorted(values.items()):
        if abs(value - vnom) > PLAUSIBLE * vnom:
            fail(f"{name} read {value:.5f} V at {key:g}, off the regulating state")


def require(values, keys, what):
    missing = [key for key in keys if key not in values]
    if missing or len(values) != len(keys):
        fail(f"{len(missing)} of {len(keys)} {what} gave no reading")


def error_pct(values, vnom):
    return max(abs(value - vnom) for value in values) / vnom * 100


def box_ppm(values, vnom, span):
    return (max(values) - min(values)) / vnom / span * 1e6
