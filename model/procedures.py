"""Trim procedures and runs on the real-number model"""

import os
import re
import subprocess
import sys

import numpy as np

FS = 400e6
CODES = 32
WINDOW_CLOCKS = 256
TARGET_COUNT = 128
SUM_WINDOWS = 16
Q_WINDOWS = 4
TOGGLE_COUNT = 112
# The Q code is the threshold less the back-off, and the cap count's target is 2048 corrected by
# the designed test-mode offset; the README's trim procedure gives the reasons for both
BACKOFF = 1
DESIGNED_OFFSET_PCT = 0.1
# An oscillation of the tank toggles three cap codes either side as well, at counts that fall as
# the code rises (one code moves the centre by 1 % or more, 1.3 counts or more); a tone from outside
# that the tank passes near one code does neither
FOLLOW_CODES = 3
FOLLOW_COUNTS_PER_CODE = 1.0
FULL_SCALE = 0.2
SIGNAL_HZ = 100.09765625e6
INTERFERER_HZ = 101e6


class ModelError(Exception):
    pass


class Model:
    """The compiled model with one corner's parameters, each run in its own file of a work folder."""

    def __init__(self, binary, params, folder, offset=0.0, seed=1):
        for path in (binary, params):
            if not os.path.isfile(path):
                raise ModelError(f"{path} is missing")
        self.binary, self.params, self.folder = binary, params, folder
        self.offset, self.seed = offset, seed
        self.runs = 0

    def run(self, job, **args):
        self.runs += 1
        out = os.path.join(self.folder, f"model_{job}_{self.runs}.txt")
        command = [self.binary, f"+params={self.params}", f"+job={job}", f"+out={out}",
                   f"+offset={self.offset:.6e}", f"+seed={self.seed}"]
        command += [f"+{name}={value}" for name, value in args.items()]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0 or re.search(r"%Error|fatal", done.stdout + done.stderr, re.I):
            raise ModelError(f"model run {' '.join(command[2:])} failed: {(done.stdout + done.stderr)[-400:]}")
        try:
            with open(out) as handle:
                return handle.read()
        except OSError as error:
            raise ModelError(f"model run wrote no {out}: {error}") from None

    def bits(self, cap, q, cycles, level=0.5, frequency=SIGNAL_HZ, interferer=0.0, phase=0.0):
        """Bitstream of normal operation as +1 and -1; level is the tone's share of full scale."""
        text = self.run("run", cap=cap, q=q, cycles=cycles, tone_amp=f"{level * FULL_SCALE:.6e}",
                        tone_freq=f"{frequency:.6f}", tone_phase=f"{phase:.6f}",
                        int_amp=f"{interferer * FULL_SCALE:.6e}", int_freq=f"{INTERFERER_HZ:.1f}")
        values = text.split()
        if len(values) != cycles or set(values) - {"0", "1"}:
            raise ModelError(f"model run returned {len(values)} bits, expected {cycles}")
        return np.where(np.array(values) == "1", 1.0, -1.0)

    def counts(self, cap, q, boost, windows, interferer=0.5):
        """Counts of contiguous windows after one start, test mode, with the interferer at its level."""
        text = self.run("count", cap=cap, q=q, boost=int(boost), windows=windows,
                        int_amp=f"{interferer * FULL_SCALE:.6e}", int_freq=f"{INTERFERER_HZ:.1f}")
        counts = [int(value) for value in re.findall(r"(?m)^count (\d+)$", text)]
        if len(counts) != windows:
            raise ModelError(f"model count run returned {len(counts)} windows, expected {windows}")
        return counts

    def ring(self, cap, q, state):
        """Held-state ring-down frequency, clock stopped and noise off, as in an .ac of the transistors."""
        text = self.run("ring", cap=cap, q=q, state=state, noise=0)
        return figure(text, "ring_hz"), figure(text, "crossings")

    def test_frequency(self, cap, q, kick_from_ns, kick_upto_ns, from_ns, upto_ns):
        """Test-mode oscillation with boost high and the clock stopped, after one kick pulse."""
        text = self.run("testfreq", cap=cap, q=q, kick_from_ns=kick_from_ns, kick_upto_ns=kick_upto_ns,
                        from_ns=from_ns, upto_ns=upto_ns, noise=0)
        return figure(text, "test_hz"), figure(text, "swing")


