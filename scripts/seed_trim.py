#!/usr/bin/env python3
"""One mismatch seed of the model, trimmed by both production routes.

The seed's own model, from block simulations through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, stands
in for the part, once as simulated and once with res_xhigh_po's body coefficient restored. Its
VREF at the reset codes gives the readings (27 C alone, and 27 C with 125 C, both at 3.3 V), the
picker turns them into codes on the nominal tt law built in this run, and the part's own model
on the same resistor law gives the box from -40 to 125 C at those codes.

Runs as the signoff command bench `model_seeds` of signoff/culvref.toml, on five seeds a corner
there and on 20 in make model-seeds (with --schematic: the block simulations are all at DC)."""
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_common as bench  # noqa: E402
import model  # noqa: E402
import trim_pick  # noqa: E402

TEMPS = model.TEMPS
START_CODE = model.START_CODE


def main():
    workdir = bench.environment("SIGNOFF_DIR")
    corner = bench.environment("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED") or None
    vnom = bench.nominal_voltage()
    sim = model.Simulator(os.path.join(workdir, "blocks"), bench.environment("SIGNOFF_HEADER"),
                          bench.environment("SIGNOFF_NETLIST"), float(bench.environment("SIGNOFF_VDD")))
    try:
        built = model.build(sim, TEMPS, vnom)
        law = model.tt_law(os.path.join(workdir, "law"), temps=TEMPS)
    except model.ModelError as error:
        sys.exit(f"seed_trim: {error}")
    print(f"corner {corner}, seed {seed or 'none'}, VNOM {vnom:.3f} V")

    # the part on both resistor laws, each trimmed by both routes on the tt law
    record = {"corner": corner, "seed": int(seed) if seed else None, "source": "model", "commit": model.commit(),
              "temps_c": [float(temp) for temp in TEMPS]}
    picked = 0
    for resistors, suffix in (("simulated", ""), ("restored", "_restored")):
        part = built[resistors]["vref"]
        readings, routes, best = trim_part(part, law, vnom, resistors, suffix)
        picked += len(routes)
        record |= {f"readings{suffix}_v": readings, f"one_reading{suffix}": routes.get("one reading"),
                   f"two_readings{suffix}": routes.get("two readings"),
                   f"best{suffix}": None if best is None else {"trim": best[0], "ctrim": best[1], "box_ppm": best[2]}}
    record["k_27c"] = built["simulated"]["k"][TEMPS.index(model.TRIM_TEMP), START_CODE].tolist()
    print(f"block simulations: {sim.cpu:.1f} s of CPU for the seed, {law['cpu_s']:.1f} s for the tt law")

    folder = os.path.join(bench.ROOT, "build", "model", "seeds", corner, f"seed{int(seed):02d}" if seed else "none")
    for place in (workdir, folder):
        os.makedirs(place, exist_ok=True)
        json.dump(record, open(os.path.join(place, "seed_trim.json"), "w"), indent=1)
    if picked < 4:
        sys.exit("seed_trim: a route picked no codes for this seed")


def trim_part(part, law, vnom, resistors, suffix):
    """Readings of one part at the reset codes, and the codes and box of each route, each route
    reported even when the other fails."""
    cold = float(part[TEMPS.index(model.TRIM_TEMP), START_CODE, START_CODE])
    hot = float(part[TEMPS.index(model.HOT_TEMP), START_CODE, START_CODE])
    print(f"{resistors} resistors, readings at TRIM {START_CODE}, CTRIM {START_CODE}: "
          f"{cold:.5f} V at 27 C, {hot:.5f} V at 125 C")
    span = max(TEMPS) - min(TEMPS)
    routes = {}
    for name, figure, choose in (("one reading", f"seed_box1{suffix}_ppm", lambda: trim_pick.choose_code(cold, law, vnom)),
                                 ("two readings", f"seed_box2{suffix}_ppm", lambda: trim_pick.choose_pair(cold, hot, law, vnom))):
        try:
            chosen = choose()
        except trim_pick.ReadingError as error:
            print(f"{name}, {resistors}: no codes picked: {error}")
            continue
        trim, ctrim = chosen.trim, chosen.ctrim
        values = part[:, trim, ctrim]
        if not np.all(np.isfinite(values)):
            print(f"{name}, {resistors}: the part has no branch solution at TRIM {trim}, CTRIM {ctrim}")
            continue
        routes[name] = {"trim": trim, "ctrim": ctrim, "box_ppm": bench.box_ppm(values, vnom, span),
                        "vref_v": [float(value) for value in values]}
        print(f"{name}, {resistors}: TRIM {trim}, CTRIM {ctrim}, {values[TEMPS.index(model.TRIM_TEMP)]:.5f} V "
              f"at 27 C, {values.min():.5f} to {values.max():.5f} V over temperature")
        print(f"{figure} = {routes[name]['box_ppm']:.2f}")

        # the verifying reading's distance from the picker's prediction, at the picked codes
        part_27c = float(values[TEMPS.index(model.TRIM_TEMP)])
        routes[name].update({"vref_predicted_27c_v": chosen.vref_27c, "verify_mv": (part_27c - chosen.vref_27c) * 1e3})
        print(f"{name}, {resistors}: predicted {chosen.vref_27c:.5f} V at 27 C, the part "
              f"{routes[name]['verify_mv']:+.3f} mV from it")
    best = model.best_pair(part, TEMPS, vnom)
    if best is not None:
        print(f"the part's own best pair, {resistors}: TRIM {best[0]}, CTRIM {best[1]}, {best[2]:.2f} ppm/C")
    return [cold, hot], routes, best


if __name__ == "__main__":
    main()
