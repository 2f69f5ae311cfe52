#!/usr/bin/env python3
"""Trim codes for readings of VREF at the reset codes (TRIM 32, CTRIM 32) and 3.3 V.

One reading at 27 C gives TRIM alone, with CTRIM left at its reset code. The reading's whole
distance from the law at code 32 is taken as a scale error of the PTAT part of VREF, which is
how offset, resistor-ratio and PNP-ratio errors all act at 27 C.

A second reading at 125 C (--hot) gives TRIM and CTRIM. The two readings are booked as a PTAT
scale error and a constant error at the amplifier's input, and every code pair is predicted from
them: for each CTRIM the TRIM nearest VNOM at 27 C, then the CTRIM with the smallest box from
-40 to 125 C.

The law is the model's at nominal tt, built by its own block simulations unless --law names a
file."""
import argparse
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_common as bench  # noqa: E402
import model  # noqa: E402

CODES = model.CODES
START_CODE = model.START_CODE
TRIM_TEMP = model.TRIM_TEMP
HOT_TEMP = model.HOT_TEMP

# A reading further than this from VNOM is not a regulating part.
PLAUSIBLE = bench.PLAUSIBLE

# How far the 27 C minus 125 C difference at the reset codes may lie from the tt law's: the
# lowest and highest of the model's reset difference at tt, ss_cold and ff_hot, as simulated and
# with the body coefficient restored, against tt as simulated, each widened by 2.55 mV for
# mismatch. The model gives +8.73, +9.44 and +7.78 mV as simulated and -3.20, -2.12 and -4.62 mV
# restored (tt, ss_cold, ff_hot), so -13.35 to +0.72 mV around tt as simulated. Mismatch moves
# the difference with a sigma of 0.83 to 0.85 mV over 20 seeds at each corner on either law,
# because the amplifier's offset is not constant in temperature and shifts the branch currents,
# so it does not cancel.
# The span takes in both the simulated and the restored resistors, so a swapped pair of a part
# near either lies inside it; only a pair further out is refused.
DIFFERENCE_BELOW = -15.9e-3
DIFFERENCE_ABOVE = 3.3e-3


class ReadingError(ValueError):
    pass


def reading_value(text, what="the VREF reading at code 32 in volts, as MEAS=1.2213"):
    """The reading in volts, or ReadingError for a missing, empty, garbled or non-positive one."""
    if text is None or not str(text).strip():
        raise ReadingError(f"no reading given: pass {what}")
    try:
        value = float(str(text).strip())
    except ValueError:
        raise ReadingError(f"the reading '{text}' is not a number of volts") from None
    if not math.isfinite(value) or value <= 0:
        raise ReadingError(f"the reading {text} V is not a positive voltage")
    return value


def hot_value(text):
    return reading_value(text, "the second reading, at 125 C with the reset codes, as MEAS_HOT=1.2150")


# one reading

def check_law(law):
    ctat, ptat = law["ctat_v"], law["ptat_v"]
    if len(ctat) != CODES or len(ptat) != CODES:
        raise ReadingError(f"the law has {len(ctat)} and {len(ptat)} codes, {CODES} expected")
    vref = [a + b for a, b in zip(ctat, ptat)]
    if any(high <= low for low, high in zip(vref, vref[1:])):
        raise ReadingError("the law's VREF does not rise with every code")


def predicted(reading, law):
    """VREF at every code for a part that reads `reading` at code 32."""
    scale = (reading - law["ctat_v"][START_CODE]) / law["ptat_v"][START_CODE]
    if scale <= 0:
        raise ReadingError(f"the reading {reading} V is below the law's CTAT part at code 32")
    return [ctat + scale * ptat for ctat, ptat in zip(law["ctat_v"], law["ptat_v"])]


