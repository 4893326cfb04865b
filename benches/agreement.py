#!/usr/bin/env python3
"""Agreement bench: the model's 100 MHz tone against one transistor transient"""

import math
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import procedures  # noqa: E402
from measure.spectrum import FULL_SCALE, KEEP_BITS, SKIP_BITS, MeasureError, measure, read_record  # noqa: E402
from measure.spectrum import tone_phasor  # noqa: E402

FS = 400e6
TONE_HZ = 100e6
LEVEL = 0.5

# 128 kept bits read the tone of the 320-cycle transistor record at tt within 0.03 dB
KEEP = KEEP_BITS // 2
CYCLES = SKIP_BITS + KEEP

# The model's nominal die, trimmed with no input as the model bench does for its comparisons
OFFSET_MEAN = -1.0e-3
BACKOFF = procedures.BACKOFF
DESIGNED_OFFSET_PCT = procedures.DESIGNED_OFFSET_PCT


def transient_deck(header, netlist, root, cap, q, vdd):
    """The modulator bench's stimulus at fixed codes: -6 dBFS at 100 MHz from 100 ohm, 192 clock cycles."""
    stop = 1.25 + 2.5 * CYCLES + 3.75
    amplitude = LEVEL * FULL_SCALE / 2
    lines = ["* warpnotch agreement transient", f".include {header}", f".include {netlist}",
             f".include {root}/spice/warpnotch.spice",
             "vdd vdd 0 {vdd}", "iib vdd ibias 50u",
             "vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)", "rclk clksrc clk 50",
             f"vsp sinp 0 dc {characterise.VIN_CM} sin({characterise.VIN_CM} {amplitude} {TONE_HZ} 0 0 0)",
             f"vsn sinn 0 dc {characterise.VIN_CM} sin({characterise.VIN_CM} {-amplitude} {TONE_HZ} 0 0 0)",
             "rsp sinp inp 50", "rsn sinn inn 50"]
    lines += [f"vk{bit} k{bit} 0 {vdd * ((cap >> bit) & 1)}" for bit in range(5)]
    lines += [f"vq{bit} t{bit} 0 {vdd * ((q >> bit) & 1)}" for bit in range(5)]
    lines += ["vtest test 0 0", "vboost boost 0 0", "vkick kick 0 0",
              "xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch",
              "cout out 0 20f", ".nodeset v(out)=1 v(xdut.qb)=0",
              ".options method=gear reltol=1e-4", ".control", "set num_threads=1",
              f"tran 20p {stop}n 0 20p",
              "linearize v(clk) v(out) v(inp) v(inn)",
              "let clkv = v(clk)", "let bitv = v(out)", "let vinv = v(inp) - v(inn)",
              "set wr_singlescale", "set wr_vecnames", "wrdata agreement.dat clkv bitv vinv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_tone_error(model, cap, q):
    bits = model.bits(cap, q, CYCLES, level=LEVEL, frequency=TONE_HZ)
    amplitude, _ = tone_phasor(bits[SKIP_BITS:SKIP_BITS + KEEP], FS, TONE_HZ)
    return 20 * math.log10(amplitude) - 20 * math.log10(LEVEL)


def main():
    try:
        folder, header, netlist, vdd = characterise.bench_environment()
    except characterise.CharError as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    binary = os.path.join(root, "build/model/model")
    try:
        if not os.path.isfile(binary):
            raise procedures.ModelError(f"{binary} is missing; run make model")

        # Model of this corner, and the codes its trims pick for the nominal die
        params = characterise.characterise(header, netlist, root, folder, vdd)
        path = os.path.join(folder, "model_params.txt")
        characterise.write_params(params, path)
        model = procedures.Model(binary, path, folder, offset=OFFSET_MEAN)
        codes = procedures.trim(model, BACKOFF, DESIGNED_OFFSET_PCT, interferer=0.0, log=procedures.stderr_log)
        cap, q = codes["cap"], codes["q"]
        print(f"cap_code = {cap}")
        print(f"q_code = {q}")

        # One transistor transient and the same run on the model
        characterise.run(folder, "agreement.sp", transient_deck(header, netlist, root, cap, q, vdd))
        transistor = measure(read_record(os.path.join(folder, "agreement.dat")), vdd, keep=KEEP)["tone_error_db"]
        modelled = model_tone_error(model, cap, q)
    except (characterise.CharError, procedures.ModelError, MeasureError) as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 1
    print(f"tone_transistor_db = {transistor:.3f}")
    print(f"tone_model_db = {modelled:.3f}")
    print(f"tone_delta_db = {modelled - transistor:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
