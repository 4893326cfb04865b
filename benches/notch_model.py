#!/usr/bin/env python3
"""The model's running-loop notch at the notch bench's codes and stimulus"""

import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import procedures  # noqa: E402
from measure.notch import coarse_notch, fit_notch, inband_sndr  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

FS = 400e6
SKIP = 64
LEVEL = 0.5
OFFSET_MEAN = -1.0e-3
SEARCH_HZ = 6e6
SPAN_HZ = 8e6


def code(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    try:
        value = int(float(text))
    except (TypeError, ValueError):
        raise procedures.ModelError(f"{name} is {text!r}; give it with --at {name}=N") from None
    return value


def main():
    try:
        folder, header, netlist, vdd = characterise.bench_environment()
    except characterise.CharError as error:
        print(f"notch_model: error: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        cap, q, keep = code("capcode"), code("qcode"), code("keep")
        if not (0 <= cap < procedures.CODES and 0 <= q < procedures.CODES and keep >= 1024):
            raise procedures.ModelError(f"codes {cap}, {q} or record of {keep} bits out of range")

        # Model of this corner, then the notch bench's record at its codes
        params = characterise.characterise(header, netlist, root, folder, vdd)
        path = os.path.join(folder, "model_params.txt")
        characterise.write_params(params, path)
        model = procedures.Model(os.path.join(root, "build/model/model"), path, folder, offset=OFFSET_MEAN)
        tone = 1025 * FS / 4096
        bits = model.bits(cap, q, SKIP + keep, level=LEVEL, frequency=tone)[SKIP:]
        sndr = inband_sndr(bits, FS, tone)["sndr_db"]
        # The fit starts from the density's coarse minimum, as benches/notch_post.py does for the transistors
        guess = coarse_notch(bits, FS, tone, SEARCH_HZ)
        notch = fit_notch(bits, FS, guess, SPAN_HZ, exclude_hz=(tone,))["notch_hz"]
    except (characterise.CharError, procedures.ModelError, MeasureError) as error:
        print(f"notch_model: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr:.2f}")
    print(f"notch_mhz = {notch / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
