"""Known-answer tests of the bitstream measurement"""

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.spectrum import (COLUMNS, MeasureError, bench_inputs, measure, read_columns,  # noqa: E402
                              read_record, supply_rejection)

VDD = 1.2
PERIOD = 2.5e-9
STEP = 10e-12
POST = os.path.join(ROOT, "benches", "modulator_post.py")
PSR_POST = os.path.join(ROOT, "benches", "psr_tran_post.py")


def bandpass_bits(amplitude, count, phase=0.3):
    """Second-order bandpass modulator with NTF 1 + z^-2 and a tone at fs/4."""
    state = np.zeros(count + 2)
    bits = np.zeros(count)
    signal = amplitude * np.sin(2 * np.pi * 0.25 * np.arange(count) + phase)
    for index in range(count):
        bits[index] = 1.0 if state[index + 1] >= 0 else -1.0
        state[index + 2] = -state[index] + signal[index] - bits[index]
    return bits, signal


def record(bits, input_amplitude, input_phase=0.3, launch=0.2, invert_input=False, step=STEP):
    """Dense waveforms: a clock, each bit launched after its edge, and the differential input."""
    time = np.arange(0, (len(bits) + 2) * PERIOD, step)
    first = 1.0e-9
    cycle = np.floor((time - first) / PERIOD)
    offset = (time - first) - cycle * PERIOD
    clock = np.where((time >= first) & (offset < PERIOD / 2), VDD, 0.0)

    # bit n is decided at edge n and launched a delay after edge n + 1
    launched = np.floor((time - first - launch * PERIOD) / PERIOD) - 1
    index = np.clip(launched, -1, len(bits) - 1).astype(int)
    level = np.where(index >= 0, bits[np.clip(index, 0, None)], -1.0)
    bit_wave = np.where(level > 0, VDD, 0.0)

    # input tone whose sample at edge n is the signal that decided bit n
    sign = -1.0 if invert_input else 1.0
    vin = sign * input_amplitude * np.sin(2 * np.pi * 100e6 * (time - first) + input_phase)
    return {"time": time, "clkv": clock, "bitv": bit_wave, "vinv": vin}


def write(path, data, columns=("time", "clkv", "bitv", "vinv")):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(data[name] for name in columns)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


@pytest.fixture(scope="module")
def stream():
    bits, _ = bandpass_bits(0.5, 330)
    return bits


def test_tone_level_at_minus_6_dbfs(stream):
    result = measure(record(stream, 0.1), VDD)
    print(f"tone_error_db = {result['tone_error_db']:.3f}")
    assert abs(result["tone_error_db"]) < 0.3


def test_factor_of_two_in_input_shows_as_6_db(stream):
    nominal = measure(record(stream, 0.1), VDD)["tone_error_db"]
    doubled = measure(record(stream, 0.2), VDD)["tone_error_db"]
    assert doubled - nominal == pytest.approx(-20 * math.log10(2), abs=0.05)


def test_inverted_bits_turn_the_phase_by_180_degrees(stream):
    normal = measure(record(stream, 0.1), VDD)
    inverted = measure(record(-stream, 0.1), VDD)
    turn = (inverted["tone_phase_deg"] - normal["tone_phase_deg"]) % 360
    assert turn == pytest.approx(180, abs=5)
    assert inverted["tone_error_db"] == pytest.approx(normal["tone_error_db"], abs=0.01)


def test_swapped_input_turns_the_phase_by_180_degrees(stream):
    normal = measure(record(stream, 0.1), VDD)
    swapped = measure(record(stream, 0.1, invert_input=True), VDD)
    assert (swapped["tone_phase_deg"] - normal["tone_phase_deg"]) % 360 == pytest.approx(180, abs=5)


