#!/usr/bin/env python3
"""Modulator bench figures from its bitstream"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.spectrum import MeasureError, bench_inputs, measure, read_record, spectrum_dbfs  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="record written by the bench (default $SIGNOFF_DIR/modulator.dat)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--plot", help="write the bitstream spectrum to this PNG")
    parser.add_argument("--title", default="warpnotch bitstream", help="plot title, naming the run")
    args = parser.parse_args()

    # resolve inputs
    try:
        data, vdd = bench_inputs(args.data, args.vdd, "modulator.dat")
    except MeasureError as error:
        return fail(str(error))

    # measure
    print(f"modulator_post: reading {data}", file=sys.stderr)
    try:
        result = measure(read_record(data), vdd)
    except MeasureError as error:
        return fail(str(error))
    print(f"tone_error_db = {result['tone_error_db']:.3f}")
    print(f"tone_phase_deg = {result['tone_phase_deg']:.1f}")
    print(f"sndr_est_db = {result['sndr_est_db']:.1f}")

    if args.plot:
        plot(result, args.plot, args.title)
    return 0


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs, level = spectrum_dbfs(result["bits"], result["rate"])
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(freqs / 1e6, level, linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_xlim(0, result["rate"] / 2e6)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"modulator_post: wrote {path}", file=sys.stderr)


def fail(message):
    print(f"modulator_post: error: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
