#!/usr/bin/env python3
"""Inflection voltage of the Kuijk core for both pnp_05v5 sizes, as simulated and with the
res_xhigh_po temperature coefficient that ngspice drops restored on the core current, and the
nominal voltage placed on the model's one-trim boxes at tt, ss_cold and ff_hot (make model)."""
import argparse
import json
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_common as bench  # noqa: E402

PNPS = ["pnp_05v5_W3p40L3p40", "pnp_05v5_W0p68L0p68"]
RATIO = 8
BRANCH_RATIO = 4
CURRENT_27C = 3e-6
# k = R1/R3a of culvref_ctrim at its reset code (32 steps of 0.125 %, no fixed leg)
CTAT_WEIGHT = 32 * 0.00125
MODEL_CORNERS = ["tt", "ss_cold", "ff_hot"]
LAWS = ["simulated", "restored"]
VNOM_SEARCH = (1.220, 1.260)
TEMPS = np.arange(-40.0, 125.0 + 1e-9, 5.0)
CURRENTS = np.arange(1.0e-6, 7.0e-6 + 1e-12, 0.05e-6)
RSHEET = 2000.0
TC1 = -1.47e-3 - 5e-7 * RSHEET
TC2 = 2.7e-6
TNOM_RES = 25.0
TRIM_TEMP = 27.0


