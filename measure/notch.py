"""Notch and in-band noise of a bitstream"""

import math

import numpy as np

from measure.spectrum import MeasureError

# Hann, because every bench tone sits on a bin of its record, where Hann's main lobe is three
# bins wide and leaves eight noise bins in 1 MHz at 4096 bits (a Blackman-Harris lobe leaves two)
LOBE_BINS = 2.0
HANN_SMEAR = 1.0 / 3.0
MIN_NOISE_BINS = 8
MIN_FIT_BINS = 8
TONE_MARGIN_DB = 10.0
SMOOTH_BINS = 2


def check_samples(bits, rate):
    try:
        samples = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("samples are not numbers") from None
    if samples.ndim != 1:
        raise MeasureError(f"samples have shape {samples.shape}, expected one dimension")
    if len(samples) < 64:
        raise MeasureError(f"only {len(samples)} samples, need 64 or more")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold NaN or infinite values")
    positive("sample rate", rate)
    return samples


def positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise MeasureError(f"{name} {value!r} is not a positive number")
    return number


def check_frequency(name, value, rate):
    if not positive(name, value) < rate / 2:
        raise MeasureError(f"{name} {value!r} is not below half the sample rate")


def power_spectrum(samples, rate):
    """One-sided Hann density in full-scale units per Hz, where a full-scale sine (amplitude 1) holds 1."""
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(samples * window)
    freqs = np.arange(len(spectrum)) * rate / count
    resolution = rate / count
    noise_bandwidth = count * np.sum(window ** 2) / np.sum(window) ** 2
    mean_square = 2 * np.abs(spectrum) ** 2 / np.sum(window) ** 2
    density = mean_square / (noise_bandwidth * resolution) / 0.5
    return freqs, density, resolution


def main_lobe(freqs, resolution, frequency):
    # Hann's lobe is open at two bins, where a tone on a bin leaves nothing, so a rate
    # read from the clock's edges must not pull those bins in by rounding
    return np.abs(freqs - frequency) < (LOBE_BINS - 1e-3) * resolution


def inband_sndr(bits, rate, signal_hz, bandwidth_hz=1e6):
    """In-band SNDR of a tone, with the noise integrated over the band around it."""
    samples = check_samples(bits, rate)
    check_frequency("signal", signal_hz, rate)
    positive("bandwidth", bandwidth_hz)
    freqs, density, resolution = power_spectrum(samples, rate)

    # split the band into the tone's lobe and noise
    lobe = main_lobe(freqs, resolution, signal_hz)
    band = np.abs(freqs - signal_hz) <= bandwidth_hz / 2
    noise_bins = band & ~lobe
    if np.count_nonzero(noise_bins) < MIN_NOISE_BINS:
        raise MeasureError(f"the {bandwidth_hz / 1e6:g} MHz band holds {np.count_nonzero(noise_bins)} noise bins "
                           f"of {resolution / 1e3:.1f} kHz, need {MIN_NOISE_BINS}")
    if lobe[0] or lobe[-1]:
        raise MeasureError(f"the tone at {signal_hz / 1e6:g} MHz lies too near the spectrum's ends")

    # integrate both
    signal = float(np.sum(density[lobe]) * resolution)
    noise_level = float(np.mean(density[noise_bins]))
    noise = noise_level * bandwidth_hz
    if noise <= 0:
        raise MeasureError("the band holds no noise")
    if density[lobe].max() < noise_level * 10 ** (TONE_MARGIN_DB / 10):
        raise MeasureError(f"no tone at {signal_hz / 1e6:g} MHz stands {TONE_MARGIN_DB:g} dB above the band's noise")

    signal_dbfs = 10 * math.log10(signal)
    noise_dbfs = 10 * math.log10(noise)
    return {"sndr_db": signal_dbfs - noise_dbfs, "signal_dbfs": signal_dbfs, "noise_dbfs": noise_dbfs}


def kept_bins(freqs, resolution, exclude_hz, selected):
    for frequency in exclude_hz:
        selected = selected & ~main_lobe(freqs, resolution, frequency)
    return selected


