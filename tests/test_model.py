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


def test_veb_curve_runs_on_at_the_end_slopes():
    currents = np.array([1e-6, 2e-6, 4e-6])
    curve = model.veb_curve(currents, np.array([0.60, 0.62, 0.64]))
    assert curve(np.array([2e-6, 2.828427e-6])) == pytest.approx([0.62, 0.63], abs=1e-6)
    assert curve(np.array([8e-6, 0.5e-6])) == pytest.approx([0.66, 0.58], abs=1e-9)


def synthetic_blocks(r1, legs_k):
    """PNP sweeps of ideal devices and a resistor network of the new core at two temperatures."""
    temps = [27.0, 125.0]
    sweep = np.linspace(0.5e-6, 40e-6, 400)
    pnp = {"current": sweep,
           "veb1": np.array([model.thermal_voltage(t) * np.log(sweep / 7.15e-18) - 2e-3 * (t - 27) for t in temps]),
           "veb8": np.array([model.thermal_voltage(t) * np.log(sweep / 8 / 7.15e-18) - 2e-3 * (t - 27) for t in temps])}
    net = {"r1": np.full(2, r1), "r2": np.full(2, R2_NEW), "r0": np.full(2, R0_NEW),
           "x": np.tile(np.linspace(0, 3000, 64), (2, 1))}
    k = np.asarray(legs_k, dtype=float)
    legs = {"g3a": np.tile(k / r1, (2, 1)), "g3b": np.tile(k / R2_NEW, (2, 1))}
    return temps, pnp, net, legs


def test_compose_holds_every_code_pair():
    temps, pnp, net, legs = synthetic_blocks(R1_NEW, np.linspace(0.00178, 0.0578, 64))
    out = model.compose(temps, pnp, net, np.zeros(2), legs)
    assert out["vref"].shape == (2, 64, 64)
    assert np.all(np.isfinite(out["vref"]))
    assert out["k"][0, 10, 32] == pytest.approx(legs["g3b"][0, 32] * R2_NEW)
    # VREF rises with TRIM (more PTAT gain) and with CTRIM (more CTAT weight) at 27 C
    assert np.all(np.diff(out["vref"][0], axis=0) > 0)
    assert np.all(np.diff(out["vref"][0], axis=1) > 0)


def test_branch_currents_outside_the_sweep_fail_at_the_reset_code():
    # R1 ten times too large starves both branches below the sweep at every code
    temps, pnp, net, legs = synthetic_blocks(10 * R1_NEW, np.linspace(0.00178, 0.0578, 64))
    with pytest.raises(model.ModelError, match="reset code"):
        model.compose(temps, pnp, net, np.zeros(2), legs)


def test_code_currents_add_the_bits_that_are_on():
    # 1 nA with every switch off, and each bit adding 2^bit uA: code c draws 1 nA + c uA.
    states = [1e-9] + [1e-9 + 1e-6 * 2 ** bit for bit in range(6)]
    currents = model.code_currents([states, [2 * value for value in states]])
    assert currents.shape == (2, 64)
    assert currents[0] == pytest.approx([1e-9 + 1e-6 * code for code in range(64)], rel=1e-12)
    assert currents[1] == pytest.approx([2e-9 + 2e-6 * code for code in range(64)], rel=1e-12)
    assert currents[0, 5] == pytest.approx(1e-9 + 1e-6 + 4e-6)


def test_code_currents_need_seven_states():
    with pytest.raises(model.ModelError):
        model.code_currents([[1e-9] * 6])


# the new core: Q1 at four times Q2's current, and the CTAT legs with R3b/R3a = R2/R1
R1_NEW, R2_NEW, R0_NEW = 38.73e3, 154.92e3, 27.0e3
SWEEP = np.geomspace(0.5e-6, 40e-6, 400)


def ideal_curve(saturation, temp=27.0):
    """An ideal diode's VEB as the model holds a PNP sweep."""
    return model.veb_curve(SWEEP, model.thermal_voltage(temp) * np.log(SWEEP / saturation))


def legs_for(k):
    return k / R1_NEW, k / R2_NEW


