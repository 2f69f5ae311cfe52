"""The two-reading picker on a synthetic law over temperature, without ngspice."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model  # noqa: E402
import trim_pick  # noqa: E402

VNOM = 1.254
TEMPS = model.TEMPS
COLD, HOT = TEMPS.index(27.0), TEMPS.index(125.0)


def synthetic_law():
    """A Kuijk core by hand: VEB1 = VG0 - (VG0 - 0.70 V)·T/T0 - 3.5·Vt·ln(T/T0) with VG0 = 1.117 V
    and T0 = 27 C, delta VEB = Vt ln 32, k = 0.125 % a CTRIM code, G = 5.56 rising
    0.25 % a TRIM code. At the reset codes it reads 1.2663 V at 27 C and 1.14 mV more at 125 C,
    so that its peak lies between the two readings."""
    kelvin = np.array(TEMPS)[:, None, None] + 273.15
    ratio = kelvin / 300.15
    thermal = model.BOLTZMANN * kelvin / model.CHARGE
    veb1 = 1.117 - (1.117 - 0.70) * ratio - 3.5 * thermal * np.log(ratio)
    delta = thermal * math.log(32)
    trims = np.arange(64)[None, :, None]
    ctrims = np.arange(64)[None, None, :]
    k = 0.00125 * ctrims
    gain = 5.56 * (1 + 0.0025 * trims)
    ctat = (1 + k) * veb1 * np.ones((1, 64, 64))
    vref = ctat + gain * delta
    return {"vnom": VNOM, "temps_c": TEMPS, "vref_v": vref, "ctat_grid_v": ctat,
            "offset_gain": (1 + k + gain) * np.ones((len(TEMPS), 1, 1)),
            "ctat_v": ctat[COLD, :, 32].tolist(), "ptat_v": (vref - ctat)[COLD, :, 32].tolist()}


def part(law, scale, offset):
    """VREF of a part whose PTAT part is `scale` times the law's and whose amplifier adds `offset`."""
    ptat = law["vref_v"] - law["ctat_grid_v"]
    return law["ctat_grid_v"] + scale * ptat + offset * law["offset_gain"]


def readings(vref):
    return vref[COLD, 32, 32], vref[HOT, 32, 32]


def test_the_synthetic_law_is_centred():
    law = synthetic_law()
    trim, ctrim, box = model.best_pair(law["vref_v"], TEMPS, VNOM)
    assert 5 < trim < 58 and 5 < ctrim < 58
    assert box < 20


@pytest.mark.parametrize("scale, offset", [(1.0, 0.0), (1.02, 0.0), (0.98, 0.0), (1.0, 2e-3),
                                           (1.0, -2e-3), (1.015, -1.5e-3), (0.985, 1.5e-3)])
def test_booking_recovers_a_known_part(scale, offset):
    law = synthetic_law()
    vref = part(law, scale, offset)
    booked_scale, booked_offset, predicted = trim_pick.book(*readings(vref), law)
    assert booked_scale == pytest.approx(scale, abs=1e-9)
    assert booked_offset == pytest.approx(offset, abs=1e-9)
    assert np.allclose(predicted, vref, atol=1e-9)


@pytest.mark.parametrize("scale, offset", [(1.0, 0.0), (1.02, 1e-3), (0.995, -1e-3), (1.04, -2e-3)])
def test_a_known_part_gets_its_own_best_pair(scale, offset):
    law = synthetic_law()
    vref = part(law, scale, offset)
    expected = model.best_pair(vref, TEMPS, VNOM)[:2]
    assert trim_pick.pick_pair(*readings(vref), law, VNOM) == expected


def test_offset_moves_ctrim_and_scale_moves_trim():
    # A positive offset is a constant that the CTAT weight must take back, so CTRIM falls. A
    # larger PTAT scale needs less PTAT gain, so TRIM falls.
    law = synthetic_law()
    base = trim_pick.pick_pair(*readings(part(law, 1.0, 0.0)), law, VNOM)
    raised = trim_pick.pick_pair(*readings(part(law, 1.0, 2e-3)), law, VNOM)
    lowered = trim_pick.pick_pair(*readings(part(law, 1.0, -2e-3)), law, VNOM)
    assert raised[1] < base[1] < lowered[1]
    scaled = trim_pick.pick_pair(*readings(part(law, 1.02, 0.0)), law, VNOM)
    assert scaled[0] < base[0]


def test_unequal_readings_in_either_order():
    law = synthetic_law()
    parts = [part(law, 1.02, 1e-3), part(law, 0.995, -1e-3)]
    expected = [model.best_pair(vref, TEMPS, VNOM)[:2] for vref in parts]
    assert expected[0] != expected[1]
    for order in ([0, 1], [1, 0]):
        assert [trim_pick.pick_pair(*readings(parts[index]), law, VNOM) for index in order] == \
            [expected[index] for index in order]


