#!/usr/bin/env python3
"""Block characterisation for the real-number model"""

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

FREQ = 100e6
INTERFERER = 101e6
OMEGA = 2 * math.pi * FREQ
CODES = 32
Q_MEASURED = {"normal": (0, 1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 16, 20, 24, 28, 31),
              "test0": (0, 2, 4, 6, 8, 12, 16, 24, 31)}
BIAS_POINTS = (-0.3, -0.2, -0.12, -0.06, 0.0, 0.06, 0.12, 0.2, 0.3)
SWEEP_V = 0.3
SWEEP_STEP = 0.01
VIN_CM = 0.72
PERIOD = 2.5e-9
FIRST_EDGE = 1.25e-9
TEMPLATE_BINS = 500
PATTERN_BITS = 32
MODES = ("normal", "test0", "test1")


class CharError(Exception):
    pass


def code_sources(cap, q):
    lines = [f"vk{bit} k{bit} 0 {{vdd*(floor(capcode/{1 << bit})-2*floor(capcode/{2 << bit}))}}" for bit in range(4)]
    lines.append("vk4 k4 0 {vdd*floor(capcode/16)}")
    lines += [f"vq{bit} t{bit} 0 {{vdd*(floor(qcode/{1 << bit})-2*floor(qcode/{2 << bit}))}}" for bit in range(4)]
    lines.append("vq4 t4 0 {vdd*floor(qcode/16)}")
    return [f".param capcode={cap} qcode={q}"] + lines


def deck_head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


def control_head():
    return [".options method=gear reltol=1e-4", ".control", "set num_threads=1", "set numdgt=10",
            "set wr_singlescale", "set wr_vecnames"]


def echo(name, expression):
    """Copy an expression to a scalar and print it, because echo cannot index a vector."""
    scalar = re.sub(r"\W", "_", name)
    return [f"let {scalar} = {expression}", f'echo "{name} = $&{scalar}"']


# Whole circuit, held through the real latch

def ops_deck(header, netlist, root, cap, q):
    """Node voltages of a held state and its input-referred noise."""
    lines = deck_head("warpnotch model operating points", header, netlist)
    lines += [f".include {root}/spice/warpnotch.spice",
              f".param vin_cm={VIN_CM} tst=0",
              "vdd vdd 0 {vdd}", "iib vdd ibias 50u",
              "vclk clksrc 0 dc 0", "rclk clksrc clk 50",
              "vsd sd 0 dc 0 ac 1", "vcmin cmin 0 {vin_cm}",
              "esp sinp cmin sd 0 0.5", "esn sinn cmin sd 0 -0.5",
              "rsp sinp inp 50", "rsn sinn inn 50"]
    lines += code_sources(cap, q)
    lines += ["vtest test 0 {vdd*tst}", "vboost boost 0 0", "vkick kick 0 0",
              "xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch",
              "cout out 0 20f", f".include {root}/benches/state.inc"]
    lines += control_head()
    for label, state, test in (("s1", 1, 0),):
        lines += [f"alterparam outstate = {state}", f"alterparam tst = {test}",
                  "reset", "option reltol=1e-3", "optran 0 0 0 1n 1u 0", "op"]
        for node in ("ap", "an", "bp", "bn"):
            lines += echo(f"{label}_{node}", f"v(xdut.{node})")
        lines += echo(f"{label}_g1", "v(xdut.xdac.g1p) - v(xdut.xdac.g1n)")
        lines += echo(f"{label}_g2", "v(xdut.xdac.g2p) - v(xdut.xdac.g2n)")
        if label == "s1":
            lines += [f"noise v(xdut.bp,xdut.bn) vsd lin 1 {FREQ} {FREQ}", "setplot noise1"]
            lines += echo("s1_inoise", "inoise_spectrum")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Tank nodes forced by sources, changed by alter so that the netlist is read once

def pins(cap, q, vdd):
    """alter lines for the cap and Q code pins."""
    lines = [f"alter vk{bit} dc = {vdd * ((cap >> bit) & 1)}" for bit in range(5)]
    return lines + [f"alter vq{bit} dc = {vdd * ((q >> bit) & 1)}" for bit in range(5)]


