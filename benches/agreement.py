#!/usr/bin/env python3
"""Agreement bench: the model against the transistors, its 100 MHz tone in one transient, its held-state
centre and its test-mode frequency"""

import math
import os
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import procedures  # noqa: E402
from measure.spectrum import FULL_SCALE, SKIP_BITS, MeasureError, measure, read_record  # noqa: E402
from measure.spectrum import tone_phasor  # noqa: E402

FS = 400e6
TONE_HZ = 100e6
LEVEL = 0.5

# 96 kept bits, 24 periods of the tone, read it within 0.07 dB of the 256 kept bits of the modulator
# bench's 320-cycle transistor record at tt (-0.112 against -0.179 dB, CI run of commit 8c9fb76) and
# the model's within 0.14 dB (codes 11 and 10); 64 bits read the transistors 0.30 dB off
KEEP = 96
CYCLES = SKIP_BITS + KEEP

# The test-mode transient runs at 1e-3 and a 50 ps step, which moved its frequency by -0.03 % at
# every corner. The tone transient keeps 1e-4, because 2e-4 moved its tone by 0.15 dB at tt and
# 1e-3 by up to 0.17 dB at the cold corners: one flipped bit of 96 can move it by up to 0.36 dB
# (doc/failures.md)
TEST_RELTOL = "1e-3"

# The model's nominal die, trimmed with no input as in the model bench's quiet trim
OFFSET_MEAN = -1.0e-3
BACKOFF = procedures.BACKOFF
DESIGNED_OFFSET_PCT = procedures.DESIGNED_OFFSET_PCT

# Test-mode comparison: kick pulse and counting span, as in the transistor deck below
KICK_FROM_NS, KICK_UPTO_NS = 5.045, 7.545
SPAN_FROM_NS, SPAN_UPTO_NS = 155.0, 305.0


# Transistor decks at the codes the model picked: the held-state centre and test mode

def code_lines(cap, q, vdd):
    lines = [f"vk{bit} k{bit} 0 {vdd * ((cap >> bit) & 1)}" for bit in range(5)]
    return lines + [f"vq{bit} t{bit} 0 {vdd * ((q >> bit) & 1)}" for bit in range(5)]


