#!/usr/bin/env python3
"""Trim of culvref at 27 C and 3.3 V, then the error over supply (trim), the box temperature
coefficient over -40 to 125 C at the corner's supply (tc), or both after the two-reading trim (tc2).

The trim bench trims as in production: one reading at code 32, then the code that the picker
(scripts/trim_pick.py) gives for it from the model's tt law, built in the same run. Beside it, the
bench walks out from the picked code until VREF - VNOM changes sign, which gives the brute-force
best code because VREF is monotonic in the code, and prints how far the pick was from it. The
error is taken at the picked code over 3.0 to 5.5 V. The tc bench trims the same way, programs
the brute-force best code, checks that VREF rises with every one of the 64 codes, which is what
the short walk relies on, and reads the box at the corner's supply. Both hold CTRIM at its reset
code.

The tc2 bench takes the two production readings at the reset codes (27 C and 125 C, 3.3 V), picks
TRIM and CTRIM from them on the model's tt law over temperature, built in the same run, checks the
reading at that pair (27 C, 3.3 V) against the picker's prediction as production's verifying
reading, and then measures the box, the accuracy over temperature and the error over supply there.

Each run powers the circuit up once, at the reset codes, 27 C and 3.3 V, and takes every reading
as an operating point from there (bench_common.DcRoute). Runs as a signoff command bench: it
simulates the cells of $SIGNOFF_NETLIST with the corner's $SIGNOFF_HEADER, one ngspice process at
a time, and prints its figures."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_common as bench  # noqa: E402
import model  # noqa: E402
import trim_pick  # noqa: E402
from bench_common import (CODES, LINE_SUPPLIES, START_CODE, TEMPS, TRIM_SUPPLY, TRIM_TEMP, DcRoute,  # noqa: E402
                          Point, box_ppm, cpu_seconds, environment, error_pct, nominal_voltage, require)

HOT_TEMP = model.HOT_TEMP

# smallest VREF step a code at 27 C, used only to size each walk run
SMALLEST_STEP = 1.4e-3


def around_codes(start, around, codes=CODES):
    return [code for code in range(start - around, start + around + 1) if 0 <= code < codes]


def walk(read, start, vnom, codes=CODES, step=SMALLEST_STEP, around=0, first=None):
    """Readings from the start code out to the first code where VREF - vnom has changed sign.

    read(list of codes) returns {code: VREF}. Each call is one ngspice run, so each is asked for
    enough codes to reach the sign change at the smallest step a code. The walk starts from the
    start code and `around` codes on each side of it, as read already (first) or by a first
    call."""
    first_codes = around_codes(start, around, codes)
    found = dict(first) if first is not None else read(first_codes)
    require(found, first_codes, "codes")
    check_monotonic(found)
    distances = [found[code] - vnom for code in first_codes]
    if min(distances) <= 0 <= max(distances):
        return found
    direction = 1 if distances[0] < 0 else -1
    code = first_codes[-1] if direction > 0 else first_codes[0]
    first = found[code] - vnom
    while True:
        count = max(1, math.ceil(abs(found[code] - vnom) / step))
        batch = [code + direction * k for k in range(1, count + 1) if 0 <= code + direction * k < codes]
        if not batch:
            bench.fail(f"VREF - VNOM keeps its sign from code {start} to code {code}, "
                       "the end of the code range")
        new = read(batch)
        require(new, batch, "codes")
        for next_code in batch:
            if (new[next_code] - found[code]) * direction <= 0:
                bench.fail(f"VREF does not rise with the code from code {min(code, next_code)} "
                           f"to {max(code, next_code)} ({found[code]:.5f} V, {new[next_code]:.5f} V)")
            found[next_code] = new[next_code]
            code = next_code
            if (found[code] - vnom) * first <= 0:
                return found


def check_monotonic(found):
    """Exit unless VREF rises with every code."""
    codes = sorted(found)
    for low, high in zip(codes, codes[1:]):
        if found[high] <= found[low]:
            bench.fail(f"VREF is not monotonic in the code: code {low:g} reads "
                       f"{found[low]:.5f} V, code {high:g} reads {found[high]:.5f} V")


def pick(readings, vnom):
    """Code whose output lies nearest the nominal voltage."""
    return int(min(readings, key=lambda code: abs(readings[code] - vnom)))


def picked_code(reading, vnom, workdir):
    """The production picker's code for one reading at code 32, from the tt law built in this run."""
    try:
        law = model.tt_law(os.path.join(workdir, "law"))
        code = trim_pick.pick(reading, law, vnom)
    except (model.ModelError, trim_pick.ReadingError) as error:
        bench.fail(f"no code picked: {error}")
    print(f"picked code {code} from the model's tt law at 27 C ({law['cpu_s']:.1f} s of CPU)")
    return code


