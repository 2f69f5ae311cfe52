"""The nominal voltage every bench reads is placed on the model's one-trim boxes."""
import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import inflection  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "nominal")


def test_vnom_is_placed_on_the_model_boxes(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "inflection.py"),
                             "--out", str(tmp_path), "--models", CASES], capture_output=True, text=True, check=True)
    computed = float(re.search(r"^vnom = (\S+)$", result.stdout, re.M).group(1))
    chosen = re.search(r"^chosen = (\S+)$", result.stdout, re.M).group(1)
    text = open(os.path.join(ROOT, "benches", "nominal.spice")).read()
    written = float(re.search(r"^\.param vnom = (\S+)$", text, re.M).group(1))
    assert written == pytest.approx(computed, abs=5e-4)
    assert chosen == "pnp_05v5_W3p40L3p40"
    core = open(os.path.join(ROOT, "spice", "culvref_core.spice")).read()
    assert "sky130_fd_pr__" + chosen in core


def test_without_model_runs_no_vnom_is_printed(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "inflection.py"),
                             "--out", str(tmp_path / "out"), "--models", str(tmp_path / "none")],
                            capture_output=True, text=True, check=True)
    assert re.search(r"^midpoint = ", result.stdout, re.M)
    assert not re.search(r"^vnom = ", result.stdout, re.M)
    assert "run make model first" in result.stdout


def synthetic_curves(peak_c, top_v, temps):
    """One-trim curves of 64 codes, each a parabola peaking at peak_c, code 32 at top_v and 2 mV a code."""
    temps = np.asarray(temps)
    codes = np.arange(64)
    return (top_v + 2e-3 * (codes[None, :] - 32) - 4e-7 * (temps[:, None] - peak_c) ** 2
            + 1e-5 * (codes[None, :] - 32) * (temps[:, None] - 27))


def test_one_trim_box_takes_the_code_nearest_vnom():
    temps = [-40.0, 27.0, 125.0]
    vref = synthetic_curves(27.0, 1.25, temps)
    code = 35
    curve = vref[:, code]
    expected = (curve.max() - curve.min()) / 1.256 / 165 * 1e6
    assert inflection.one_trim_box(vref, temps, 1.256) == pytest.approx(expected)


def test_vnom_balances_the_worst_box(tmp_path):
    # Every corner alike and the restored law 4 mV low: the worst box is lowest between the two.
    temps = [-40.0 + 15 * k for k in range(12)] + [27.0]
    temps = sorted(set(temps))
    for corner in inflection.MODEL_CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        record = {"temps_c": temps, "vnom_v": 1.244,
                  "one_trim_vref_v": {"simulated": synthetic_curves(42.5, 1.246, temps).tolist(),
                                      "restored": synthetic_curves(42.5, 1.242, temps).tolist()}}
        json.dump(record, open(folder / "model.json", "w"))
    vnom, boxes = inflection.place_vnom(inflection.read_models(str(tmp_path)))
    assert len(boxes) == 6
    for other in (vnom - 2e-3, vnom + 2e-3):
        worst = max(inflection.one_trim_box(synthetic_curves(42.5, level, temps), temps, other)
                    for level in (1.246, 1.242))
        assert max(boxes.values()) <= worst


def test_box_of_a_known_curve():
    temps = inflection.TEMPS
    curve = 1.2 + 1e-6 * (temps - 42.5) ** 2
    expected = (curve.max() - curve.min()) / curve.mean() / 165 * 1e6
    assert inflection.box_ppm(curve) == pytest.approx(expected)


def test_best_gain_recovers_a_flat_output():
    # VEB falling 2 mV/K and dVBE rising 0.2 mV/K: a gain of 10 makes the output flat
    temps = inflection.TEMPS
    points = np.column_stack([np.full(len(temps), 3e-6), 0.7 - 2e-3 * (temps - 27),
                              0.054 + 2e-4 * (temps - 27)])
    gain, vref_27, box = inflection.best_gain(points)
    assert gain == pytest.approx(10.0, abs=0.01)
    assert vref_27 == pytest.approx(0.7 + 0.54, abs=1e-3)
    assert box < 1.0


def test_resistor_law_is_applied_only_when_restored():
    assert inflection.resistor_factor(125.0, restored=False) == 1.0
    assert inflection.resistor_factor(125.0, restored=True) == pytest.approx(
        1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2)
