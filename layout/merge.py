#!/usr/bin/env python3
# Parallel finger merge of the extracted core
"""Merge the extracted core's parallel MOS fingers into one device each.

Magic extracts every drawn finger as its own transistor, so the core comes out
with about 500 MOS instances where the schematic has about 120. Fingers that
are alike in every net and parameter are written back as one instance with m.
An .ac run at tt read the same centre and Q from both netlists, and the merged
one runs about four times faster. A merge into
one device with ng instead would not: PSP places the junction edges of ng
fingers differently, which moved the tank centre by 4 % at tt. Every other
line (capacitors, resistors, MIM units) is kept as it is.
"""
import argparse
import re
import sys
from collections import OrderedDict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def merge(lines):
    groups = OrderedDict()
    output = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 \
                or fields[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            output.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = {}
        for item in fields[6:]:
            if "=" not in item:
                fail(f"line {number}: unexpected field {item!r}")
            key, text = item.split("=", 1)
            params[key] = text
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                fail(f"line {number}: {fields[0]} has no {key}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            fail(f"line {number}: {fields[0]} is not a single finger")
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            value(params[key])

        # Put each finger the same way round, so that mirrored fingers merge too
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        rest = tuple(sorted((k, v) for k, v in params.items()))
        key = (drain, gate, source, bulk, model, rest)
        if key not in groups:
            groups[key] = [fields[0], 0]
            output.append(key)
        groups[key][1] += 1
    written = []
    for item in output:
        if isinstance(item, str):
            written.append(item)
            continue
        name, count = groups[item]
        drain, gate, source, bulk, model, rest = item
        params = " ".join(f"{k}={v}" for k, v in rest)
        written.append(f"{name} {drain} {gate} {source} {bulk} {model} {params} m={count}\n")
    return written, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="netlist from signoff extract")
    parser.add_argument("merged", help="netlist to write")
    args = parser.parse_args()
    try:
        lines = open(args.extracted).readlines()
    except OSError as error:
        fail(f"cannot read {args.extracted}: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        fail(f"{args.extracted} holds no subcircuit")
    before = sum(1 for line in lines if re.match(r"X\S* (\S+ ){4}sg13_lv_[np]mos", line))
    try:
        written, after = merge(lines)
    except ValueError as error:
        fail(str(error))
    with open(args.merged, "w") as handle:
        handle.write("* core, extracted by Magic, parallel fingers merged by layout/merge.py\n")
        handle.writelines(line for line in written if not line.startswith("* core, extracted"))
    print(f"merge: {before} MOS fingers into {after} instances, {args.merged}")


if __name__ == "__main__":
    main()
