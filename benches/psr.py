#!/usr/bin/env python3
"""Supply rejection at 100 MHz in both held states, at the codes the trim search picks

The codes, centre and loaded Q are found and measured as in benches/trim.py, so the
mismatch samples of the centre and Q rows come from this bench's runs.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import heldac  # noqa: E402

FREQUENCY = 100e6


def main():
    try:
        tank, capcode, qcode, error, qload = heldac.trim_bench("psr")
        # Input-referred: the input's transfer to node B over the supply's, in each state
        states = {}
        for state in (1, 0):
            gain_input, gain_supply = tank.transfer(capcode, qcode, state, FREQUENCY)
            states[state] = 20 * math.log10(gain_input / gain_supply)
            print(f"psr_state{state} = {states[state]:.3f}")
    except heldac.BenchError as error:
        print(f"psr: error: {error}", file=sys.stderr)
        return 1
    print(f"f0_error_pct = {error:.4f}")
    print(f"q_loaded = {qload:.3f}")
    print(f"psr_db = {min(states.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