@pytest.mark.parametrize("side", [0, 1])
def test_difference_just_inside_passes_and_just_outside_fails(side):
    law = synthetic_law()
    cold = readings(part(law, 1.0, 0.0))[0]
    edge = trim_pick.difference_span(law)[side]
    inward = 1e-4 if side == 0 else -1e-4
    trim_pick.pick_pair(cold, cold - edge - inward, law, VNOM)
    with pytest.raises(trim_pick.ReadingError, match="swapped"):
        trim_pick.pick_pair(cold, cold - edge + inward, law, VNOM)


def test_swapped_pair_fails():
    # A PTAT part 5.3 % high puts 9.8 mV between the readings, about what the restored resistor
    # coefficient does to the model's part.
    law = synthetic_law()
    cold, hot = readings(part(law, 1.053, 1e-3))
    trim_pick.pick_pair(cold, hot, law, VNOM)
    with pytest.raises(trim_pick.ReadingError, match="swapped"):
        trim_pick.pick_pair(hot, cold, law, VNOM)


@pytest.mark.xfail(strict=True, reason="the span takes in the model's reset difference both as simulated "
                   "(+7.18 mV at tt) and with the body coefficient restored (-4.65 mV), so the swapped pair "
                   "of a part near either, or of this part that reads 0.5 mV apart, lies inside it and is "
                   "booked as a PTAT scale error")
def test_swapped_pair_of_a_nominal_part_fails():
    law = synthetic_law()
    cold, hot = readings(part(law, 1.0, 1e-3))
    with pytest.raises(trim_pick.ReadingError):
        trim_pick.pick_pair(hot, cold, law, VNOM)


def test_difference_span_of_the_synthetic_law():
    law = synthetic_law()
    difference = law["vref_v"][COLD, 32, 32] - law["vref_v"][HOT, 32, 32]
    low, high = trim_pick.difference_span(law)
    assert low == pytest.approx(difference + trim_pick.DIFFERENCE_BELOW, abs=1e-12)
    assert high == pytest.approx(difference + trim_pick.DIFFERENCE_ABOVE, abs=1e-12)
    assert low < difference < high


@pytest.mark.parametrize("hot", [None, "", "  ", "abc", "1,2102", "1.2.1", "-1.21", "0", "nan", "inf"])
def test_garbled_or_missing_hot_reading_fails(hot):
    law = synthetic_law()
    cold = readings(part(law, 1.0, 0.0))[0]
    with pytest.raises(trim_pick.ReadingError):
        trim_pick.pick_pair(cold, hot, law, VNOM)


@pytest.mark.parametrize("hot", [1.0, 1.5, 3.3])
def test_out_of_range_hot_reading_fails(hot):
    law = synthetic_law()
    with pytest.raises(trim_pick.ReadingError):
        trim_pick.pick_pair(readings(part(law, 1.0, 0.0))[0], hot, law, VNOM)


def test_law_of_one_temperature_fails():
    law = synthetic_law()
    one = {name: law[name] for name in ("vnom", "ctat_v", "ptat_v")} | {"temps_c": [27.0]}
    with pytest.raises(trim_pick.ReadingError):
        trim_pick.pick_pair(1.244, 1.240, one, VNOM)


def test_law_with_a_gap_at_the_reset_code_fails():
    law = synthetic_law()
    law["vref_v"] = law["vref_v"].copy()
    law["vref_v"][3, 10, 32] = np.nan
    with pytest.raises(trim_pick.ReadingError):
        trim_pick.pick_pair(*readings(part(synthetic_law(), 1.0, 0.0)), law, VNOM)


def run_picker(tmp_path, *arguments):
    path = str(tmp_path / "law.json")
    trim_pick.write_law(synthetic_law(), path, "synthetic law of the tests")
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim_pick.py"), "--law", path,
                           *arguments], capture_output=True, text=True)


def test_command_prints_both_codes(tmp_path):
    law = synthetic_law()
    vref = part(law, 1.01, 1e-3)
    cold, hot = readings(vref)
    result = run_picker(tmp_path, f"{cold:.6f}", "--hot", f"{hot:.6f}")
    assert result.returncode == 0, result.stderr
    trim, ctrim = trim_pick.pick_pair(round(cold, 6), round(hot, 6), law, VNOM)
    assert result.stdout.strip().splitlines()[-2:] == [f"TRIM {trim}", f"CTRIM {ctrim}"]


@pytest.mark.parametrize("hot", ["", "abc", "swapped"])
def test_command_stops_with_no_code(tmp_path, hot):
    cold, hot_value = readings(part(synthetic_law(), 1.053, 1e-3))
    if hot == "swapped":
        arguments = [f"{hot_value:.6f}", "--hot", f"{cold:.6f}"]
    else:
        arguments = [f"{cold:.6f}", "--hot", hot]
    result = run_picker(tmp_path, *arguments)
    assert result.returncode != 0
    assert not any(line.startswith(("TRIM", "CTRIM", "code")) for line in result.stdout.splitlines())
    assert "trim_pick:" in result.stderr