def test_bit_taken_before_the_next_rising_edge(stream):
    # A late launch (after the falling edge) must still read the same bits; sampling at the
    # falling edge or just after the rising edge would slip one bit, which is 90 degrees at fs/4.
    early = measure(record(stream, 0.1, launch=0.2), VDD)
    late = measure(record(stream, 0.1, launch=0.7), VDD)
    assert late["tone_phase_deg"] == pytest.approx(early["tone_phase_deg"], abs=2)
    assert late["tone_error_db"] == pytest.approx(early["tone_error_db"], abs=0.01)


def test_one_bit_slip_is_seen_as_90_degrees(stream):
    normal = measure(record(stream, 0.1), VDD)
    slipped = measure(record(np.r_[stream[0], stream[:-1]], 0.1), VDD)
    assert abs(((slipped["tone_phase_deg"] - normal["tone_phase_deg"]) % 360) - 270) < 5 or \
        abs(((slipped["tone_phase_deg"] - normal["tone_phase_deg"]) % 360) - 90) < 5


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_record(str(tmp_path / "absent.dat"))


def test_missing_column_fails(tmp_path, stream):
    path = tmp_path / "nobit.dat"
    write(path, record(stream[:330], 0.1), columns=("time", "clkv", "vinv"))
    with pytest.raises(MeasureError, match="bitv"):
        read_record(str(path))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time clkv bitv vinv\n0 0 0 0\n1e-11 0 1.2x 0\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_record(str(path))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_record(str(path))


def test_short_record_fails(stream):
    with pytest.raises(MeasureError, match="rising clock edges"):
        measure(record(stream[:100], 0.1), VDD)


