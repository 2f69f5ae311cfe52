"""Plumbing shared by the trim, tc, tc2 and model benches and the picker: the whole circuit's
decks, their readings, and the figures taken from them.

Each run powers the circuit up once in a transient and takes every DC point (a code pair, a
temperature, a supply) as an operating point of its own, started by Newton iteration from that
power-up's node voltages. Operating points of the whole circuit can land on false solutions of the
res_xhigh_po body model (VREF at -2 V or 4.7 V was seen), so every point is checked as the
regulating state with its select lines at their code's rails, and a point whose operating point
needed gmin or source stepping, or failed its check, is taken again from a power-up of its own."""
import os
import re
import resource
import subprocess
import sys
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROGRAM = os.path.splitext(os.path.basename(sys.argv[0] or "bench"))[0]
TRIM_TEMP = 27.0
TRIM_SUPPLY = 3.3
LINE_SUPPLIES = (3.0, 3.3, 5.5)
TEMPS = [-40.0 + 15.0 * k for k in range(12)]
CODES = 64
START_CODE = 32

# The power-up settles to within 10 uV by 43 us, worst of the three corners with a mismatch seed
# (ss, -40 C, 3.0 V, since the folding sinks were stacked). Its VREF is the average over the last
# WINDOW, and the window before it must agree within SETTLED.
POWER_UP = 50e-6
WINDOW = 0.5e-6
SETTLED = 50e-6

# A reading further than this from VNOM is not a regulating state: the code range spans about
# -4.3 to +4.9 % and mismatch adds a few percent.
PLAUSIBLE = 0.10

# The time step is held to MAX_STEP. With ngspice's own limit, one power-up ramp at ss_cold
# (seed 9) stepped across VDD near 0.97 V, Newton failed, and the retries settled in a false
# solution of the res_xhigh_po bodies with VREF at 4.25 V, above the 3.3 V supply.
MAX_STEP = 50e-9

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


def netlist(vccd, supply_points, code, ctrim=START_CODE):
    """culvref on the rated load, VDD as given and its code pins driven through 1 kOhm."""
    lines = ["* culvref power-up",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {os.path.join(ROOT, 'spice', 'culvref.spice')}",
             f"Vdd vdd_source 0 {pwl(supply_points)}",
             "Rdd vdd_source vdd 1",
             f"Vccd vccd 0 {vccd}"]
    for bit in range(6):
        lines += [f"Rtrim{bit} {'vccd' if (code >> bit) & 1 else '0'} trim{bit} 1k"]
    for bit in range(6):
        lines += [f"Rctrim{bit} {'vccd' if (ctrim >> bit) & 1 else '0'} ctrim{bit} 1k"]
    lines += ["Rrst vccd rst_n 1k",
              "Xdut vdd 0 vccd vref trim0 trim1 trim2 trim3 trim4 trim5 rst_n "
              "ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 culvref",
              "Cload vref 0 10p", "Rload vref 0 100k"]
    return lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def require(values, keys, what):
    missing = [key for key in keys if key not in values]
    if missing or len(values) != len(keys):
        fail(f"{len(missing)} of {len(keys)} {what} gave no reading")


def error_pct(values, vnom):
    return max(abs(value - vnom) for value in values) / vnom * 100


def box_ppm(values, vnom, span):
    return (max(values) - min(values)) / vnom / span * 1e6


# DC points from one power-up

Point = namedtuple("Point", "code ctrim temp supply")

# A point is the regulating state when VA and VS agree within VA_VS (the amplifier's offset over
# seeds is about 1 mV, 1 sigma) and every select line sits within RAIL of the rail its code asks.
VA_VS = 5e-3
RAIL = 0.05
DC_TRAN_LIMIT = 0.1e-3

# Every node takes a nodeset, device-internal nodes aside. The trim decoder, the level shifters,
# the select lines and the pins that drive them take theirs from an op of those two blocks alone
# at the point's codes, the power-up's temperature and supply: with the power-up's values the
# logic holds the power-up's code, and left free it sent the op at codes 30, 31 and 34 into gmin
# stepping from nodesets at code 32 (tt, 27 C, 3.3 V). VDD keeps its nodeset at the power-up's
# supply, so the first iterations settle there and Newton then takes the step to the point's
# supply: at 3.0 and 5.5 V with VDD left free it went to gmin stepping.
DEVICE_NODE = re.compile(r"#\w")

# Newton iteration stops once a step is within reltol of the node voltage, so an op that starts
# near its answer can stop short of it: with the sign-off options' 1e-4 the ops at ff_hot read
# VREF up to 36 uV off the settled transient (50 and 110 C). The ops alone run at OP_RELTOL.
OP_RELTOL = 1e-6
LOGIC_BLOCKS = ("Xtrim", "Xshift")
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op|DC solution failed|"
                      r"could not be simulated", re.I)


