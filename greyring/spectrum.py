"""Spectra of model code records: SNDR in a band, tone amplitudes, and input noise sequences."""

import numpy as np

from .waves import BadDump


def tone_bin(tone_hz, rate_hz, count):
    """The FFT bin of a coherent tone. A tone that falls between bins is an error."""
    cycles = tone_hz * count / rate_hz
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise BadDump(f"{tone_hz:g} Hz is not coherent with {count} samples at {rate_hz:g} Hz")
    return int(round(cycles))


def _spectrum(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 16 or not np.all(np.isfinite(record)):
        raise BadDump("a code record must hold at least 16 finite samples")
    return np.abs(np.fft.rfft(record - np.mean(record))) ** 2


def sndr_db(record, tone_hz, rate_hz, band_hz):
    """Tone power over everything else from the first bin up to band_hz, with no window (coherent tone)."""
    power = _spectrum(record)
    signal = tone_bin(tone_hz, rate_hz, len(record))
    top = int(np.floor(band_hz * len(record) / rate_hz))
    if signal > top:
        raise BadDump("the tone lies outside the band")
    rest = np.sum(power[1:top + 1]) - power[signal]
    if power[signal] <= 0 or rest <= 0:
        raise BadDump("the record holds no tone or no noise")
    return float(10 * np.log10(power[signal] / rest))


def tone_amplitude(record, tone_hz, rate_hz):
    """Peak amplitude of a coherent tone in the record."""
    power = _spectrum(record)
    return float(2 * np.sqrt(power[tone_bin(tone_hz, rate_hz, len(record))]) / len(record))


def noise_sequence(frequency, density, step, count, seed):
    """count samples at step seconds of Gaussian noise with the one-sided density (V/sqrt(Hz)) given on a
    frequency grid, held flat beyond its ends."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise BadDump("a noise density needs a rising frequency grid and no negative value")
    white = np.random.default_rng(seed).standard_normal(count)
    bins = np.fft.rfftfreq(count, step)
    shape = np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), density)
    return np.fft.irfft(np.fft.rfft(white) * shape * np.sqrt(0.5 / step), count)
