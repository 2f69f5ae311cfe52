#!/usr/bin/env python3
"""Trim codes for readings of VREF at the reset codes (TRIM 32, CTRIM 32) and 3.3 V, the VREF that
the model predicts at those codes, and the bin of the part.

One reading at 27 C gives TRIM alone, with CTRIM left at its reset code. The reading's whole
distance from the law at code 32 is taken as a scale error of the PTAT part of VREF, which is
how offset, resistor-ratio and PNP-ratio errors all act at 27 C. It cannot see the box, so the
part is rejected on level alone.

A second reading at 125 C (--hot) gives TRIM and CTRIM. The two readings are booked as a PTAT
scale error and a constant error at the amplifier's input, and every code pair is predicted from
them: for each CTRIM the TRIM that centres the box from -40 to 125 C on VNOM, then the CTRIM with
the smallest box. The part is rejected when that pair's predicted 27 C error or box misses the
specification's limit.

A reading at the programmed codes (--verify, 27 C, 3.3 V) rejects the part when it lies further
from the prediction than the model's mismatch seeds allow.

Exit status 2 is a bad reading or law, 3 a rejected part. The law is the model's at nominal tt,
built by its own block simulations unless --law names a file."""
import argparse
import dataclasses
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


# the specification's accuracy at 27 C after trim and box from -40 to 125 C
LEVEL_LIMIT = 0.005
BOX_LIMIT = model.BOX_LIMIT

# How far a reading at the programmed codes (27 C, 3.3 V) may lie from the prediction there. Over
# 20 mismatch seeds at each of tt, ss_cold and ff_hot, each seed's own model at its picked codes
# lay -0.028 to +0.185 mV from the prediction after one reading (mean +0.027, sigma 0.050) and
# -0.450 to +0.659 mV after two (mean +0.073, sigma 0.225); with the body coefficient restored in
# the seed's model, the two readings lay +0.083 to +0.578 mV from it (mean +0.262, sigma 0.101).
# That is make model-seeds on the clean clone of run M, commit 131faff. Each spread is the worse
# law's mean plus four sigma (0.23 and 0.97 mV), plus the model's worst distance from the
# transistors (agree_mv 0.176 mV at ss_cold in run M), rounded up to 0.1 mV. A tester's own
# repeatability is not in it. On the legs of 0.089 % a step (commit 13513a2) the same rule gave
# 0.4 and 0.7 mV.
VERIFY_SPREAD_ONE = 0.5e-3
VERIFY_SPREAD_TWO = 1.2e-3

BAD_READING = 2
REJECTED = 3

VERIFY_WHAT = "the reading at the programmed codes, 27 C, 3.3 V, in volts, as VERIFY=1.2566"


class ReadingError(ValueError):
    status = BAD_READING


class PartRejected(ReadingError):
    status = REJECTED

    def __init__(self, message, chosen=None):
        super().__init__(message)
        self.chosen = chosen


@dataclasses.dataclass
class Pick:
    """Codes to program and the VREF that the law predicts there: at 27 C, and with two readings
    over the law's temperatures."""
    trim: int
    ctrim: int
    vnom: float
    vref_27c: float
    curve: list = None
    temps: list = None
    notes: list = dataclasses.field(default_factory=list)

    @property
    def error_pct(self):
        return abs(self.vref_27c - self.vnom) / self.vnom * 100

    @property
    def box_ppm(self):
        return bench.box_ppm(self.curve, self.vnom, max(self.temps) - min(self.temps))

    @property
    def accuracy_pct(self):
        return bench.error_pct(self.curve, self.vnom)

    def figures(self):
        """(name, value, format) of every predicted figure."""
        rows = [("predicted_vref_27c_v", self.vref_27c, ".5f"), ("predicted_error_27c_pct", self.error_pct, ".4f")]
        if self.curve is not None:
            rows += [("predicted_low_v", min(self.curve), ".5f"), ("predicted_high_v", max(self.curve), ".5f"),
                     ("predicted_box_ppm", self.box_ppm, ".2f"), ("predicted_accuracy_pct", self.accuracy_pct, ".4f")]
        return rows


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


