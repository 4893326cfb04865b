#!/usr/bin/env python3
"""Resonator trim by .ac: the codes nearest 100 MHz, centre and loaded Q in both held states"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import heldac  # noqa: E402


def main():
    try:
        _, _, _, error, qload = heldac.trim_bench("trim")
    except heldac.BenchError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    print(f"f0_error_pct = {error:.4f}")
    print(f"q_loaded = {qload:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
