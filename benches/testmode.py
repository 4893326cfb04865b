#!/usr/bin/env python3
"""Test-mode count against the held-state .ac centre"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import heldac  # noqa: E402
from heldac import TARGET, BenchError, nearest_code  # noqa: E402

FS = 400e6
PERIOD = 1 / FS
START_NS = 5.0
ROUNDING_PCT = 0.05

# The counter's bridges make ngspice cut the truncation-error factor from 7 to 1 for the whole
# circuit. At 1e-3 with the factor at 3 the count held and the window's frequency and amplitude
# stayed within 0.03 % and 0.43 mV of 1e-4 with the factor at 1, at every corner (doc/failures.md)
TRAN_RELTOL = "1e-3"
TRAN_TRTOL = 3


def tail_node(netlist):
    """gm1's tail node, as the schematic or the flat extracted core names it."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error}") from None
    if re.search(r"\bxgm1_s1\b", text):
        return "xdut.xcore.xgm1_s1"
    if re.search(r"^\.subckt gm_res ", text, re.M | re.I):
        return "xdut.xcore.xgm1.s1"
    raise BenchError(f"{netlist} has neither gm_res nor an extracted core with xgm1_s1")


def tran_deck(header, netlist, capcode, qcode, root):
    stop = START_NS * 1e-9 + 322 * PERIOD
    lines = ["* warpnotch test mode from rest with the counter", f".include {header}", f".include {netlist}",
             f".include {root}/spice/testctl_cosim.spice"]
    lines += heldac.circuit(capcode, qcode, 1, 1, False, 101e6)
    lines += [
        "vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)",
        "rclk clksrc clk 50",
        f"vrst rst_n 0 pwl(0 0 {START_NS - 2}n 0 {START_NS - 1.95}n {{vdd}})",
        f"vstart start 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.05}n {{vdd}})",
        "xctl clk rst_n start out c0 c1 c2 c3 c4 c5 c6 c7 c8 done kick vdd 0 testctl_cosim",
        f"+ vhigh={{vdd}} vvp=\"{root}/build/testctl.vvp\"",
        ".options method=gear reltol=1e-4",
        ".control", "set num_threads=1",
        # A 50 ps step moved the window's crossing frequency by -0.015 % from a 20 ps one
        # and left the count alike (scratch runs at tt), in about half the time
        f"set xtrtol={TRAN_TRTOL}", f"option reltol={TRAN_RELTOL}",
        f"tran 50p {stop:.4e} 0 50p",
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


def crossing_frequency(path, start, stop):
    times, values = [], []
    try:
        handle = open(path)
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    with handle:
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
        raise BenchError(f"only {len(crossings)} rising crossings of node B in the window")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def worse_centre(tank, capcode, qcode, frequency):
    """Normal-mode centre of the held state that lies farther from a test-mode frequency."""
    centres = [tank.centre(capcode, qcode, state) for state in (1, 0)]
    return max(centres, key=lambda centre: abs(frequency - centre))


def main():
    try:
        return bench()
    except BenchError as error:
        print(f"testmode: error: {error}", file=sys.stderr)
        return 1


def bench():
    folder, header, netlist = heldac.environment()
    root = os.getcwd()
    if not os.path.exists(os.path.join(root, "build/testctl.vvp")):
        raise BenchError("build/testctl.vvp is missing; run make rtl")
    tank = heldac.HeldAC(folder, header, netlist, "testmode")

    # Pick the cap code at qtrim 0, the Q code there, then the cap code again at that Q code
    capcode, qcode = heldac.trimmed_codes(tank)
    for state in (1, 0):
        tank.measure(capcode, qcode, state)
        tank.show_levels(capcode, qcode, state)
    print(f"cap_code = {capcode}")
    print(f"q_code = {qcode}")

    # Start from rest with the counter, at the trimmed Q code
    log = heldac.run(folder, "tran.sp", tran_deck(header, netlist, capcode, qcode, root), "testmode")
    vsupply = heldac.value(log, "vsupply")
    tkick, tdone = heldac.value(log, "tkick"), heldac.value(log, "tdone")
    if not 0 < tkick < tdone:
        raise BenchError("kick never rose before done; the co-simulation did not run")
    count = sum((heldac.value(log, f"cbit{bit}") > vsupply / 2) << bit for bit in range(9))
    fcount = count * FS / 512
    fcross = crossing_frequency(os.path.join(folder, "testmode.dat"), tdone - 256 * PERIOD, tdone)

    # Compare with the normal-mode centre at the trimmed Q code
    fcentre = worse_centre(tank, capcode, qcode, fcount)
    offset = fcross / worse_centre(tank, capcode, qcode, fcross)
    print(f"ac_centre_mhz = {fcentre / 1e6:.4f}")
    print(f"count = {count}")
    print(f"count_error_pct = {(fcount / fcentre - 1) * 100:.3f}")
    print(f"offset_pct = {(offset - 1) * 100:.3f}")
    print(f"swing_max_mv = {heldac.value(log, 'swingpk') * 1000:.1f}")
    print(f"swing_mv = {heldac.value(log, 'swingend') * 1000:.1f}")
    print(f"tail_vds_mv = {heldac.value(log, 'tailmin') * 1000:.1f}")
    print(f"load_vsd_mv = {(vsupply - heldac.value(log, 'nodemax')) * 1000:.1f}")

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