def simulate(pnp, corner, workdir):
    q2 = "\n".join(f"XQ2_{k} 0 0 e2 sky130_fd_pr__{pnp}" for k in range(RATIO))
    deck = f"""VEB sweep of {pnp}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
Ie2 0 s2 0
Vs2 s2 e2 0
{q2}
Fe1 0 e1 Vs2 {BRANCH_RATIO}
XQ1 0 0 e1 sky130_fd_pr__{pnp}
.control
set num_threads=1
dc Ie2 {CURRENTS[0]} {CURRENTS[-1] + 1e-12} {CURRENTS[1] - CURRENTS[0]} temp {TEMPS[0]} {TEMPS[-1] + 1e-9} {TEMPS[1] - TEMPS[0]}
wrdata veb.txt v(e1) v(e2)
quit
.endc
.end
"""
    path = os.path.join(workdir, f"{pnp}.sp")
    open(path, "w").write(deck)
    data_path = os.path.join(workdir, "veb.txt")
    if os.path.exists(data_path):
        os.remove(data_path)
    result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(data_path):
        sys.exit(f"inflection: ngspice failed on {pnp}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(data_path)
    expected = len(TEMPS) * len(CURRENTS)
    if data.shape[0] != expected:
        sys.exit(f"inflection: {pnp} sweep has {data.shape[0]} points, expected {expected}")
    veb1 = data[:, 1].reshape(len(TEMPS), len(CURRENTS))
    veb2 = data[:, 3].reshape(len(TEMPS), len(CURRENTS))
    return veb1, veb2


def resistor_factor(temp, restored):
    if not restored:
        return 1.0
    dt = temp - TNOM_RES
    return 1.0 + TC1 * dt + TC2 * dt * dt


def core_operating_points(veb1, veb2, restored):
    """Q2's current, VEB1 and delta VBE at each temperature, with R0 set for 3 uA in Q2 at 27 C.
    Q1 runs at BRANCH_RATIO times Q2's current."""
    trim_index = int(np.argmin(abs(TEMPS - TRIM_TEMP)))
    delta_27 = np.interp(CURRENT_27C, CURRENTS, veb1[trim_index] - veb2[trim_index])
    r0_27 = delta_27 / CURRENT_27C
    r0_nominal = r0_27 / resistor_factor(TRIM_TEMP, restored)
    points = []
    for index, temp in enumerate(TEMPS):
        r0 = r0_nominal * resistor_factor(temp, restored)
        mismatch = veb1[index] - veb2[index] - CURRENTS * r0
        if not (mismatch[0] > 0 > mismatch[-1]):
            sys.exit(f"inflection: no core current inside the swept range at {temp} C")
        current = np.interp(0.0, mismatch[::-1], CURRENTS[::-1])
        points.append((current, np.interp(current, CURRENTS, veb1[index]),
                       np.interp(current, CURRENTS, veb1[index] - veb2[index])))
    return np.array(points)


def box_ppm(vref):
    return bench.box_ppm(vref, vref.mean(), TEMPS[-1] - TEMPS[0])


def best_gain(points, weight=0.0):
    """Gain R2/R0 with the smallest box, and the output at the trim temperature, for
    VREF = (1 + weight) VEB1 + gain dVBE."""
    gains = np.linspace(3.0, 12.0, 9001)
    ctat = (1 + weight) * points[:, 1]
    boxes = [box_ppm(ctat + gain * points[:, 2]) for gain in gains]
    gain = gains[int(np.argmin(boxes))]
    vref = ctat + gain * points[:, 2]
    return gain, float(np.interp(TRIM_TEMP, TEMPS, vref)), min(boxes)


def box_at(points, vnom, weight=0.0):
    """Box when the gain is trimmed so that the output at the trim temperature is vnom."""
    trim_index = int(np.argmin(abs(TEMPS - TRIM_TEMP)))
    ctat = (1 + weight) * points[:, 1]
    gain = (vnom - ctat[trim_index]) / points[trim_index, 2]
    return box_ppm(ctat + gain * points[:, 2])


def one_trim_box(vref, temps, vnom):
    """Box of the one-trim part: CTRIM at its reset code, TRIM nearest vnom at the trim temperature.
    vref is indexed [temperature, TRIM code]."""
    vref = np.asarray(vref, dtype=float)
    code = int(np.argmin(np.abs(vref[list(temps).index(TRIM_TEMP)] - vnom)))
    return bench.box_ppm(vref[:, code], vnom, max(temps) - min(temps))


def read_models(folder):
    """The one-trim curves of each corner's model.json, or None when a corner has no model run."""
    models = {}
    for corner in MODEL_CORNERS:
        path = os.path.join(folder, corner, "model.json")
        if not os.path.exists(path):
            return None
        record = json.load(open(path))
        if "one_trim_vref_v" not in record:
            sys.exit(f"inflection: {path} has no one_trim_vref_v (a model run before it was written; run make model)")
        models[corner] = {"temps": record["temps_c"], "vnom": record["vnom_v"],
                          **{law: record["one_trim_vref_v"][law] for law in LAWS}}
    return models


def place_vnom(models):
    """VNOM on a 1 mV grid with the lowest worst one-trim box over the corners and both laws.

    The nominal part trims to whole TRIM codes, so the worst box runs in steps of a code, and
    within one step it falls only as the box's own division by VNOM does. The boxes are therefore
    compared to 0.1 ppm/C, and of equal ones the lowest VNOM is taken."""
    best = None
    for millivolts in range(round(VNOM_SEARCH[0] * 1e3), round(VNOM_SEARCH[1] * 1e3) + 1):
        vnom = millivolts / 1e3
        boxes = {(corner, law): one_trim_box(model[law], model["temps"], vnom)
                 for corner, model in models.items() for law in LAWS}
        if best is None or round(max(boxes.values()), 1) < round(max(best[1].values()), 1):
            best = (vnom, boxes)
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/inflection")
    parser.add_argument("--models", default="build/model", help="folder of make model's <corner>/model.json")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    results = {}
    for pnp in PNPS:
        veb1, veb2 = simulate(pnp, args.corner, args.out)
        simulated = core_operating_points(veb1, veb2, restored=False)
        restored = core_operating_points(veb1, veb2, restored=True)
        results[pnp] = (simulated, restored, best_gain(simulated, CTAT_WEIGHT),
                        best_gain(restored, CTAT_WEIGHT))

    print(f"corner {args.corner}, {BRANCH_RATIO * CURRENT_27C * 1e6:g} and {CURRENT_27C * 1e6:g} uA in Q1 and Q2 "
          f"at {TRIM_TEMP:g} C, k = {CTAT_WEIGHT * 100:.3f} %, box over {TEMPS[0]:g} to {TEMPS[-1]:g} C")
    print(f"res_xhigh_po restored: tc1 = {TC1:.4g}/K, tc2 = {TC2:.3g}/K2 about {TNOM_RES:g} C")
    print("| pnp | inflection simulated (V) | inflection restored (V) | midpoint (V) | box simulated (ppm/C) | box restored (ppm/C) |")
    print("|---|---|---|---|---|---|")
    chosen = None
    for pnp, (simulated, restored, best_sim, best_res) in results.items():
        midpoint = round((best_sim[1] + best_res[1]) / 2, 3)
        box_sim, box_res = box_at(simulated, midpoint, CTAT_WEIGHT), box_at(restored, midpoint, CTAT_WEIGHT)
        worst = max(box_sim, box_res)
        if chosen is None or worst < chosen[1]:
            chosen = (pnp, worst, midpoint)
        print(f"| {pnp} | {best_sim[1]:.4f} | {best_res[1]:.4f} | {midpoint:.3f} | {box_sim:.1f} | {box_res:.1f} |")
    print(f"chosen = {chosen[0]}")
    print(f"midpoint = {chosen[2]:.3f}")

    # VNOM from the model's one-trim boxes
    models = read_models(args.models)
    if models is None:
        print(f"no model run of every corner in {args.models}: VNOM is placed on the model's one-trim boxes, "
              "so run make model first; the midpoint above is the ideal core's at tt, not VNOM")
        return
    vnom, boxes = place_vnom(models)
    ran_at = sorted({model["vnom"] for model in models.values()})
    print(f"model runs at VNOM {', '.join(f'{value:.3f}' for value in ran_at)} V in {args.models}; "
          "one-trim boxes at CTRIM's reset code and the TRIM nearest VNOM at 27 C")
    print("| corner | box simulated (ppm/C) | box restored (ppm/C) |")
    print("|---|---|---|")
    for corner in MODEL_CORNERS:
        print(f"| {corner} | {boxes[corner, 'simulated']:.2f} | {boxes[corner, 'restored']:.2f} |")
    print(f"worst_box_ppm = {max(boxes.values()):.2f}")
    print(f"vnom = {vnom:.3f}")


if __name__ == "__main__":
    main()
