#!/usr/bin/env python3
"""Extracts the drawn culvref_ctrim with Magic (capacitance only) and merges each leg's strips into
the schematic's two parts, the unit at the switch and one device of the rest.

usage: ctrim_extract.py GDS SCHEMATIC OUTPUT"""
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

CELL = "culvref_ctrim"
RES = "sky130_fd_pr__res_xhigh_po_0p35"
MOS = "sky130_fd_pr__nfet_g5v0d10v5"
TOLERANCE = 0.01

# Without -d, ext2spice gives all of a node's junction area to one of its devices and none to
# the others, and the four A switches of a leg would no longer match the B switch.
MAGIC_SCRIPT = """drc off
gds read {gds}
load {cell}
select top cell
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -d -o {raw}
quit -noprompt
"""


def fail(message):
    sys.exit(f"ctrim_extract: {message}")


def read_cards(path):
    cards = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    return cards


def split_card(card):
    words = card.split()
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes, params


def femtofarads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        fail(f"unreadable capacitance {text}")
    scale = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3, "n": 1e6}
    unit = match.group(2).lower()[:1]
    if unit not in scale:
        fail(f"unreadable capacitance {text}")
    return float(match.group(1)) * scale[unit]


def run_magic(gds, work):
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{CELL}.raw.spice"
    raw.unlink(missing_ok=True)
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=CELL, raw=raw.name))
    pdk = os.environ.get("PDK", "sky130A")
    rcfile = Path(os.environ["PDK_ROOT"]) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    with open(work / "magic.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=work, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not raw.exists():
        fail(f"Magic did not extract {gds} (see {work / 'magic.log'})")
    return raw


def read_schematic(path):
    """Ports, and each leg's unit and rest lengths from the schematic."""
    ports = None
    legs = {}
    for card in read_cards(path):
        words = card.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports = words[2:]
        match = re.fullmatch(r"XR(3[AB])_(b\d)(_0)?", words[0])
        if match and RES in words:
            key = (match.group(1).lower().replace("3", "r3"), match.group(2))
            length = float(split_card(card)[2]["l"])
            legs.setdefault(key, {})["unit" if match.group(3) else "whole"] = length
    if not ports:
        fail(f"no .subckt {CELL} in {path}")
    for key, leg in legs.items():
        if "unit" in leg:
            leg["rest"] = leg.pop("whole")
        else:
            leg["unit"], leg["rest"] = leg.pop("whole"), 0.0
    return ports, legs


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    gds, schematic, output = sys.argv[1:]
    ports, legs = read_schematic(schematic)
    raw = run_magic(gds, Path(output).parent / f"{CELL}_extract")

    resistors, switches, capacitors = [], [], []
    for card in read_cards(raw):
        name, nodes, params = split_card(card)
        known = {RES: {"l"}, MOS: {"w", "l", "as", "ad", "ps", "pd"}}.get(nodes[-1], set())
        if name[0] in "Xx" and set(params) - known:
            fail(f"Magic gave parameters that the merged netlist does not carry: {card}")
        if name[0] in "Xx" and nodes[-1] == RES:
            resistors.append((nodes[0], nodes[1], nodes[2], float(params["l"])))
        elif name[0] in "Xx" and nodes[-1] == MOS:
            switches.append((nodes[:4], params))
        elif name[0] in "Cc":
            capacitors.append((nodes[0], nodes[1], femtofarads(nodes[2])))
        elif not card.startswith("."):
            fail(f"unexpected card in Magic's netlist: {card}")
    magic_total = sum(value for _, _, value in capacitors)

    # resistors by node; the end dummies have both ends on VSS
    at_node = defaultdict(list)
    dummies = 0
    for index, (a, b, body, length) in enumerate(resistors):
        if body != "VSS":
            fail(f"a strip's body is on {body}, not VSS")
        if a == "VSS" and b == "VSS":
            dummies += 1
            continue
        at_node[a].append(index)
        at_node[b].append(index)

    # each switch names its leg: gate C<bit>, drain or source on VA or TOP
    mos_nodes = defaultdict(int)
    leg_top = {}
    for nodes, params in switches:
        drain, gate, source, body = nodes
        for node in (drain, source):
            mos_nodes[node] += 1
        line = {"VA": "r3a", "TOP": "r3b"}
        if drain in line:
            side, top = line[drain], source
        elif source in line:
            side, top = line[source], drain
        else:
            fail(f"a switch joins neither VA nor TOP: {nodes}")
        if not re.fullmatch(r"C\d", gate) or body != "VSS":
            fail(f"a switch has gate {gate} and body {body}")
        key = (side, "b" + gate[1])
        if leg_top.setdefault(key, top) != top:
            fail(f"the switches of {side} bit {gate[1]} drive two nodes")

    if set(leg_top) != set(legs):
        fail(f"legs drawn {sorted(leg_top)} against the schematic's {sorted(legs)}")

    # walk each leg from its switch to VSS and merge its strips into two parts
    rename = {port: port for port in ports}
    merged = []
    used = set()
    for key in sorted(legs):
        side, bit = key
        top_name, mid_name = f"{side}_{bit}_t", f"{side}_{bit}_m"
        node, came_from, strips = leg_top[key], None, []
        rename[node] = top_name
        while node != "VSS":
            onward = [index for index in at_node[node] if index != came_from]
            if len(onward) != 1 or (strips and mos_nodes[node]):
                fail(f"{side} {bit}: node {node} is not a plain series node")
            came_from = onward[0]
            a, b, _, length = resistors[came_from]
            node = b if a == node else a
            strips.append((came_from, node, length))
        used.update(index for index, _, _ in strips)

        unit, rest = legs[key]["unit"], legs[key]["rest"]
        drawn_unit, count = 0.0, 0
        while count < len(strips) and drawn_unit < unit * (1 - TOLERANCE):
            drawn_unit += strips[count][2]
            count += 1
        drawn_rest = sum(length for _, _, length in strips[count:])
        if abs(drawn_unit / unit - 1) > TOLERANCE or (
                rest and abs(drawn_rest / rest - 1) > TOLERANCE) or (not rest and drawn_rest):
            fail(f"{side} {bit}: drawn {drawn_unit:g} + {drawn_rest:g} um against the schematic's "
                 f"{unit:g} + {rest:g} um")

        # Nodes inside the unit go onto the switch node, nodes inside the rest onto the node
        # between the parts: each is the nearer end towards the switch.
        for position, (_, far, _) in enumerate(strips[:-1]):
            rename[far] = top_name if position + 1 < count else mid_name
        prefix = f"XR{side[1:].upper()}_{bit}"
        if rest:
            merged.append(f"{prefix}_0 {top_name} {mid_name} VSS {RES} l={drawn_unit:.6g}")
            merged.append(f"{prefix} {mid_name} VSS VSS {RES} l={drawn_rest:.6g}")
        else:
            merged.append(f"{prefix} {top_name} VSS VSS {RES} l={drawn_unit:.6g}")
    left = len(resistors) - dummies - len(used)
    if left:
        fail(f"{left} strips belong to no leg")

    lines = []
    count_by_leg = defaultdict(int)
    for (drain, gate, source, body), params in sorted(switches, key=lambda item: (item[0][1], item[0][0])):
        names = [rename.get(node) for node in (drain, gate, source, body)]
        if None in names:
            fail(f"a switch node is not named: {drain} {gate} {source} {body}")
        leg = rename[source] if rename[source] not in ("VA", "TOP") else rename[drain]
        side = leg[1:3].upper()
        bit = leg.split("_")[1]
        index = count_by_leg[leg]
        count_by_leg[leg] += 1
        name = f"XM{side}_{bit}" + (f"_{index}" if side == "3A" else "")
        lines.append(f"{name} {' '.join(names)} {MOS} w={params['w']} l={params['l']} "
                     f"as={params['as']} ad={params['ad']} ps={params['ps']} pd={params['pd']}")

    # wiring capacitance on the merged nodes; parallel pieces are summed
    caps = defaultdict(float)
    inside = defaultdict(float)
    for a, b, value in capacitors:
        if value == 0:
            continue
        if a not in rename or b not in rename:
            fail(f"capacitance on a node outside every leg and port: {a} {b}")
        pair = tuple(sorted((rename[a], rename[b])))
        # A coupling between two nodes merged into one goes to VSS from that node, which
        # overstates it a little rather than losing it.
        if pair[0] == pair[1]:
            inside[pair[0]] += value
            pair = tuple(sorted((pair[0], "VSS")))
        caps[pair] += value
    kept = sum(caps.values())

    on_node = defaultdict(float)
    for (a, b), value in caps.items():
        on_node[a] += value
        on_node[b] += value

    out = [f"* {CELL}, extracted by Magic from {gds} (capacitance only), each leg merged into",
           "* the unit at its switch and one device of the rest. Written by scripts/ctrim_extract.py.",
           f"* Magic's wiring capacitance {magic_total:.2f} fF, kept {kept:.2f} fF, of which "
           f"{sum(inside.values()):.2f} fF lay between nodes now merged and goes to VSS.",
           "",
           f".subckt {CELL} {' '.join(ports)}"]
    out += lines + merged
    for number, ((a, b), value) in enumerate(sorted(caps.items())):
        out.append(f"Cw{number} {a} {b} {value:.5g}f")
    out += [f".ends {CELL}", ""]
    Path(output).write_text("\n".join(out))

    print(f"ctrim_extract: {len(resistors)} strips ({dummies} dummies), {len(switches)} switches, "
          f"{len(merged)} resistors written")
    print(f"ctrim_extract: Magic's capacitance {magic_total:.2f} fF, kept {kept:.2f} fF "
          f"({100 * kept / magic_total:.1f} %), {sum(inside.values()):.2f} fF of it between merged "
          "nodes, now to VSS")
    for node in ["VA", "TOP"] + sorted(name for name in on_node if name.startswith("r3")):
        print(f"ctrim_extract: {node} {on_node[node]:.2f} fF")


if __name__ == "__main__":
    main()