def figure(text, name):
    found = re.findall(rf"(?m)^{name} (\S+)$", text)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise ModelError(f"model output has no {name}") from None


# Step 1: the Q code from the oscillation threshold, boost low

def toggles(counts):
    return all(count >= TOGGLE_COUNT for count in counts)


def follows_code(model, cap, q, interferer=0.5, log=None):
    """Whether the toggling at this Q code is the tank's: it toggles FOLLOW_CODES codes either side
    too (both on one side near an end of the range), and the count falls as the code rises."""
    low = max(min(cap - FOLLOW_CODES, CODES - 1 - 2 * FOLLOW_CODES), 0)
    high = low + 2 * FOLLOW_CODES
    means = {}
    for code in (low, high):
        counts = model.counts(code, q, boost=False, windows=Q_WINDOWS, interferer=interferer)
        if log:
            log(f"q_check cap {code} q {q} counts {' '.join(map(str, counts))}")
        if not toggles(counts):
            return False
        means[code] = np.mean(counts)
    return means[low] - means[high] >= FOLLOW_COUNTS_PER_CODE * (high - low)


def q_threshold(model, cap, interferer=0.5, log=None):
    """First Q code whose count keeps toggling over four windows after one start, as the tank's."""
    for q in range(CODES):
        counts = model.counts(cap, q, boost=False, windows=Q_WINDOWS, interferer=interferer)
        if log:
            log(f"q_step cap {cap} q {q} counts {' '.join(map(str, counts))}")
        if toggles(counts) and follows_code(model, cap, q, interferer, log):
            return q
    return None


def q_procedure(model, cap, backoff, interferer=0.5, log=None):
    """Threshold less the back-off; where no code toggles, the top code, reported as threshold 32."""
    threshold = q_threshold(model, cap, interferer, log)
    if threshold is None:
        if log:
            log(f"q_step cap {cap}: no Q code toggles, the top code is taken")
        return CODES, CODES - 1
    return threshold, max(threshold - backoff, 0)


# Step 2: the cap code from 16 summed windows, boost high

def cap_procedure(model, q, target, interferer=0.5, log=None):
    """Bisect the cap code (the count falls as the code rises) and keep the sum nearest the target."""
    sums = {}

    def total(cap):
        if cap not in sums:
            counts = model.counts(cap, q, boost=True, windows=SUM_WINDOWS, interferer=interferer)
            sums[cap] = sum(counts)
            if log:
                log(f"cap_step cap {cap} q {q} sum {sums[cap]}")
        return sums[cap]

    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        if total(middle) > target:
            low = middle
        else:
            high = middle
    candidates = [code for code in (low - 1, low, high, high + 1) if 0 <= code < CODES]
    best = min(candidates, key=lambda code: (abs(total(code) - target), code))
    return best, sums


def trim(model, backoff, offset_pct, start_cap=16, interferer=0.5, log=None):
    """The README's procedure: Q code, cap code at that Q code, then Q code again and cap code if it moved."""
    target = SUM_WINDOWS * TARGET_COUNT * (1 + offset_pct / 100)
    threshold, q = q_procedure(model, start_cap, backoff, interferer, log)
    cap, sums = cap_procedure(model, q, target, interferer, log)
    threshold, q_again = q_procedure(model, cap, backoff, interferer, log)
    if q_again != q:
        q = q_again
        cap, sums = cap_procedure(model, q, target, interferer, log)
    return {"cap": cap, "q": q, "threshold": threshold, "target": target, "sums": sums}


def stderr_log(message):
    print(message, file=sys.stderr)
