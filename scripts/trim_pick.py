#!/usr/bin/env python3
"""Trim code for one reading of VREF at code 32, 27 C and 3.3 V.

The reading's whole distance from the law at code 32 is taken as a scale error of the PTAT part
of VREF, which is how offset, resistor-ratio and PNP-ratio errors all act at 27 C. The law is the
model's at nominal tt, built by its own block simulations unless --law names a file."""
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

CODES = 64
START_CODE = 32


class ReadingError(ValueError):
    pass


def reading_value(text):
    """The reading in volts, or ReadingError for a missing, empty, garbled or non-positive one."""
    if text is None or not str(text).strip():
        raise ReadingError("no reading given: pass the VREF reading at code 32 in volts, as MEAS=1.2213")
    try:
        value = float(str(text).strip())
    except ValueError:
        raise ReadingError(f"the reading '{text}' is not a number of volts") from None
    if not math.isfinite(value) or value <= 0:
        raise ReadingError(f"the reading {text} V is not a positive voltage")
    return value


def check_law(law):
    veb1, ptat = law["veb1_v"], law["ptat_v"]
    if len(veb1) != CODES or len(ptat) != CODES:
        raise ReadingError(f"the law has {len(veb1)} and {len(ptat)} codes, {CODES} expected")
    vref = [a + b for a, b in zip(veb1, ptat)]
    if any(high <= low for low, high in zip(vref, vref[1:])):
        raise ReadingError("the law's VREF does not rise with every code")


def predicted(reading, law):
    """VREF at every code for a part that reads `reading` at code 32."""
    scale = (reading - law["veb1_v"][START_CODE]) / law["ptat_v"][START_CODE]
    if scale <= 0:
        raise ReadingError(f"the reading {reading} V is below the law's VEB1 at code 32")
    return [veb1 + scale * ptat for veb1, ptat in zip(law["veb1_v"], law["ptat_v"])]


def pick(reading, law, vnom):
    """Code whose predicted VREF lies nearest vnom; ReadingError if no code brings it there."""
    check_law(law)
    vref = predicted(reading_value(reading), law)
    low = vref[0] - (vref[1] - vref[0]) / 2
    high = vref[-1] + (vref[-1] - vref[-2]) / 2
    if not low <= vnom <= high:
        raise ReadingError(f"no code brings a part that reads {reading} V at code 32 to {vnom} V: "
                           f"it would span {vref[0]:.4f} to {vref[-1]:.4f} V")
    return min(range(CODES), key=lambda code: abs(vref[code] - vnom))


def read_law(path):
    law = {"veb1_v": [], "ptat_v": []}
    for line in open(path):
        fields = line.split("#")[0].split(",")
        if len(fields) == 1 and not fields[0].strip():
            continue
        if fields[0].strip() == "vnom":
            law["vnom"] = float(fields[1])
        elif fields[0].strip() != "code":
            code, veb1, ptat = int(fields[0]), float(fields[1]), float(fields[2])
            if code != len(law["veb1_v"]):
                raise ReadingError(f"{path}: code {code} out of order")
            law["veb1_v"].append(veb1)
            law["ptat_v"].append(ptat)
    return law


def write_law(law, path, note):
    lines = [f"# {note}", f"vnom,{law['vnom']}", "code,veb1_v,ptat_v"]
    lines += [f"{code},{veb1:.9f},{ptat:.9f}" for code, (veb1, ptat) in
              enumerate(zip(law["veb1_v"], law["ptat_v"]))]
    open(path, "w").write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reading", nargs="?", help="VREF at code 32, 27 C, 3.3 V, in volts")
    parser.add_argument("--law", help="a law file in place of the simulated tt law")
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "trim_pick"))
    parser.add_argument("--write-law", help="write the simulated tt law to this file and stop")
    args = parser.parse_args()

    if not args.write_law:
        try:
            reading_value(args.reading)
        except ReadingError as error:
            print(f"trim_pick: {error}", file=sys.stderr)
            sys.exit(2)
    if args.law:
        law = read_law(args.law)
        print(f"law from {args.law}")
    else:
        import model
        try:
            law = model.tt_law(args.workdir)
        except model.ModelError as error:
            sys.exit(f"trim_pick: {error}")
        print(f"the model's law at tt, 27 C (nominal tt models, schematic core), "
              f"{law['cpu_s']:.1f} s of CPU in {args.workdir}")
    if args.write_law:
        write_law(law, args.write_law, "VREF at 27 C against the code as VEB1 + PTAT part, the model's "
                  "nominal tt law, written by scripts/trim_pick.py --write-law")
        print(f"law written to {args.write_law}")
        return
    try:
        code = pick(args.reading, law, law["vnom"])
    except ReadingError as error:
        print(f"trim_pick: {error}", file=sys.stderr)
        sys.exit(2)
    print(f"reading {reading_value(args.reading)} V at code {START_CODE}, VNOM {law['vnom']} V")
    print(f"code {code}")


if __name__ == "__main__":
    main()
