"""Known-answer tests of the notch measurement"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.notch import band_density_db, coarse_notch, fit_notch, inband_sndr  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

RATE = 400e6
COUNT = 1 << 18
TONE_HZ = 1025 * RATE / 4096
ZERO_HZ = 100.3e6


def tone(amplitude, count=COUNT, frequency=TONE_HZ):
    return amplitude * np.sin(2 * np.pi * frequency / RATE * np.arange(count) + 0.3)


def white(deviation, count=COUNT, seed=7):
    return np.random.default_rng(seed).normal(0.0, deviation, count)


def deviation_for_snr(amplitude, snr_db, bandwidth):
    """White-noise deviation whose share of a one-sided band gives the SNR against a sine."""
    return math.sqrt(amplitude ** 2 / 2 / 10 ** (snr_db / 10) / (2 * bandwidth / RATE))


def notched(deviation, zero_hz=ZERO_HZ, count=COUNT, seed=11):
    """White noise through 1 + a z^-1 + z^-2, whose zeros lie on the unit circle at zero_hz."""
    noise = white(deviation, count + 2, seed)
    coefficient = -2 * math.cos(2 * math.pi * zero_hz / RATE)
    return noise[2:] + coefficient * noise[1:-1] + noise[:-2]


def notch_slope(deviation, zero_hz=ZERO_HZ):
    """Curvature of the filtered density at its zero, in full-scale units per Hz cubed."""
    angle = 2 * math.pi * zero_hz / RATE
    return 4 * deviation ** 2 / RATE * 4 * math.sin(angle) ** 2 * (2 * math.pi / RATE) ** 2


# In-band SNDR

def test_snr_of_tone_in_white_noise():
    bandwidth = 4e6
    samples = tone(0.5) + white(deviation_for_snr(0.5, 50.0, bandwidth))
    result = inband_sndr(samples, RATE, TONE_HZ, bandwidth)
    print(f"sndr_db = {result['sndr_db']:.2f}, signal_dbfs = {result['signal_dbfs']:.3f}")
    assert result["sndr_db"] == pytest.approx(50.0, abs=0.5)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert result["noise_dbfs"] == pytest.approx(20 * math.log10(0.5) - 50.0, abs=0.5)


def test_tone_levels_6_db_apart():
    noise = white(deviation_for_snr(0.5, 50.0, 1e6))
    full = inband_sndr(tone(0.5) + noise, RATE, TONE_HZ)
    half = inband_sndr(tone(0.25) + noise, RATE, TONE_HZ)
    step = 20 * math.log10(2)
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(step, abs=0.02)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(step, abs=0.05)


def test_doubled_noise_power_costs_3_db():
    deviation = deviation_for_snr(0.5, 50.0, 4e6)
    nominal = inband_sndr(tone(0.5) + white(deviation), RATE, TONE_HZ, 4e6)
    doubled = inband_sndr(tone(0.5) + white(deviation * math.sqrt(2)), RATE, TONE_HZ, 4e6)
    assert nominal["sndr_db"] - doubled["sndr_db"] == pytest.approx(10 * math.log10(2), abs=0.05)


def test_4096_bits_leave_eight_noise_bins_in_1_mhz():
    bits = np.sign(tone(0.5, 4096) + white(0.3, 4096))
    result = inband_sndr(bits, RATE, TONE_HZ)
    print(f"4096 bits: sndr_db = {result['sndr_db']:.1f}")
    assert math.isfinite(result["sndr_db"])


def test_short_record_fails():
    bits = np.sign(tone(0.5, 2048) + white(0.3, 2048))
    with pytest.raises(MeasureError, match="noise bins"):
        inband_sndr(bits, RATE, TONE_HZ)


def test_missing_tone_fails():
    with pytest.raises(MeasureError, match="no tone"):
        inband_sndr(white(0.1, 4096), RATE, TONE_HZ)


@pytest.mark.parametrize("samples", [np.r_[tone(0.5, 4095), np.nan], np.ones((2, 4096)), np.array([]),
                                     ["1", "x"] * 2048])
def test_garbled_samples_fail(samples):
    with pytest.raises(MeasureError):
        inband_sndr(samples, RATE, TONE_HZ)


@pytest.mark.parametrize("rate, signal, bandwidth", [(0.0, TONE_HZ, 1e6), (RATE, 300e6, 1e6),
                                                     (RATE, TONE_HZ, -1e6), (RATE, float("nan"), 1e6)])
def test_bad_settings_fail(rate, signal, bandwidth):
    with pytest.raises(MeasureError):
        inband_sndr(tone(0.5, 4096), rate, signal, bandwidth)


# Notch fit

@pytest.fixture(scope="module")
def shaped():
    """Notched noise with a white floor that meets its slope 0.7 MHz from the zero."""
    deviation = 0.1
    floor = notch_slope(deviation) * 0.7e6 ** 2
    floor_deviation = math.sqrt(floor * RATE / 4)
    return notched(deviation) + white(floor_deviation, seed=13), notch_slope(deviation), floor


def test_notch_of_shaped_noise(shaped):
    samples, slope, floor = shaped
    result = fit_notch(samples, RATE)
    print(f"notch_hz = {result['notch_hz'] / 1e6:.4f} MHz, slope ratio {result['slope'] / slope:.3f}, "
          f"floor ratio {result['floor'] / floor:.3f}")
    assert result["notch_hz"] == pytest.approx(ZERO_HZ, abs=0.1e6)
    assert result["slope"] == pytest.approx(slope, rel=0.2)
    assert result["floor"] == pytest.approx(floor, rel=0.3)


def test_excluded_tone_leaves_the_fit(shaped):
    samples, _, _ = shaped
    plain = fit_notch(samples, RATE)
    with_tone = fit_notch(samples + tone(0.5), RATE, exclude_hz=[TONE_HZ])
    assert with_tone["notch_hz"] == pytest.approx(plain["notch_hz"], abs=20e3)
    assert with_tone["floor"] == pytest.approx(plain["floor"], rel=0.1)


def test_floor_and_slope_levels(shaped):
    samples, slope, floor = shaped
    near = band_density_db(samples, RATE, ZERO_HZ, 0.0, 0.2e6)
    far = band_density_db(samples, RATE, ZERO_HZ, 3e6, 6e6)
    expected_far = 10 * math.log10(slope * (3e6 ** 2 + 3e6 * 6e6 + 6e6 ** 2) / 3 + floor)
    assert near == pytest.approx(10 * math.log10(floor), abs=1.0)
    assert far == pytest.approx(expected_far, abs=0.5)


def test_peak_fails():
    # a resonance instead of a notch
    noise = white(0.1, 1 << 14)
    peaked = np.zeros_like(noise)
    radius, angle = 0.99, 2 * math.pi * 100e6 / RATE
    for index in range(2, len(noise)):
        peaked[index] = noise[index] + 2 * radius * math.cos(angle) * peaked[index - 1] - radius ** 2 * peaked[index - 2]
    with pytest.raises(MeasureError, match="does not rise"):
        fit_notch(peaked, RATE)


def test_notch_outside_the_span_fails():
    with pytest.raises(MeasureError, match="outside"):
        fit_notch(notched(0.1, zero_hz=103.5e6, count=1 << 16), RATE)


def test_too_few_bins_fail():
    with pytest.raises(MeasureError, match="bins remain"):
        fit_notch(notched(0.1, count=1024), RATE, exclude_hz=[TONE_HZ])


def test_garbled_notch_input_fails():
    samples = notched(0.1, count=4096)
    samples[100] = np.inf
    with pytest.raises(MeasureError, match="NaN or infinite"):
        fit_notch(samples, RATE)


# Post script

POST = os.path.join(ROOT, "benches", "notch_post.py")
PERIOD = 2.5e-9
STEP = 125e-12
VDD = 1.2


def modulated_bits(count, zero_hz, amplitude=0.5, dither=0.01, seed=3):
    """Error-feedback modulator with NTF 1 + a z^-1 + z^-2, zeros at zero_hz, and the tone of bin 1025 of 4096."""
    coefficient = -2 * math.cos(2 * math.pi * zero_hz / RATE)
    signal = tone(amplitude, count)
    noise = white(dither, count, seed)
    error = np.zeros(count + 2)
    bits = np.zeros(count)
    for index in range(count):
        wanted = signal[index] + noise[index] + coefficient * error[index + 1] + error[index]
        bits[index] = 1.0 if wanted >= 0 else -1.0
        error[index + 2] = bits[index] - wanted
    return bits


def write_record(path, bits, columns=("time", "clkv", "bitv", "vinv", "supv"), input_amplitude=0.1):
    """Clock, each bit launched a fifth of a period after its edge, input and supply, as the bench writes them."""
    time = np.arange(0, (len(bits) + 1) * PERIOD, STEP)
    phase = (time - 1.25e-9) / PERIOD
    clock = np.where((time >= 1.25e-9) & (phase - np.floor(phase) < 0.5), VDD, 0.0)
    launched = np.clip(np.floor(phase - 0.2).astype(int) - 1, 0, len(bits) - 1)
    data = {"time": time, "clkv": clock, "bitv": np.where(bits[launched] > 0, VDD, 0.0),
            "vinv": input_amplitude * np.sin(2 * np.pi * TONE_HZ * time), "supv": np.full_like(time, VDD)}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(data[name] for name in columns)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def run_post(path, *extra):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, POST, "--data", str(path), *extra], capture_output=True, text=True,
                          env=environment)


@pytest.fixture(scope="module")
def record_path(tmp_path_factory):
    path = tmp_path_factory.mktemp("notch") / "notch.dat"
    write_record(path, modulated_bits(64 + 4096, 98.8e6))
    return path


def test_post_script_prints_sndr_and_notch(record_path):
    done = run_post(record_path)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    print(f"sndr_db = {figures['sndr_db']}, notch_mhz = {figures['notch_mhz']}")
    assert figures["notch_mhz"] == pytest.approx(98.8, abs=0.5)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.3)
    assert 35 < figures["sndr_db"] < 70


@pytest.mark.parametrize("case", ["absent", "garbled", "short", "nosupply", "level"])
def test_post_script_fails_on_bad_record(tmp_path, case):
    path = tmp_path / "notch.dat"
    if case == "garbled":
        path.write_text("time clkv bitv vinv supv\n0 0 0 0 1.2\n1.25e-10 0 1.2 0 ?\n")
    elif case == "short":
        write_record(path, modulated_bits(200, 99.0e6))
    elif case == "nosupply":
        write_record(path, modulated_bits(64 + 256, 99.0e6), columns=("time", "clkv", "bitv", "vinv"))
    elif case == "level":
        # a tone 12 dB under its input, as from a loop that is not modulating
        write_record(path, modulated_bits(64 + 4096, 99.0e6), input_amplitude=0.4)
    done = run_post(path)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert "sndr_db" not in done.stdout


def test_coarse_notch_finds_a_notch_5_mhz_off():
    print("test_notch: coarse minimum and fit of a notch at 95.0 MHz, outside a fit about 100 MHz")
    bits = modulated_bits(4096, 95.0e6)
    guess = coarse_notch(bits, RATE, TONE_HZ)
    assert guess == pytest.approx(95.0e6, abs=2e6)  # a start well inside the fit's 8 MHz span
    assert fit_notch(bits, RATE, guess, 8e6, exclude_hz=[TONE_HZ])["notch_hz"] == pytest.approx(95.0e6, abs=0.5e6)


def test_coarse_notch_fails_on_a_short_record_or_bad_settings():
    with pytest.raises(MeasureError):
        coarse_notch(modulated_bits(64, 100e6), RATE, TONE_HZ)
    with pytest.raises(MeasureError):
        coarse_notch(modulated_bits(4096, 100e6), RATE, TONE_HZ, search_hz=-1.0)

