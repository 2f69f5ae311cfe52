"""The model's fitter and branch equations on inputs with known answers."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model  # noqa: E402

TEMPS = [-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0]


@pytest.mark.parametrize("a, b, c", [(1.1330, 1.98646e-3, -2.99374e-4),
                                     (1.2500, -3.1e-4, 4.0e-5),
                                     (0.9000, 2.5e-3, -3.5e-4)])
def test_fit_recovers_known_coefficients(a, b, c):
    kelvin = np.array(TEMPS) + 273.15
    vref = a + b * kelvin + c * kelvin * np.log(kelvin)
    fitted = model.fit_curve(TEMPS, vref)
    assert fitted[0] == pytest.approx(a, rel=1e-6)
    assert fitted[1] == pytest.approx(b, rel=1e-6)
    assert fitted[2] == pytest.approx(c, rel=1e-6)


def test_fit_takes_celsius_and_works_in_kelvin():
    kelvin = np.array(TEMPS) + 273.15
    fitted = model.fit_curve(TEMPS, 2e-3 * kelvin)
    assert fitted == pytest.approx((0.0, 2e-3, 0.0), abs=1e-9)


def ideal_veb(saturation, temp=27.0):
    return lambda current: model.thermal_voltage(temp) * math.log(current / saturation)


@pytest.mark.parametrize("x", [0.0, 1500.0, 3057.0])
def test_branches_of_ideal_devices_give_the_closed_form(x):
    r1 = r2 = 154.861e3
    r0 = 18.535e3
    i1, i2, veb1, delta_veb, gain = model.solve_branches(
        r1, r2, x, r0, 0.0, ideal_veb(7.15e-18), ideal_veb(8 * 7.15e-18))
    assert i1 * r1 == pytest.approx(i2 * (r2 + x), rel=1e-9)
    assert gain == pytest.approx((r2 + x) / (r0 - x))
    assert delta_veb == pytest.approx(model.thermal_voltage(27.0) * math.log(8 * (r2 + x) / r1), rel=1e-6)
    vref = model.vref_of(veb1, 0.0, gain, delta_veb)
    assert vref == pytest.approx(veb1 + i1 * r1, abs=1e-9)


def test_offset_solution_meets_both_branch_equations():
    r1 = r2 = 154.861e3
    r0, x, vos = 18.535e3, 1500.0, 1e-3
    veb1_of, veb8_of = ideal_veb(7.15e-18), ideal_veb(8 * 7.15e-18)
    i1, i2, veb1, delta_veb, gain = model.solve_branches(r1, r2, x, r0, vos, veb1_of, veb8_of)
    assert i1 * r1 == pytest.approx(i2 * (r2 + x) + vos, rel=1e-9)
    assert veb1 + vos == pytest.approx(veb8_of(i2) + i2 * (r0 - x), abs=1e-9)


@pytest.mark.parametrize("vos", [1e-3, -1e-3])
def test_offset_moves_vref_by_about_one_plus_the_gain(vos):
    # Beside (1 + G)·Vos, the offset also raises both branch currents by about Vos / delta VEB,
    # which lifts VEB1 and delta VEB, so the shift is 5 to 15 % above (1 + G)·Vos.
    r1 = r2 = 154.861e3
    r0, x = 18.535e3, 1500.0
    veb1_of, veb8_of = ideal_veb(7.15e-18), ideal_veb(8 * 7.15e-18)
    base = model.solve_branches(r1, r2, x, r0, 0.0, veb1_of, veb8_of)
    moved = model.solve_branches(r1, r2, x, r0, vos, veb1_of, veb8_of)
    shift = model.vref_of(moved[2], vos, moved[4], moved[3]) - model.vref_of(base[2], 0.0, base[4], base[3])
    assert 1.05 < shift / ((1 + base[4]) * vos) < 1.15


def test_nearest_code_in_either_direction():
    law = [1.20 + 0.002 * code for code in range(64)]
    assert model.nearest_code(law, 1.2161) == 8
    assert model.nearest_code(law, 1.2169) == 8
    assert model.nearest_code(law, 1.2171) == 9


def test_restored_coefficient_is_the_cards():
    assert model.resistor_factor(125.0, restored=False) == 1.0
    assert model.resistor_factor(125.0, restored=True) == pytest.approx(1 - 2.47e-3 * 100 + 2.7e-6 * 1e4)


def test_branch_current_outside_the_sweep_fails():
    currents = np.array([1e-6, 2e-6, 4e-6])
    with pytest.raises(model.ModelError):
        model.veb_at(5e-6, currents, np.array([0.6, 0.62, 0.64]))