def pick(reading, law, vnom):
    """Code whose predicted VREF lies nearest vnom; ReadingError if no code brings it there."""
    check_law(law)
    vref = predicted(reading_value(reading), law)
    if not model.reaches(vref, vnom):
        raise ReadingError(f"no code brings a part that reads {reading} V at code 32 to {vnom} V: "
                           f"it would span {vref[0]:.4f} to {vref[-1]:.4f} V")
    return model.nearest_code(vref, vnom)


# two readings

def check_grid(law):
    temps = list(law.get("temps_c", []))
    if TRIM_TEMP not in temps or HOT_TEMP not in temps:
        raise ReadingError(f"the law holds no {TRIM_TEMP:g} C or no {HOT_TEMP:g} C: it serves one reading only")
    shape = (len(temps), CODES, CODES)
    for name in ("vref_v", "ctat_grid_v", "offset_gain"):
        if np.shape(law.get(name)) != shape:
            raise ReadingError(f"the law's {name} is not {shape[0]} temperatures by {CODES} by {CODES} codes")
        if not np.all(np.isfinite(np.asarray(law[name])[:, :, START_CODE])):
            raise ReadingError(f"the law's {name} is not finite at CTRIM {START_CODE}")
    return temps


def reset_difference(law):
    """The law's 27 C minus 125 C difference at the reset codes."""
    temps = list(law["temps_c"])
    reset = np.asarray(law["vref_v"])[:, START_CODE, START_CODE]
    return float(reset[temps.index(TRIM_TEMP)] - reset[temps.index(HOT_TEMP)])


def difference_span(law):
    """Lowest and highest 27 C minus 125 C difference at the reset codes that a part may show."""
    difference = reset_difference(law)
    return difference + DIFFERENCE_BELOW, difference + DIFFERENCE_ABOVE


def book(reading, reading_hot, law):
    """PTAT scale and input-referred constant error of a part from its two readings, and its
    predicted VREF at every temperature and code pair."""
    temps = list(law["temps_c"])
    cold, hot = temps.index(TRIM_TEMP), temps.index(HOT_TEMP)
    vref, ctat, gain = (np.asarray(law[name]) for name in ("vref_v", "ctat_grid_v", "offset_gain"))
    ptat = vref - ctat
    reset = (slice(None), START_CODE, START_CODE)
    scale = (((reading - reading_hot) - (ctat[reset][cold] - ctat[reset][hot]))
             / (ptat[reset][cold] - ptat[reset][hot]))
    constant = (reading - ctat[reset][cold] - scale * ptat[reset][cold]) / gain[reset][cold]
    return scale, constant, ctat + scale * ptat + constant * gain


def pick_pair(reading, reading_hot, law, vnom):
    """(TRIM, CTRIM) for a part that reads `reading` at 27 C and `reading_hot` at 125 C at the
    reset codes; ReadingError for a bad or implausible pair of readings."""
    check_law(law)
    temps = check_grid(law)
    cold_value, hot = reading_value(reading), hot_value(reading_hot)
    for name, value in (("27 C", cold_value), ("125 C", hot)):
        if abs(value - vnom) > PLAUSIBLE * vnom:
            raise ReadingError(f"the {name} reading {value} V is more than {PLAUSIBLE:.0%} from VNOM {vnom} V")
    low, high = difference_span(law)
    difference = cold_value - hot
    if not low <= difference <= high:
        raise ReadingError(f"the 27 C reading minus the 125 C reading is {difference * 1e3:+.2f} mV, outside the "
                           f"{low * 1e3:+.2f} to {high * 1e3:+.2f} mV that the model allows: are the readings "
                           "swapped or taken at other codes?")
    scale, constant, vref = book(cold_value, hot, law)
    found = model.best_pair(vref, temps, vnom)
    if found is None:
        raise ReadingError(f"no code pair brings a part that reads {cold_value} V and {hot} V to {vnom} V")
    return found[0], found[1]


# law files

