"""Bitstream spectrum measurement"""

import math
import os

import numpy as np

FULL_SCALE = 0.2
CLOCK_HZ = 400e6
TONE_HZ = 100e6
SKIP_BITS = 64
KEEP_BITS = 256
COLUMNS = ("time", "clkv", "bitv", "vinv")


class MeasureError(Exception):
    pass


def bench_inputs(data, vdd, default_name):
    """Record path and supply from the arguments, or else from the signoff run's environment."""
    if data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no --data and no SIGNOFF_DIR")
        data = os.path.join(folder, default_name)
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        try:
            vdd = float(text)
        except (TypeError, ValueError):
            raise MeasureError(f"no --vdd and SIGNOFF_VDD is {text!r}") from None
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"supply {vdd} V is out of range")
    return data, vdd


def read_record(path):
    return read_columns(path, COLUMNS)


def read_columns(path, columns):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")

    # locate named columns
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks column(s) {', '.join(missing)}; header is {names}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} has no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    record = {name: data[:, names.index(name)] for name in columns}
    if "time" in record and np.any(np.diff(record["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return record


def rising_edges(time, clock, threshold):
    below = clock[:-1] < threshold
    above = clock[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(record, vdd, keep=KEEP_BITS):
    """Take each bit just before the next rising edge, so it is the bit that edge launched."""
    threshold = vdd / 2
    edges = rising_edges(record["time"], record["clkv"], threshold)
    if len(edges) < SKIP_BITS + keep + 1:
        raise MeasureError(f"only {len(edges)} rising clock edges, need {SKIP_BITS + keep + 1}")
    period = float(np.median(np.diff(edges)))
    instants = edges[1:] - 0.1 * period
    levels = np.interp(instants, record["time"], record["bitv"])
    bits = np.where(levels > threshold, 1.0, -1.0)
    return bits, edges[:-1], period


def tone_phasor(samples, rate, frequency):
    """Complex amplitude of a tone from a Hann-windowed DFT, summed over the tone's bins."""
    count = len(samples)
    window = np.hanning(count)
    spectrum = np.fft.fft(samples * window) / (window.sum() / 2)
    centre = frequency / rate * count
    bin_index = int(round(centre))
    lower, upper = max(bin_index - 1, 1), min(bin_index + 1, count // 2 - 1)
    bins = spectrum[lower:upper + 1]
    # Hann main lobe: power over three bins is 1.5 times the tone's power
    power = float(np.sum(np.abs(bins) ** 2)) / 1.5
    return math.sqrt(power), float(np.angle(spectrum[bin_index]))


def fit_sine(time, values, frequency):
    """Least-squares amplitude and phase of a sine of known frequency, with offset."""
    basis = np.column_stack([np.cos(2 * np.pi * frequency * time),
                             np.sin(2 * np.pi * frequency * time),
                             np.ones_like(time)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(cosine, sine), math.atan2(-sine, cosine)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def measure(record, vdd, bandwidth=1e6, keep=KEEP_BITS):
    bits, edges, period = sample_bits(record, vdd, keep)
    kept = bits[SKIP_BITS:SKIP_BITS + keep]
    start = edges[SKIP_BITS + 1]
    rate = 1.0 / period

    # bit tone, phase referred to the first kept sample
    bit_amplitude, bit_phase = tone_phasor(kept, rate, TONE_HZ)

    # input tone over the same span, phase at the same instant
    span = (record["time"] >= start) & (record["time"] < start + keep * period)
    if np.count_nonzero(span) < 16:
        raise MeasureError("too few input samples in the analysis span")
    input_amplitude, input_phase = fit_sine(record["time"][span] - start, record["vinv"][span], TONE_HZ)
    if input_amplitude <= 0:
        raise MeasureError("no input tone found")

    tone_error_db = 20 * math.log10(bit_amplitude) - 20 * math.log10(input_amplitude / FULL_SCALE)
    tone_phase_deg = wrap_degrees(math.degrees(bit_phase - input_phase))
    sndr = sndr_estimate(kept, rate, TONE_HZ, bandwidth)
    return {"tone_error_db": tone_error_db, "tone_phase_deg": tone_phase_deg, "sndr_est_db": sndr,
            "bits": kept, "rate": rate}


def sndr_estimate(bits, rate, frequency, bandwidth):
    """In-band SNDR of a short record; the channel is narrower than one bin, so this is an estimate."""
    count = len(bits)
    window = np.hanning(count)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    freqs = np.arange(len(power)) * rate / count
    bin_index = int(round(frequency / rate * count))
    signal = power[bin_index - 1:bin_index + 2].sum()
    half = max(bandwidth / 2, rate / count * 3)
    band = np.abs(freqs - frequency) <= half
    noise = power[band].sum() - signal
    if noise <= 0:
        return float("inf")
    return 10 * math.log10(signal / noise)


def spectrum_dbfs(bits, rate):
    count = len(bits)
    window = np.hanning(count)
    amplitude = np.abs(np.fft.rfft(bits * window)) / (window.sum() / 2)
    freqs = np.arange(len(amplitude)) * rate / count
    return freqs, 20 * np.log10(np.maximum(amplitude, 1e-12))


def bin_level(bits, bin_index, exclude=(), reach=12):
    """Hann level of one bin and the median level of the bins within reach of it, in dBFS.

    The bin's own main lobe and the main lobes of the bins in exclude are left out of the median.
    """
    _, level = spectrum_dbfs(bits, 1.0)
    lower, upper = bin_index - reach, bin_index + reach
    if lower < 1 or upper >= len(level):
        raise MeasureError(f"bin {bin_index} lies within {reach} bins of the spectrum's ends")
    neighbours = [index for index in range(lower, upper + 1)
                  if abs(index - bin_index) > 1 and all(abs(index - other) > 2 for other in exclude)]
    return float(level[bin_index]), float(np.median(level[neighbours]))


def supply_rejection(record, vdd, keep, signal_hz, ripple_hz):
    """Input-referred rejection of supply ripple in the running loop, from one record with a supply column."""
    count = len(rising_edges(record["time"], record["clkv"], vdd / 2))
    if count < SKIP_BITS + keep + 1:
        raise MeasureError(f"only {count} rising clock edges, need {SKIP_BITS + keep + 1}")
    bits, edges, period = sample_bits(record, vdd)
    kept = bits[SKIP_BITS:SKIP_BITS + keep]
    start = edges[SKIP_BITS + 1]
    rate = 1.0 / period

    # place both tones on bins
    bins = {}
    for name, frequency in (("signal", signal_hz), ("ripple", ripple_hz)):
        position = frequency / rate * keep
        if abs(position - round(position)) > 0.01:
            raise MeasureError(f"{name} at {frequency / 1e6:.6f} MHz is {position:.3f} bins, not on a bin of {keep}")
        bins[name] = int(round(position))
    if abs(bins["signal"] - bins["ripple"]) < 4:
        raise MeasureError(f"signal bin {bins['signal']} and ripple bin {bins['ripple']} are under 4 bins apart")
    third = 3 * bins["signal"] % keep
    third = min(third, keep - third)
    if abs(third - bins["ripple"]) < 3:
        raise MeasureError(f"ripple bin {bins['ripple']} lies on the signal's folded third harmonic (bin {third})")

    # input and supply amplitudes over the kept span
    span = (record["time"] >= start) & (record["time"] < start + keep * period)
    if np.count_nonzero(span) < 16:
        raise MeasureError("too few samples in the analysis span")
    time = record["time"][span] - start
    input_amplitude, _ = fit_sine(time, record["vinv"][span], signal_hz)
    ripple_amplitude, _ = fit_sine(time, record["supv"][span], ripple_hz)
    if input_amplitude < 1e-4:
        raise MeasureError(f"no input tone at {signal_hz / 1e6:.6f} MHz ({input_amplitude:.3g} V)")
    if ripple_amplitude < 1e-4:
        raise MeasureError(f"no supply ripple at {ripple_hz / 1e6:.6f} MHz ({ripple_amplitude:.3g} V)")

    # both tones in the bitstream
    signal_tone, _ = tone_phasor(kept, rate, signal_hz)
    ripple_dbfs, noise_dbfs = bin_level(kept, bins["ripple"], exclude=[bins["signal"], third])
    ripple_tone = 10 ** (ripple_dbfs / 20)

    psr_db = 20 * math.log10((signal_tone / input_amplitude) / (ripple_tone / ripple_amplitude))
    tone_error_db = 20 * math.log10(signal_tone) - 20 * math.log10(input_amplitude / FULL_SCALE)
    return {"psr_tran_db": psr_db, "resolved_db": ripple_dbfs - noise_dbfs, "ripple_dbfs": ripple_dbfs,
            "noise_dbfs": noise_dbfs, "tone_error_db": tone_error_db, "input_v": input_amplitude,
            "ripple_v": ripple_amplitude, "bins": bins, "rate": rate}
