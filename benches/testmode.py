#!/usr/bin/env python3
"""Test-mode count against the .ac centre"""

import os
import re
import subprocess
import sys

FS = 400e6
PERIOD = 1 / FS
START_NS = 5.0
TARGET = 100e6
Q_LIMIT = 90
ROUNDING_PCT = 0.05


def circuit(capcode, qcode, test, boost, ac_input, tone):
    """Top level, codes and stimulus shared by both decks."""
    bits = lambda code, bit: f"{{vdd*{(code >> bit) & 1}}}"
    source = "dc {vin_cm}" + (" ac 0.5" if ac_input else "")
    tone_p = f" sin({{vin_cm}} 0.05 {tone} 0 0 0)" if tone else ""
    tone_n = f" sin({{vin_cm}} -0.05 {tone} 0 0 0)" if tone else ""
    source_n = "dc {vin_cm}" + (" ac -0.5" if ac_input else "")
    lines = [
        ".include spice/warpnotch.spice",
        ".param vin_cm=0.72",
        "vdd vdd 0 {vdd}",
        "iib vdd ibias 50u",
        f"vsp sinp 0 {source}{tone_p}",
        f"vsn sinn 0 {source_n}{tone_n}",
        "rsp sinp inp 50",
        "rsn sinn inn 50",
    ]
    lines += [f"vk{bit} k{bit} 0 {bits(capcode, bit)}" for bit in range(5)]
    lines += [f"vq{bit} t{bit} 0 {bits(qcode, bit)}" for bit in range(5)]
    lines += [f"vtest test 0 {{vdd*{test}}}", f"vboost boost 0 {{vdd*{boost}}}"]
    lines += ["xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch",
              "cout out 0 20f"]
    return lines


