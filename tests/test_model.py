"""Known-answer tests of the real-number model and its procedures"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise  # noqa: E402
import procedures  # noqa: E402
from ideal_tank import ideal_tank  # noqa: E402

BINARY = os.path.join(ROOT, "build/model/model")


def test_ideal_tank_rings_at_its_design_frequency(tmp_path):
    print("test_model: ringing an ideal 100 MHz tank")
    params = ideal_tank(str(tmp_path / "ideal.txt"))
    model = procedures.Model(BINARY, params, str(tmp_path))
    frequency, crossings = model.ring(0, 0, 1)
    assert crossings >= 45  # 500 ns of ringing
    assert frequency == pytest.approx(100e6, rel=5e-4)


def test_capacitance_moves_the_ring_as_its_square_root(tmp_path):
    print("test_model: ringing the tank with four times the capacitance")
    params = ideal_tank(str(tmp_path / "heavy.txt"), capacitance=4e-12, loss=25.13e-6)
    model = procedures.Model(BINARY, params, str(tmp_path))
    frequency, _ = model.ring(0, 0, 0)
    assert frequency == pytest.approx(25e6, rel=5e-4)


def test_model_stops_on_a_missing_parameter(tmp_path):
    print("test_model: a parameter file with an unknown name")
    path = tmp_path / "bad.txt"
    path.write_text("sweep_low 0 0 -0.3\nbogus 0 0 1\n")
    model = procedures.Model(BINARY, str(path), str(tmp_path))
    with pytest.raises(procedures.ModelError):
        model.ring(0, 0, 1)


def test_model_stops_on_a_short_or_padded_file(tmp_path):
    print("test_model: parameter files with the last line cut and with a line repeated")
    lines = open(ideal_tank(str(tmp_path / "whole.txt"))).read().splitlines()
    for name, kept in (("short.txt", lines[:-1]), ("padded.txt", lines + lines[-1:])):
        path = tmp_path / name
        path.write_text("\n".join(kept) + "\n")
        model = procedures.Model(BINARY, str(path), str(tmp_path))
        with pytest.raises(procedures.ModelError):
            model.ring(0, 0, 1)


def test_q_step_hysteresis_needs_the_swing_to_span_it(tmp_path):
    print("test_model: a lossless kicked tank against the Q step's hysteresis")
    # One clock of 20 uA into node A leaves sqrt(2) I / (omega C), 45 mV, on each node, and
    # samples at fs/4 see 0.71 to 1 of it
    counts = {}
    for name, hysteresis, boost in (("under", 20e-3, False), ("over", 50e-3, False), ("boost", 50e-3, True)):
        params = ideal_tank(str(tmp_path / f"{name}.txt"), loss=0.0, kick=20e-6, hysteresis=hysteresis)
        model = procedures.Model(BINARY, params, str(tmp_path))
        counts[name] = model.counts(16, 0, boost=boost, windows=2, interferer=0.0)
    assert min(counts["under"]) >= 126
    assert max(counts["over"]) <= 1
    assert min(counts["boost"]) >= 126


class FakeModel:
    """Counts from a table: a die whose tank oscillates from Q code 9 at every cap code, at a count
    that falls as the code rises. An interferer that toggles counts 129 at every code, or only
    within one code of interferer_cap."""

    def __init__(self, threshold=9, interferer_toggles=False, interferer_cap=None):
        self.threshold, self.interferer_toggles, self.interferer_cap = threshold, interferer_toggles, interferer_cap

    def counts(self, cap, q, boost, windows, interferer=0.5):
        if boost:
            return [int(round((140 - cap) * 0.95))] * windows
        if q >= self.threshold:
            return [150 - cap] * windows
        near = self.interferer_cap is None or abs(cap - self.interferer_cap) <= 1
        if interferer > 0 and self.interferer_toggles and near:
            return [129] * windows
        return [100, 40, 5, 0][:windows]


def test_q_procedure_takes_the_first_toggling_code_less_the_backoff():
    print("test_model: Q procedure on a table of counts")
    assert procedures.q_procedure(FakeModel(threshold=9), 16, backoff=2) == (9, 7)
    assert procedures.q_procedure(FakeModel(threshold=1), 16, backoff=2) == (1, 0)


def test_q_procedure_takes_the_top_code_when_nothing_toggles():
    assert procedures.q_procedure(FakeModel(threshold=99), 16, backoff=2) == (32, 31)


def test_q_procedure_rejects_a_toggling_interferer():
    print("test_model: an interferer that toggles the comparator at every code, or near one code")
    for model in (FakeModel(interferer_toggles=True), FakeModel(interferer_toggles=True, interferer_cap=16)):
        assert procedures.q_procedure(model, 16, backoff=2) == (9, 7)
        assert procedures.q_procedure(model, 16, backoff=2, interferer=0.0) == (9, 7)


@pytest.mark.parametrize("cap", [0, 1, 16, 30, 31])
def test_q_procedure_checks_codes_inside_the_range(cap):
    print(f"test_model: the code check at cap code {cap}")
    assert procedures.q_procedure(FakeModel(), cap, backoff=1) == (9, 8)


def test_cap_procedure_finds_the_code_nearest_the_target_in_either_direction():
    print("test_model: cap bisection on a falling count")
    model = FakeModel()
    # 16 windows of (140 - cap) * 0.95 counts: 2048 lies nearest code 5 (2052)
    assert procedures.cap_procedure(model, 7, target=2048)[0] == 5
    assert procedures.cap_procedure(model, 7, target=1666)[0] == 30
    assert procedures.cap_procedure(model, 7, target=3000)[0] == 0


def test_crossing_frequency_reads_a_known_sine(tmp_path):
    import agreement as bench
    print("test_model: crossing frequency of a 99.3 MHz sine")
    time = np.arange(0, 400e-9, 10e-12)
    path = tmp_path / "sine.dat"
    np.savetxt(path, np.column_stack([time, 0.02 * np.sin(2 * np.pi * 99.3e6 * time + 0.4)]))
    frequency, swing = bench.crossing_frequency(str(path), 100e-9, 390e-9)
    assert frequency == pytest.approx(99.3e6, rel=1e-4)
    assert swing == pytest.approx(0.02, rel=1e-3)


def test_crossing_frequency_fails_on_garbled_or_flat_records(tmp_path):
    import agreement as bench
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.1\n1e-9 x\n")
    with pytest.raises(characterise.CharError):
        bench.crossing_frequency(str(garbled), 0, 1)
    flat = tmp_path / "flat.dat"
    np.savetxt(flat, np.column_stack([np.arange(0, 1e-7, 1e-11), np.zeros(10000)]))
    with pytest.raises(characterise.CharError):
        bench.crossing_frequency(str(flat), 0, 1e-7)


def test_sweep_reader_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(characterise.CharError):
        characterise.read_sweep(str(tmp_path), "missing.dat")
    (tmp_path / "bad_low.dat").write_text("v ia ib\n0 1 2\n-0.01 1 nan\n")
    (tmp_path / "bad_high.dat").write_text("v ia ib\n0 1 2\n0.01 1 2\n")
    with pytest.raises(characterise.CharError):
        characterise.read_sweep(str(tmp_path), "bad.dat")
    (tmp_path / "late_low.dat").write_text("v ia ib\n-0.01 1 2\n-0.02 1 2\n")
    (tmp_path / "late_high.dat").write_text("v ia ib\n0 1 2\n0.01 1 2\n")
    with pytest.raises(characterise.CharError):
        characterise.read_sweep(str(tmp_path), "late.dat")


def test_sweep_reader_joins_the_halves_from_zero(tmp_path):
    (tmp_path / "s_low.dat").write_text("v ia ib\n0 0 5\n-0.01 -1 6\n-0.02 -2 7\n")
    (tmp_path / "s_high.dat").write_text("v ia ib\n0 0 5\n0.01 1 4\n0.02 2 3\n")
    volts, ia, ib = characterise.read_sweep(str(tmp_path), "s.dat")
    assert list(volts) == [-0.02, -0.01, 0, 0.01, 0.02]
    assert list(ia) == [-2, -1, 0, 1, 2]
    assert list(ib) == [7, 6, 5, 4, 3]


def hysteresis_log(gain, shift, first=0.0, stuck=False):
    """Preamp outputs before each edge of the hysteresis run and the decisions on out, for a known gain
    and trip-point shift; a stuck latch leaves out high throughout."""
    levels, lines, side = characterise.HYSTERESIS_LEVELS, [], 1
    for index, level in enumerate(levels):
        side = level or side
        value = first if index == 0 or level != levels[index - 1] else gain * (level * characterise.HYSTERESIS_STEP + side * shift)
        lines += [f"pre{index} = {value:.6g}", f"out{index} = {1.2 if stuck or side > 0 else 0.0}"]
    return "\n".join(lines) + "\n"


def test_hysteresis_reads_a_known_shift_and_gain():
    print("test_model: hysteresis run with a gain of 4.7 and a shift of 3 mV, either way round")
    for gain, shift in ((4.7, 3e-3), (2.5, 6e-3)):
        found_shift, found_gain = characterise.hysteresis(hysteresis_log(gain, shift, first=0.5), 1.2)
        assert found_shift == pytest.approx(shift, rel=1e-4)
        assert found_gain == pytest.approx(gain, rel=1e-4)


def test_hysteresis_fails_on_a_missing_garbled_reversed_or_stuck_run():
    print("test_model: hysteresis runs with a line missing, a garbled value, the shift reversed and a stuck latch")
    whole = hysteresis_log(4.7, 3e-3)
    for log in (whole.replace("pre5 =", "nothing ="), whole.replace("out7 =", "nothing ="),
                whole.replace("pre4 = ", "pre4 = 0.0x"), hysteresis_log(4.7, -3e-3), hysteresis_log(0.5, 3e-3),
                hysteresis_log(4.7, 3e-3, stuck=True)):
        with pytest.raises(characterise.CharError):
            characterise.hysteresis(log, 1.2)


def test_hysteresis_takes_either_polarity_of_out():
    print("test_model: hysteresis run whose out is low for a high node B")
    inverted = hysteresis_log(4.7, 3e-3).replace("= 1.2\n", "= high\n").replace("= 0.0\n", "= 1.2\n").replace("= high\n", "= 0.0\n")
    assert characterise.hysteresis(inverted, 1.2)[0] == pytest.approx(3e-3, rel=1e-4)


def test_scalars_reject_a_garbled_value():
    assert characterise.scalars("fpeak = 1.5e8\n") == {"fpeak": 1.5e8}
    with pytest.raises(characterise.CharError):
        characterise.scalars("fpeak = 1.5e8x\n")


def test_held_state_check_needs_two_opposite_full_states():
    good = {"normal_g1": -1.2, "state0_g1": 1.2, "normal_g2": -1.19, "state0_g2": 1.19}
    characterise.check_held_states(good, 1.2)
    for name, value in (("state0_g1", -1.2), ("normal_g2", -0.5), ("state0_g2", 0.0)):
        with pytest.raises(characterise.CharError):
            characterise.check_held_states({**good, name: value}, 1.2)
    with pytest.raises(characterise.CharError):
        characterise.check_held_states({"normal_g1": -1.2}, 1.2)