@pytest.mark.parametrize("k", [0.00178, 0.0302, 0.0578])
def test_legs_keep_the_current_ratio_and_meet_the_node_equations(k):
    veb1_of, veb8_of = ideal_veb(7.15e-18), ideal_veb(8 * 7.15e-18)
    x, vos = 1500.0, 0.5e-3
    g3a, g3b = legs_for(k)
    base = model.solve_branches(R1_NEW, R2_NEW, x, R0_NEW, vos, veb1_of, veb8_of)
    i1, i2, veb1, delta_veb, gain = model.solve_branches(R1_NEW, R2_NEW, x, R0_NEW, vos, veb1_of, veb8_of,
                                                         g3a=g3a, g3b=g3b)
    # node equations, written out
    top = veb8_of(i2) + i2 * R0_NEW
    va = top - i2 * x - vos
    vref = top + R2_NEW * (i2 + g3b * top)
    assert veb1 == pytest.approx(va, abs=1e-9)
    assert vref - R1_NEW * (i1 + g3a * va) == pytest.approx(va, abs=1e-9)
    assert model.vref_of(veb1, vos, gain, delta_veb, k) == pytest.approx(vref, abs=1e-9)
    assert gain == pytest.approx((R2_NEW + (1 + k) * x) / (R0_NEW - x))
    # the PNP current ratio moves by at most x·k/R2 and a little for the offset
    assert abs((i1 / i2) / (base[0] / base[1]) - 1) < 2 * x * k / R2_NEW + 1e-4
    assert delta_veb == pytest.approx(model.thermal_voltage(27.0) * math.log(8 * i1 / i2), rel=1e-6)


def test_ctat_weight_scales_vref_by_one_plus_k():
    # With the ratio kept, k multiplies the VEB1 + Vos part only: the shift is k·(VEB1 + Vos)
    # plus k·x·I2 through G, well under 1 % of it at x = 0.
    veb1_of, veb8_of = ideal_veb(7.15e-18), ideal_veb(8 * 7.15e-18)
    base = model.solve_branches(R1_NEW, R2_NEW, 0.0, R0_NEW, 0.0, veb1_of, veb8_of)
    g3a, g3b = legs_for(0.03)
    moved = model.solve_branches(R1_NEW, R2_NEW, 0.0, R0_NEW, 0.0, veb1_of, veb8_of, g3a=g3a, g3b=g3b)
    shift = model.vref_of(moved[2], 0.0, moved[4], moved[3], 0.03) - model.vref_of(base[2], 0.0, base[4], base[3])
    assert shift == pytest.approx(0.03 * base[2], rel=1e-3)


def test_arrays_give_the_same_solution_as_scalars():
    veb1_of, veb8_of = ideal_veb(7.15e-18), ideal_veb(8 * 7.15e-18)
    ideal1, ideal8 = ideal_curve(7.15e-18), ideal_curve(8 * 7.15e-18)
    xs = np.array([0.0, 1500.0, 3057.0])[:, None]
    g3a, g3b = legs_for(np.array([0.00178, 0.0302, 0.0578]))
    grid = model.solve_branches(R1_NEW, R2_NEW, xs, R0_NEW, 1e-3, ideal1, ideal8, g3a=g3a[None, :], g3b=g3b[None, :])
    for row in range(3):
        for column in range(3):
            single = model.solve_branches(R1_NEW, R2_NEW, float(xs[row, 0]), R0_NEW, 1e-3, veb1_of, veb8_of,
                                          g3a=float(g3a[column]), g3b=float(g3b[column]))
            for array, value in zip(grid, single):
                assert np.asarray(array)[row, column] == pytest.approx(float(value), rel=1e-6)


def test_starved_q1_is_nan_only_when_allowed():
    curve1, curve8 = ideal_curve(7.15e-18), ideal_curve(8 * 7.15e-18)
    # legs of R1/R3a = 50 %, far beyond R3b's, take the whole of R1's current from Q1
    g3a = np.array([0.03, 0.5]) / R1_NEW
    with pytest.raises(model.ModelError):
        model.solve_branches(R1_NEW, R2_NEW, 0.0, R0_NEW, 0.0, curve1, curve8, g3a=g3a, g3b=0.03 / R2_NEW)
    result = model.solve_branches(R1_NEW, R2_NEW, 0.0, R0_NEW, 0.0, curve1, curve8, g3a=g3a, g3b=0.03 / R2_NEW,
                                  missing=True)
    assert np.isfinite(result[1][0]) and np.isnan(result[1][1])


def test_best_pair_takes_the_smallest_box_among_pairs_at_vnom():
    # Two CTRIM columns: both reach VNOM at TRIM 10, the second with the flatter curve. A third
    # column never reaches VNOM and is left out although it is flat.
    temps = model.TEMPS
    vref = np.zeros((len(temps), 64, 3))
    slope = np.array(temps)[:, None] - 27.0
    codes = np.arange(64)[None, :]
    vref[:, :, 0] = 1.2 + 0.002 * codes + 20e-6 * slope
    vref[:, :, 1] = 1.2 + 0.002 * codes + 5e-6 * slope
    vref[:, :, 2] = 1.5 + 0.002 * codes
    trim, ctrim, box = model.best_pair(vref, temps, 1.220)
    assert (trim, ctrim) == (10, 1)
    assert box == pytest.approx(5e-6 * 165 / 1.220 / 165 * 1e6)
    swapped = vref[:, :, [1, 0, 2]]
    assert model.best_pair(swapped, temps, 1.220)[:2] == (10, 0)