def held_deck(header, netlist, cap, q, state, vdd):
    """Held DAC state set by sources at the DAC's inputs, plain operating point, .ac from the input to
    node B; the log shows the DAC's gates and the latch's outputs."""
    lines = ["* warpnotch held-state centre", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "iib vdd ibias 50u",
             "vclk clksrc 0 dc 0", "rclk clksrc clk 50",
             f"vsp sinp 0 dc {characterise.VIN_CM} ac 0.5", f"vsn sinn 0 dc {characterise.VIN_CM} ac -0.5",
             "rsp sinp inp 50", "rsn sinn inn 50"]
    lines += code_lines(cap, q, vdd)
    lines += ["vtest test 0 0", "vboost boost 0 0", "vkick kick 0 0",
              f"vd d 0 {vdd * state}", f"vdb db 0 {vdd * (1 - state)}",
              "xbias ibias vbn vbp vcm vcas vdd 0 bias",
              "xcore inp inn ap an bp bn ap an bp bn k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test vcm vbn vbp vcas vdd 0 core",
              "xclk clk clki clkb vdd 0 clkbuf", "xpre bp bn prep pren boost vbn vdd 0 preamp",
              "xlat prep pren clki clkb out qb test boost vbn vdd 0 latch",
              "xdac ap an bp bn d db test kick vbn vcas vdd 0 dac",
              "cwq out 0 15f", "cwqb qb 0 15f", "cwclk clki 0 10f", "cout out 0 20f",
              ".options method=gear reltol=1e-4", ".control", "set num_threads=1", "set numdgt=10",
              "op",
              'echo "held state: d $&v(d) db $&v(db) dac1 gates $&v(xdac.g1p) $&v(xdac.g1n) '
              'dac2 gates $&v(xdac.g2p) $&v(xdac.g2n) latch out $&v(out) qb $&v(qb)"',
              "ac lin 4001 90e6 110e6", "let mag = abs(v(bp) - v(bn))", "meas ac fpeak max_at mag",
              'echo "fpeak = $&fpeak"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_deck(header, root, netlist, cap, q, vdd):
    """Test mode with boost high and the clock held low, one kick pulse, node B written out."""
    stop = SPAN_UPTO_NS
    lines = ["* warpnotch test-mode oscillation", f".include {header}", f".include {netlist}",
             f".include {root}/spice/warpnotch.spice",
             "vdd vdd 0 {vdd}", "iib vdd ibias 50u", "vclk clksrc 0 dc 0", "rclk clksrc clk 50",
             f"vsp sinp 0 dc {characterise.VIN_CM}", f"vsn sinn 0 dc {characterise.VIN_CM}",
             "rsp sinp inp 50", "rsn sinn inn 50"]
    lines += code_lines(cap, q, vdd)
    lines += ["vtest test 0 {vdd}", "vboost boost 0 {vdd}",
              f"vkick kick 0 pwl(0 0 {KICK_FROM_NS - 0.025}n 0 {KICK_FROM_NS + 0.025}n {{vdd}} "
              f"{KICK_UPTO_NS - 0.025}n {{vdd}} {KICK_UPTO_NS + 0.025}n 0)",
              "xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch",
              "cout out 0 20f", f".include {root}/benches/state.inc",
              ".options method=gear reltol=1e-4", ".control", "set num_threads=1", f"option reltol={TEST_RELTOL}",
              f"tran 50p {stop}n 0 50p", "let vb = v(xdut.bp) - v(xdut.bn)", "linearize vb",
              "set wr_singlescale", "wrdata test_tran.dat vb", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing_frequency(path, start, stop):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise characterise.CharError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise characterise.CharError(f"{path} is not a record of node B")
    time, value = data[:, 0], data[:, 1]
    span = (time >= start) & (time <= stop)
    time, value = time[span], value[span]
    rising = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    if len(rising) < 10:
        raise characterise.CharError(f"only {len(rising)} rising crossings of node B in the span")
    crossings = time[rising] - value[rising] * (time[rising + 1] - time[rising]) / (value[rising + 1] - value[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]), float(np.max(np.abs(value)))


def transistor_centre(folder, header, netlist, cap, q, state, vdd):
    log = characterise.run(folder, f"held_c{cap}_q{q}_s{state}.sp", held_deck(header, netlist, cap, q, state, vdd))
    return characterise.need(characterise.scalars(log), "fpeak")


def transistor_test_frequency(folder, header, root, netlist, cap, q, vdd):
    characterise.run(folder, "test_tran.sp", test_deck(header, root, netlist, cap, q, vdd))
    return crossing_frequency(os.path.join(folder, "test_tran.dat"), SPAN_FROM_NS * 1e-9, SPAN_UPTO_NS * 1e-9)


def transient_deck(header, netlist, root, cap, q, vdd):
    """The modulator bench's stimulus at fixed codes: -6 dBFS at 100 MHz from 100 ohm, 160 clock cycles."""
    stop = 1.25 + 2.5 * CYCLES + 3.75
    amplitude = LEVEL * FULL_SCALE / 2
    lines = ["* warpnotch agreement transient", f".include {header}", f".include {netlist}",
             f".include {root}/spice/warpnotch.spice",
             "vdd vdd 0 {vdd}", "iib vdd ibias 50u",
             "vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)", "rclk clksrc clk 50",
             f"vsp sinp 0 dc {characterise.VIN_CM} sin({characterise.VIN_CM} {amplitude} {TONE_HZ} 0 0 0)",
             f"vsn sinn 0 dc {characterise.VIN_CM} sin({characterise.VIN_CM} {-amplitude} {TONE_HZ} 0 0 0)",
             "rsp sinp inp 50", "rsn sinn inn 50"]
    lines += code_lines(cap, q, vdd)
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
        print(f"tone_transistor_db = {transistor:.3f}")
        print(f"tone_model_db = {modelled:.3f}")
        print(f"tone_delta_db = {modelled - transistor:.3f}")
        held_to_transistors(model, folder, header, netlist, root, cap, q, vdd)
    except (characterise.CharError, procedures.ModelError, MeasureError) as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 1
    return 0


def held_to_transistors(model, folder, header, netlist, root, cap, q, vdd):
    """The model less the transistors where the SNDR row is decided: the held-state centre and the
    test-mode frequency, at the codes of the nominal die's trims."""
    worst = None
    for state in (1, 0):
        model_hz, crossings = model.ring(cap, q, state)
        if crossings < 20:
            raise characterise.CharError(f"held state {state} rang through only {crossings:.0f} crossings")
        transistor_hz = transistor_centre(folder, header, netlist, cap, q, state, vdd)
        delta = (model_hz / transistor_hz - 1) * 100
        print(f"centre_state{state}_mhz = {model_hz / 1e6:.4f} model, {transistor_hz / 1e6:.4f} transistors")
        if worst is None or abs(delta) > abs(worst):
            worst = delta
    print(f"centre_delta_pct = {worst:.3f}")
    model_hz, model_swing = model.test_frequency(cap, q, KICK_FROM_NS, KICK_UPTO_NS, SPAN_FROM_NS, SPAN_UPTO_NS)
    transistor_hz, transistor_swing = transistor_test_frequency(folder, header, root, netlist, cap, q, vdd)
    print(f"test_mhz = {model_hz / 1e6:.4f} model, {transistor_hz / 1e6:.4f} transistors")
    print(f"test_swing_mv = {model_swing * 1e3:.1f} model, {transistor_swing * 1e3:.1f} transistors")
    print(f"testmode_delta_pct = {(model_hz / transistor_hz - 1) * 100:.3f}")


if __name__ == "__main__":
    sys.exit(main())