def test_post_script_prints_figures(tmp_path, stream):
    path = tmp_path / "modulator.dat"
    write(path, record(stream, 0.1))
    done = subprocess.run([sys.executable, POST, "--data", str(path), "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "tone_error_db = " in done.stdout


@pytest.mark.parametrize("case", ["absent", "garbled", "short", "novdd"])
def test_post_script_fails_on_bad_input(tmp_path, stream, case):
    path = tmp_path / "modulator.dat"
    arguments = ["--data", str(path), "--vdd", "1.2"]
    if case == "garbled":
        path.write_text("time clkv bitv vinv\n0 0 nan 0\n")
    elif case == "short":
        write(path, record(stream[:50], 0.1))
    elif case == "novdd":
        write(path, record(stream, 0.1))
        arguments = ["--data", str(path)]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, POST, *arguments], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "error" in done.stderr


def load_testmode():
    spec = importlib.util.spec_from_file_location("testmode", os.path.join(ROOT, "benches", "testmode.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("centres", [{14: 99.2e6, 15: 100.5e6}, {15: 100.5e6, 14: 99.2e6},
                                     {14: 100.6e6, 15: 99.1e6}, {15: 99.1e6, 14: 100.6e6}])
def test_nearest_cap_code_in_either_order(centres):
    expected = min(centres, key=lambda code: abs(centres[code] - 100e6))
    assert load_testmode().nearest_code(centres) == expected


def test_crossing_frequency(tmp_path):
    time = np.arange(0, 800e-9, 20e-12)
    path = tmp_path / "osc.dat"
    path.write_text("\n".join(f"{t:.6e} {math.sin(2 * math.pi * 101.3e6 * t + 0.2):.6e}" for t in time) + "\n")
    found = load_testmode().crossing_frequency(str(path), 100e-9, 790e-9)
    assert found == pytest.approx(101.3e6, rel=1e-4)


# Running-loop supply rejection

KEEP = 1024
SIGNAL_BIN = KEEP // 4 + 5
RIPPLE_BIN = KEEP // 4 - 3
SIGNAL_HZ = SIGNAL_BIN * 400e6 / KEEP
RIPPLE_HZ = RIPPLE_BIN * 400e6 / KEEP
SUPPLY_COLUMNS = COLUMNS + ("supv",)


def feedback_bits(tones, count):
    """Error-feedback modulator with NTF 1 + z^-2 and unit STF; tones are (amplitude, bin of KEEP, phase)."""
    steps = np.arange(count)
    signal = sum(amplitude * np.sin(2 * np.pi * index / KEEP * steps + phase) for amplitude, index, phase in tones)
    bits = np.zeros(count)
    error = np.zeros(count + 2)
    for index in range(count):
        wanted = signal[index] + error[index]
        bits[index] = 1.0 if wanted >= 0 else -1.0
        error[index + 2] = bits[index] - wanted
    return bits


def supply_record(bits, input_amplitude, ripple_amplitude, step=STEP):
    data = record(bits, input_amplitude, step=step)
    time = data["time"]
    data["vinv"] = input_amplitude * np.sin(2 * np.pi * SIGNAL_HZ * (time - 1.0e-9) + 0.3)
    data["supv"] = VDD + ripple_amplitude * np.sin(2 * np.pi * RIPPLE_HZ * time + 1.1)
    return data


@pytest.fixture(scope="module")
def rippled():
    # a ripple tone of 0.02 FS from 0.1 V of ripple is 27.96 dB of rejection
    return feedback_bits([(0.25, SIGNAL_BIN, 0.3), (0.02, RIPPLE_BIN, 1.1)], 64 + KEEP + 2)


def test_supply_rejection_known_answer(rippled):
    result = supply_rejection(supply_record(rippled, 0.05, 0.1), VDD, KEEP, SIGNAL_HZ, RIPPLE_HZ)
    print(f"psr_tran_db = {result['psr_tran_db']:.2f}, resolved_db = {result['resolved_db']:.1f}")
    assert result["psr_tran_db"] == pytest.approx(20 * math.log10(25), abs=0.5)
    assert result["tone_error_db"] == pytest.approx(0, abs=0.2)
    assert result["resolved_db"] > 15


def test_doubled_ripple_and_doubled_input_move_the_rejection_opposite_ways(rippled):
    nominal = supply_rejection(supply_record(rippled, 0.05, 0.1), VDD, KEEP, SIGNAL_HZ, RIPPLE_HZ)
    ripple = supply_rejection(supply_record(rippled, 0.05, 0.2), VDD, KEEP, SIGNAL_HZ, RIPPLE_HZ)
    signal = supply_rejection(supply_record(rippled, 0.1, 0.1), VDD, KEEP, SIGNAL_HZ, RIPPLE_HZ)
    assert ripple["psr_tran_db"] - nominal["psr_tran_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert signal["psr_tran_db"] - nominal["psr_tran_db"] == pytest.approx(-20 * math.log10(2), abs=0.02)


def test_bits_without_ripple_leave_the_tone_unresolved():
    bits = feedback_bits([(0.25, SIGNAL_BIN, 0.3)], 64 + KEEP + 2)
    result = supply_rejection(supply_record(bits, 0.05, 0.1), VDD, KEEP, SIGNAL_HZ, RIPPLE_HZ)
    assert result["resolved_db"] < 10


def test_swapped_tone_frequencies_fail(rippled):
    with pytest.raises(MeasureError, match="no input tone"):
        supply_rejection(supply_record(rippled, 0.05, 0.1), VDD, KEEP, RIPPLE_HZ, SIGNAL_HZ)


def test_ripple_off_its_bin_fails(rippled):
    with pytest.raises(MeasureError, match="not on a bin"):
        supply_rejection(supply_record(rippled, 0.05, 0.1), VDD, KEEP, SIGNAL_HZ, RIPPLE_HZ + 200e3)


def test_ripple_on_the_folded_third_harmonic_fails(rippled):
    third = KEEP // 4 - 3 * (SIGNAL_BIN - KEEP // 4)
    with pytest.raises(MeasureError, match="third harmonic"):
        supply_rejection(supply_record(rippled, 0.05, 0.1), VDD, KEEP, SIGNAL_HZ, third * 400e6 / KEEP)


def test_record_shorter_than_the_kept_bits_fails(rippled):
    with pytest.raises(MeasureError, match="rising clock edges"):
        supply_rejection(supply_record(rippled[:600], 0.05, 0.1), VDD, KEEP, SIGNAL_HZ, RIPPLE_HZ)


def test_record_without_supply_column_fails(tmp_path, rippled):
    path = tmp_path / "nosupply.dat"
    write(path, supply_record(rippled[:80], 0.05, 0.1))
    with pytest.raises(MeasureError, match="supv"):
        read_columns(str(path), SUPPLY_COLUMNS)


def run_psr_post(path, *extra):
    arguments = ["--data", str(path), "--vdd", "1.2", "--keep", str(KEEP),
                 "--signal-bin", str(SIGNAL_BIN), "--ripple-bin", str(RIPPLE_BIN), *extra]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, PSR_POST, *arguments], capture_output=True, text=True, env=environment)


