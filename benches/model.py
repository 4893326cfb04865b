#!/usr/bin/env python3
"""Model bench: block simulations, both trims and the long run on the real-number model"""

import os
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import procedures  # noqa: E402
from measure.notch import fit_notch, inband_sndr  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

FS = 400e6
SKIP = 64
KEEP = 65536
LEVEL = 0.5

# Comparator offset at node B, the offset row's mean and 3 sigma over its fixed-seed samples
# (CI run of commit f3c3dd5: -1.0 mV and 20.9 mV)
OFFSET_MEAN = -1.0e-3
OFFSET_3SIGMA = 20.9e-3

# Dies whose offset lies within the tank's noise ring, at zero and 0.2 mV either side, each with
# two noise seeds; the comparator has no offset without mismatch, so these are the likeliest dies
NEAR_ZERO_OFFSETS = (("zero", 0.0), ("plus0p2mv", 0.2e-3), ("minus0p2mv", -0.2e-3))
NEAR_ZERO_SEEDS = (1, 2)

# Trim procedure constants, as the README gives them
BACKOFF = procedures.BACKOFF
DESIGNED_OFFSET_PCT = procedures.DESIGNED_OFFSET_PCT

class BenchError(Exception):
    pass


# Model runs

def long_run(model, cap, q):
    """In-band SNDR and the notch's residual from 100 MHz (%), fitted to the noise."""
    bits = model.bits(cap, q, SKIP + KEEP, level=LEVEL)[SKIP:]
    try:
        sndr = inband_sndr(bits, FS, procedures.SIGNAL_HZ)["sndr_db"]
    except MeasureError as error:
        print(f"model: no SNDR at cap {cap} q {q}: {error}", file=sys.stderr)
        return None, None
    try:
        notch = (fit_notch(bits, FS, exclude_hz=(procedures.SIGNAL_HZ,))["notch_hz"] / 100e6 - 1) * 100
    except MeasureError as error:
        print(f"model: no notch fitted at cap {cap} q {q}: {error}", file=sys.stderr)
        notch = None
    return sndr, notch


def print_residual(name, notch):
    if notch is None:
        print(f"{name}: no notch fitted")
    else:
        print(f"{name} = {notch:.3f}")


def print_sndr(name, sndr):
    """A loop too far off its notch for the measurement gives no figure, and its row reads not measured."""
    if sndr is None:
        print(f"{name}: not measured, no tone stands 10 dB above the band's noise")
    else:
        print(f"{name} = {sndr:.2f}")


def main():
    try:
        folder, header, netlist, vdd = characterise.bench_environment()
    except characterise.CharError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    binary = os.path.join(root, "build/model/model")
    try:
        return bench(folder, header, netlist, vdd, root, binary)
    except (BenchError, characterise.CharError, procedures.ModelError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


def bench(folder, header, netlist, vdd, root, binary):
    if not os.path.isfile(binary):
        raise BenchError(f"{binary} is missing; run make model")

    # Block simulations at this corner
    params = characterise.characterise(header, netlist, root, folder, vdd)
    path = os.path.join(folder, "model_params.txt")
    characterise.write_params(params, path)
    for name, value in characterise.summary(params).items():
        print(f"block_{name} = {value:.4g}")
    log = procedures.stderr_log

    # Trims with the interferer, and the long run, of a die with the offset at each end of 3 sigma
    results = []
    for sign, label in ((1, "high"), (-1, "low")):
        model = procedures.Model(binary, path, folder, offset=OFFSET_MEAN + sign * OFFSET_3SIGMA)
        quiet = procedures.q_threshold(model, 16, interferer=0.0, log=log)
        print(f"q_threshold_quiet_{label} = {quiet if quiet is not None else procedures.CODES}")
        codes = procedures.trim(model, BACKOFF, DESIGNED_OFFSET_PCT, log=log)
        print(f"q_threshold_{label} = {codes['threshold']}")
        print(f"cap_code_{label} = {codes['cap']}")
        print(f"q_code_{label} = {codes['q']}")
        sndr, notch = long_run(model, codes["cap"], codes["q"])
        print_sndr(f"sndr_db_{label}", sndr)
        print_residual(f"notch_residual_pct_{label}", notch)
        results.append((sndr, notch))
    if all(sndr is not None for sndr, _ in results):
        worst_sndr, worst_notch = min(results, key=lambda result: result[0])
        print_sndr("sndr_db", worst_sndr)
        print_residual("notch_residual_pct", worst_notch)
    else:
        print_sndr("sndr_db", None)

    # The nominal die with the interferer, printed beside the row
    model = procedures.Model(binary, path, folder, offset=OFFSET_MEAN)
    codes = procedures.trim(model, BACKOFF, DESIGNED_OFFSET_PCT, log=log)
    sndr, notch = long_run(model, codes["cap"], codes["q"])
    print(f"cap_code_nominal = {codes['cap']}")
    print(f"q_code_nominal = {codes['q']}")
    print_sndr("sndr_db_nominal", sndr)

    # Dies with an offset near zero trimmed with no input
    quiet = []
    for side, offset in NEAR_ZERO_OFFSETS:
        for seed in NEAR_ZERO_SEEDS:
            die = procedures.Model(binary, path, folder, offset=offset, seed=seed)
            found = procedures.trim(die, BACKOFF, DESIGNED_OFFSET_PCT, interferer=0.0, log=log)
            sndr, _ = long_run(die, found["cap"], found["q"])
            label = f"{side}_seed{seed}"
            print(f"cap_code_quiet_{label} = {found['cap']}")
            print(f"q_code_quiet_{label} = {found['q']}")
            print_sndr(f"sndr_db_quiet_{label}", sndr)
            quiet.append((sndr, label))

    # The nominal die trimmed with no input (the agreement bench holds the model to the transistors there)
    model = procedures.Model(binary, path, folder, offset=OFFSET_MEAN)
    codes = procedures.trim(model, BACKOFF, DESIGNED_OFFSET_PCT, interferer=0.0, log=log)
    cap, q = codes["cap"], codes["q"]
    print(f"cap_code_quiet = {cap}")
    print(f"q_code_quiet = {q}")
    sndr, notch = long_run(model, cap, q)
    print_sndr("sndr_db_quiet_nominal", sndr)
    print_residual("notch_residual_pct_quiet", notch)
    quiet.append((sndr, "nominal"))

    # The row takes the worst quiet die; one that gives no figure leaves the row unmeasured
    if all(result is not None for result, _ in quiet):
        worst, label = min(quiet)
        print(f"worst quiet die: {label}")
        print_sndr("sndr_db_quiet", worst)
    else:
        print_sndr("sndr_db_quiet", None)
    count_hz = np.mean(model.counts(cap, q, boost=True, windows=procedures.SUM_WINDOWS, interferer=0.0)) * FS / 512
    if notch is not None and sndr is not None:
        offset = (count_hz / (100e6 * (1 + notch / 100)) - 1) * 100
        print(f"test_offset_pct = {offset:.3f}")

        # Residual bound as the transistor row reads it, less the designed offset
        sums = codes["sums"]
        steps = [abs(sums[code] / sums[cap] - 1) * 100 for code in (cap - 1, cap + 1) if code in sums]
        if steps:
            print(f"residual_bound_pct = {abs(offset - DESIGNED_OFFSET_PCT) + max(steps) / 2 + 0.05:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
