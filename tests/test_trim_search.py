"""Figures of the trim and tc benches from known readings."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_common  # noqa: E402
import trim_search  # noqa: E402


def test_pick_takes_the_nearest_code_in_either_order():
    readings = {float(code): 1.170 + 0.0017 * code for code in range(64)}
    assert trim_search.pick(readings, 1.2213) == 30
    reversed_readings = dict(reversed(list(readings.items())))
    assert trim_search.pick(reversed_readings, 1.2213) == 30


def test_pick_with_unequal_steps():
    readings = {0.0: 1.100, 1.0: 1.110, 2.0: 1.130, 3.0: 1.160}
    assert trim_search.pick(readings, 1.144) == 2
    assert trim_search.pick(readings, 1.146) == 3


def test_error_is_the_worst_side_in_either_order():
    assert bench_common.error_pct([1.210, 1.2165], 1.216) == pytest.approx(0.006 / 1.216 * 100)
    assert bench_common.error_pct([1.2165, 1.210], 1.216) == pytest.approx(0.006 / 1.216 * 100)
    assert bench_common.error_pct([1.2160, 1.2260], 1.216) == pytest.approx(0.010 / 1.216 * 100)


def test_box_of_a_known_spread():
    values = [1.2160, 1.2170, 1.2150]
    assert bench_common.box_ppm([1.216, 1.226], 1.216, 165) == pytest.approx(0.010 / 1.216 / 165 * 1e6)
    assert bench_common.box_ppm(values[::-1], 1.216, 165) == bench_common.box_ppm(values, 1.216, 165)


def test_missing_readings_fail():
    with pytest.raises(SystemExit):
        bench_common.require({0.0: 1.2, 1.0: 1.21}, [0.0, 1.0, 2.0], "codes")
    bench_common.require({0.0: 1.2, 1.0: 1.21}, [0.0, 1.0], "codes")


def test_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        bench_common.environment("SIGNOFF_HEADER")


def reader(law, log=None):
    """A stand-in for one transient from power-up over the codes asked for."""
    def read(codes):
        if log is not None:
            log.append(list(codes))
        return {code: law(code) for code in codes}
    return read


def linear(code):
    return 1.170 + 0.0017 * code


def test_walk_upward_stops_past_the_sign_change():
    vnom = linear(35) + 0.0006
    log = []
    found = trim_search.walk(reader(linear, log), 32, vnom)
    assert sorted(found) == [32, 33, 34, 35, 36]
    assert trim_search.pick(found, vnom) == 35
    assert log[0] == [32]


def test_walk_from_readings_already_taken_reads_only_past_them():
    vnom = linear(36) + 0.0006
    log = []
    first = {code: linear(code) for code in trim_search.around_codes(32, 1)}
    found = trim_search.walk(reader(linear, log), 32, vnom, around=1, first=first)
    assert sorted(found) == [31, 32, 33, 34, 35, 36, 37]
    assert log and all(code > 33 for codes in log for code in codes)
    assert trim_search.around_codes(0, 1) == [0, 1] and trim_search.around_codes(63, 1) == [62, 63]


def test_walk_downward_stops_past_the_sign_change():
    vnom = linear(20) + 0.0004
    found = trim_search.walk(reader(linear), 32, vnom)
    assert sorted(found) == list(range(20, 33))
    assert trim_search.pick(found, vnom) == 20


def test_walk_matches_the_brute_force_best():
    steps = [0.0015 + 0.0007 * code / 63 for code in range(64)]
    law = {code: 1.15 + sum(steps[:code]) for code in range(64)}
    for vnom in (1.1505, 1.17, 1.2, 1.216, 1.2212, 1.23, 1.26):
        found = trim_search.walk(reader(law.get), 32, vnom)
        assert trim_search.pick(found, vnom) == trim_search.pick(law, vnom)


def test_walk_asks_again_when_one_run_falls_short():
    law = lambda code: 1.216 + 0.003 * (code - 40)
    log = []
    found = trim_search.walk(reader(law, log), 32, 1.2155, step=0.006)
    assert len(log) > 2
    assert trim_search.pick(found, 1.2155) == 40


def test_walk_off_either_end_fails():
    with pytest.raises(SystemExit, match="end of the code range"):
        trim_search.walk(reader(linear), 32, 1.40)
    with pytest.raises(SystemExit, match="end of the code range"):
        trim_search.walk(reader(linear), 32, 1.10)


def test_walk_on_the_nominal_voltage_reads_one_code():
    found = trim_search.walk(reader(linear), 32, linear(32))
    assert found == {32: linear(32)}


def test_walk_stops_where_the_code_law_turns_back():
    law = lambda code: linear(code) if code < 35 else linear(70 - code)
    with pytest.raises(SystemExit, match="does not rise"):
        trim_search.walk(reader(law), 32, 1.25)


@pytest.mark.parametrize("dropped", [0, -1])
def test_walk_with_missing_readings_fails(dropped):
    def short_read(codes):
        return {code: linear(code) for code in codes if code != codes[dropped]}
    with pytest.raises(SystemExit, match="gave no reading"):
        trim_search.walk(short_read, 32, 1.25)


def test_monotonic_check():
    trim_search.check_monotonic({float(code): linear(code) for code in range(64)})
    readings = {float(code): linear(code) for code in range(64)}
    readings[17.0] = readings[16.0]
    with pytest.raises(SystemExit, match="not monotonic"):
        trim_search.check_monotonic(readings)