def forced_circuit():
    """bias, core, dac and preamp with each tank node held by a source; the latch loads the preamp."""
    lines = [
        "vdd vdd 0 {vdd}", "iib vdd ibias 50u",
        "xbias ibias vbn vbp vcm vcas vdd 0 bias",
        "vsd sd 0 dc 0 ac 0", f"vcmin cmin 0 {VIN_CM}",
        "esp sinp cmin sd 0 0.5", "esn sinn cmin sd 0 -0.5",
        "rsp sinp inp 50", "rsn sinn inn 50",
        "xcore inp inn ap an bp bn ap an bp bn k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 tpin vcm vbn vbp vcas vdd 0 core",
        "vtpin tpin 0 dc 0", "vbpin bpin 0 dc 0",
        "vd d 0 dc 0", "vdb db 0 dc 0", "vkick kick 0 dc 0",
        "xdac ap an bp bn d db tpin kick vbn vcas vdd 0 dac",
        "xpre bp bn prep pren bpin vbn vdd 0 preamp",
        "vclk clk 0 0", "xclk clk clki clkb vdd 0 clkbuf", "cwclk clki 0 10f",
        "xlat prep pren clki clkb out qb tpin bpin vbn vdd 0 latch", "cwq out 0 15f", "cwqb qb 0 15f",
        # The latch drives nothing here; weak pulls keep it out of a metastable point
        "rpullq out vdd 200k", "rpullqb qb 0 200k",
        # Each node's differential held by a floating source, its common mode left to its own loop
        "vsa sa 0 dc 0 ac 0", "vsb sb 0 dc 0 ac 0",
        "ea ap apx sa 0 1", "vma apx an 0", "eb bp bpx sb 0 1", "vmb bpx bn 0",
    ]
    lines += [f"vk{bit} k{bit} 0 dc 0" for bit in range(5)] + [f"vq{bit} t{bit} 0 dc 0" for bit in range(5)]
    return lines


def admittance(label, index):
    """Differential currents into both nodes, real and imaginary, at one point of an .ac sweep."""
    lines = ["let ia = i(vma)", "let ib = i(vmb)"]
    for node in ("a", "b"):
        lines += echo(f"{label}_{node}_re", f"real(i{node}[{index}])")
        lines += echo(f"{label}_{node}_im", f"imag(i{node}[{index}])")
    return lines


def drive(vdd, a=0, b=0, source=0, state=1, kick=0):
    return [f"alter vsa acmag = {a}", f"alter vsb acmag = {b}", f"alter vsd acmag = {source}",
            f"alter vd dc = {vdd * state}", f"alter vdb dc = {vdd * (1 - state)}", f"alter vkick dc = {vdd * kick}"]


def sweep(source, name):
    """A DC sweep of a source from 0 to each end, written in two halves (read_sweep joins them), so
    that the first point starts at the node sets; a sweep of node B from -0.3 V took about four times
    the Newton iterations of node A's (a scratch run at tt)."""
    lines = []
    for half, sign in (("low", -1), ("high", 1)):
        lines += [f"dc {source} 0 {sign * SWEEP_V} {sign * SWEEP_STEP}",
                  "let ia = i(vma)", "let ib = i(vmb)", f"wrdata {half_name(name, half)} ia ib"]
    return lines


def half_name(name, half):
    return f"{name[:-4]}_{half}.dat" if name.endswith(".dat") else f"{name}_{half}"


# The forced deck runs in three groups, each from node sets of its own reference operating
# point: Newton from one group's point fails in another (a flipped DAC state, test mode), and
# each .ac then fell back to gmin stepping, most of the characterisation's time
GROUPS = {"normal": ("normal", (1,)), "state0": ("normal", (0,)), "test": ("test0", (1,))}
DC_GROUPS = ("normal", "test")


def group_config(vdd, cref, qref, group):
    mode, (state,) = GROUPS[group]
    test = 0 if mode == "normal" else 1
    return ([f"alter vtpin dc = {vdd * test}", "alter vbpin dc = 0"] + pins(cref, qref, vdd)
            + drive(vdd, state=state))


