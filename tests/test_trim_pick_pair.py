"""The two-reading picker on a synthetic law over temperature, without ngspice."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_common as bench  # noqa: E402
import model  # noqa: E402
import trim_pick  # noqa: E402
import synthetic  # noqa: E402

VNOM = 1.244
TEMPS = model.TEMPS
COLD, HOT = TEMPS.index(27.0), TEMPS.index(125.0)


def synthetic_law(gain=5.56, vg0=1.117, ctrims=range(64)):
    """The shared synthetic law with k = 0.178 % + 0.0889 % a CTRIM code and G = 5.56 at TRIM 0."""
    return synthetic.synthetic_law(VNOM, gain=gain, vg0=vg0, ctrims=ctrims)


def tt_like_law():
    """The synthetic law with G and VG0 set so that it reads at the reset codes as the model's tt
    law does: 1.2438 V at 27 C and 7.05 mV less at 125 C, its best pair near CTRIM 23."""
    return synthetic_law(gain=5.398, vg0=1.1243)


part = synthetic.part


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


def run_picker(tmp_path, *arguments, law=None):
    path = str(tmp_path / "law.json")
    trim_pick.write_law(synthetic_law() if law is None else law, path, "synthetic law of the tests")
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


def printed_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def code_lines(stdout):
    return [line for line in stdout.splitlines() if line.startswith(("TRIM", "CTRIM", "code"))]


# the box centred on VNOM

@pytest.mark.parametrize("scale, offset", [(1.0, 0.0), (1.02, 1e-3), (0.995, -1e-3), (1.04, -2e-3)])
def test_the_pair_centres_its_box_on_vnom(scale, offset):
    vref = part(synthetic_law(), scale, offset)
    trim, ctrim, _ = model.best_pair(vref, TEMPS, VNOM)
    middles = (vref.max(axis=0) + vref.min(axis=0))[:, ctrim] / 2
    step = max(middles[trim + 1] - middles[trim], middles[trim] - middles[trim - 1])
    assert abs(middles[trim] - VNOM) <= step / 2

    # against the TRIM that puts 27 C on VNOM at the same CTRIM
    at_27c = model.nearest_code(vref[COLD, :, ctrim], VNOM)
    worst = np.abs(vref[:, :, ctrim] - VNOM).max(axis=0)
    assert worst[trim] <= worst[at_27c]


# bins of the two-reading picker

def past_the_end(offset, end):
    """A part of the synthetic law, on CTRIM codes -8 to 71, whose own best CTRIM lies one code
    past `end`; its readings at the reset codes and its VREF on those codes."""
    codes = list(range(-8, 72))
    vref = part(synthetic_law(ctrims=codes), 1.0, offset)
    trim, index, box = model.best_pair(vref, TEMPS, VNOM)
    assert codes[index] == (end + 1 if end else -1)
    reset = codes.index(32)
    return (vref[COLD, 32, reset], vref[HOT, 32, reset]), vref, codes


@pytest.mark.parametrize("offset, end", [(-5.1e-3, 63), (5.0e-3, 0)])
def test_a_part_one_code_past_an_end_of_ctrim_is_trimmed_at_that_end(offset, end):
    (cold, hot), vref, codes = past_the_end(offset, end)
    chosen = trim_pick.choose_pair(cold, hot, synthetic_law(), VNOM)
    assert chosen.ctrim == end
    assert any("CTRIM" in note and "end of its range" in note for note in chosen.notes)

    # the prediction holds on the part itself
    own = vref[:, chosen.trim, codes.index(end)]
    assert np.allclose(chosen.curve, own, atol=1e-9)
    assert chosen.box_ppm <= trim_pick.BOX_LIMIT and chosen.error_pct <= trim_pick.LEVEL_LIMIT * 100


@pytest.mark.parametrize("offset, reason", [(-7.5e-3, "box"), (9e-3, "27 C error")])
def test_a_part_whose_clamped_pair_misses_is_rejected(offset, reason):
    law = synthetic_law()
    with pytest.raises(trim_pick.PartRejected, match=reason):
        trim_pick.choose_pair(*readings(part(law, 1.0, offset)), law, VNOM)


def test_a_rejected_part_gets_no_code_and_its_own_status(tmp_path):
    cold, hot = readings(part(synthetic_law(), 1.0, -7.5e-3))
    result = run_picker(tmp_path, f"{cold:.6f}", "--hot", f"{hot:.6f}")
    assert result.returncode == trim_pick.REJECTED == 3
    assert not code_lines(result.stdout)
    assert "part rejected" in result.stderr


def test_a_bad_reading_keeps_its_status(tmp_path):
    cold = readings(part(synthetic_law(), 1.0, 0.0))[0]
    result = run_picker(tmp_path, f"{cold:.6f}", "--hot", "1,2102")
    assert result.returncode == trim_pick.BAD_READING == 2
    assert not code_lines(result.stdout)


def test_a_seed_over_50_ppm_after_one_reading_is_not_rejected():
    # One reading books the whole error as PTAT scale, so it predicts the nominal part's box
    # whatever the reading: a box bin would pass this part that lands over the limit.
    law = synthetic_law()
    vref = part(law, 1.0, -4e-3)
    chosen = trim_pick.choose_code(vref[COLD, 32, 32], law, VNOM)
    own = vref[:, chosen.trim, 32]
    assert bench.box_ppm(own, VNOM, max(TEMPS) - min(TEMPS)) > trim_pick.BOX_LIMIT
    assert chosen.error_pct <= trim_pick.LEVEL_LIMIT * 100
    assert chosen.curve is None


def test_the_command_prints_the_predicted_figures(tmp_path):
    law = synthetic_law()
    cold, hot = readings(part(law, 1.01, 1e-3))
    result = run_picker(tmp_path, f"{cold:.6f}", "--hot", f"{hot:.6f}")
    assert result.returncode == 0, result.stderr
    chosen = trim_pick.choose_pair(round(cold, 6), round(hot, 6), law, VNOM)
    figures = printed_figures(result.stdout)
    assert figures["predicted_vref_27c_v"] == pytest.approx(chosen.vref_27c, abs=1e-5)
    assert figures["predicted_low_v"] == pytest.approx(min(chosen.curve), abs=1e-5)
    assert figures["predicted_high_v"] == pytest.approx(max(chosen.curve), abs=1e-5)
    assert figures["predicted_box_ppm"] == pytest.approx(chosen.box_ppm, abs=0.01)
    assert figures["predicted_accuracy_pct"] == pytest.approx(chosen.accuracy_pct, abs=1e-4)
    assert code_lines(result.stdout) == [f"TRIM {chosen.trim}", f"CTRIM {chosen.ctrim}"]


# the verifying reading

def test_the_swapped_pair_of_the_nominal_part_is_caught_by_its_verifying_reading(tmp_path):
    # The model's nominal tt part read 1.24379 V at 27 C and 1.23673 V at 125 C. Swapped, they
    # gave TRIM 25, CTRIM 63 on the tt law, which read 1.2521 V at 27 C and 104.7 ppm/C on
    # transistors. Here the law is the part, so the prediction is exact for the right order.
    law = tt_like_law()
    cold, hot = readings(law["vref_v"])
    assert 6.5e-3 < cold - hot < 7.5e-3
    swapped = trim_pick.choose_pair(hot, cold, law, VNOM)
    assert swapped.ctrim == 63
    own = law["vref_v"][:, swapped.trim, swapped.ctrim]
    assert bench.box_ppm(own, VNOM, max(TEMPS) - min(TEMPS)) > trim_pick.BOX_LIMIT
    assert swapped.box_ppm <= trim_pick.BOX_LIMIT
    with pytest.raises(trim_pick.PartRejected, match="programmed codes"):
        trim_pick.verify(swapped, own[COLD])

    right = trim_pick.choose_pair(cold, hot, law, VNOM)
    assert trim_pick.verify(right, law["vref_v"][COLD, right.trim, right.ctrim]) == pytest.approx(0, abs=1e-9)

    for first, second, verifying, status in ((hot, cold, own[COLD], 3),
                                             (cold, hot, law["vref_v"][COLD, right.trim, right.ctrim], 0)):
        result = run_picker(tmp_path, f"{first:.6f}", "--hot", f"{second:.6f}", "--verify", f"{verifying:.6f}",
                            law=law)
        assert result.returncode == status, result.stderr
        assert bool(code_lines(result.stdout)) == (status == 0)


@pytest.mark.parametrize("fraction, passes", [(0.5, True), (-0.5, True), (1.5, False), (-1.5, False)])
def test_a_verifying_reading_within_the_spread_passes(fraction, passes):
    law = synthetic_law()
    chosen = trim_pick.choose_pair(*readings(part(law, 1.0, 1e-3)), law, VNOM)
    reading = chosen.vref_27c + fraction * trim_pick.verify_spread(chosen)
    if passes:
        assert trim_pick.verify(chosen, reading) == pytest.approx(fraction * trim_pick.VERIFY_SPREAD_TWO)
    else:
        with pytest.raises(trim_pick.PartRejected):
            trim_pick.verify(chosen, reading)


@pytest.mark.parametrize("verifying", ["", "abc", "1,2442", "-1.2"])
def test_a_garbled_verifying_reading_is_a_bad_reading(tmp_path, verifying):
    law = synthetic_law()
    cold, hot = readings(part(law, 1.0, 0.0))
    result = run_picker(tmp_path, f"{cold:.6f}", "--hot", f"{hot:.6f}", "--verify", verifying)
    assert result.returncode == trim_pick.BAD_READING
    assert not code_lines(result.stdout)
    with pytest.raises(trim_pick.ReadingError) as caught:
        trim_pick.verify(trim_pick.choose_pair(cold, hot, law, VNOM), verifying)
    assert not isinstance(caught.value, trim_pick.PartRejected)