def ac_deck(header, netlist, root, capcode, qcode, state, show_state):
    """Normal mode with the quantiser held in one state: peak, loaded Q and growth."""
    lines = ["* warpnotch normal-mode centre by .ac", f".include {header}", f".include {netlist}"]
    lines += circuit(capcode, qcode, 0, 0, True, None)
    lines += [f".include {root}/benches/state.inc", f".param outstate={state}",
              "vclk clksrc 0 0", "rclk clksrc clk 50", "vkick kick 0 0",
              ".options method=gear reltol=1e-4", ".control", "set num_threads=1"]
    # Operating-point transients at 1e-3 as in benches/search_cap.inc; the one before the
    # ring check keeps the bench's 1e-4, because the looser tolerance damps a growing tank
    fast = ["option reltol=1e-3", "optran 0 0 0 1n 1u 0"]
    if show_state:
        lines += [*fast, "op",
                  'echo "gates = $&v(out) $&v(xdut.qb) $&v(xdut.xdac.g1p) $&v(xdut.xdac.g1n)'
                  ' $&v(xdut.xdac.g2p) $&v(xdut.xdac.g2n)"',
                  "reset"]
    # The ring check guards the Q search; at Q code 0 the tank's loaded Q is far below
    # the limit, as in the cap search of benches/search_cap.inc, which has none
    if qcode > 0:
        lines += ["option reltol=1e-4", "optran 0 0 0 1n 1u 0", "tran 0.1n 40n",
                  "let vring = v(xdut.bp) - v(xdut.bn) + v(xdut.ap) - v(xdut.an)",
                  "let ring = vecmax(vring) - vecmin(vring)"]
    else:
        lines += ["let ring = 0"]
    lines += [
        'echo "ring = $&ring"',
        *fast,
        "ac dec 200 50e6 200e6",
        "let mag = abs(v(xdut.bp) - v(xdut.bn))",
        "meas ac fcoarse max_at mag",
        "let flow = fcoarse * 0.88",
        "let fhigh = fcoarse * 1.12",
        "reset",
        *fast,
        "ac lin 2401 $&flow $&fhigh",
        "let hb = v(xdut.bp) - v(xdut.bn)",
        "let mag = abs(hb)",
        "let phs = cph(hb) - cph(hb)[0]",
        "let fleft = 0",
        "let fright = 0",
        "meas ac fpeak max_at mag",
        "meas ac mpeak max mag",
        "let level = mpeak / sqrt(2)",
        "meas ac fleft when mag=level rise=1",
        "meas ac fright when mag=level fall=last",
        "meas ac phmax max phs",
        "let qrise = phmax gt 1.5707963",
        "let qval = 0",
        "if fright > fleft",
        "  let qval = sqrt(fleft * fright) / (fright - fleft)",
        "end",
        'echo "fpeak = $&fpeak"', 'echo "qval = $&qval"', 'echo "grows = $&qrise"',
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tail_node(netlist):
    """gm1's tail node, as the schematic or the flat extracted core names it."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise SystemExit(f"testmode: error: cannot read {netlist}: {error}") from None
    if re.search(r"\bxgm1_s1\b", text):
        return "xdut.xcore.xgm1_s1"
    if re.search(r"^\.subckt gm_res ", text, re.M | re.I):
        return "xdut.xcore.xgm1.s1"
    raise SystemExit(f"testmode: error: {netlist} has neither gm_res nor an extracted core with xgm1_s1")


def tran_deck(header, netlist, capcode, qcode, root):
    stop = START_NS * 1e-9 + 322 * PERIOD
    lines = ["* warpnotch test mode from rest with the counter", f".include {header}", f".include {netlist}",
             f".include {root}/spice/testctl_cosim.spice"]
    lines += circuit(capcode, qcode, 1, 1, False, 101e6)
    lines += [
        "vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)",
        "rclk clksrc clk 50",
        f"vrst rst_n 0 pwl(0 0 {START_NS - 2}n 0 {START_NS - 1.95}n {{vdd}})",
        f"vstart start 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.05}n {{vdd}})",
        "xctl clk rst_n start out c0 c1 c2 c3 c4 c5 c6 c7 c8 done kick vdd 0 testctl_cosim",
        f"+ vhigh={{vdd}} vvp=\"{root}/build/testctl.vvp\"",
        ".options method=gear reltol=1e-4",
        ".control", "set num_threads=1",
        f"tran 20p {stop:.4e} 0 20p",
        "meas tran tkick when v(kick)=0.5*mean(v(vdd)) rise=1",
        "meas tran tdone when v(done)=0.5*mean(v(vdd)) rise=1",
    ]
    lines += [f"meas tran cbit{bit} find v(c{bit}) at=tdone+1.5n" for bit in range(9)]
    lines += [
        "let vb = v(xdut.bp) - v(xdut.bn)",
        "let swb = abs(vb) / 2",
        "let wstart = tdone - 256 * 2.5n",
        "meas tran swingpk max swb from=wstart to=tdone",
        "let wend = tdone - 32 * 2.5n",
        "meas tran swingend max swb from=wend to=tdone",
        f"meas tran tailmin min v({tail_node(netlist)}) from=wstart to=tdone",
        "meas tran nodemax max v(xdut.bp) from=wstart to=tdone",
        "meas tran vsupply avg v(vdd) from=wstart to=tdone",
        'echo "tkick = $&tkick"', 'echo "tdone = $&tdone"',
        *[f'echo "cbit{bit} = $&cbit{bit}"' for bit in range(9)],
        'echo "swingpk = $&swingpk"', 'echo "swingend = $&swingend"', 'echo "tailmin = $&tailmin"', 'echo "nodemax = $&nodemax"',
        'echo "vsupply = $&vsupply"',
        "linearize vb",
        "set wr_singlescale",
        "wrdata testmode.dat vb",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"testmode: running {name}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"(?m)^Error|fatal error", log):
        raise SystemExit(f"testmode: error: ngspice failed on {name}, see {path}.log")
    return log


def value(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise SystemExit(f"testmode: error: no value for {name}") from None


class Tank:
    """Normal-mode .ac runs of one corner, each code pair measured once per state."""

    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.results = {}

    def measure(self, capcode, qcode, state=1, show_state=False):
        key = (capcode, qcode, state)
        if key not in self.results or show_state:
            name = f"ac_c{capcode}_q{qcode}_s{state}.sp"
            log = run(self.folder, name,
                      ac_deck(self.header, self.netlist, self.root, capcode, qcode, state, show_state))
            if show_state:
                gates = [float(text) for text in re.findall(r"(?m)^gates = (.*)$", log)[-1].split()]
                print(f"state{state}_levels = out {gates[0]:.3f} qb {gates[1]:.3f} dac1 {gates[2]:.3f} "
                      f"{gates[3]:.3f} dac2 {gates[4]:.3f} {gates[5]:.3f}", file=sys.stderr)
                vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0)
                if vdd <= 0 or abs(gates[2] - gates[3]) < 0.8 * vdd or abs(gates[4] - gates[5]) < 0.8 * vdd:
                    raise SystemExit(f"testmode: error: held state {state} is not a valid DAC state: {gates}")
            # A tank still ringing after the operating-point transient grows or has a Q
            # far above the limit, and its .ac is linearised at an arbitrary instant
            grows = value(log, "grows") > 0 or value(log, "ring") > 1e-3
            self.results[key] = (value(log, "fpeak"), value(log, "qval"), grows)
        return self.results[key]

    def centre(self, capcode, qcode, state=1):
        return self.measure(capcode, qcode, state)[0]


def nearest_code(centres, target=TARGET):
    """The code whose centre lies nearest the target; ties go to the lower code."""
    if not centres:
        raise SystemExit("testmode: error: no centre was measured")
    return min(sorted(centres), key=lambda code: abs(centres[code] - target))


def cap_search(tank):
    """Bisection for the cap code nearest 100 MHz at qtrim 0; f0 falls as the code rises."""
    low, high = 0, 31
    for _ in range(5):
        middle = (low + high) // 2
        if tank.centre(middle, 0) > TARGET:
            low = middle
        else:
            high = middle
    return nearest_code({code: tank.centre(code, 0) for code in {low, high}})


def q_search(tank, capcode):
    """Highest Q code whose tank decays with a loaded Q under the limit."""
    low, high = 0, 32
    for _ in range(5):
        middle = (low + high) // 2
        _, qval, grows = tank.measure(capcode, middle)
        if grows or qval > Q_LIMIT:
            high = middle
        else:
            low = middle
    return low


def refine(tank, capcode, qcode):
    """Walk the cap code to the centre nearest 100 MHz at one Q code."""
    for _ in range(4):
        candidates = {code: tank.centre(code, qcode) for code in (capcode - 1, capcode, capcode + 1)
                      if 0 <= code <= 31}
        best = nearest_code(candidates)
        if best == capcode:
            break
        capcode = best
    return capcode


def crossing_frequency(path, start, stop):
    times, values = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
    crossings = []
    for index in range(1, len(times)):
        if start <= times[index] <= stop and values[index - 1] < 0 <= values[index]:
            fraction = -values[index - 1] / (values[index] - values[index - 1])
            crossings.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    if len(crossings) < 10:
        raise SystemExit(f"testmode: error: only {len(crossings)} rising crossings of node B in the window")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def worse_centre(tank, capcode, qcode, frequency):
    """Normal-mode centre of the held state that lies farther from a test-mode frequency."""
    centres = [tank.centre(capcode, qcode, state) for state in (1, 0)]
    return max(centres, key=lambda centre: abs(frequency - centre))


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"testmode: error: {missing} is not set") from None
    root = os.getcwd()
    if not os.path.exists(os.path.join(root, "build/testctl.vvp")):
        raise SystemExit("testmode: error: build/testctl.vvp is missing; run make rtl")
    tank = Tank(folder, header, netlist, root)

    # Pick the cap code at qtrim 0, the Q code there, then the cap code again at that Q code
    capcode = refine(tank, cap_search(tank), 0)
    qcode = q_search(tank, capcode)
    capcode = refine(tank, capcode, qcode)
    for state in (1, 0):
        tank.measure(capcode, qcode, state, show_state=True)
    print(f"cap_code = {capcode}")
    print(f"q_code = {qcode}")

    # Start from rest with the counter, at the trimmed Q code
    log = run(folder, "tran.sp", tran_deck(header, netlist, capcode, qcode, root))
    vsupply = value(log, "vsupply")
    tkick, tdone = value(log, "tkick"), value(log, "tdone")
    if not 0 < tkick < tdone:
        raise SystemExit("testmode: error: kick never rose before done; the co-simulation did not run")
    count = sum((value(log, f"cbit{bit}") > vsupply / 2) << bit for bit in range(9))
    fcount = count * FS / 512
    fcross = crossing_frequency(os.path.join(folder, "testmode.dat"), tdone - 256 * PERIOD, tdone)

    # Compare with the normal-mode centre at the trimmed Q code
    fcentre = worse_centre(tank, capcode, qcode, fcount)
    offset = fcross / worse_centre(tank, capcode, qcode, fcross)
    print(f"ac_centre_mhz = {fcentre / 1e6:.4f}")
    print(f"count = {count}")
    print(f"count_error_pct = {(fcount / fcentre - 1) * 100:.3f}")
    print(f"offset_pct = {(offset - 1) * 100:.3f}")
    print(f"swing_max_mv = {value(log, 'swingpk') * 1000:.1f}")
    print(f"swing_mv = {value(log, 'swingend') * 1000:.1f}")
    print(f"tail_vds_mv = {value(log, 'tailmin') * 1000:.1f}")
    print(f"load_vsd_mv = {(vsupply - value(log, 'nodemax')) * 1000:.1f}")

    # Find the code the count picks, from the offset measured here applied to the neighbours
    picked = capcode
    for _ in range(4):
        candidates = {code: tank.centre(code, qcode) * offset
                      for code in (picked - 1, picked, picked + 1) if 0 <= code <= 31}
        best = nearest_code(candidates)
        if best == picked:
            break
        picked = best
    normal = {code: tank.centre(code, qcode) for code in (picked - 1, picked, picked + 1) if 0 <= code <= 31}
    steps = [abs(normal[code] - normal[picked]) / TARGET * 100 for code in normal if code != picked]
    residual = (normal[picked] / TARGET - 1) * 100
    bound = abs(offset - 1) * normal[picked] / TARGET * 100 + max(steps) / 2 + ROUNDING_PCT
    print(f"picked_code = {picked}")
    print(f"residual_pct = {residual:.3f}")
    for code in sorted(normal):
        if code != picked:
            print(f"step_to_code{code}_pct = {abs(normal[code] - normal[picked]) / TARGET * 100:.3f}")
    print(f"residual_bound_pct = {bound:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