def point_deck(header, netlist, vdd, cref, qref):
    """The reference operating point of each group, printed for its node sets, with the DAC's gate
    drive and the latch's outputs in the log. Sources drive the DAC's inputs, so its state is set;
    the latch only loads the preamplifier, and its weak pulls hold it with both outputs high."""
    lines = deck_head("warpnotch model blocks, operating points", header, netlist)
    lines += forced_circuit() + control_head()
    for group in GROUPS:
        lines += group_config(vdd, cref, qref, group) + ["op", f"print all > point_{group}.txt"]
        lines += echo(f"{group}_g1", "v(xdac.g1p) - v(xdac.g1n)") + echo(f"{group}_g2", "v(xdac.g2p) - v(xdac.g2n)")
        lines += echo(f"{group}_out", "v(out)") + echo(f"{group}_qb", "v(qb)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_held_states(points, vdd):
    """Both held groups must drive each DAC's switches fully, and the other way round from each other."""
    for gate in ("g1", "g2"):
        one, zero = need(points, f"normal_{gate}"), need(points, f"state0_{gate}")
        if min(abs(one), abs(zero)) < 0.8 * vdd or one * zero > 0:
            raise CharError(f"the held groups are not the two DAC states ({gate} {one:.3f} and {zero:.3f} V)")


# Nodes left out of the node sets: the extracted core's device-internal nodes, the bank
# switches and the Q-trim pair. They follow the cap and Q codes, and a set from another code
# stopped Newton (every measured Q code under 16, the reference, fell back to gmin stepping)
UNSET = re.compile(r"^xcore\.(x\d+\.|xcap|xneg)")


def node_sets(folder, group):
    """Each node's voltage at the group's reference point as a .nodeset, but those of UNSET."""
    path = os.path.join(folder, f"point_{group}.txt")
    try:
        text = open(path).read()
    except OSError as error:
        raise CharError(f"cannot read {path}: {error}") from None
    values = []
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", text):
        if name.startswith(("i(", "@")) or "#" in name or UNSET.match(name):
            continue
        try:
            values.append(f"v({name})={float(value):.9e}")
        except ValueError:
            raise CharError(f"garbled voltage {value!r} of {name} in {path}") from None
    if len(values) < 50:
        raise CharError(f"{path} holds only {len(values)} node voltages")
    return [".nodeset " + values[0]] + ["+ " + value for value in values[1:]]


def forced_deck(header, netlist, vdd, cref, qref, part, sets, group):
    """The modes, cap codes and measured Q codes of one group, from its node sets. The part "ac" holds
    the operating points and .ac runs, and the part "dc" the DC sweeps (DC_GROUPS), each point of which
    starts from the last."""
    if group not in (GROUPS if part == "ac" else DC_GROUPS):
        raise CharError(f"forced deck: part {part!r} with group {group!r}")
    lines = deck_head(f"warpnotch model blocks with the tank nodes held, {part}, {group}", header, netlist)
    lines += forced_circuit() + list(sets) + control_head()
    modes = {"normal": ("normal",), "state0": ("normal",), "test": ("test0", "test1")}[group]
    ac = f"ac lin 3 {2 * FREQ - INTERFERER} {INTERFERER}"

    def swept(*sweeps):
        return [line for source, name in sweeps for line in sweep(source, name)] if part == "dc" else []

    def measured(label, **values):
        return drive(vdd, **values) + [ac] + admittance(label, 1) if part == "ac" else []

    for mode in modes:
        test, boost = {"normal": (0, 0), "test0": (1, 0), "test1": (1, 1)}[mode]
        lines += [f"alter vtpin dc = {vdd * test}", f"alter vbpin dc = {vdd * boost}"] + pins(cref, qref, vdd)
        states = (0,) if group == "state0" else (1,)

        # Held currents and the full admittance matrix at the reference codes
        for state in states if part == "ac" else ():
            lines += drive(vdd, state=state) + ["op"]
            lines += echo(f"{mode}_s{state}_ia", "i(vma)")
            lines += echo(f"{mode}_s{state}_ib", "i(vmb)")
            for name, values in (("ya", {"a": 1}), ("yb", {"b": 1}), ("yin", {"source": 1})):
                lines += measured(f"{mode}_s{state}_{name}", state=state, **values)
                if name == "yin":
                    lines += admittance(f"{mode}_s{state}_{name}_int", 2)
        lines += drive(vdd)
        if group == "state0":
            continue  # the flipped state at the reference codes, and nothing else
        if mode == "test0" and part == "ac":
            lines += drive(vdd, kick=1) + ["op"]
            lines += echo("test0_kick_ia", "i(vma)")
            lines += echo("test0_kick_ib", "i(vmb)")
            lines += drive(vdd)

        # Limiter: node B's curve with boost high
        if mode == "test1":
            lines += swept(("vsb", "test1_sweep_b.dat"))
            continue

        # Input curve, and the bank at every cap code, each node driven in turn
        if mode == "normal":
            lines += swept(("vsd", "normal_sweep_in.dat"))
            for cap in range(CODES) if part == "ac" else ():
                lines += pins(cap, qref, vdd)
                lines += measured(f"{mode}_cap{cap}_ya", a=1) + measured(f"{mode}_cap{cap}_yb", b=1)
            lines += pins(cref, qref, vdd) + drive(vdd)

        # Admittance against each node's DC differential at the reference codes, which test mode shares
        if mode == "normal" and part == "ac":
            for index, point in enumerate(BIAS_POINTS):
                lines += [f"alter vsa dc = {point}"] + measured(f"va{index}_ya", a=1)
            lines += ["alter vsa dc = 0"]
            for index, point in enumerate(BIAS_POINTS):
                lines += [f"alter vsb dc = {point}"] + measured(f"vb{index}_yb", b=1)
            lines += ["alter vsb dc = 0"]

        # Every measured Q code: curves and admittances with each node driven in turn
        for q in Q_MEASURED[mode]:
            lines += pins(cref, q, vdd) + drive(vdd)
            lines += swept(("vsa", f"{mode}_q{q}_sweep_a.dat"), ("vsb", f"{mode}_q{q}_sweep_b.dat"))
            lines += measured(f"{mode}_q{q}_ya", a=1) + measured(f"{mode}_q{q}_yb", b=1)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# DAC currents and comparator timing from a clocked run with node B driven by a pattern

def pattern_bits():
    """Fixed 7-bit LFSR sequence, which holds every run of up to six alike bits."""
    state, bits = 0x5A, []
    for _ in range(PATTERN_BITS):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def comparator_lines(test, boost):
    """Supply, bias, clock and the preamplifier and latch with their loads, mode pins on nets test and boost."""
    return ["vdd vdd 0 {vdd}", "iib vdd ibias 50u", "xbias ibias vbn vbp vcm vcas vdd 0 bias",
            "vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)", "rclk clksrc clk 50",
            "xclk clk clki clkb vdd 0 clkbuf", "cwclk clki 0 10f",
            f"vtest test 0 {{vdd*{test}}}", f"vboost boost 0 {{vdd*{boost}}}",
            "xpre bp bn prep pren boost vbn vdd 0 preamp",
            "xlat prep pren clki clkb out qb test boost vbn vdd 0 latch",
            "cwq out 0 15f", "cwqb qb 0 15f", "cout out 0 20f"]


def node_b_steps(levels, cmb):
    """Node B differential held at each level for one period, stepped at the falling clock edges."""
    points = ["0 0"]
    for index, level in enumerate(levels):
        start = FIRST_EDGE + (index - 0.5) * PERIOD
        points.append(f"{max(start, 0) + 1e-12:.4e} {level}")
        points.append(f"{start + PERIOD - 20e-12:.4e} {level}")
    return [f"vpat pat 0 pwl({' '.join(points)})", f"vcmb cmbnode 0 {cmb}",
            "ebp bp cmbnode pat 0 0.5", "ebn bn cmbnode pat 0 -0.5"]


def dac_deck(header, netlist, cma, cmb, cref, qref):
    bits = pattern_bits()
    lines = deck_head("warpnotch model dac and comparator timing", header, netlist)
    lines += [f".param vin_cm={VIN_CM}"] + comparator_lines(0, 0)
    lines += ["vkick kick 0 0",
              "xdac dap dan dbp dbn out qb test kick vbn vcas vdd 0 dac",
              "vm1p ap dap 0", "vm1n an dan 0", "vm2p bp dbp 0", "vm2n bn dbn 0",
              f"vap ap 0 {cma}", f"van an 0 {cma}"]
    lines += node_b_steps([0.03 if bit else -0.03 for bit in bits], cmb)
    stop = FIRST_EDGE + (len(bits) + 1) * PERIOD
    lines += control_head()
    lines += [f"tran 10p {stop:.4e} 0 10p",
              "let i1 = (i(vm1p) - i(vm1n)) / 2", "let i2 = (i(vm2p) - i(vm2n)) / 2",
              "let clkv = v(clk)", "let clkiv = v(clki)", "let prev = v(prep) - v(pren)", "let bv = v(bp) - v(bn)",
              "linearize i1 i2 clkv clkiv prev bv",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata dac_tran.dat i1 i2 clkv clkiv prev bv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Comparator hysteresis of the Q step, test high and boost low

HYSTERESIS_STEP = 0.02
HYSTERESIS_LEVELS = (1, 1, 1, 0, 0, 0, -1, -1, -1, 0, 0, 0) * 2


def hysteresis_deck(header, netlist, cmb):
    """Preamplifier and latch with node B stepped at the falling clock edges: up, zero, down, zero."""
    lines = deck_head("warpnotch model comparator hysteresis", header, netlist)
    lines += comparator_lines(1, 0) + node_b_steps([level * HYSTERESIS_STEP for level in HYSTERESIS_LEVELS], cmb)
    lines += control_head()
    lines += [f"tran 10p {FIRST_EDGE + (len(HYSTERESIS_LEVELS) + 1) * PERIOD:.4e} 0 10p",
              "let prev = v(prep) - v(pren)"]
    # Each decision leaves on out at the next rising edge, so it is read 1 ns after that edge
    for index in range(len(HYSTERESIS_LEVELS)):
        edge = FIRST_EDGE + index * PERIOD
        lines += [f"meas tran pre{index} avg prev from={edge - 0.25e-9:.4e} to={edge - 0.05e-9:.4e}",
                  f"meas tran out{index} find v(out) at={edge + PERIOD + 1e-9:.4e}",
                  f'echo "pre{index} = $&pre{index}"', f'echo "out{index} = $&out{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def hysteresis(log, vdd):
    """Trip-point shift at node B from the latch's last decision: the preamp outputs at zero input
    after a high and after a low run, over twice the gain that the steps show."""
    values = scalars(log)
    pre = [need(values, f"pre{index}") for index in range(len(HYSTERESIS_LEVELS))]

    # Decisions follow each step, and at zero input hold the run before, either polarity of out
    decisions = [need(values, f"out{index}") > vdd / 2 for index in range(len(HYSTERESIS_LEVELS))]
    sides, side = [], 1
    for level in HYSTERESIS_LEVELS:
        side = level or side
        sides.append(side)
    high = [side > 0 for side in sides]
    if decisions != high and decisions != [not held for held in high]:
        raise CharError("the latch's decisions in the hysteresis run do not follow the steps and hold at zero: "
                        + " ".join(str(int(decision)) for decision in decisions))

    groups = {}
    for index in range(1, len(HYSTERESIS_LEVELS)):
        level, before = HYSTERESIS_LEVELS[index], HYSTERESIS_LEVELS[index - 1]
        # The first period of each run still holds the last decision of the run before
        if level != before:
            continue
        groups.setdefault((level, sides[index]), []).append(pre[index])
    mean = {key: float(np.mean(members)) for key, members in groups.items()}
    gain = (mean[(1, 1)] - mean[(0, 1)] + mean[(0, -1)] - mean[(-1, -1)]) / (2 * HYSTERESIS_STEP)
    if gain < 1:
        raise CharError(f"preamplifier gain {gain:.3g} read in the hysteresis run is below 1")
    shift = (mean[(0, 1)] - mean[(0, -1)]) / (2 * gain)
    if not 0 < shift < HYSTERESIS_STEP:
        raise CharError(f"comparator hysteresis {shift * 1e3:.3g} mV is out of range")
    return shift, gain


# Running the decks

def bench_environment():
    """The run folder, header, netlist and supply that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise CharError(f"signoff environment incomplete: {error}") from None


def run(folder, name, text, tag="characterise"):
    """Run a deck in the folder; any ngspice error fails it."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"{tag}: running {name}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal error|.*simulation\(s\) aborted)", log, re.I):
        raise CharError(f"ngspice failed on {name}, see {path}.log")
    return log


def scalars(log):
    values = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        try:
            values[name] = float(text)
        except ValueError:
            raise CharError(f"garbled value {text!r} for {name}") from None
    return values


def need(values, name):
    if name not in values:
        raise CharError(f"no value for {name}")
    return values[name]


def complex_value(values, label, node):
    return complex(need(values, f"{label}_{node}_re"), need(values, f"{label}_{node}_im"))


def read_sweep(folder, name):
    """Both halves of a sweep (sweep) as one, from -SWEEP_V to SWEEP_V."""
    halves = []
    for half in ("low", "high"):
        path = os.path.join(folder, half_name(name, half))
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise CharError(f"cannot read {path}: {error}") from None
        if data.shape[1] < 3 or len(data) < 2 or not np.all(np.isfinite(data)):
            raise CharError(f"{path} is not a sweep with two currents")
        if abs(data[0, 0]) > 1e-9 or data[-1, 0] * (1 if half == "high" else -1) <= 0:
            raise CharError(f"{path} does not run from 0 to its end")
        halves.append(data)
    data = np.vstack([halves[0][::-1], halves[1][1:]])
    return data[:, 0], data[:, 1], data[:, 2]


# Parameters from the runs

def slope_at_zero(volts, amps):
    middle = int(np.argmin(np.abs(volts)))
    if middle == 0 or middle == len(volts) - 1:
        raise CharError("a sweep does not straddle zero")
    return (amps[middle + 1] - amps[middle - 1]) / (volts[middle + 1] - volts[middle - 1])


def value_at_zero(volts, amps):
    return float(np.interp(0.0, volts, amps))


def common_modes(ops, vdd):
    """Node common modes of a held state, and its DC differentials."""
    for gate in ("g1", "g2"):
        if abs(need(ops, f"s1_{gate}")) < 0.8 * vdd:
            raise CharError(f"held state 1 is not a valid DAC state ({gate} {ops[f's1_{gate}']:.3f} V)")
    common = ((need(ops, "s1_ap") + need(ops, "s1_an")) / 2, (need(ops, "s1_bp") + need(ops, "s1_bn")) / 2)
    held = (need(ops, "s1_ap") - need(ops, "s1_an"), need(ops, "s1_bp") - need(ops, "s1_bn"))
    return common, held


def reference_matrix(values, mode, states):
    """Admittance matrix at the reference codes, averaged over the held states."""
    matrix = {}
    for key, drive, node in (("aa", "ya", "a"), ("ba", "ya", "b"), ("ab", "yb", "a"), ("bb", "yb", "b"),
                             ("ain", "yin", "a"), ("bin", "yin", "b"), ("ain_int", "yin_int", "a"),
                             ("bin_int", "yin_int", "b")):
        matrix[key] = complex(np.mean([complex_value(values, f"{mode}_s{state}_{drive}", node) for state in states]))
    return matrix


def template(folder, vdd, bins=TEMPLATE_BINS):
    """Charge that each DAC delivers over a clock period, by the last two decisions, from the pattern run."""
    path = os.path.join(folder, "dac_tran.dat")
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise CharError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 7 or not np.all(np.isfinite(data)):
        raise CharError(f"{path} does not hold the seven columns of the pattern run")
    time, draw1, draw2, clock, clocki, pre, node_b = data.T
    into = {1: -draw1, 2: -draw2}

    # Rising clock edges, interpolated
    rising = np.nonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))[0]
    edges = time[rising] + (vdd / 2 - clock[rising]) / (clock[rising + 1] - clock[rising]) * (time[rising + 1] - time[rising])
    bits = pattern_bits()
    if len(edges) < len(bits):
        raise CharError(f"pattern run has {len(edges)} clock edges, expected {len(bits)} or more")

    # Charge into each node over every period, on a fixed grid from its launching edge
    grid = np.linspace(0.0, 1.0, bins + 1)
    charges = {}
    for dac, current in into.items():
        cumulative = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
        per_period = []
        for start, stop in zip(edges[:-1], edges[1:]):
            per_period.append(np.interp(start + grid * (stop - start), time, cumulative)
                              - np.interp(start, time, cumulative))
        charges[dac] = np.array(per_period)

    # Each period's DAC state from its settled current; find the decision that launched it
    levels = np.array([(charges[1][k][-1] - charges[1][k][int(0.8 * bins)]) / (0.2 * PERIOD)
                       for k in range(len(charges[1]))])
    states = levels > 0
    best = None
    for lag in range(0, 4):
        for sign in (False, True):
            agree = [states[k] == (bool(bits[k - lag]) != sign) for k in range(lag + 2, min(len(states), len(bits) + lag))]
            score = sum(agree) / len(agree)
            if best is None or score > best[0]:
                best = (score, lag, sign)
    score, lag, inverted = best
    if score < 0.99:
        raise CharError(f"DAC states follow the pattern for only {score:.0%} of the periods")

    # Average each class of (previous decision, decision); the first periods are still settling
    decisions = {k: bits[k - lag] for k in range(lag + 2, min(len(states), len(bits) + lag))}
    result = {"lag": lag, "inverted": inverted}
    spread = 0.0
    for dac in (1, 2):
        table = np.zeros((2, 2, bins + 1))
        for previous in (0, 1):
            for decision in (0, 1):
                members = [k for k in decisions if decisions[k] == decision and decisions.get(k - 1) == previous]
                if len(members) < 2:
                    raise CharError(f"pattern has {len(members)} periods of class {previous}{decision}")
                group = charges[dac][members]
                table[previous, decision] = group.mean(axis=0)
                spread = max(spread, float(np.max(np.ptp(group[:, -1]))) / abs(group[:, -1].mean()))
        result[f"dac{dac}"] = table
    result["class_spread"] = spread

    # Comparator timing: clock buffer delay, and the preamplifier's delay to node B steps
    first = []
    for edge in edges:
        after = np.nonzero((time > edge) & (np.abs(np.diff(np.sign(clocki - vdd / 2), append=0)) > 0))[0]
        if len(after):
            first.append(time[after[0]] - edge)
    steps, delays = np.nonzero(np.diff(np.sign(node_b)) != 0)[0], []
    for index in steps:
        following = np.nonzero((time > time[index]) & (np.sign(pre) == np.sign(node_b[index + 1])))[0]
        if len(following):
            delays.append(time[following[0]] - time[index])
    if not first or not delays:
        raise CharError("no clock buffer or preamplifier delay found in the pattern run")
    result["clock_delay"] = float(np.median(first))
    result["preamp_delay"] = float(np.median(delays))
    return result


