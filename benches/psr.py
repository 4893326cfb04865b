#!/usr/bin/env python3
"""Supply rejection at 100 MHz in both held states, at the codes the trim search picks

The centre and loaded Q are measured here as in benches/trim.py, so the mismatch
samples of the centre and Q rows come from this bench's runs.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import heldac  # noqa: E402

FREQUENCY = 100e6


def main():
    try:
        folder, header, netlist = heldac.environment("psr")
        tank = heldac.HeldAC(folder, header, netlist, "psr")
        capcode, qcode = heldac.trimmed_codes(tank)
        print(f"cap_code = {capcode}")
        print(f"q_code = {qcode}")
        error, qload = heldac.tank_figures(tank, capcode, qcode)
        # Input-referred: the input's transfer to node B over the supply's, in each state
        worst = None
        for state in (1, 0):
            gain_input, gain_supply = tank.transfer(capcode, qcode, state, FREQUENCY)
            rejection = 20 * math.log10(gain_input / gain_supply)
            print(f"psr_state{state} = {rejection:.3f}")
            worst = rejection if worst is None else min(worst, rejection)
    except heldac.BenchError as error:
        print(f"psr: error: {error}", file=sys.stderr)
        return 1
    print(f"f0_error_pct = {error:.4f}")
    print(f"q_loaded = {qload:.3f}")
    print(f"psr_db = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