def read_raw(path):
    """An ASCII rawfile as (names, rows), one row of floats per point, names without v()."""
    try:
        lines = open(path).read().splitlines()
    except OSError:
        fail(f"no rawfile {path}")
    try:
        header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines
                  if ":" in line and not line.startswith("\t")}
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        rows = []
        for point in range(points):
            chunk = values[point * (count + 1):(point + 1) * (count + 1)]
            if len(chunk) != count + 1 or int(chunk[0]) != point:
                raise ValueError(f"point {point} is short or out of order")
            rows.append([float(value.split(",")[0]) for value in chunk[1:]])
    except (KeyError, ValueError, IndexError) as error:
        fail(f"unreadable rawfile {path}: {error}")
    if not rows:
        fail(f"rawfile {path} holds no point")
    return [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names], rows


def node_voltages(names, row):
    """The node voltages of one row of a rawfile, device-internal nodes and currents left out."""
    return {name: value for name, value in zip(names, row)
            if not DEVICE_NODE.search(name) and not name.startswith("i(") and "#branch" not in name
            and name != "time"}


def window_average(times, values, start, end):
    """Time average of a waveform from start to end, linear between its points."""
    if len(times) < 2 or times[0] > start or times[-1] < end:
        fail(f"no waveform across {start:.9g} to {end:.9g} s")

    def at(time):
        for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        fail(f"no waveform at {time:.9g} s")

    inside = [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < end] + [(end, at(end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(inside, inside[1:]))
    return area / (end - start)


def expected_lines(point):
    """The level every HI, LO and C line must take at this point, by name."""
    levels = {}
    for index in range(8):
        levels[f"xdut.hi{index}"] = point.supply if point.code >> 3 == index else 0.0
        levels[f"xdut.lo{index}"] = point.supply if point.code & 7 == index else 0.0
    for bit in range(6):
        levels[f"xdut.c{bit}"] = point.supply if (point.ctrim >> bit) & 1 else 0.0
    return levels


def point_problem(nodes, point, vnom):
    """Why these node voltages are not the regulating state at this point, or None."""
    try:
        vref, va, vs = nodes["vref"], nodes["xdut.va"], nodes["xdut.vs"]
        lines = {name: nodes[name] for name in expected_lines(point)}
    except KeyError as error:
        return f"no voltage for {error.args[0]}"
    # written so that a NaN fails too
    if not abs(vref - vnom) <= PLAUSIBLE * vnom:
        return f"VREF {vref:.5f} V is off the regulating state"
    if not abs(va - vs) <= VA_VS:
        return f"VA {va:.5f} V and VS {vs:.5f} V differ by more than {VA_VS * 1e3:g} mV"
    for name, level in expected_lines(point).items():
        if not abs(lines[name] - level) <= RAIL:
            return f"{name.split('.')[-1].upper()} at {lines[name]:.3f} V, not at {level:g} V"
    return None


def describe(point):
    return f"TRIM {point.code}, CTRIM {point.ctrim}, {point.temp:g} C, {point.supply:g} V"


def sources(vccd, point, parametric=False):
    """VDD, TRIM and CTRIM at their DC values for this point, or as parameters set to them."""
    values = {"supply": point.supply}
    values.update({f"trim{bit}": vccd * ((point.code >> bit) & 1) for bit in range(6)})
    values.update({f"ctrim{bit}": vccd * ((point.ctrim >> bit) & 1) for bit in range(6)})
    level = (lambda name: f"{{dc_{name}}}") if parametric else (lambda name: f"{values[name]:g}")
    lines = [f".param {' '.join(f'dc_{name}={value:g}' for name, value in values.items())}"] if parametric else []
    lines += [f"Vdd vdd_source 0 DC {level('supply')}", "Rdd vdd_source vdd 1", f"Vccd vccd 0 {vccd}"]
    for bit in range(6):
        lines += [f"Vt{bit} trim{bit}_source 0 DC {level(f'trim{bit}')}", f"Rtrim{bit} trim{bit}_source trim{bit} 1k"]
    for bit in range(6):
        lines += [f"Vc{bit} ctrim{bit}_source 0 DC {level(f'ctrim{bit}')}",
                  f"Rctrim{bit} ctrim{bit}_source ctrim{bit} 1k"]
    lines += ["Rrst vccd rst_n 1k"]
    return lines, values


def includes(title):
    return [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]


def logic_subckt():
    """culvref's trim decoder and level shifters alone, under the instance names of culvref."""
    text = open(os.path.join(ROOT, "spice", "culvref.spice")).read()
    statements = re.sub(r"\n\+", " ", text).splitlines()
    body = [line for line in statements if line.split()[:1] and line.split()[0] in LOGIC_BLOCKS]
    if len(body) != len(LOGIC_BLOCKS):
        fail(f"spice/culvref.spice does not hold {' and '.join(LOGIC_BLOCKS)} once each")
    return [".subckt culvref_logic VDD VSS VCCD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N "
            "CTRIM0 CTRIM1 CTRIM2 CTRIM3 CTRIM4 CTRIM5"] + body + [".ends"]


def logic_deck(vccd, points, stem):
    """An op of the trim decoder and level shifters alone at each point, each to its own rawfile."""
    lines = includes("* culvref trim logic") + logic_subckt() + sources(vccd, points[0])[0]
    lines += ["Xdut vdd 0 vccd trim0 trim1 trim2 trim3 trim4 trim5 rst_n "
              "ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 culvref_logic", ".option klu",
              ".control", "set num_threads=1", "set filetype=ascii", "optran 1 1 0 1n 1n 0"]
    for index, point in enumerate(points):
        values = sources(vccd, point)[1]
        lines += [f"alter vt{bit} dc={values[f'trim{bit}']:g}" for bit in range(6)]
        lines += [f"alter vc{bit} dc={values[f'ctrim{bit}']:g}" for bit in range(6)]
        lines += [f"alter vdd dc={point.supply:g}", f"option temp={point.temp:g}", "op",
                  f"write {stem}_{index}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def powerup_deck(vccd, point, raw):
    """A transient from power-up at this point, its last 1.5 us written to raw."""
    lines = netlist(vccd, [(0, 0), (10e-6, point.supply)], point.code, point.ctrim)
    lines += [".option klu", ".control", "set num_threads=1", f"option temp={point.temp:g}",
              f"tran 0.2u {POWER_UP:.9g} {POWER_UP - 3 * WINDOW:.9g} {MAX_STEP:g}",
              "set filetype=ascii", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ops_deck(vccd, analog, logic, points, stem):
    """One operating point for each point, Newton first from nodesets: the analog nodes at the
    given voltages, the logic at its own op's voltages for that point (logic[index]), set by
    parameter. Each op is written to its own rawfile."""
    names = sorted(logic[0])
    lines = includes("* culvref operating points") + [f".include {os.path.join(ROOT, 'spice', 'culvref.spice')}"]
    lines += sources(vccd, points[0], parametric=True)[0]
    lines += ["Xdut vdd 0 vccd vref trim0 trim1 trim2 trim3 trim4 trim5 rst_n "
              "ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 culvref", "Cload vref 0 10p", "Rload vref 0 100k",
              ".option klu"]
    lines += [f".nodeset v({name})={value:.10g}" for name, value in sorted(analog.items()) if name not in logic[0]]
    lines += [f".param ns{index}={logic[0][name]:.10g}" for index, name in enumerate(names)]
    lines += [f".nodeset v({name})={{ns{index}}}" for index, name in enumerate(names)]
    # The sign-off options skip Newton iteration (noopiter), which would send every op into gmin
    # stepping from zero volts. optran puts Newton first again, with no source stepping.
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for index, point in enumerate(points):
        lines += [f"echo \"point {index} begins\""]
        if index and (point.code, point.ctrim) != (points[index - 1].code, points[index - 1].ctrim):
            lines += [f"alterparam dc_{name}={value:g}" for name, value in sources(vccd, point)[1].items()]
            lines += [f"alterparam ns{k}={logic[index][name]:.10g}" for k, name in enumerate(names)]
            lines += ["reset"]
        lines += ["optran 1 1 0 1n 1n 0", f"option reltol={OP_RELTOL:g}", f"alter vdd dc={point.supply:g}",
                  f"option temp={point.temp:g}", "op",
                  f"write {stem}_{index}.raw", "destroy all"]
    lines += [f"echo \"point {len(points)} begins\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fallbacks(log, count):
    """For each of count points of an ops deck's log, whether its op left Newton iteration."""
    marks = [line.strip() for line in log.splitlines()]
    found = []
    for index in range(count):
        try:
            begin = marks.index(f"point {index} begins")
            end = marks.index(f"point {index + 1} begins")
        except ValueError:
            found.append(True)
            continue
        found.append(any(FALLBACK.search(line) for line in marks[begin + 1:end]))
    return found


class DcRoute:
    """One power-up of the whole circuit and every DC point as its own op, started from the
    power-up's analog node voltages and the logic's own op at that point."""

    def __init__(self, vccd, workdir, point, name="powerup"):
        self.vccd, self.workdir, self.vnom = vccd, workdir, nominal_voltage()
        self.start, self.name = point, name
        self.simulations = 0
        self.redone = 0
        self.tran_vref, self.nodes = self.transient(point, name)
        self.done = {}

    def ngspice(self, text, name):
        path = os.path.join(self.workdir, name)
        open(path, "w").write(text)
        before = cpu_seconds()
        result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", path], cwd=self.workdir,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        open(path + ".log", "w").write(result.stdout)
        print(f"{name}: {cpu_seconds() - before:.1f} s of CPU")
        self.simulations += 1
        return result

    def transient(self, point, name):
        """VREF and the node voltages at the end of a power-up at this point, checked."""
        raw = f"{name}.raw"
        result = self.ngspice(powerup_deck(self.vccd, point, raw), f"{name}.sp")
        if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
            fail(f"ngspice failed in {name}.sp at {describe(point)}, see {name}.sp.log")
        names, rows = read_raw(os.path.join(self.workdir, raw))
        times = [row[names.index("time")] for row in rows]
        vref = [row[names.index("vref")] for row in rows]
        value = window_average(times, vref, POWER_UP - WINDOW, POWER_UP)
        earlier = window_average(times, vref, POWER_UP - 2 * WINDOW, POWER_UP - WINDOW)
        if abs(value - earlier) > SETTLED:
            fail(f"VREF had not settled at the end of {name}.sp ({describe(point)}): "
                 f"{earlier:.6f} V, then {value:.6f} V")
        nodes = node_voltages(names, rows[-1])
        problem = point_problem(nodes, point, self.vnom)
        if problem:
            fail(f"the power-up at {describe(point)} is not the regulating state: {problem}")
        return value, nodes

    def read(self, points, name):
        """{key: VREF} for {key: Point}, every point its own op, or a transient where it must."""
        fresh = sorted({point for point in points.values() if point not in self.done},
                       key=lambda point: (point.code, point.ctrim, point.supply, point.temp))
        if fresh:
            self.ops(fresh, name)
        return {key: self.done[point] for key, point in points.items()}

    def ops(self, points, stem):
        pairs = sorted({(point.code, point.ctrim) for point in points})
        starts = [Point(code, ctrim, self.start.temp, self.start.supply) for code, ctrim in pairs]
        self.ngspice(logic_deck(self.vccd, starts, f"{stem}_logic"), f"{stem}_logic.sp")
        by_pair = {}
        for index, point in enumerate(starts):
            names, rows = read_raw(os.path.join(self.workdir, f"{stem}_logic_{index}.raw"))
            found = node_voltages(names, rows[-1])
            off = [name for name, level in expected_lines(point).items()
                   if name not in found or not abs(found[name] - level) <= RAIL]
            if off:
                fail(f"the trim logic alone does not decode {describe(point)}: {', '.join(off)}")
            by_pair[(point.code, point.ctrim)] = found
        logic = [by_pair[(point.code, point.ctrim)] for point in points]
        if any(set(entry) != set(logic[0]) for entry in logic):
            fail("the trim logic's ops do not name the same nodes")
        result = self.ngspice(ops_deck(self.vccd, self.nodes, logic, points, stem), f"{stem}.sp")
        left = fallbacks(result.stdout, len(points))
        for index, point in enumerate(points):
            raw = os.path.join(self.workdir, f"{stem}_{index}.raw")
            problem = "the op left Newton iteration" if left[index] else None
            if not problem and not os.path.exists(raw):
                problem = "the op wrote no rawfile"
            if not problem:
                names, rows = read_raw(raw)
                found = node_voltages(names, rows[-1])
                problem = point_problem(found, point, self.vnom)
            if problem:
                self.redone += 1
                print(f"{describe(point)}: {problem}, so it is taken from a power-up of its own")
                vref = self.transient(point, f"{stem}_redo{index}")[0]
            else:
                vref = found["vref"]
            self.done[point] = vref

    def dc_tran_mv(self):
        """|op - transient| at the power-up's own point, in mV."""
        if self.start not in self.done:
            self.read({"start": self.start}, f"{self.name}_check")
        return abs(self.done[self.start] - self.tran_vref) * 1e3

    def report(self):
        difference = self.dc_tran_mv()
        print(f"at {describe(self.start)}: {self.tran_vref:.6f} V after the power-up, "
              f"{self.done[self.start]:.6f} V as an operating point")
        print(f"{len(self.done)} operating points, {self.redone} of them taken from a power-up of their own")
        print(f"dc_tran_mv = {difference:.3g}")
        return difference