def picked_pair(reading, reading_hot, vnom, workdir):
    """The production picker's code pair for two readings at the reset codes, from the tt law over
    temperature built in this run, with its prediction; a rejected part stops the bench."""
    try:
        law = model.tt_law(os.path.join(workdir, "law"), temps=model.TEMPS)
        chosen = trim_pick.choose_pair(reading, reading_hot, law, vnom)
    except (model.ModelError, trim_pick.ReadingError) as error:
        bench.fail(f"no code pair picked: {error}")
    print(f"picked TRIM {chosen.trim}, CTRIM {chosen.ctrim} from the model's tt law over temperature "
          f"({law['cpu_s']:.1f} s of CPU)")
    trim_pick.print_figures(chosen)
    for note in chosen.notes:
        print(f"note: {note}")
    return chosen


def verified(chosen, reading):
    """The verifying reading at the programmed codes against the picker's prediction; a rejected
    part stops the bench."""
    try:
        distance = trim_pick.verify(chosen, reading)
    except trim_pick.ReadingError as error:
        bench.fail(str(error))
    print(f"verifying reading at TRIM {chosen.trim}, CTRIM {chosen.ctrim}, {TRIM_TEMP:g} C, {TRIM_SUPPLY:g} V: "
          f"{reading:.5f} V, within {trim_pick.verify_spread(chosen) * 1e3:.2f} mV of the prediction")
    print(f"verify_mv = {distance * 1e3:+.4f}")


def two_readings(route):
    """VREF at the reset codes and 3.3 V at 27 C and at 125 C."""
    temps = [TRIM_TEMP, HOT_TEMP]
    values = route.read({temp: Point(START_CODE, START_CODE, temp, TRIM_SUPPLY) for temp in temps}, "readings")
    require(values, temps, "readings")
    return values[TRIM_TEMP], values[HOT_TEMP]


def at_supplies(route, code, ctrim, name):
    return route.read({supply: Point(code, ctrim, TRIM_TEMP, supply) for supply in LINE_SUPPLIES}, name)


def at_temperatures(route, code, ctrim, supply, name):
    return route.read({temp: Point(code, ctrim, temp, supply) for temp in TEMPS}, name)


def report_line(values, vnom, name):
    require(values, list(LINE_SUPPLIES), "supplies")
    for supply, value in sorted(values.items()):
        print(f"at {supply:g} V: {value:.5f} V")
    print(f"{name} = {error_pct(values.values(), vnom):.4f}")


