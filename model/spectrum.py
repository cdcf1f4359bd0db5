import numbers

import numpy as np

SHORTEST = 1024
DC_BINS = 4
SIGNAL_HALF_WIDTH = 4

# four-term blackman-harris, its main lobe four bins either side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class SpectrumError(Exception):
    pass


def record(samples):
    """The record as a 1-D float array, or SpectrumError."""
    if samples is None:
        raise SpectrumError("no record")
    if isinstance(samples, (str, bytes)) or isinstance(samples, numbers.Number):
        raise SpectrumError(f"a record must be a sequence of numbers, not {type(samples).__name__}")
    try:
        array = np.asarray(samples)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"garbled record: {error}") from error
    if array.ndim != 1:
        raise SpectrumError(f"a record must be one-dimensional, not of shape {array.shape}")
    if array.dtype.kind not in "iuf":
        raise SpectrumError(f"a record must hold numbers, not {array.dtype}")
    if len(array) < SHORTEST:
        raise SpectrumError(f"record of {len(array)} points, at least {SHORTEST} needed")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise SpectrumError("record holds values that are not finite")
    return array


def window(points):
    phase = 2 * np.pi * np.arange(points) / points
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def power_spectrum(samples, sample_rate):
    """One-sided power per bin, scaled by the window's power so that a sine's
    bins add up to A^2/2 and white noise of variance s^2 gives s^2 over the
    bins from DC to sample_rate/2."""
    samples = record(samples)
    points = len(samples)
    weights = window(points)
    transform = np.fft.rfft((samples - samples.mean()) * weights)
    power = 2 * np.abs(transform) ** 2 / (points * np.sum(weights ** 2))
    power[0] /= 2
    if points % 2 == 0:
        power[-1] /= 2
    frequencies = np.arange(len(power)) * sample_rate / points
    return frequencies, power


def analyse(samples, sample_rate=10e6, band_hz=200e3):
    """Signal, noise and distortion in the band from DC to band_hz. The signal is the
    largest bin in the band and its main lobe; DC's lobe is left out of the noise."""
    if not sample_rate > 0 or not 0 < band_hz <= sample_rate / 2:
        raise SpectrumError(f"band {band_hz} Hz does not fit a sample rate of {sample_rate} Hz")
    frequencies, power = power_spectrum(samples, sample_rate)
    band = frequencies <= band_hz
    band_bins = np.flatnonzero(band)
    if len(band_bins) <= DC_BINS + 2 * SIGNAL_HALF_WIDTH + 1:
        raise SpectrumError("record too short to resolve the band")

    searched = band_bins[band_bins >= DC_BINS]
    peak = searched[np.argmax(power[searched])]
    signal_bins = np.arange(max(DC_BINS, peak - SIGNAL_HALF_WIDTH), peak + SIGNAL_HALF_WIDTH + 1)
    signal = power[signal_bins].sum()

    noise_mask = band.copy()
    noise_mask[:DC_BINS] = False
    noise_mask[signal_bins] = False
    noise = power[noise_mask].sum()
    if not signal > 0:
        raise SpectrumError("no signal in the band")
    if not noise > 0:
        raise SpectrumError("no noise in the band, so the SNDR is unbounded")
    return {
        "signal_frequency_hz": frequencies[peak],
        "signal_power": signal,
        "noise_power": noise,
        "sndr_db": 10 * np.log10(signal / noise),
    }


def codes_to_levels(codes, levels=16):
    """Codes 0..levels-1 as fractions of full scale, (2n - levels + 1)/levels."""
    array = record(codes)
    if not isinstance(levels, numbers.Integral) or levels < 2:
        raise SpectrumError(f"levels must be a whole number of at least 2, not {levels!r}")
    if np.any(array != np.round(array)) or array.min() < 0 or array.max() > levels - 1:
        raise SpectrumError(f"codes must be whole numbers from 0 to {levels - 1}")
    return (2 * array - (levels - 1)) / levels


def sndr_db(codes, sample_rate=10e6, band_hz=200e3, levels=16):
    return analyse(codes_to_levels(codes, levels), sample_rate, band_hz)["sndr_db"]