def characterise(header, netlist, root, folder, vdd, cref=16, qref=16):
    """Parameters of every mode, cap code and Q code at one corner."""
    ops = scalars(run(folder, "ops.sp", ops_deck(header, netlist, root, cref, qref)))
    common, held = common_modes(ops, vdd)
    check_held_states(scalars(run(folder, "point.sp", point_deck(header, netlist, vdd, cref, qref))), vdd)
    values = {}
    for group in GROUPS:
        deck = forced_deck(header, netlist, vdd, cref, qref, "ac", node_sets(folder, group), group)
        values.update(scalars(run(folder, f"forced_ac_{group}.sp", deck)))
    for group in DC_GROUPS:
        deck = forced_deck(header, netlist, vdd, cref, qref, "dc", node_sets(folder, group), group)
        run(folder, f"forced_dc_{group}.sp", deck)
    cma, cmb = common
    run(folder, "dac.sp", dac_deck(header, netlist, cma, cmb, cref, qref))
    timing = template(folder, vdd)
    test_hysteresis, preamp_gain = hysteresis(run(folder, "hysteresis.sp", hysteresis_deck(header, netlist, cmb)), vdd)

    # DAC currents of state 1, into each node
    dac1 = (need(values, "normal_s1_ia") - need(values, "normal_s0_ia")) / 2
    dac2 = (need(values, "normal_s1_ib") - need(values, "normal_s0_ib")) / 2
    params = {"vdd": vdd, "cref": cref, "qref": qref, "common_modes": common, "held_differential": held,
              "dac1_state1": dac1, "dac2_state1": dac2, "sweep_v": SWEEP_V, "sweep_step": SWEEP_STEP}

    # Curves and admittances of each mode
    bank = {}
    for cap in range(CODES):
        shift = {}
        for key, drive_name, node in (("aa", "ya", "a"), ("ba", "ya", "b"), ("ab", "yb", "a"), ("bb", "yb", "b")):
            shift[key] = (complex_value(values, f"normal_cap{cap}_{drive_name}", node)
                          - complex_value(values, f"normal_cap{cref}_{drive_name}", node))
        bank[cap] = shift
    for mode in ("normal", "test0"):
        states = (1, 0) if mode == "normal" else (1,)
        reference = reference_matrix(values, mode, states)
        offset = {"a": dac1 if mode == "normal" else 0.0, "b": dac2 if mode == "normal" else 0.0}
        keys = (("aa", "ya", "a"), ("ba", "ya", "b"), ("ab", "yb", "a"), ("bb", "yb", "b"))

        # Curves and admittances at the measured Q codes: currents into each node, less the DAC's
        measured = {name: [] for name in ("faa", "fba", "fab", "fbb", "gaa", "gba", "gab", "gbb",
                                          "dcaa", "dcba", "dcab", "dcbb")}
        measured_codes = Q_MEASURED[mode]
        for q in measured_codes:
            volts, ia_a, ib_a = read_sweep(folder, f"{mode}_q{q}_sweep_a.dat")
            volts_b, ia_b, ib_b = read_sweep(folder, f"{mode}_q{q}_sweep_b.dat")
            if not np.allclose(volts, volts_b):
                raise CharError("the sweeps of node A and node B differ in their points")
            curves = {"aa": ia_a - offset["a"], "ba": ib_a - value_at_zero(volts, ib_a),
                      "ab": ia_b - value_at_zero(volts, ia_b), "bb": ib_b - offset["b"]}
            for key, drive_name, node in keys:
                shift = (complex_value(values, f"{mode}_q{q}_{drive_name}", node)
                         - complex_value(values, f"{mode}_q{qref}_{drive_name}", node))
                measured[f"f{key}"].append(curves[key])
                measured[f"g{key}"].append((reference[key] + shift).real - slope_at_zero(volts, curves[key]))
                measured[f"dc{key}"].append(-shift.imag / OMEGA)

        # Codes between the measured ones, linear in the code as the trimmed tail current is
        codes = np.arange(CODES)
        table = {}
        for name, rows in measured.items():
            rows = np.array(rows)
            if rows.ndim == 1:
                table[name] = np.interp(codes, measured_codes, rows)
            else:
                table[name] = np.array([[np.interp(code, measured_codes, rows[:, point])
                                         for point in range(rows.shape[1])] for code in codes])

        # Bank at every cap code, at the reference Q code
        for key, _, _ in keys:
            table[f"c{key}"] = np.array([-(reference[key] + bank[cap][key]).imag / OMEGA for cap in range(CODES)])

        # Capacitance and conductance against the DC differential of the driving node, normal mode's
        reference_q = measured_codes.index(qref)
        for key, drive_name, node in keys:
            side = drive_name[1]
            at_zero = complex_value(values, f"v{side}{BIAS_POINTS.index(0.0)}_{drive_name}", node)
            curve = params["normal"][f"f{key}"][qref] if mode != "normal" else measured[f"f{key}"][reference_q]
            slope_zero = slope_at_zero(volts, curve)
            capacitance, conductance = [], []
            for index, point in enumerate(BIAS_POINTS):
                value = complex_value(values, f"v{side}{index}_{drive_name}", node)
                slope = float(np.interp(point, volts, np.gradient(curve, volts)))
                capacitance.append(-(value - at_zero).imag / OMEGA)
                conductance.append((value.real - slope) - (at_zero.real - slope_zero))
            table[f"dcv{key}"] = np.array(capacitance)
            table[f"dgv{key}"] = np.array(conductance)

        table.update(yin_a=reference["ain"], yin_b=reference["bin"],
                     yin_a_int=reference["ain_int"], yin_b_int=reference["bin_int"])
        params[mode] = table
        if mode == "normal":
            volts_in, ia_in, _ = read_sweep(folder, "normal_sweep_in.dat")
            params[mode]["fin"] = ia_in - value_at_zero(volts_in, ia_in)
            params[mode]["gin"] = reference["ain"].real - slope_at_zero(volts_in, ia_in)
            params[mode]["cin"] = -reference["ain"].imag / OMEGA

    # Limiter: node B's curve with boost high less the same with boost low, and its lag
    volts_b, _, ib_on = read_sweep(folder, "test1_sweep_b.dat")
    _, _, ib_off = read_sweep(folder, f"test0_q{qref}_sweep_b.dat")
    limiter = ib_on - ib_off
    change = complex_value(values, "test1_s1_yb", "b") - complex_value(values, "test0_s1_yb", "b")
    slope = slope_at_zero(volts_b, limiter)
    if change.real == 0 or slope == 0:
        raise CharError("the limiter shows no conductance with boost high")
    params["limiter"] = {"flim": limiter, "slope": slope, "change": change,
                         "tau": max(0.0, -change.imag / (OMEGA * change.real))}
    params["kick"] = need(values, "test0_kick_ia") - need(values, "test0_s1_ia")

    # Input-referred noise of the held state
    params["noise_density"] = need(ops, "s1_inoise")
    if not 0 < params["noise_density"] < 1e-6:
        raise CharError(f"input-referred noise {params['noise_density']:.3g} V/rtHz is out of range")
    params["timing"] = timing
    params["test_hysteresis"], params["preamp_gain"] = test_hysteresis, preamp_gain
    return params


