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

# Measures of the code search that may fail on a code, as in the modulator bench
SEARCH_MAY_FAIL = ("qf1", "qf2", "qrise", "cf0")


def transient_deck(header, netlist, root, vdd):
    """The modulator bench's circuit, stimulus and code search, then 64 + 128 clock cycles."""
    stop = 1.25 + 2.5 * CYCLES + 3.75
    lines = ["* warpnotch agreement transient", f".include {header}", f".include {netlist}",
             f".include {root}/spice/warpnotch.spice",
             f".param capcode=15 qcode=16 vin_cm={characterise.VIN_CM} vin_pk={LEVEL * FULL_SCALE}",
             "vdd vdd 0 {vdd}", "iib vdd ibias 50u",
             "vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)", "rclk clksrc clk 50",
             f"vsp sinp 0 dc {{vin_cm}} sin({{vin_cm}} {{vin_pk/2}} {TONE_HZ} 0 0 0)",
             f"vsn sinn 0 dc {{vin_cm}} sin({{vin_cm}} {{-vin_pk/2}} {TONE_HZ} 0 0 0)",
             "rsp sinp inp 50", "rsn sinn inn 50",
             f".include {root}/benches/pins.inc",
             "xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch",
             "cout out 0 20f", ".nodeset v(out)=1 v(xdut.qb)=0",
             ".control", "set plainop", ".endc",
             ".options method=gear reltol=1e-4", f".include {root}/benches/search.inc",
             ".control", "reset", f"tran 20p {stop}n 0 20p",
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

        # One transistor transient at the codes of the modulator bench's search
        log = characterise.run(folder, "agreement.sp", transient_deck(header, netlist, root, vdd),
                               may_fail=SEARCH_MAY_FAIL)
        found = characterise.scalars(log)
        cap, q = int(characterise.need(found, "cap_code")), int(characterise.need(found, "q_code"))
        print(f"cap_code = {cap}")
        print(f"q_code = {q}")
        transistor = measure(read_record(os.path.join(folder, "agreement.dat")), vdd, keep=KEEP)["tone_error_db"]

        # The model of normal operation at those codes, from this corner's block simulations
        params = characterise.characterise(header, netlist, root, folder, vdd, cref=cap, qref=q, full=False)
        path = os.path.join(folder, "model_params.txt")
        characterise.write_params(params, path)
        model = procedures.Model(binary, path, folder)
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
