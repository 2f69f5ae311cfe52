"""The trim picker on typed-in laws, without ngspice."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim_pick  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "trim_law_tt.csv")
VNOM = 1.216


def linear_law():
    """VEB1 0.7 V at every code and a PTAT part of 0.5 V rising 0.2 % a code: by hand, a reading r
    at code 32 gives VREF(c) = 0.7 + (r - 0.7) / 0.532 * 0.5 * (1 + 0.002 c)."""
    return {"vnom": VNOM, "ctat_v": [0.7] * 64, "ptat_v": [0.5 * (1 + 0.002 * code) for code in range(64)]}


def reading_for(law, code, fraction=0.0):
    """The reading at code 32 of a part whose scaled law puts VNOM at code + fraction."""
    low, high = law["ctat_v"][code], law["ptat_v"][code]
    if fraction:
        low += fraction * (law["ctat_v"][code + 1] - low)
        high += fraction * (law["ptat_v"][code + 1] - high)
    scale = (VNOM - low) / high
    return law["ctat_v"][32] + scale * law["ptat_v"][32]


def test_linear_law_by_hand():
    # VNOM at code c needs (r - 0.7) / 0.532 * 0.5 * (1 + 0.002 c) = 0.516
    for code in (0, 10, 32, 47, 63):
        reading = 0.7 + 0.516 * 0.532 / (0.5 * (1 + 0.002 * code))
        assert trim_pick.pick(reading, linear_law(), VNOM) == code


def test_higher_reading_gives_lower_code():
    law = trim_pick.read_law(CASE)
    assert trim_pick.pick(1.2250, law, VNOM) < trim_pick.pick(1.2100, law, VNOM)


@pytest.mark.parametrize("code", [5, 31, 58])
def test_nearest_side_in_both_orders(code):
    law = trim_pick.read_law(CASE)
    assert trim_pick.pick(reading_for(law, code, 0.4), law, VNOM) == code
    assert trim_pick.pick(reading_for(law, code, 0.6), law, VNOM) == code + 1
    assert trim_pick.pick(reading_for(law, code + 1), law, VNOM) == code + 1


def test_unequal_readings_either_order():
    law = trim_pick.read_law(CASE)
    readings = {reading_for(law, 12): 12, reading_for(law, 44): 44}
    for order in (list(readings), list(readings)[::-1]):
        assert [trim_pick.pick(reading, law, VNOM) for reading in order] == [readings[r] for r in order]


@pytest.mark.parametrize("code", [2, 53])
def test_ends_of_the_range_with_unequal_steps(code):
    # A picker with one fixed step would land 2 to 3 codes off here.
    law = trim_pick.read_law(CASE)
    assert trim_pick.pick(reading_for(law, code), law, VNOM) == code


def test_readings_near_four_percent_either_way():
    law = trim_pick.read_law(CASE)
    vref32 = law["ctat_v"][32] + law["ptat_v"][32]
    high, low = vref32 * 1.04, vref32 * 0.96
    assert trim_pick.pick(high, law, VNOM) == 5
    assert trim_pick.pick(low, law, VNOM) == 60
    for reading, code in ((high, 5), (low, 60)):
        vref = trim_pick.predicted(reading, law)
        assert abs(vref[code] - VNOM) <= min(abs(vref[c] - VNOM) for c in range(64))


@pytest.mark.parametrize("reading", [1.30, 1.10, 0.5])
def test_readings_no_code_can_trim_fail(reading):
    with pytest.raises(trim_pick.ReadingError):
        trim_pick.pick(reading, trim_pick.read_law(CASE), VNOM)


@pytest.mark.parametrize("reading", [None, "", "   ", "abc", "1.2.2", "1,2213", "-1.2213", "0", "nan", "inf"])
def test_bad_readings_fail(reading):
    with pytest.raises(trim_pick.ReadingError):
        trim_pick.pick(reading, trim_pick.read_law(CASE), VNOM)


def test_short_law_fails():
    law = trim_pick.read_law(CASE)
    law["ptat_v"] = law["ptat_v"][:63]
    with pytest.raises(trim_pick.ReadingError):
        trim_pick.pick(1.2213, law, VNOM)


@pytest.mark.parametrize("arguments", [[], [""], ["abc"], ["--", "-1.2"], ["1.40"]])
def test_command_stops_with_no_code(arguments):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim_pick.py"), "--law", CASE,
                             *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert not any(line.startswith("code ") for line in result.stdout.splitlines())
    assert "trim_pick:" in result.stderr


def test_command_prints_the_code():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim_pick.py"), "--law", CASE,
                             "1.2213"], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == f"code {trim_pick.pick(1.2213, trim_pick.read_law(CASE), VNOM)}"


def reading_past_the_end(code):
    """The reading at code 32 that puts VNOM at a code past either end of the linear law."""
    return 0.7 + 0.516 * 0.532 / (0.5 * (1 + 0.002 * code))


def run_picker(*arguments, law=CASE):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim_pick.py"), "--law", law, *arguments],
                          capture_output=True, text=True)


def code_lines(stdout):
    return [line for line in stdout.splitlines() if line.startswith("code")]


@pytest.mark.parametrize("past, end", [(-1.5, 0), (64.5, 63)])
def test_a_part_past_an_end_is_trimmed_at_that_end(past, end):
    chosen = trim_pick.choose_code(reading_past_the_end(past), linear_law(), VNOM)
    assert chosen.trim == end
    assert chosen.notes
    assert 0 < chosen.error_pct <= trim_pick.LEVEL_LIMIT * 100


@pytest.mark.parametrize("past", [-8, 72])
def test_a_part_that_no_code_brings_within_the_limit_is_rejected(tmp_path, past):
    reading = reading_past_the_end(past)
    with pytest.raises(trim_pick.PartRejected):
        trim_pick.choose_code(reading, linear_law(), VNOM)
    law = str(tmp_path / "law.csv")
    trim_pick.write_law(linear_law(), law, "linear law of the tests")
    result = run_picker(f"{reading:.6f}", law=law)
    assert result.returncode == trim_pick.REJECTED
    assert not code_lines(result.stdout)
    assert "part rejected" in result.stderr


def test_command_prints_the_predicted_vref():
    result = run_picker("1.2213")
    assert result.returncode == 0, result.stderr
    chosen = trim_pick.choose_code(1.2213, trim_pick.read_law(CASE), VNOM)
    assert f"predicted_vref_27c_v = {chosen.vref_27c:.5f}" in result.stdout.splitlines()
    assert f"predicted_error_27c_pct = {chosen.error_pct:.4f}" in result.stdout.splitlines()
    assert not any(line.startswith("predicted_box") for line in result.stdout.splitlines())


@pytest.mark.parametrize("fraction, status", [(0.0, 0), (0.9, 0), (-0.9, 0), (1.2, 3), (-1.2, 3)])
def test_a_verifying_reading_after_one_reading(fraction, status):
    chosen = trim_pick.choose_code(1.2213, trim_pick.read_law(CASE), VNOM)
    verifying = chosen.vref_27c + fraction * trim_pick.VERIFY_SPREAD_ONE
    result = run_picker("1.2213", "--verify", f"{verifying:.6f}")
    assert result.returncode == status, result.stderr
    assert code_lines(result.stdout) == ([f"code {chosen.trim}"] if status == 0 else [])


@pytest.mark.parametrize("verifying", ["", "x", "1.2.4", "0"])
def test_a_garbled_verifying_reading_after_one_reading(verifying):
    result = run_picker("1.2213", "--verify", verifying)
    assert result.returncode == trim_pick.BAD_READING
    assert not code_lines(result.stdout)
