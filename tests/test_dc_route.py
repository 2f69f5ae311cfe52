"""Rawfiles, the checks of a DC point and the logs of the operating points, on known answers."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_common as bench  # noqa: E402

VNOM = 1.244
RESET = bench.Point(32, 32, 27.0, 3.3)

# Two ngspice ascii rawfiles typed in: an operating point with a device-internal node and a
# current, and three points of a transient.
RAWFILES = {
    "point.raw": """Title: * culvref operating points
Date: Sat Dec 26 03:30:00  2026
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(vref)\tvoltage
\t1\tv(xdut.va)\tvoltage
\t2\tv(xdut.vs)\tvoltage
\t3\tv(xdut.hi4)\tvoltage
\t4\tv(m.xdut.xamp.xmn1a.msky130_fd_pr__nfet_g5v0d10v5#body)\tvoltage
\t5\ti(vdd)\tcurrent
Values:
 0\t1.243792260000000e+00
\t7.458194020000000e-01
\t7.458197000000000e-01
\t3.299960000000000e+00
\t1.000000000000000e-01
\t-4.278600000000000e-05
""",
    "ramp.raw": """Title: * culvref trim search
Date: Sat Dec 26 03:30:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(vref)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e+00
 1\t1.000000000000000e-06
\t1.100000000000000e+00
 2\t3.000000000000000e-06
\t1.300000000000000e+00
""",
}


@pytest.fixture
def case(tmp_path):
    def written(name):
        path = tmp_path / name
        path.write_text(RAWFILES[name])
        return str(path)
    return written


def regulating(point=RESET, supply=3.3):
    nodes = {"vref": 1.2438, "xdut.va": 0.74582, "xdut.vs": 0.74583}
    nodes.update({name: level for name, level in bench.expected_lines(point).items()})
    return nodes


# rawfiles

def test_an_operating_point_is_read_with_its_names(case):
    names, rows = bench.read_raw(case("point.raw"))
    assert names[:4] == ["vref", "xdut.va", "xdut.vs", "xdut.hi4"]
    nodes = bench.node_voltages(names, rows[-1])
    assert nodes == {"vref": pytest.approx(1.24379226), "xdut.va": pytest.approx(0.745819402),
                     "xdut.vs": pytest.approx(0.7458197), "xdut.hi4": pytest.approx(3.29996)}


def test_a_transient_is_read_point_by_point(case):
    names, rows = bench.read_raw(case("ramp.raw"))
    assert names == ["time", "vref"]
    assert [row[1] for row in rows] == pytest.approx([1.0, 1.1, 1.3])


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("No. Points: 3", "No. Points: 4"),
    lambda text: text.replace(" 1\t1.000000000000000e-06", " 2\t1.000000000000000e-06"),
    lambda text: text.replace("1.100000000000000e+00", "1.1e+0x"),
    lambda text: text.replace("No. Variables: 2\n", ""),
    lambda text: text.split("Values:")[0],
])
def test_a_garbled_rawfile_fails(tmp_path, edit):
    (tmp_path / "garbled.raw").write_text(edit(RAWFILES["ramp.raw"]))
    with pytest.raises(SystemExit):
        bench.read_raw(str(tmp_path / "garbled.raw"))


def test_a_missing_rawfile_fails(tmp_path):
    with pytest.raises(SystemExit, match="no rawfile"):
        bench.read_raw(str(tmp_path / "none.raw"))


def test_window_average_of_a_ramp():
    times, values = [0.0, 1e-6, 3e-6], [1.0, 1.1, 1.3]
    # linear throughout, so the average is the value at the middle of the window
    assert bench.window_average(times, values, 0.5e-6, 2.5e-6) == pytest.approx(1.15)
    assert bench.window_average(times, values, 0.0, 3e-6) == pytest.approx(1.15)
    with pytest.raises(SystemExit, match="no waveform"):
        bench.window_average(times, values, 0.5e-6, 3.5e-6)
    with pytest.raises(SystemExit, match="no waveform"):
        bench.window_average(times, values, -1e-6, 1e-6)


# checks of a point

def test_expected_lines_of_the_reset_codes_and_an_end_code():
    levels = bench.expected_lines(RESET)
    assert {name for name, level in levels.items() if level} == {"xdut.hi4", "xdut.lo0", "xdut.c5"}
    assert levels["xdut.hi4"] == 3.3
    levels = bench.expected_lines(bench.Point(63, 0, 27.0, 5.5))
    assert {name for name, level in levels.items() if level} == {"xdut.hi7", "xdut.lo7"}


def test_the_regulating_state_passes():
    assert bench.point_problem(regulating(), RESET, VNOM) is None


@pytest.mark.parametrize("name, value, found", [
    ("vref", 4.24995, "off the regulating state"),
    ("vref", 1.03571, "off the regulating state"),
    ("vref", math.nan, "off the regulating state"),
    ("xdut.va", 0.7559, "differ by more than"),
    ("xdut.vs", math.nan, "differ by more than"),
    ("xdut.hi4", 0.0, "HI4 at 0.000 V, not at 3.3 V"),
    ("xdut.lo3", 3.3, "LO3 at 3.300 V, not at 0 V"),
    ("xdut.c5", 3.2, "C5 at 3.200 V"),
])
def test_a_wrong_state_fails(name, value, found):
    nodes = regulating()
    nodes[name] = value
    assert found in bench.point_problem(nodes, RESET, VNOM)


def test_a_missing_select_line_fails():
    nodes = regulating()
    del nodes["xdut.c0"]
    assert bench.point_problem(nodes, RESET, VNOM) == "no voltage for xdut.c0"


def test_the_lines_are_held_to_the_point_own_code():
    # the reset codes' lines are a wrong state at code 31, which asks for HI3 and LO7
    assert bench.point_problem(regulating(), bench.Point(31, 32, 27.0, 3.3), VNOM) == "LO0 at 3.300 V, not at 0 V"
    lines = regulating(bench.Point(31, 32, 27.0, 3.3))
    assert bench.point_problem(lines, bench.Point(31, 32, 27.0, 3.3), VNOM) is None


# logs and decks

LOG = """Note: Compatibility modes selected: hs a
point 0 begins
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
point 1 begins
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
point 2 begins
Warning: Transient op started
point 3 begins
"""


def test_fallbacks_are_found_point_by_point():
    assert bench.fallbacks(LOG, 3) == [False, True, True]


def test_a_point_without_its_marks_counts_as_a_fallback():
    assert bench.fallbacks(LOG, 4) == [False, True, True, True]
    assert bench.fallbacks(LOG.replace("point 3 begins\n", ""), 3) == [False, True, True]


def test_the_logic_alone_keeps_the_instance_names_of_culvref():
    lines = bench.logic_subckt()
    assert lines[0].startswith(".subckt culvref_logic ")
    assert [line.split()[0] for line in lines[1:-1]] == ["Xtrim", "Xshift"]
    assert lines[1].split()[-1] == "culvref_trim" and lines[2].split()[-1] == "culvref_shift"
    assert "hi0" in lines[2].split() and "sel_c5" in lines[1].split()


def test_the_ops_deck_sets_the_logic_by_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    points = [bench.Point(31, 32, 27.0, 3.3), bench.Point(31, 32, 27.0, 5.5), bench.Point(33, 32, -40.0, 3.3)]
    logic = [{"xdut.hi3": 3.3, "vdd": 3.3}, {"xdut.hi3": 3.3, "vdd": 3.3}, {"xdut.hi3": 0.0, "vdd": 3.3}]
    deck = bench.ops_deck(1.8, {"vref": 1.24, "xdut.hi3": 0.0, "vdd": 3.3}, logic, points, "codes")
    assert ".nodeset v(vref)=1.24" in deck
    assert ".nodeset v(xdut.hi3)={ns1}" in deck and ".param ns0=3.3 ns1=3.3" not in deck
    # one reset, where the code changes, and every op with Newton first and its own supply
    assert deck.count("reset") == 1
    assert deck.split("point 2 begins")[1].split("reset")[0].count("alterparam ns1=0") == 1
    assert deck.count("optran 1 1 0 1n 1n 0") == 3 and deck.count("option reltol=1e-06") == 3
    assert [line for line in deck.splitlines() if line.startswith("alter vdd")] == [
        "alter vdd dc=3.3", "alter vdd dc=5.5", "alter vdd dc=3.3"]
    assert deck.count("write codes_") == 3 and ".option klu" in deck
