#!/usr/bin/env python3
"""Ideal tank parameters for the real-number model"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import characterise  # noqa: E402

POINTS = 61
CODES = 32
FS = 400e6
GM = 2 * math.pi * 100e6 * 1e-12


def ideal_tank(path, gm=GM, capacitance=1e-12, loss=6.283e-6, dac=1e-6, limiter=0.0, kick=0.0, hysteresis=0.0):
    """Parameter file of a lossy ideal resonator: f0 = gm / (2 pi C), Q = gm / (2 loss).

    capacitance is one value for every cap code or a list of 32. limiter is the current that the
    test-mode limiter delivers into node B at 10 mV and beyond, kick is DAC1's held current, and
    hysteresis is the comparator's trip-point shift at node B with test high and boost low."""
    if np.isscalar(capacitance):
        capacitance = [capacitance] * CODES
    if len(capacitance) != CODES or min(capacitance) <= 0:
        raise ValueError(f"ideal_tank: capacitance needs {CODES} positive values")
    volts = np.linspace(-0.3, 0.3, POINTS)
    lines = ["sweep_low 0 0 -0.3", "sweep_step 0 0 0.01"]
    lines += [f"bias_point {index} 0 {value}" for index, value in enumerate(characterise.BIAS_POINTS)]
    for mode in (0, 1):
        for q in range(CODES):
            row = mode * CODES + q
            for point, v in enumerate(volts):
                lines += [f"faa {row} {point} {-loss * v:.9e}", f"fbb {row} {point} {-loss * v:.9e}",
                          f"fab {row} {point} {-gm * v:.9e}", f"fba {row} {point} {gm * v:.9e}"]
            for key in ("gaa", "gab", "gba", "gbb", "dcaa", "dcab", "dcba", "dcbb"):
                lines.append(f"{key} {mode} {q} 0")
        for cap in range(CODES):
            lines += [f"caa {mode} {cap} {capacitance[cap]:.9e}", f"cbb {mode} {cap} {capacitance[cap]:.9e}",
                      f"cab {mode} {cap} 0", f"cba {mode} {cap} 0"]
        for point in range(len(characterise.BIAS_POINTS)):
            lines += [f"{key} {mode} {point} 0" for key in ("dcvaa", "dcvab", "dcvba", "dcvbb",
                                                            "dgvaa", "dgvab", "dgvba", "dgvbb")]
        lines += [f"gin_b {mode} 0 0", f"cin_b {mode} 0 0", f"gain_a {mode} 0 0", f"cin_a {mode} 0 0"]
    lines += [f"fin 0 {point} 0" for point in range(POINTS)]
    lines += [f"flim 0 {point} {limiter * max(-1.0, min(1.0, v / 0.01)):.9e}" for point, v in enumerate(volts)]
    lines += ["gin 0 0 0", "cin 0 0 0", "tau_limiter 0 0 0", f"kick 0 0 {kick:.9e}", "sample_delay 0 0 0",
              f"test_hysteresis 0 0 {hysteresis:.9e}", "noise_current 0 0 0"]
    grid = np.linspace(0.0, 1.0, characterise.TEMPLATE_BINS + 1)
    for dac_name in ("dac1", "dac2"):
        for previous in (0, 1):
            for decision in (0, 1):
                level = dac if decision else -dac
                charge = level * 2.5e-9 * grid
                lines += [f"{dac_name} {2 * previous + decision} {point} {value:.9e}"
                          for point, value in enumerate(charge)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def test_mode_capacitance(highest=145.0, lowest=110.0):
    """Linear bank whose 256-clock count falls from highest at code 0 to lowest at code 31."""
    top = GM * 512 / (2 * math.pi * FS * highest)
    bottom = GM * 512 / (2 * math.pi * FS * lowest)
    return [top + (bottom - top) * code / (CODES - 1) for code in range(CODES)]


def main():
    parser = argparse.ArgumentParser(description="write an ideal tank for the testctl bench")
    parser.add_argument("path")
    parser.add_argument("--highest", type=float, default=145.0, help="count of a window at cap code 0")
    parser.add_argument("--lowest", type=float, default=110.0, help="count of a window at cap code 31")
    args = parser.parse_args()
    if not 0 < args.lowest < args.highest < 256:
        parser.error("counts must satisfy 0 < lowest < highest < 256")

    # Size the limiter for about 30 mV per side against a loaded Q of 50 (two nodes of loss), and the
    # kick for about 20 mV on node A after one clock at 1 pF
    loss = GM / 100
    limiter = 0.03 * math.pi * 2 * loss / 4
    print(f"ideal_tank: writing {args.path}, counts {args.highest:g} to {args.lowest:g} over the cap codes")
    ideal_tank(args.path, capacitance=test_mode_capacitance(args.highest, args.lowest), loss=loss,
               limiter=limiter, kick=8e-6)


if __name__ == "__main__":
    main()