def read_law(path):
    """A law written by --write-law: CSV for one reading, JSON for two."""
    if path.endswith(".json"):
        try:
            law = json.load(open(path))
        except (OSError, json.JSONDecodeError) as error:
            raise ReadingError(f"{path}: {error}") from None
        for name in ("vref_v", "ctat_grid_v", "offset_gain"):
            if name in law:
                law[name] = np.asarray(law[name], dtype=float)
        return law
    law = {"ctat_v": [], "ptat_v": []}
    for line in open(path):
        fields = line.split("#")[0].split(",")
        if len(fields) == 1 and not fields[0].strip():
            continue
        if fields[0].strip() == "vnom":
            law["vnom"] = float(fields[1])
        elif fields[0].strip() != "code":
            code, ctat, ptat = int(fields[0]), float(fields[1]), float(fields[2])
            if code != len(law["ctat_v"]):
                raise ReadingError(f"{path}: code {code} out of order")
            law["ctat_v"].append(ctat)
            law["ptat_v"].append(ptat)
    return law


def write_law(law, path, note):
    if path.endswith(".json"):
        plain = {name: value.tolist() if isinstance(value, np.ndarray) else value for name, value in law.items()}
        json.dump(plain | {"note": note}, open(path, "w"))
        return
    lines = [f"# {note}", f"vnom,{law['vnom']}", "code,ctat_v,ptat_v"]
    lines += [f"{code},{ctat:.9f},{ptat:.9f}" for code, (ctat, ptat) in
              enumerate(zip(law["ctat_v"], law["ptat_v"]))]
    open(path, "w").write("\n".join(lines) + "\n")


def stop(error):
    print(f"trim_pick: {error}", file=sys.stderr)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reading", nargs="?", help="VREF at the reset codes, 27 C, 3.3 V, in volts")
    parser.add_argument("--hot", help="VREF at the reset codes, 125 C, 3.3 V, in volts")
    parser.add_argument("--law", help="a law file in place of the simulated tt law")
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "trim_pick"))
    parser.add_argument("--write-law", help="write the simulated tt law to this file (.csv for one "
                        "reading, .json for two) and stop")
    args = parser.parse_args()
    two = args.hot is not None or (args.write_law or "").endswith(".json")

    if not args.write_law:
        try:
            reading_value(args.reading)
            if args.hot is not None:
                hot_value(args.hot)
        except ReadingError as error:
            stop(error)
    if args.law:
        try:
            law = read_law(args.law)
        except ReadingError as error:
            stop(error)
        print(f"law from {args.law}")
    else:
        try:
            law = model.tt_law(args.workdir, temps=model.TEMPS if two else None)
        except model.ModelError as error:
            sys.exit(f"trim_pick: {error}")
        print(f"the model's law at tt, {'-40 to 125 C' if two else '27 C'} (nominal tt models, schematic core), "
              f"{law['cpu_s']:.1f} s of CPU in {args.workdir}")
    if args.write_law:
        write_law(law, args.write_law, "VREF against the codes as CTAT part (1 + k)·VEB1 and the rest, the "
                  "model's nominal tt law, written by scripts/trim_pick.py --write-law")
        print(f"law written to {args.write_law}")
        return
    try:
        if args.hot is None:
            code, ctrim = pick(args.reading, law, law["vnom"]), START_CODE
        else:
            code, ctrim = pick_pair(args.reading, args.hot, law, law["vnom"])
    except ReadingError as error:
        stop(error)
    if args.hot is None:
        print(f"reading {reading_value(args.reading)} V at code {START_CODE}, VNOM {law['vnom']} V")
        print(f"code {code}")
    else:
        print(f"readings {reading_value(args.reading)} V at 27 C and {hot_value(args.hot)} V at 125 C "
              f"at TRIM {START_CODE}, CTRIM {START_CODE}, VNOM {law['vnom']} V")
        print(f"TRIM {code}")
        print(f"CTRIM {ctrim}")


if __name__ == "__main__":
    main()
