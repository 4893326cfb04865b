#!/usr/bin/env python3
"""Model bench: block simulations, both trims and the long run on the real-number model"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import procedures  # noqa: E402
from measure.notch import fit_notch, inband_sndr  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

FS = 400e6
SKIP = 64
KEEP = 65536
LEVEL = 0.5

# Comparator offset at node B, the offset row's mean and 3 sigma over its fixed-seed samples
# (CI run of commit f3c3dd5: -1.0 mV and 20.9 mV)
OFFSET_MEAN = -1.0e-3
OFFSET_3SIGMA = 20.9e-3

# Trim procedure constants, as the README gives them
BACKOFF = procedures.BACKOFF
DESIGNED_OFFSET_PCT = procedures.DESIGNED_OFFSET_PCT

# Test-mode comparison: kick pulse and counting span, as in the transistor deck below
KICK_FROM_NS, KICK_UPTO_NS = 5.045, 7.545
SPAN_FROM_NS, SPAN_UPTO_NS = 155.0, 305.0


class BenchError(Exception):
    pass


# Transistor decks at the codes the model picked

def code_lines(cap, q, vdd):
    lines = [f"vk{bit} k{bit} 0 {vdd * ((cap >> bit) & 1)}" for bit in range(5)]
    return lines + [f"vq{bit} t{bit} 0 {vdd * ((q >> bit) & 1)}" for bit in range(5)]


def held_deck(header, netlist, cap, q, state, vdd):
    """Held DAC state set at the DAC's inputs, operating point by Newton, .ac from the input to node B."""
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
              "xlat prep pren clki clkb out qb vdd 0 latch",
              "xdac ap an bp bn d db test kick vbn vcas vdd 0 dac",
              "cwq out 0 15f", "cwqb qb 0 15f", "cwclk clki 0 10f", "cout out 0 20f",
              ".options method=gear reltol=1e-4", ".control", "set num_threads=1", "set numdgt=10",
              "op",
              'echo "held state: d $&v(d) db $&v(db) dac1 gates $&v(xdac.g1p) $&v(xdac.g1n) '
              'dac2 gates $&v(xdac.g2p) $&v(xdac.g2n)"',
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
              ".options method=gear reltol=1e-4", ".control", "set num_threads=1",
              f"tran 20p {stop}n 0 20p", "let vb = v(xdut.bp) - v(xdut.bn)", "linearize vb",
              "set wr_singlescale", "wrdata test_tran.dat vb", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing_frequency(path, start, stop):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise BenchError(f"{path} is not a record of node B")
    time, value = data[:, 0], data[:, 1]
    span = (time >= start) & (time <= stop)
    time, value = time[span], value[span]
    rising = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    if len(rising) < 10:
        raise BenchError(f"only {len(rising)} rising crossings of node B in the span")
    crossings = time[rising] - value[rising] * (time[rising + 1] - time[rising]) / (value[rising + 1] - value[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]), float(np.max(np.abs(value)))


def transistor_centre(folder, header, netlist, cap, q, state, vdd):
    log = characterise.run(folder, f"held_c{cap}_q{q}_s{state}.sp", held_deck(header, netlist, cap, q, state, vdd))
    return characterise.need(characterise.scalars(log), "fpeak")


def transistor_test_frequency(folder, header, root, netlist, cap, q, vdd):
    characterise.run(folder, "test_tran.sp", test_deck(header, root, netlist, cap, q, vdd))
    return crossing_frequency(os.path.join(folder, "test_tran.dat"), SPAN_FROM_NS * 1e-9, SPAN_UPTO_NS * 1e-9)


# Model runs

def long_run(model, cap, q):
    """In-band SNDR and the notch's residual from 100 MHz (%), fitted to the noise."""
    bits = model.bits(cap, q, SKIP + KEEP, level=LEVEL)[SKIP:]
    try:
        sndr = inband_sndr(bits, FS, procedures.SIGNAL_HZ)["sndr_db"]
    except MeasureError as error:
        print(f"model: no SNDR at cap {cap} q {q}: {error}", file=sys.stderr)
        return None, None
    try:
        notch = (fit_notch(bits, FS, exclude_hz=(procedures.SIGNAL_HZ,))["notch_hz"] / 100e6 - 1) * 100
    except MeasureError as error:
        print(f"model: no notch fitted at cap {cap} q {q}: {error}", file=sys.stderr)
        notch = None
    return sndr, notch


