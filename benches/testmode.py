#!/usr/bin/env python3
"""Test-mode count against the .ac centre"""

import os
import re
import subprocess
import sys

FS = 400e6
PERIOD = 1 / FS
START_NS = 5.0


def circuit(capcode, test, boost, ac_input, tone):
    """Top level, codes and stimulus shared by both decks."""
    bits = lambda code, bit: f"{{vdd*{(code >> bit) & 1}}}"
    source = "dc {vin_cm}" + (" ac 0.5" if ac_input else "")
    tone_p = f" sin({{vin_cm}} 0.05 {tone} 0 0 0)" if tone else ""
    tone_n = f" sin({{vin_cm}} -0.05 {tone} 0 0 0)" if tone else ""
    source_n = "dc {vin_cm}" + (" ac -0.5" if ac_input else "")
    lines = [
        ".include spice/resonator.spice",
        ".include spice/core.spice",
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
    lines += [f"vq{bit} t{bit} 0 0" for bit in range(5)]
    lines += [f"vtest test 0 {{vdd*{test}}}", f"vboost boost 0 {{vdd*{boost}}}"]
    lines += ["xdut inp inn clk ibias k0 k1 k2 k3 k4 t0 t1 t2 t3 t4 test boost kick out vdd 0 warpnotch",
              "cout out 0 20f"]
    return lines


def ac_deck(header, netlist, capcode):
    lines = ["* warpnotch test-mode centre by .ac", f".include {header}", f".include {netlist}"]
    lines += circuit(capcode, 0, 0, True, None)
    lines += ["vclk clk 0 0", "vkick kick 0 0", ".options method=gear reltol=1e-4", ".control", "set num_threads=1",
              "ac dec 1000 50e6 200e6",
              "let hb = v(xdut.bp) - v(xdut.bn)",
              "let phs = cph(hb) - cph(hb)[0]",
              "meas ac fcentre when phs=-1.5707963 fall=1",
              'echo "fcentre = $&fcentre"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tran_deck(header, netlist, capcode, root):
    stop = START_NS * 1e-9 + 322 * PERIOD
    lines = ["* warpnotch test mode from rest with the counter", f".include {header}", f".include {netlist}",
             f".include {root}/spice/testctl_cosim.spice"]
    lines += circuit(capcode, 1, 1, False, 101e6)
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
        "let cmb = (v(xdut.bp) + v(xdut.bn)) / 2",
        "let swb = abs(vb) / 2",
        "let wstart = tdone - 256 * 2.5n",
        "meas tran swingpk max swb from=wstart to=tdone",
        "meas tran tailmin min v(xdut.xcore.xres.xgm1.s1) from=wstart to=tdone",
        "meas tran nodemax max v(xdut.bp) from=wstart to=tdone",
        "meas tran vsupply avg v(vdd) from=wstart to=tdone",
        'echo "tkick = $&tkick"', 'echo "tdone = $&tdone"',
        *[f'echo "cbit{bit} = $&cbit{bit}"' for bit in range(9)],
        'echo "swingpk = $&swingpk"', 'echo "tailmin = $&tailmin"', 'echo "nodemax = $&nodemax"',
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


def centre(folder, header, netlist, capcode):
    return value(run(folder, f"ac_{capcode}.sp", ac_deck(header, netlist, capcode)), "fcentre")


def nearest_code(centres, target=100e6):
    """The code whose centre lies nearest the target; ties go to the lower code."""
    if not centres:
        raise SystemExit("testmode: error: no centre was measured")
    return min(sorted(centres), key=lambda code: abs(centres[code] - target))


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

    # Pick the cap code nearest 100 MHz at qtrim 0; f0 falls as the code rises
    low, high = 0, 31
    for _ in range(5):
        middle = (low + high) // 2
        if centre(folder, header, netlist, middle) > 100e6:
            low = middle
        else:
            high = middle
    candidates = {code: centre(folder, header, netlist, code) for code in {low, high}}
    capcode = nearest_code(candidates)
    fcentre = candidates[capcode]
    print(f"cap_code = {capcode}")
    print(f"ac_centre_mhz = {fcentre / 1e6:.4f}")

    # Start from rest with the counter
    log = run(folder, "tran.sp", tran_deck(header, netlist, capcode, root))
    vsupply = value(log, "vsupply")
    tkick, tdone = value(log, "tkick"), value(log, "tdone")
    if not 0 < tkick < tdone:
        raise SystemExit("testmode: error: kick never rose before done; the co-simulation did not run")
    count = sum((value(log, f"cbit{bit}") > vsupply / 2) << bit for bit in range(9))
    fcount = count * FS / 512
    fcross = crossing_frequency(os.path.join(folder, "testmode.dat"), tdone - 256 * PERIOD, tdone)

    print(f"count = {count}")
    print(f"count_error_pct = {(fcount / fcentre - 1) * 100:.3f}")
    print(f"offset_pct = {(fcross / fcentre - 1) * 100:.3f}")
    print(f"swing_mv = {value(log, 'swingpk') * 1000:.1f}")
    print(f"tail_vds_mv = {value(log, 'tailmin') * 1000:.1f}")
    print(f"load_vsd_mv = {(vsupply - value(log, 'nodemax')) * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
