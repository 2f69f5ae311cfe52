"""The model's seed trim on a synthetic part, without ngspice."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model  # noqa: E402
import seed_trim  # noqa: E402

VNOM = 1.254
TEMPS = model.TEMPS


def synthetic_law():
    """A Kuijk core by hand, as in the picker's tests: k = 0.125 % a CTRIM code, G = 5.56 rising
    0.25 % a TRIM code."""
    kelvin = np.array(TEMPS)[:, None, None] + 273.15
    ratio = kelvin / 300.15
    thermal = model.BOLTZMANN * kelvin / model.CHARGE
    veb1 = 1.117 - (1.117 - 0.70) * ratio - 3.5 * thermal * np.log(ratio)
    k = 0.00125 * np.arange(64)[None, None, :]
    gain = 5.56 * (1 + 0.0025 * np.arange(64)[None, :, None])
    ctat = (1 + k) * veb1 * np.ones((1, 64, 64))
    vref = ctat + gain * thermal * math.log(32)
    cold = TEMPS.index(27.0)
    return {"vnom": VNOM, "temps_c": TEMPS, "vref_v": vref, "ctat_grid_v": ctat,
            "offset_gain": (1 + k + gain) * np.ones((len(TEMPS), 1, 1)),
            "ctat_v": ctat[cold, :, 32].tolist(), "ptat_v": (vref - ctat)[cold, :, 32].tolist()}


@pytest.mark.parametrize("scale, offset", [(1.0, 0.0), (1.02, 1e-3), (0.99, -1e-3)])
def test_both_routes_of_a_part(scale, offset):
    law = synthetic_law()
    part = law["ctat_grid_v"] + scale * (law["vref_v"] - law["ctat_grid_v"]) + offset * law["offset_gain"]
    readings, routes, best = seed_trim.trim_part(part, law, VNOM, "simulated", "")
    assert readings == [pytest.approx(part[TEMPS.index(27.0), 32, 32]), pytest.approx(part[TEMPS.index(125.0), 32, 32])]
    assert set(routes) == {"one reading", "two readings"}
    assert routes["one reading"]["ctrim"] == 32
    two = routes["two readings"]
    assert (two["trim"], two["ctrim"]) == best[:2]
    assert two["box_ppm"] == pytest.approx(best[2])
    assert two["vref_v"] == pytest.approx(part[:, two["trim"], two["ctrim"]].tolist())


def test_a_part_that_no_code_brings_to_vnom_has_no_one_reading_route():
    law = synthetic_law()
    part = law["vref_v"] + 0.2
    _, routes, _ = seed_trim.trim_part(part, law, VNOM, "restored", "_restored")
    assert "one reading" not in routes