def print_residual(name, notch):
    if notch is None:
        print(f"{name}: no notch fitted")
    else:
        print(f"{name} = {notch:.3f}")


def print_sndr(name, sndr):
    """A loop too far off its notch for the measurement gives no figure, and its row reads not measured."""
    if sndr is None:
        print(f"{name}: not measured, no tone stands 10 dB above the band's noise")
    else:
        print(f"{name} = {sndr:.2f}")


def main():
    try:
        folder, header, netlist, vdd = characterise.bench_environment()
    except characterise.CharError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    root = os.getcwd()
    binary = os.path.join(root, "build/model/model")
    try:
        return bench(folder, header, netlist, vdd, root, binary)
    except (BenchError, characterise.CharError, procedures.ModelError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


def bench(folder, header, netlist, vdd, root, binary):
    if not os.path.isfile(binary):
        raise BenchError(f"{binary} is missing; run make model")

    # Block simulations at this corner
    params = characterise.characterise(header, netlist, root, folder, vdd)
    path = os.path.join(folder, "model_params.txt")
    characterise.write_params(params, path)
    for name, value in characterise.summary(params).items():
        print(f"block_{name} = {value:.4g}")
    log = procedures.stderr_log

    # Trims with the interferer, and the long run, of a die with the offset at each end of 3 sigma
    results = []
    for sign, label in ((1, "high"), (-1, "low")):
        model = procedures.Model(binary, path, folder, offset=OFFSET_MEAN + sign * OFFSET_3SIGMA)
        quiet = procedures.q_threshold(model, 16, interferer=0.0, log=log)
        print(f"q_threshold_quiet_{label} = {quiet if quiet is not None else procedures.CODES}")
        codes = procedures.trim(model, BACKOFF, DESIGNED_OFFSET_PCT, log=log)
        print(f"q_threshold_{label} = {codes['threshold']}")
        print(f"cap_code_{label} = {codes['cap']}")
        print(f"q_code_{label} = {codes['q']}")
        sndr, notch = long_run(model, codes["cap"], codes["q"])
        print_sndr(f"sndr_db_{label}", sndr)
        print_residual(f"notch_residual_pct_{label}", notch)
        results.append((sndr, notch))
    if all(sndr is not None for sndr, _ in results):
        worst_sndr, worst_notch = min(results, key=lambda result: result[0])
        print_sndr("sndr_db", worst_sndr)
        print_residual("notch_residual_pct", worst_notch)
    else:
        print_sndr("sndr_db", None)

    # The nominal die with the interferer, printed beside the row
    model = procedures.Model(binary, path, folder, offset=OFFSET_MEAN)
    codes = procedures.trim(model, BACKOFF, DESIGNED_OFFSET_PCT, log=log)
    sndr, notch = long_run(model, codes["cap"], codes["q"])
    print(f"cap_code_nominal = {codes['cap']}")
    print(f"q_code_nominal = {codes['q']}")
    print_sndr("sndr_db_nominal", sndr)

    # The nominal die trimmed with no input, and the model held to the transistors at its codes
    model = procedures.Model(binary, path, folder, offset=OFFSET_MEAN)
    codes = procedures.trim(model, BACKOFF, DESIGNED_OFFSET_PCT, interferer=0.0, log=log)
    cap, q = codes["cap"], codes["q"]
    print(f"cap_code_quiet = {cap}")
    print(f"q_code_quiet = {q}")
    sndr, notch = long_run(model, cap, q)
    print_sndr("sndr_db_quiet", sndr)
    print_residual("notch_residual_pct_quiet", notch)
    count_hz = np.mean(model.counts(cap, q, boost=True, windows=procedures.SUM_WINDOWS, interferer=0.0)) * FS / 512
    if notch is not None and sndr is not None:
        offset = (count_hz / (100e6 * (1 + notch / 100)) - 1) * 100
        print(f"test_offset_pct = {offset:.3f}")

        # Residual bound as the transistor row reads it, less the designed offset
        sums = codes["sums"]
        steps = [abs(sums[code] / sums[cap] - 1) * 100 for code in (cap - 1, cap + 1) if code in sums]
        if steps:
            print(f"residual_bound_pct = {abs(offset - DESIGNED_OFFSET_PCT) + max(steps) / 2 + 0.05:.3f}")
    worst = None
    for state in (1, 0):
        model_hz, crossings = model.ring(cap, q, state)
        if crossings < 20:
            raise BenchError(f"held state {state} rang through only {crossings:.0f} crossings")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