def choose_code(reading, law, vnom):
    """Pick for one reading at code 32: the code whose predicted VREF lies nearest vnom, at an end
    of the range when vnom lies past it. PartRejected when even that code misses LEVEL_LIMIT."""
    check_law(law)
    value = reading_value(reading)
    if abs(value - vnom) > PLAUSIBLE * vnom:
        raise ReadingError(f"the reading {value} V is more than {PLAUSIBLE:.0%} from VNOM {vnom} V")
    vref = predicted(value, law)
    code = model.nearest_code(vref, vnom)
    chosen = Pick(code, START_CODE, vnom, float(vref[code]))
    if not model.reaches(vref, vnom):
        chosen.notes.append(f"TRIM at code {code}, the end of its range: VNOM lies past it")
    if chosen.error_pct > LEVEL_LIMIT * 100:
        raise PartRejected(f"part rejected: no code brings a part that reads {value} V at code {START_CODE} within "
                           f"{LEVEL_LIMIT:.1%} of {vnom} V (it would span {vref[0]:.4f} to {vref[-1]:.4f} V)", chosen)
    return chosen


def pick(reading, law, vnom):
    """Code for one reading at code 32; ReadingError for a bad reading, PartRejected for a part
    that no code brings within LEVEL_LIMIT of vnom."""
    return choose_code(reading, law, vnom).trim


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


def bin_score(curve, temps, vnom):
    """The larger of the predicted 27 C error and box, each as a fraction of its limit: a part
    passes both bins at 1 or below."""
    curve = np.asarray(curve)
    level = abs(curve[list(temps).index(TRIM_TEMP)] - vnom) / vnom / LEVEL_LIMIT
    return max(level, bench.box_ppm(curve, vnom, max(temps) - min(temps)) / BOX_LIMIT)


def clamped_pair(vref, temps, vnom):
    """(TRIM, CTRIM) that comes nearest to passing both bins: at each CTRIM the TRIM that puts the
    middle of the box nearest VNOM, an end of the range when VNOM lies past it, then the CTRIM
    with the smallest bin_score. None when no pair has a solution."""
    centre = model.box_middle(vref)
    best, best_score = None, None
    for ctrim in range(vref.shape[2]):
        valid = np.flatnonzero(np.isfinite(centre[:, ctrim]))
        if not len(valid):
            continue
        trim = int(valid[model.nearest_code(centre[valid, ctrim], vnom)])
        score = bin_score(vref[:, trim, ctrim], temps, vnom)
        if best is None or score < best_score:
            best, best_score = (trim, ctrim), score
    return best


def programmed_pair(vref, temps, vnom):
    """The pair to program for a part's predicted VREF: model.best_pair's, or clamped_pair's when
    no CTRIM brings the part to VNOM or best_pair's misses a bin that clamped_pair's comes nearer
    to. A part whose own best k lies past an end of CTRIM gets the end code from best_pair
    already. One that needs TRIM past an end at its best k is moved by best_pair to a CTRIM that
    reaches VNOM, and when that costs it a bin, the pair held at the TRIM end is taken instead if
    it comes nearer to passing."""
    found = model.best_pair(vref, temps, vnom)
    pair = None if found is None else found[:2]

    def score(codes):
        return bin_score(vref[:, codes[0], codes[1]], temps, vnom)
    if pair is None or score(pair) > 1:
        fallback = clamped_pair(vref, temps, vnom)
        if fallback is not None and (pair is None or score(fallback) < score(pair)):
            pair = fallback
    return pair


