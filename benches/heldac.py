"""Held-state .ac of the whole modulator, and the trim benches' code search

The clock is held low and the quantiser holds one decision through the real latch
and DAC drivers (benches/state.inc). The set-reset latch and the retiming slaves are
bistable, so a plain operating point leaves them metastable. One transient from the
state's initial conditions (optran) finds that state once; its node voltages become
node sets, from which later operating points of the run are Newton solutions, each
started from the nearest code pair solved so far whose tank decays. That is the
circuit's DC level: the off bank units' bottom plates sit at 0 V, where a 1 us
transient leaves them near 0.4 V (doc/failures.md). A code pair 8 or more Q codes
from every solved one first gets a transient of its own, started from the node
voltages of the nearest solved pair. Every run checks the DAC gates and out; where
the state is lost, a transient from the latch's initial conditions alone finds it
again at those codes, and a state lost then is an error, never a figure.

A tank that grows shows as a phase that rises through +90 degrees across the peak;
a Q over the search's limit is rejected as well.
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import characterise  # noqa: E402

TARGET = 100e6
Q_LIMIT = 90

# Nodes that the top level's sources set, left out of a transient's initial conditions
DRIVEN = {"vdd", "sinp", "sinn", "test", "boost", "clksrc", "kick"} | {f"{pin}{bit}" for pin in "kt" for bit in range(5)}

# A code pair 8 or more Q codes from every solved one gets its own transient first, because
# Newton from such node sets lost the latch state in most runs, each loss costing about 10 s
# before the transient found the state anyway (clean-clone CI run of commit b8ba282). A
# transient that starts from the node voltages of a solved code pair, with the latch already
# in its state, finds the state in 300 ns
FAR_Q = 8
NEAR_STOP = "300n"


class BenchError(Exception):
    pass


def run(folder, name, text, tag):
    """Write a deck into the run folder and run it in one ngspice thread; any error fails it."""
    try:
        return characterise.run(folder, name, text, tag)
    except characterise.CharError as error:
        raise BenchError(str(error)) from None


def value(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"no value for {name}") from None


def circuit(capcode, qcode, test, boost, ac_input, tone=None, ac_supply=False):
    """Top level with its sources; the codes are driven at supply level."""
    bits = lambda code, bit: f"{{vdd*{(code >> bit) & 1}}}"
    source = "dc {vin_cm}" + (" ac 0.5" if ac_input else "")
    source_n = "dc {vin_cm}" + (" ac -0.5" if ac_input else "")
    tone_p = f" sin({{vin_cm}} 0.05 {tone} 0 0 0)" if tone else ""
    tone_n = f" sin({{vin_cm}} -0.05 {tone} 0 0 0)" if tone else ""
    lines = [
        ".include spice/warpnotch.spice",
        ".param vin_cm=0.72",
        "vdd vdd 0 dc {vdd}" + (" ac 1" if ac_supply else ""),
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


GATES = ('echo "gates = $&v(out) $&v(xdut.qb) $&v(xdut.xdac.g1p) $&v(xdut.xdac.g1n)'
         ' $&v(xdut.xdac.g2p) $&v(xdut.xdac.g2n)"')


class HeldAC:
    """Normal-mode .ac runs of one corner or sample, each code pair and state measured once."""

    def __init__(self, folder, header, netlist, tag):
        self.folder, self.header, self.netlist, self.tag = folder, header, netlist, tag
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_VDD is not set to a number") from None
        self.nodesets = {}
        self.starts = {}
        self.rested = set()
        self.results = {}
        self.levels = {}

    def deck(self, title, capcode, qcode, nodeset, body, ac_input=True, ac_supply=False, extra=()):
        lines = [f"* warpnotch {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += circuit(capcode, qcode, 0, 0, ac_input, ac_supply=ac_supply)
        lines += ["vclk clksrc 0 0", "rclk clksrc clk 50", "vkick kick 0 0", *extra]
        if nodeset:
            lines += [f".include {nodeset}"]
        lines += [".options method=gear reltol=1e-4", ".control", "set num_threads=1", *body, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def check_state(self, log, state, name):
        """The gates of a valid DAC state, with out on the side the state names."""
        found = re.findall(r"(?m)^gates = (.*)$", log)
        try:
            gates = [float(text) for text in found[-1].split()]
        except (IndexError, ValueError):
            raise BenchError(f"{name}: no gate levels printed") from None
        if len(gates) != 6:
            raise BenchError(f"{name}: gate levels {gates} are not six numbers")
        out_high = gates[0] > self.vdd / 2
        valid = abs(gates[2] - gates[3]) > 0.8 * self.vdd and abs(gates[4] - gates[5]) > 0.8 * self.vdd
        if not valid or out_high != (state == 1):
            raise BenchError(f"{name}: held state {state} is lost: out, qb, dac1 and dac2 gates {gates}")
        return gates

    def nearest(self, capcode, qcode, state):
        """The nearest code pair already solved in this state, or None."""
        known = [key for key in self.nodesets if key[2] == state]
        if not known:
            return None
        # A growing tank's operating point is a poor start for a decaying one
        grows = lambda key: key in self.results and self.results[key][2]
        return min(known, key=lambda key: (grows(key), abs(key[1] - qcode), abs(key[0] - capcode), key))

    def keep(self, key, written, name, unknown=()):
        """Turn the node voltages that wrnodev wrote into node sets for later decks."""
        source = os.path.join(self.folder, written)
        try:
            with open(source) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise BenchError(f"{name}: wrnodev wrote no node voltages: {error}") from None
        voltages = [line for line in lines if line.startswith(".ic v(")]
        if len(voltages) < 20:
            raise BenchError(f"{name}: only {len(voltages)} node voltages written")
        node = lambda line: re.search(r"v\((\S+)\)", line).group(1)
        settable = [line for line in voltages if node(line) not in unknown]
        path = os.path.join(self.folder, written.replace(".ic", ".nodeset"))
        with open(path, "w") as handle:
            handle.write(f"* node sets of held state {key[2]} at codes {key[0]}/{key[1]}, from {name}\n")
            handle.write("\n".join(re.sub(r"^\.ic ", ".nodeset ", line) for line in settable) + "\n")
        self.nodesets[key] = path
        path = os.path.join(self.folder, written.replace(".ic", ".start"))
        with open(path, "w") as handle:
            handle.write(f"* initial conditions of held state {key[2]} at codes {key[0]}/{key[1]}, from {name}\n")
            handle.write("\n".join(line for line in settable if node(line) not in DRIVEN) + "\n")
        self.starts[key] = path

    def flipped(self, key, stem):
        """Initial conditions of a solved code pair without the nodes that benches/state.inc sets."""
        try:
            with open(os.path.join(os.getcwd(), "benches/state.inc")) as handle:
                latch = set(re.findall(r"v\((\S+?)\)", handle.read()))
            with open(self.starts[key]) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise BenchError(f"cannot read initial conditions: {error}") from None
        if len(latch) < 10:
            raise BenchError(f"benches/state.inc sets only {len(latch)} nodes")
        path = os.path.join(self.folder, f"{stem}.flip")
        with open(path, "w") as handle:
            handle.write("\n".join(line for line in lines if not line.startswith(".ic v(")
                                   or re.search(r"v\((\S+?)\)", line).group(1) not in latch) + "\n")
        return path

    def prepare(self, capcode, qcode, state, rest=False):
        """Find the held state at these codes by a transient, and keep its node voltages. The
        transient starts from the nearest solved code pair in this state where there is one, else
        from one in the other state with the latch set anew, else, or with rest, from the latch's
        initial conditions alone (benches/state.inc)."""
        stem = f"held_c{capcode}_q{qcode}_s{state}"
        name = f"{stem}_op.sp"
        latch = [f".include {os.getcwd()}/benches/state.inc", f".param outstate={state}"]
        near = None if rest else self.nearest(capcode, qcode, state)
        other = None if rest or near else self.nearest(capcode, qcode, 1 - state)
        if near is not None:
            hold, stop = [f".include {self.starts[near]}"], NEAR_STOP
        elif other is not None:
            # Start from the other state's node voltages with the latch's own set
            hold, stop = [f".include {self.flipped(other, stem)}"] + latch, NEAR_STOP
        else:
            hold, stop = latch, "1u"
            self.rested.add((capcode, qcode, state))
        log = run(self.folder, name, self.deck("held-state operating point by transient", capcode, qcode, None, [
            "option reltol=1e-3", f"optran 0 0 0 1n {stop} 0", "op", GATES, f"wrnodev {stem}.ic"],
            extra=hold), self.tag)
        self.check_state(log, state, name)
        # Nodes that only a transient names (device-internal ones) are not settable
        unknown = set(re.findall(r"IC on non-existent node - (\S+), ignored", log))
        self.keep((capcode, qcode, state), f"{stem}.ic", name, unknown)

    def measure(self, capcode, qcode, state=1):
        """Centre (peak of node B), loaded Q and growth, from the input to node B."""
        key = (capcode, qcode, state)
        if key in self.results:
            return self.results[key]
        near = self.nearest(capcode, qcode, state)
        if near is None or abs(near[1] - qcode) >= FAR_Q:
            self.prepare(capcode, qcode, state)
        stem = f"ac_c{capcode}_q{qcode}_s{state}"
        name = f"{stem}.sp"
        body = [
            "op", GATES, f"wrnodev {stem}.ic",
            "ac dec 200 50e6 200e6",
            "let mag = abs(v(xdut.bp) - v(xdut.bn))",
            "meas ac fcoarse max_at mag",
            "let flow = fcoarse * 0.88",
            "let fhigh = fcoarse * 1.12",
            # 0.02 % between points; the peak's place moved by up to 0.01 % from 2401 points
            "ac lin 1201 $&flow $&fhigh",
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
            'echo "fpeak = $&fpeak"', 'echo "qval = $&qval"', 'echo "grows = $&qrise"']
        log = run(self.folder, name, self.deck("normal-mode centre by .ac", capcode, qcode,
                                               self.nodesets[self.nearest(capcode, qcode, state)], body), self.tag)
        try:
            self.levels[key] = self.check_state(log, state, name)
        except BenchError:
            # Newton from another code pair's node sets, or from a transient started at another
            # code pair, can lose the state, as next to a tank that grows; find it here by a
            # transient from the latch's initial conditions alone and measure once more
            if key in self.rested:
                raise
            print(f"{self.tag}: {name}: state lost from the node voltages of other codes, "
                  "finding it by a transient from rest", file=sys.stderr)
            self.prepare(capcode, qcode, state, rest=True)
            log = run(self.folder, name, self.deck("normal-mode centre by .ac", capcode, qcode,
                                                   self.nodesets[key], body), self.tag)
            self.levels[key] = self.check_state(log, state, name)
        if key not in self.nodesets:
            self.keep(key, f"{stem}.ic", name)
        self.results[key] = (value(log, "fpeak"), value(log, "qval"), value(log, "grows") > 0)
        return self.results[key]

    def centre(self, capcode, qcode, state=1):
        return self.measure(capcode, qcode, state)[0]

    def transfer(self, capcode, qcode, state, frequency):
        """Magnitudes of the input's and the supply's transfers to node B at one frequency."""
        self.measure(capcode, qcode, state)
        nodeset = self.nodesets[(capcode, qcode, state)]
        gains = []
        for source, (ac_input, ac_supply) in (("input", (True, False)), ("supply", (False, True))):
            name = f"psr_c{capcode}_q{qcode}_s{state}_{source}.sp"
            log = run(self.folder, name, self.deck(f"{source} transfer to node B", capcode, qcode, nodeset, [
                "op", GATES, f"ac lin 1 {frequency} {frequency}",
                "let gain = abs(v(xdut.bp) - v(xdut.bn))", 'echo "gain = $&gain"'],
                ac_input=ac_input, ac_supply=ac_supply), self.tag)
            self.check_state(log, state, name)
            gains.append(value(log, "gain"))
        if min(gains) <= 0:
            raise BenchError(f"a transfer at codes {capcode}/{qcode}, state {state}, is zero: {gains}")
        return gains

    def show_levels(self, capcode, qcode, state):
        gates = self.levels[(capcode, qcode, state)]
        print(f"held state {state}: out {gates[0]:.3f} qb {gates[1]:.3f} dac1 {gates[2]:.3f} "
              f"{gates[3]:.3f} dac2 {gates[4]:.3f} {gates[5]:.3f}", file=sys.stderr)


# The trim and psr benches' own code search on .ac runs in held state 1 (out high): the cap
# code whose centre lies nearest 100 MHz at Q code 0, the highest Q code at that cap code whose
# tank decays with a loaded Q of Q_LIMIT or less, then the cap code nearest 100 MHz again at
# that Q code. The trim procedure of the README counts the test-mode oscillation instead and
# takes other codes

def nearest_code(centres, target=TARGET):
    """The code whose centre lies nearest the target; ties go to the lower code."""
    if not centres:
        raise BenchError("no centre was measured")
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
    """Highest Q code whose tank decays with a loaded Q at or under the limit."""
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


def trimmed_codes(tank):
    """Cap code at qtrim 0, the Q code there, then the cap code again at that Q code."""
    capcode = refine(tank, cap_search(tank), 0)
    qcode = q_search(tank, capcode)
    return refine(tank, capcode, qcode), qcode


def environment():
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def tank_figures(tank, capcode, qcode):
    """Centre error and loaded Q of both held states, each kept where its margin is smaller."""
    worst_error, worst_q, worst_margin = 0.0, None, None
    for state in (1, 0):
        fpeak, qval, grows = tank.measure(capcode, qcode, state)
        tank.show_levels(capcode, qcode, state)
        error = (fpeak / TARGET - 1) * 100
        print(f"f0_error_pct_state{state} = {error:.4f}")
        print(f"q_loaded_state{state} = {qval:.3f}")
        if grows:
            raise BenchError(f"the chosen codes {capcode}/{qcode} give a growing tank in state {state}")
        if abs(error) > abs(worst_error):
            worst_error = error
        margin = min(qval - 30, 150 - qval)
        if worst_margin is None or margin < worst_margin:
            worst_q, worst_margin = qval, margin
    return worst_error, worst_q


def trim_bench(tag):
    """The trim bench's part, shared with the psr bench: codes, then the worse state's figures."""
    folder, header, netlist = environment()
    tank = HeldAC(folder, header, netlist, tag)
    capcode, qcode = trimmed_codes(tank)
    print(f"cap_code = {capcode}")
    print(f"q_code = {qcode}")
    error, qload = tank_figures(tank, capcode, qcode)
    return tank, capcode, qcode, error, qload