def test_psr_post_script_prints_figures(tmp_path, rippled):
    path = tmp_path / "psr_tran.dat"
    write(path, supply_record(rippled, 0.05, 0.1, step=50e-12), columns=SUPPLY_COLUMNS)
    done = run_psr_post(path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["psr_tran_db"]) == pytest.approx(20 * math.log10(25), abs=0.5)
    assert float(figures["resolved_db"]) > 15


def test_psr_post_script_fails_when_the_tone_is_not_resolved(tmp_path):
    path = tmp_path / "psr_tran.dat"
    bits = feedback_bits([(0.25, SIGNAL_BIN, 0.3)], 64 + KEEP + 2)
    write(path, supply_record(bits, 0.05, 0.1, step=50e-12), columns=SUPPLY_COLUMNS)
    done = run_psr_post(path)
    assert done.returncode != 0
    assert "not resolved" in done.stderr
    assert "psr_tran_db" not in done.stdout


@pytest.mark.parametrize("case", ["absent", "garbled", "short", "nosupply", "badvdd"])
def test_psr_post_script_fails_on_bad_input(tmp_path, rippled, case):
    path = tmp_path / "psr_tran.dat"
    extra = []
    if case == "garbled":
        path.write_text("time clkv bitv vinv supv\n0 0 0 0 1.2\n5e-11 0 1.2 0 x\n")
    elif case == "short":
        write(path, supply_record(rippled[:400], 0.05, 0.1, step=50e-12), columns=SUPPLY_COLUMNS)
    elif case == "nosupply":
        write(path, supply_record(rippled, 0.05, 0.1, step=50e-12))
    elif case == "badvdd":
        write(path, supply_record(rippled, 0.05, 0.1, step=50e-12), columns=SUPPLY_COLUMNS)
        extra = ["--vdd", "nan"]
    done = run_psr_post(path, *extra)
    assert done.returncode != 0
    assert "error" in done.stderr


# Bench inputs from arguments and the run's environment
def test_bench_inputs_from_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    data, vdd = bench_inputs(None, None, "record.dat")
    assert data == str(tmp_path / "record.dat")
    assert vdd == 1.08


def test_bench_inputs_arguments_win(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert bench_inputs("given.dat", 1.32, "record.dat") == ("given.dat", 1.32)


def test_bench_inputs_missing_or_garbled(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        bench_inputs(None, 1.2, "record.dat")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        bench_inputs("given.dat", None, "record.dat")
    monkeypatch.setenv("SIGNOFF_VDD", "1,2 V")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        bench_inputs("given.dat", None, "record.dat")
    with pytest.raises(MeasureError, match="out of range"):
        bench_inputs("given.dat", 12.0, "record.dat")


def test_shorter_record_keeps_its_scale_and_length():
    print("test_spectrum: 128 kept bits, a factor of two in the input, and a record too short for 256")
    bits, _ = bandpass_bits(0.5, 200)
    single = measure(record(bits, 0.1), VDD, keep=128)["tone_error_db"]
    double = measure(record(bits, 0.2), VDD, keep=128)["tone_error_db"]
    assert double - single == pytest.approx(-6.02, abs=0.02)
    with pytest.raises(MeasureError):
        measure(record(bits, 0.1), VDD, keep=256)
