import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import spectrum  # noqa: E402

RATE = 10e6
POINTS = 65536
BIN = RATE / POINTS


def tone(cycles, amplitude, points=POINTS):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + 0.3)


def noise(sigma, seed=1, points=POINTS):
    return np.random.default_rng(seed).normal(0.0, sigma, points)


def band_noise_share(points=POINTS, band_hz=200e3):
    # noise bins in the band: all bins up to band_hz, less DC's lobe and the signal's lobe
    bins = int(band_hz / (RATE / points)) + 1
    return (bins - spectrum.DC_BINS - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)) / (points / 2)


def test_sine_in_white_noise():
    amplitude, sigma = 0.5, 2e-3
    result = spectrum.analyse(tone(401, amplitude) + noise(sigma), RATE, 200e3)
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * band_noise_share()))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert result["signal_frequency_hz"] == pytest.approx(401 * BIN)


def test_window_power_scaling():
    # a sine's bins add up to A^2/2 and white noise gives its variance over the
    # band's share of the bins; the window's noise bandwidth (about 2 bins for
    # blackman-harris) taken wrongly would miss one of them by a factor of 2
    amplitude, sigma = 0.25, 1e-2
    result = spectrum.analyse(tone(397, amplitude) + noise(sigma, seed=7), RATE, 200e3)
    assert result["signal_power"] == pytest.approx(amplitude ** 2 / 2, rel=0.02)
    assert result["noise_power"] == pytest.approx(sigma ** 2 * band_noise_share(), rel=0.1)

    frequencies, power = spectrum.power_spectrum(noise(sigma, seed=9), RATE)
    assert power[1:-1].sum() == pytest.approx(sigma ** 2, rel=0.02)


def test_tone_inside_the_band_counts_as_distortion():
    main = tone(401, 0.5) + noise(1e-5)
    inside = spectrum.analyse(main + tone(int(195e3 / BIN), 0.005), RATE, 200e3)
    assert inside["sndr_db"] == pytest.approx(40.0, abs=0.1)


def test_tone_outside_the_band_is_not_noise():
    main = tone(401, 0.5) + noise(1e-5)
    clean = spectrum.analyse(main, RATE, 200e3)["sndr_db"]
    outside = spectrum.analyse(main + tone(int(205e3 / BIN), 0.005), RATE, 200e3)["sndr_db"]
    assert clean > 80
    assert outside == pytest.approx(clean, abs=0.1)


@pytest.mark.parametrize("low, high", [(0.5, 0.05), (0.05, 0.5)])
def test_largest_tone_is_the_signal_in_either_order(low, high):
    samples = tone(101, low) + tone(1201, high) + noise(1e-5)
    result = spectrum.analyse(samples, RATE, 200e3)
    larger = 101 if low > high else 1201
    assert result["signal_frequency_hz"] == pytest.approx(larger * BIN)
    assert result["sndr_db"] == pytest.approx(20.0, abs=0.1)


def test_codes_map_to_levels():
    codes = np.array([0, 15, 7, 8] * 256)
    levels = spectrum.codes_to_levels(codes)
    assert list(levels[:4]) == [-15 / 16, 15 / 16, -1 / 16, 1 / 16]


def test_sndr_of_codes():
    # a 16-level quantizer behind a dither of one step rms leaves white error of
    # step^2 + step^2/12
    step = 1 / 8
    samples = tone(401, 0.5) + noise(step, seed=3)
    codes = np.clip(np.floor(samples * 8 + 8), 0, 15).astype(int)
    expected = 10 * np.log10(0.125 / ((step ** 2 + step ** 2 / 12) * band_noise_share()))
    assert spectrum.sndr_db(codes) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("record", [
    None,
    [],
    np.zeros(100),
    "0123" * 1000,
    3.0,
    np.zeros((2, 4096)),
    np.array(["1"] * 4096),
    np.array([1 + 2j] * 4096),
    [0.1, "x"] * 2048,
])
def test_bad_records_fail(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record)


def test_non_finite_record_fails():
    samples = tone(401, 0.5)
    samples[1000] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="finite"):
        spectrum.analyse(samples)
    samples[1000] = np.inf
    with pytest.raises(spectrum.SpectrumError, match="finite"):
        spectrum.analyse(samples)


@pytest.mark.parametrize("codes", [
    np.array([0, 16] * 2048),
    np.array([-1, 3] * 2048),
    np.array([0.5, 3] * 2048),
])
def test_garbled_codes_fail(codes):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(codes)


def test_record_without_signal_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(np.zeros(4096))