def report_temperatures(values, vnom, name):
    require(values, TEMPS, "temperatures")
    for temp, value in sorted(values.items()):
        print(f"at {temp:g} C: {value:.5f} V")
    print(f"{name} = {box_ppm(values.values(), vnom, TEMPS[-1] - TEMPS[0]):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["trim", "tc", "tc2"])
    args = parser.parse_args()
    workdir = environment("SIGNOFF_DIR")
    vccd = float(environment("SIGNOFF_VCCD"))
    corner_vdd = float(environment("SIGNOFF_VDD"))
    vnom = nominal_voltage()
    route = DcRoute(vccd, workdir, Point(START_CODE, START_CODE, TRIM_TEMP, TRIM_SUPPLY))

    def read(codes):
        read.runs += 1
        points = {code: Point(code, START_CODE, TRIM_TEMP, TRIM_SUPPLY) for code in codes}
        return route.read(points, f"codes{read.runs}")
    read.runs = 0

    if args.mode == "tc2":
        reading, reading_hot = two_readings(route)
        print(f"readings at TRIM {START_CODE}, CTRIM {START_CODE}, {TRIM_SUPPLY:g} V: {reading:.5f} V at "
              f"{TRIM_TEMP:g} C, {reading_hot:.5f} V at {HOT_TEMP:g} C")
        chosen = picked_pair(reading, reading_hot, vnom, workdir)
        code, ctrim = chosen.trim, chosen.ctrim

        # The supply points come first: the 3.3 V one at 27 C is the verifying reading, and a
        # rejected part then costs no temperature points.
        line = at_supplies(route, code, ctrim, "after_line")
        require(line, list(LINE_SUPPLIES), "supplies")
        verified(chosen, line[TRIM_SUPPLY])
        temperatures = at_temperatures(route, code, ctrim, corner_vdd, "after_temps")
        report_temperatures(temperatures, vnom, "box2_ppm")
        print(f"accuracy2_pct = {error_pct(temperatures.values(), vnom):.4f}")
        report_line(line, vnom, "error2_pct")
        route.report()
        print(f"{route.simulations} simulations, {cpu_seconds():.1f} s of CPU in all")
        return

    reading = read([START_CODE])[START_CODE]
    print(f"reading at code {START_CODE}: {reading:.5f} V at {TRIM_TEMP:g} C, {TRIM_SUPPLY:g} V")
    picked = picked_code(reading, vnom, workdir)
    # the trim bench reads the picked code's supplies with the walk's first codes, in one run
    points = {code: Point(code, START_CODE, TRIM_TEMP, TRIM_SUPPLY) for code in around_codes(picked, 1)}
    if args.mode == "trim":
        points.update({("supply", supply): Point(picked, START_CODE, TRIM_TEMP, supply) for supply in LINE_SUPPLIES})
    read.runs += 1
    first = route.read(points, f"codes{read.runs}")
    readings_by_code = walk(read, picked, vnom, around=1,
                            first={code: first[code] for code in around_codes(picked, 1)})
    print("walk: " + ", ".join(f"code {key} {volts:.5f} V" for key, volts in sorted(readings_by_code.items())))
    best = pick(readings_by_code, vnom)
    print(f"brute-force best code {best}: {readings_by_code[best]:.5f} V")

    if args.mode == "trim":
        print(f"pick_miss_lsb = {abs(picked - best)}")
        code = picked
        print(f"code {code}: {readings_by_code[code]:.5f} V at {TRIM_TEMP:g} C, {TRIM_SUPPLY:g} V")
        report_line({supply: first[("supply", supply)] for supply in LINE_SUPPLIES}, vnom, "error_pct")
    else:
        every_code = read(list(range(CODES)))
        check_monotonic(every_code)
        for key, volts in sorted(every_code.items()):
            print(f"at code {key}: {volts:.6f} V")
        print(f"VREF rises with every code, from {every_code[0]:.5f} V at code 0 "
              f"to {every_code[CODES - 1]:.5f} V at code {CODES - 1}")
        code = best
        print(f"code {code}: {readings_by_code[code]:.5f} V at {TRIM_TEMP:g} C, {TRIM_SUPPLY:g} V")
        report_temperatures(at_temperatures(route, code, START_CODE, corner_vdd, "temps"), vnom, "box_ppm")
    route.report()
    print(f"{route.simulations} simulations, {cpu_seconds():.1f} s of CPU in all")


if __name__ == "__main__":
    main()
