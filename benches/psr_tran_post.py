#!/usr/bin/env python3
"""Running-loop supply rejection from the psr_tran bitstream"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.spectrum import CLOCK_HZ, COLUMNS, MeasureError, bench_inputs, read_columns, supply_rejection  # noqa: E402

# A bin of noise alone clears its neighbours' median by 6 dB about one time in 16, and by 10 dB
# about one time in a thousand, so 10 dB is asked before the tone counts as resolved.
RESOLVED_DB = 10.0
TONE_LIMIT_DB = 6.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="record written by the bench (default $SIGNOFF_DIR/psr_tran.dat)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--keep", type=int, default=2048, help="kept bits after the first 64")
    parser.add_argument("--signal-bin", type=int, default=517, help="input tone's bin in the kept bits")
    parser.add_argument("--ripple-bin", type=int, default=509, help="supply ripple's bin in the kept bits")
    parser.add_argument("--resolved-db", type=float, default=RESOLVED_DB,
                        help="least height of the ripple tone above its neighbours' median")
    args = parser.parse_args()

    # resolve inputs
    try:
        data, vdd = bench_inputs(args.data, args.vdd, "psr_tran.dat")
    except MeasureError as error:
        return fail(str(error))
    if args.keep < 64 or args.keep & (args.keep - 1):
        return fail(f"--keep {args.keep} is not a power of two of at least 64")

    # measure
    print(f"psr_tran_post: reading {data}", file=sys.stderr)
    signal_hz = args.signal_bin * CLOCK_HZ / args.keep
    ripple_hz = args.ripple_bin * CLOCK_HZ / args.keep
    try:
        record = read_columns(data, COLUMNS + ("supv",))
        print(f"psr_tran_post: {len(record['time'])} rows, {args.keep} kept bits, signal "
              f"{signal_hz / 1e6:.6f} MHz, ripple {ripple_hz / 1e6:.6f} MHz", file=sys.stderr)
        result = supply_rejection(record, vdd, args.keep, signal_hz, ripple_hz)
    except MeasureError as error:
        return fail(str(error))
    print(f"psr_tran_post: input {1000 * result['input_v']:.2f} mV, ripple {1000 * result['ripple_v']:.2f} mV",
          file=sys.stderr)
    print(f"tone_error_db = {result['tone_error_db']:.3f}")
    print(f"ripple_dbfs = {result['ripple_dbfs']:.1f}")
    print(f"noise_dbfs = {result['noise_dbfs']:.1f}")
    print(f"resolved_db = {result['resolved_db']:.1f}")

    # judge the record
    if abs(result["tone_error_db"]) > TONE_LIMIT_DB:
        return fail(f"the input tone comes out {result['tone_error_db']:.1f} dB from its level, "
                    "so the loop is not modulating")
    if result["resolved_db"] < args.resolved_db:
        bound = result["psr_tran_db"] + result["resolved_db"] - args.resolved_db
        return fail(f"the ripple tone is not resolved: its bin is {result['resolved_db']:+.1f} dB against the median "
                    f"of its neighbours, short of {args.resolved_db:.0f} dB, so the record bounds the rejection "
                    f"at {bound:.1f} dB or more")
    print(f"psr_tran_db = {result['psr_tran_db']:.2f}")
    return 0


def fail(message):
    print(f"psr_tran_post: error: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
