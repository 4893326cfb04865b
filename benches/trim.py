#!/usr/bin/env python3
"""Resonator trim by .ac: the codes nearest 100 MHz, centre and loaded Q in both held states"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import heldac  # noqa: E402


def main():
    try:
        folder, header, netlist = heldac.environment("trim")
        tank = heldac.HeldAC(folder, header, netlist, "trim")
        capcode, qcode = heldac.trimmed_codes(tank)
        print(f"cap_code = {capcode}")
        print(f"q_code = {qcode}")
        error, qload = heldac.tank_figures(tank, capcode, qcode)
    except heldac.BenchError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    print(f"f0_error_pct = {error:.4f}")
    print(f"q_loaded = {qload:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