# Parameter file for the model

def write_params(params, path):
    """One value a line: name, two indices and the value, as warpnotch_model.sv reads them."""
    lines = []

    def put(name, value, first=0, second=0):
        value = float(value)
        if not math.isfinite(value):
            raise CharError(f"parameter {name} [{first}][{second}] is not finite")
        lines.append(f"{name} {first} {second} {value:.12e}")

    put("sweep_low", -params["sweep_v"])
    put("sweep_step", params["sweep_step"])
    for index, point in enumerate(BIAS_POINTS):
        put("bias_point", point, index)
    for index, mode in enumerate(("normal", "test0")):
        block = params[mode]
        for key in ("aa", "ab", "ba", "bb"):
            for q in range(CODES):
                for point, value in enumerate(block[f"f{key}"][q]):
                    put(f"f{key}", value, index * CODES + q, point)
                put(f"g{key}", block[f"g{key}"][q], index, q)
                put(f"dc{key}", block[f"dc{key}"][q], index, q)
            for cap in range(CODES):
                put(f"c{key}", block[f"c{key}"][cap], index, cap)
            for point in range(len(BIAS_POINTS)):
                put(f"dcv{key}", block[f"dcv{key}"][point], index, point)
                put(f"dgv{key}", block[f"dgv{key}"][point], index, point)
        if index == 0:
            put("gin_b", block["yin_b"].real, 0)
            put("cin_b", -block["yin_b"].imag / OMEGA, 0)
        else:
            put("gain_a", block["yin_a_int"].real, 1)
            put("cin_a", -block["yin_a_int"].imag / (2 * math.pi * INTERFERER), 1)
            put("gin_b", block["yin_b_int"].real, 1)
            put("cin_b", -block["yin_b_int"].imag / (2 * math.pi * INTERFERER), 1)
    put("gain_a", 0.0, 0)
    put("cin_a", 0.0, 0)
    for point, value in enumerate(params["normal"]["fin"]):
        put("fin", value, 0, point)
    put("gin", params["normal"]["gin"])
    put("cin", params["normal"]["cin"])
    for point, value in enumerate(params["limiter"]["flim"]):
        put("flim", value, 0, point)
    put("tau_limiter", params["limiter"]["tau"])
    put("kick", params["kick"])
    timing = params["timing"]
    for dac in (1, 2):
        for previous in (0, 1):
            for decision in (0, 1):
                for point, value in enumerate(timing[f"dac{dac}"][previous, decision]):
                    put(f"dac{dac}", value, 2 * previous + decision, point)
    put("sample_delay", timing["clock_delay"] - timing["preamp_delay"])
    put("test_hysteresis", params["test_hysteresis"])
    put("noise_current", params["noise_density"] * abs(params["normal"]["yin_a"]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def summary(params):
    """Figures worth reading in a log."""
    normal, timing = params["normal"], params["timing"]
    return {
        "dac1_ua": params["dac1_state1"] * 1e6, "dac2_ua": params["dac2_state1"] * 1e6,
        "kick_ua": params["kick"] * 1e6,
        "gm_res_us": (slope_at_zero(np.arange(-SWEEP_V, SWEEP_V + SWEEP_STEP / 2, SWEEP_STEP),
                                    normal["fba"][params["qref"]])) * 1e6,
        "node_a_ff_code0": normal["caa"][0] * 1e15, "node_a_ff_code31": normal["caa"][31] * 1e15,
        "input_gm_us": abs(normal["yin_a"]) * 1e6, "test_input_us": abs(params["test0"]["yin_a_int"]) * 1e6,
        "limiter_us": params["limiter"]["slope"] * 1e6, "limiter_lag_ps": params["limiter"]["tau"] * 1e12,
        "clock_delay_ps": timing["clock_delay"] * 1e12, "preamp_delay_ps": timing["preamp_delay"] * 1e12,
        "dac_class_spread": timing["class_spread"],
        "test_hysteresis_mv": params["test_hysteresis"] * 1e3, "preamp_gain": params["preamp_gain"],
        "noise_nv_rthz": params["noise_density"] * 1e9,
        "negres_kept_300mv": negres_kept(normal),
        "held_a_mv": params["held_differential"][0] * 1e3, "held_b_mv": params["held_differential"][1] * 1e3,
    }


def negres_kept(block):
    """Share of the full Q trim's small-signal conductance that it keeps as a chord to 300 mV differential."""
    volts = np.arange(-SWEEP_V, SWEEP_V + SWEEP_STEP / 2, SWEEP_STEP)
    trim = block["faa"][CODES - 1] - block["faa"][0]
    small = slope_at_zero(volts, trim)
    chord = (np.interp(0.3, volts, trim) - np.interp(-0.3, volts, trim)) / 0.6
    return chord / small


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="model_params.txt", help="parameter file, in the run folder")
    args = parser.parse_args()
    try:
        folder, header, netlist, vdd = bench_environment()
        params = characterise(header, netlist, os.getcwd(), folder, vdd)
        write_params(params, os.path.join(folder, args.out))
    except CharError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    for name, value in summary(params).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
