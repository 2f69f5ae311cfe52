#!/usr/bin/env python3
"""Trim of culvref at 27 C and 3.3 V, then the error over supply (trim), the box temperature
coefficient over -40 to 125 C at the corner's supply (tc), or both after the two-reading trim (tc2).

The trim bench trims as in production: one reading at code 32, then the code that the picker
(scripts/trim_pick.py) gives for it from the model's tt law, built in the same run. Beside it, the
bench walks out from the picked code until VREF - VNOM changes sign, which gives the brute-force
best code because VREF is monotonic in the code, and prints how far the pick was from it. The
error is taken at the picked code, at the end of the walk's first run: it goes back to that code
and steps the supply from 3.3 V to 3.0 V and then 5.5 V. The tc bench walks all 64 codes and
fails unless VREF rises with every code, which is what the shorter walk relies on. Both hold
CTRIM at its reset code.

The tc2 bench takes the two production readings at the reset codes (27 C and 125 C, 3.3 V), picks
TRIM and CTRIM from them on the model's tt law over temperature, built in the same run, checks the
reading at that pair (27 C, 3.3 V) against the picker's prediction as production's verifying
reading, and then measures the box, the accuracy over temperature and the error over supply there.

Runs as a signoff command bench: it simulates the cells of $SIGNOFF_NETLIST with the corner's
$SIGNOFF_HEADER, one ngspice process at a time, and prints its figures."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_common as bench  # noqa: E402
import model  # noqa: E402
import trim_pick  # noqa: E402
from bench_common import (CODES, LINE_SLOT, LINE_SUPPLIES, POWER_UP, SLOT, START_CODE, TEMPS, TRIM_SUPPLY,  # noqa: E402
                          TRIM_TEMP, box_ppm, cpu_seconds, environment, error_pct, netlist,
                          nominal_voltage, readings, require, run, tran)

HOT_TEMP = model.HOT_TEMP

# smallest VREF step a code at 27 C, used only to size each walk run
SMALLEST_STEP = 1.4e-3


def search_deck(vccd, codes, line_code=None):
    """Power up at the first code, then step through the others, one slot each, at 27 C and 3.3 V.

    With line_code, the deck then goes back to that code for one slot and steps the supply to
    each other line supply for LINE_SLOT, so that the error over supply at the picked code needs
    no power-up of its own."""
    start = POWER_UP - SLOT
    supply_points = [(0, 0), (10e-6, TRIM_SUPPLY)]
    ends = [start + (index + 1) * SLOT for index in range(len(codes))]
    steps_codes = list(codes)
    supply_ends = []
    if line_code is not None:
        steps_codes.append(line_code)
        time = ends[-1] + SLOT
        level = TRIM_SUPPLY
        for supply in [value for value in LINE_SUPPLIES if value != TRIM_SUPPLY]:
            supply_points += [(time, level), (time + 1e-6, supply)]
            time += LINE_SLOT
            level = supply
            supply_ends.append((supply, time))
    lines = netlist(vccd, supply_points, steps_codes, start, SLOT)
    last = supply_ends[-1][1] if supply_ends else ends[-1]
    lines += [".control", "set num_threads=1", "save v(vref)", f"option temp={TRIM_TEMP:g}",
              tran(last)]
    lines += readings("code", codes, ends)
    if supply_ends:
        lines += readings("supply", [supply for supply, _ in supply_ends], [end for _, end in supply_ends],
                          first=len(codes))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def around_codes(start, around, codes=CODES):
    return [code for code in range(start - around, start + around + 1) if 0 <= code < codes]


def walk(read, start, vnom, codes=CODES, step=SMALLEST_STEP, around=0, first=None):
    """Readings from the start code out to the first code where VREF - vnom has changed sign.

    read(list of codes) returns {code: VREF}. Each call is one transient from power-up, so
    each is asked for enough codes to reach the sign change at the smallest step a code. The
    walk starts from the start code and `around` codes on each side of it, as read already
    (first) or by a first call."""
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
    for name, value, style in chosen.figures():
        print(f"{name} = {value:{style}}")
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


def two_readings(vccd, workdir):
    """VREF at the reset codes and 3.3 V at 27 C and at 125 C, each from its own power-up."""
    temps = [TRIM_TEMP, HOT_TEMP]
    values = run(bench.temperature_deck(vccd, START_CODE, TRIM_SUPPLY, temps), "readings.sp", workdir)
    require(values, temps, "readings")
    return values[TRIM_TEMP], values[HOT_TEMP]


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

    def read_with_supplies(codes, line_code=None):
        """{code: VREF} at 3.3 V, and with line_code {supply: VREF} at that code."""
        read.runs += 1
        tagged = run(search_deck(vccd, codes, line_code), f"search{read.runs}.sp", workdir, by_tag=True)
        found = tagged.get("code", {})
        require(found, [float(code) for code in codes], "codes")
        line = None
        if line_code is not None:
            line = dict(tagged.get("supply", {}))
            line[TRIM_SUPPLY] = found[float(line_code)]
        return {code: found[float(code)] for code in codes}, line

    def read(codes):
        return read_with_supplies(codes)[0]
    read.runs = 0

    if args.mode == "tc2":
        reading, reading_hot = two_readings(vccd, workdir)
        print(f"readings at TRIM {START_CODE}, CTRIM {START_CODE}, {TRIM_SUPPLY:g} V: {reading:.5f} V at "
              f"{TRIM_TEMP:g} C, {reading_hot:.5f} V at {HOT_TEMP:g} C")
        chosen = picked_pair(reading, reading_hot, vnom, workdir)
        code, ctrim = chosen.trim, chosen.ctrim

        # The supply run comes first: its 3.3 V reading at 27 C is the verifying reading, and a
        # rejected part then costs no temperature run.
        line = run(bench.line_deck(vccd, code, ctrim), "after_line.sp", workdir)
        require(line, list(LINE_SUPPLIES), "supplies")
        verified(chosen, line[TRIM_SUPPLY])
        temperatures = run(bench.temperature_deck(vccd, code, corner_vdd, TEMPS, ctrim), "after_temps.sp", workdir)
        report_temperatures(temperatures, vnom, "box2_ppm")
        print(f"accuracy2_pct = {error_pct(temperatures.values(), vnom):.4f}")
        report_line(line, vnom, "error2_pct")
        print(f"4 simulations, {cpu_seconds():.1f} s of CPU in all")
        return

    if args.mode == "trim":
        reading = read([START_CODE])[START_CODE]
        print(f"reading at code {START_CODE}: {reading:.5f} V at {TRIM_TEMP:g} C, {TRIM_SUPPLY:g} V")
        code = picked_code(reading, vnom, workdir)
        first, line = read_with_supplies(around_codes(code, 1), line_code=code)
        readings_by_code = walk(read, code, vnom, around=1, first=first)
        print("walk: " + ", ".join(f"code {key} {volts:.5f} V" for key, volts in sorted(readings_by_code.items())))
        best = pick(readings_by_code, vnom)
        print(f"brute-force best code {best}: {readings_by_code[best]:.5f} V")
        print(f"pick_miss_lsb = {abs(code - best)}")
    else:
        readings_by_code = read(list(range(CODES)))
        check_monotonic(readings_by_code)
        print(f"VREF rises with every code, from {readings_by_code[0]:.5f} V at code 0 "
              f"to {readings_by_code[CODES - 1]:.5f} V at code {CODES - 1}")
        code = pick(readings_by_code, vnom)
    print(f"code {code}: {readings_by_code[code]:.5f} V at {TRIM_TEMP:g} C, {TRIM_SUPPLY:g} V")

    if args.mode == "trim":
        report_line(line, vnom, "error_pct")
        print(f"{read.runs} simulations, {cpu_seconds():.1f} s of CPU in all")
        return
    else:
        report_temperatures(run(bench.temperature_deck(vccd, code, corner_vdd, TEMPS), "after.sp", workdir),
                            vnom, "box_ppm")
    print(f"{read.runs + 1} simulations, {cpu_seconds():.1f} s of CPU in all")


if __name__ == "__main__":
    main()