def coarse_notch(bits, rate, tone_hz, search_hz=6e6):
    """Lowest point of the density within search_hz of fs/4, averaged over 1 MHz, as a fit's start."""
    samples = check_samples(bits, rate)
    check_frequency("tone", tone_hz, rate)
    positive("search", search_hz)
    freqs, density, resolution = power_spectrum(samples, rate)
    usable = (np.abs(freqs - rate / 4) <= search_hz + 0.5e6) & (np.abs(freqs - tone_hz) >= 2 * resolution)
    candidates = np.nonzero(usable & (np.abs(freqs - rate / 4) <= search_hz))[0]
    if len(candidates) < 3:
        raise MeasureError(f"the record's bins of {resolution / 1e3:.0f} kHz are too coarse to find the notch")
    reach = max(1, int(round(0.5e6 / resolution)))
    averaged = []
    for index in candidates:
        window = slice(max(0, index - reach), index + reach + 1)
        averaged.append(np.mean(density[window][usable[window]]))
    return float(freqs[candidates[int(np.argmin(averaged))]])


def fit_notch(bits, rate, guess_hz=100e6, span_hz=4e6, exclude_hz=()):
    """Least-squares parabola slope*(f - notch_hz)**2 + floor through the smoothed density near the notch.

    floor is in full-scale units per Hz and slope in the same units per Hz squared.
    """
    samples = check_samples(bits, rate)
    check_frequency("guess", guess_hz, rate)
    positive("span", span_hz)
    for frequency in exclude_hz:
        check_frequency("excluded frequency", frequency, rate)
    freqs, density, resolution = power_spectrum(samples, rate)

    # keep the span less the excluded lobes
    span = np.abs(freqs - guess_hz) <= span_hz / 2
    keep = np.nonzero(kept_bins(freqs, resolution, exclude_hz, span))[0]
    if len(keep) < MIN_FIT_BINS:
        raise MeasureError(f"{len(keep)} bins remain in the {span_hz / 1e6:g} MHz span, need {MIN_FIT_BINS}")

    # average each kept bin with its kept neighbours
    centres, spreads, levels = [], [], []
    for index in keep:
        members = keep[np.abs(keep - index) <= SMOOTH_BINS]
        centres.append(freqs[members].mean())
        spreads.append(freqs[members].var())
        levels.append(density[members].mean())
    centres, spreads, levels = np.array(centres), np.array(spreads), np.array(levels)

    # Fit about the guess in MHz to keep the normal equations well scaled. A parabola
    # averaged over a bin group or smeared by the window gains slope times the group's
    # frequency variance plus a third of a bin squared, so that term is a regressor.
    offset = (centres - guess_hz) / 1e6
    smear = (spreads + HANN_SMEAR * resolution ** 2) / 1e12
    basis = np.column_stack([offset ** 2 + smear, offset, np.ones_like(offset)])

    # weight by the model's level, since the scatter of a density grows with it
    weights = 1.0 / np.maximum(levels, levels.max() * 1e-9)
    for _ in range(4):
        coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], levels * weights, rcond=None)
        model = basis @ coefficients
        weights = 1.0 / np.maximum(model, levels.max() * 1e-6)

    # read the parabola
    curvature, linear, constant = coefficients
    if not curvature > 0:
        raise MeasureError(f"the density near {guess_hz / 1e6:g} MHz does not rise away from a notch "
                           f"(slope {curvature / 1e12:.3g})")
    vertex = -linear / (2 * curvature)
    notch_hz = guess_hz + vertex * 1e6
    if abs(notch_hz - guess_hz) > span_hz / 2:
        raise MeasureError(f"the fitted notch at {notch_hz / 1e6:.3f} MHz lies outside the "
                           f"{span_hz / 1e6:g} MHz span about {guess_hz / 1e6:g} MHz")
    floor = constant - curvature * vertex ** 2
    return {"notch_hz": float(notch_hz), "floor": float(floor), "slope": float(curvature / 1e12)}


def band_density_db(bits, rate, centre_hz, inner_hz, outer_hz, exclude_hz=()):
    """Mean density in dB full scale per Hz over the bins from inner_hz to outer_hz either side of centre_hz."""
    samples = check_samples(bits, rate)
    check_frequency("centre", centre_hz, rate)
    freqs, density, resolution = power_spectrum(samples, rate)
    distance = np.abs(freqs - centre_hz)
    selected = kept_bins(freqs, resolution, exclude_hz, (distance >= inner_hz) & (distance <= outer_hz))
    if np.count_nonzero(selected) < 2:
        raise MeasureError(f"{np.count_nonzero(selected)} bins lie {inner_hz / 1e6:g} to {outer_hz / 1e6:g} MHz "
                           f"from {centre_hz / 1e6:g} MHz")
    return 10 * math.log10(float(np.mean(density[selected])))
