#!/usr/bin/env python3
"""Running-loop notch and in-band SNDR from the notch bitstream"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.notch import coarse_notch, fit_notch, inband_sndr  # noqa: E402
from measure.spectrum import (CLOCK_HZ, COLUMNS, FULL_SCALE, MeasureError, fit_sine, read_columns,  # noqa: E402
                              sample_bits)

SKIP_BITS = 64
TONE_LIMIT_DB = 6.0
TONE_BIN = 1025
TONE_KEEP = 4096
SEARCH_HZ = 6e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="record written by the bench (default $SIGNOFF_DIR/notch.dat)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default the record's supply column)")
    parser.add_argument("--tone-hz", type=float, default=TONE_BIN * CLOCK_HZ / TONE_KEEP, help="input tone")
    parser.add_argument("--band", type=float, default=1e6, help="channel width about the tone in Hz")
    parser.add_argument("--span", type=float, default=8e6, help="width of the notch fit in Hz")
    args = parser.parse_args()

    # resolve inputs
    data = args.data
    if data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            return fail("no --data and no SIGNOFF_DIR")
        data = os.path.join(folder, "notch.dat")

    # read the bits
    print(f"notch_post: reading {data}", file=sys.stderr)
    try:
        record = read_columns(data, COLUMNS + ("supv",))
        vdd = args.vdd if args.vdd is not None else float(np.median(record["supv"]))
        if not 0.5 < vdd < 2.0:
            raise MeasureError(f"supply {vdd} V is out of range")
        bits, rate, keep = kept_bits(record, vdd)
        print(f"notch_post: {keep} kept bits at {rate / 1e6:.3f} MHz, supply {vdd:.3f} V", file=sys.stderr)

        # measure
        sndr = inband_sndr(bits, rate, args.tone_hz, args.band)
        input_amplitude, _ = fit_sine(record["time"], record["vinv"], args.tone_hz)
        if input_amplitude < 1e-4:
            raise MeasureError(f"no input tone at {args.tone_hz / 1e6:.6f} MHz ({input_amplitude:.3g} V)")
        tone_error = sndr["signal_dbfs"] - 20 * math.log10(input_amplitude / FULL_SCALE)
        if abs(tone_error) > TONE_LIMIT_DB:
            raise MeasureError(f"the tone comes out {tone_error:+.1f} dB from the input, so the loop is not modulating")
        guess = coarse_notch(bits, rate, args.tone_hz, SEARCH_HZ)
        notch = fit_notch(bits, rate, guess, args.span, exclude_hz=[args.tone_hz])
    except MeasureError as error:
        return fail(str(error))

    print(f"signal_dbfs = {sndr['signal_dbfs']:.2f}")
    print(f"noise_dbfs = {sndr['noise_dbfs']:.1f}")
    print(f"sndr_db = {sndr['sndr_db']:.1f}")
    print(f"notch_mhz = {notch['notch_hz'] / 1e6:.3f}")
    return 0


def kept_bits(record, vdd):
    """The bits after the first 64, the largest power of two of them that the record holds (256 or more)."""
    bits, _, period = sample_bits(record, vdd)
    keep = 1 << int(math.log2(len(bits) - SKIP_BITS))
    return bits[SKIP_BITS:SKIP_BITS + keep], 1.0 / period, keep


def fail(message):
    print(f"notch_post: error: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