def choose_pair(reading, reading_hot, law, vnom):
    """Pick for a part that reads `reading` at 27 C and `reading_hot` at 125 C at the reset codes:
    the pair with the box centred on vnom, clamped at the ends of both ranges, and its predicted
    VREF. ReadingError for a bad or implausible pair of readings, PartRejected when the pair's
    predicted 27 C error misses LEVEL_LIMIT or its box BOX_LIMIT."""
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
    found = programmed_pair(vref, temps, vnom)
    if found is None:
        raise ReadingError(f"no code pair has a solution for a part that reads {cold_value} V and {hot} V")
    trim, ctrim = found
    curve = [float(value) for value in vref[:, trim, ctrim]]
    chosen = Pick(trim, ctrim, vnom, curve[temps.index(TRIM_TEMP)], curve, list(temps))
    if ctrim in (0, CODES - 1):
        chosen.notes.append(f"CTRIM at code {ctrim}, the end of its range: the part's own best k may lie past it")
    centre = model.box_middle(vref)[:, ctrim]
    if trim in (0, CODES - 1) and not model.reaches(centre[np.isfinite(centre)], vnom):
        chosen.notes.append(f"TRIM at code {trim}, the end of its range: VNOM lies past it at CTRIM {ctrim}")
    misses = []
    if chosen.error_pct > LEVEL_LIMIT * 100:
        misses.append(f"a 27 C error of {chosen.error_pct:.3f} %, over {LEVEL_LIMIT:.1%}")
    if chosen.box_ppm > BOX_LIMIT:
        misses.append(f"a box from {min(temps):g} to {max(temps):g} C of {chosen.box_ppm:.1f} ppm/C, "
                      f"over {BOX_LIMIT:g} ppm/C")
    if misses:
        where = ", clamped at the end of a range," if chosen.notes else ""
        raise PartRejected(f"part rejected: the pair it would program{where} predicts " + " and ".join(misses),
                           chosen)
    return chosen


def pick_pair(reading, reading_hot, law, vnom):
    """(TRIM, CTRIM) of choose_pair."""
    chosen = choose_pair(reading, reading_hot, law, vnom)
    return chosen.trim, chosen.ctrim


# verifying reading

def verify_spread(chosen):
    return VERIFY_SPREAD_TWO if chosen.curve is not None else VERIFY_SPREAD_ONE


def verify(chosen, text):
    """Distance in volts of a reading at the programmed codes (27 C, 3.3 V) from the prediction.
    ReadingError for a garbled reading, PartRejected beyond the spread of its route."""
    value = reading_value(text, VERIFY_WHAT)
    distance = value - chosen.vref_27c
    spread = verify_spread(chosen)
    if abs(distance) > spread:
        raise PartRejected(f"part rejected: the reading at the programmed codes, {value} V, lies "
                           f"{distance * 1e3:+.2f} mV from the predicted {chosen.vref_27c:.5f} V, beyond the "
                           f"{spread * 1e3:.2f} mV that the model's mismatch seeds allow", chosen)
    return distance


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


def print_figures(chosen):
    for name, value, style in chosen.figures():
        print(f"{name} = {value:{style}}")


def stop(error):
    print(f"trim_pick: {error}", file=sys.stderr)
    sys.exit(getattr(error, "status", BAD_READING))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reading", nargs="?", help="VREF at the reset codes, 27 C, 3.3 V, in volts")
    parser.add_argument("--hot", help="VREF at the reset codes, 125 C, 3.3 V, in volts")
    parser.add_argument("--verify", help="VREF at the programmed codes, 27 C, 3.3 V, in volts")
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
            if args.verify is not None:
                reading_value(args.verify, VERIFY_WHAT)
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
    if args.hot is None:
        print(f"reading {reading_value(args.reading)} V at code {START_CODE}, VNOM {law['vnom']} V")
    else:
        print(f"readings {reading_value(args.reading)} V at 27 C and {hot_value(args.hot)} V at 125 C "
              f"at TRIM {START_CODE}, CTRIM {START_CODE}, VNOM {law['vnom']} V")
    try:
        if args.hot is None:
            chosen = choose_code(args.reading, law, law["vnom"])
        else:
            chosen = choose_pair(args.reading, args.hot, law, law["vnom"])
    except PartRejected as error:
        print_figures(error.chosen)
        stop(error)
    except ReadingError as error:
        stop(error)
    print_figures(chosen)

    # The verifying reading is taken with the codes already programmed; a rejected part still
    # gets no code, so that the test program cannot log it as trimmed.
    if args.verify is not None:
        try:
            distance = verify(chosen, args.verify)
        except ReadingError as error:
            stop(error)
        print(f"verify_mv = {distance * 1e3:+.4f}")
        print(f"the reading at the programmed codes lies within the {verify_spread(chosen) * 1e3:.2f} mV "
              "that the model's mismatch seeds allow")
    for note in chosen.notes:
        print(f"note: {note}")
    if args.hot is None:
        print(f"code {chosen.trim}")
    else:
        print(f"TRIM {chosen.trim}")
        print(f"CTRIM {chosen.ctrim}")


if __name__ == "__main__":
    main()
