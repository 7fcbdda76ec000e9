"""In-band SNDR and SFDR of a record of codes."""

import math

import numpy as np

RATE = 1e6
BAND = 31.25e3
POINTS = 2 ** 14
# 17 cycles in the record puts the tone on a bin (1.038 kHz, the nearest prime count to
# 1 kHz), so a Hann window holds it and each harmonic in three bins. Its sidelobes fall
# at 60 dB a decade, faster than the shaped noise rises, and its narrow main lobe keeps
# the scatter of the in-band noise estimate near 0.25 dB.
CYCLES = 17
TONE = CYCLES * RATE / POINTS
AMPLITUDE = 0.891
SETTLE = 512
LOBE = 1


class SpectrumError(Exception):
    pass


def window(points):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def tone(length, amplitude=AMPLITUDE, frequency=TONE, rate=RATE):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(length) / rate)


def tone_slope(length, amplitude=AMPLITUDE, frequency=TONE, rate=RATE):
    """Rate of change (V/s) of tone() at each of its points."""
    return 2 * np.pi * frequency * amplitude * np.cos(2 * np.pi * frequency * np.arange(length) / rate)


def power_spectrum(record):
    record = np.asarray(record, dtype=float)
    if record.ndim not in (1, 2) or record.shape[-1] != POINTS:
        raise SpectrumError(f"a record of {POINTS} points is needed, not shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    record = record - record.mean(axis=-1, keepdims=True)
    return np.abs(np.fft.rfft(record * window(POINTS), axis=-1)) ** 2


def figures(record, frequency=TONE, rate=RATE, band=BAND):
    """(sndr, sfdr) in dB of one record, or arrays of them for one record a row.

    The tone is the sum of the bins within LOBE of its frequency. Noise and distortion
    are the other in-band bins past LOBE from DC, scaled up for the bins left out, and
    the largest spur is the largest sum over LOBE bins either side of an in-band bin.
    """
    power = power_spectrum(record)
    bins = np.arange(power.shape[-1])
    resolution = rate / POINTS
    last = int(band / resolution)
    centre = frequency / resolution
    if centre - LOBE <= LOBE or centre + LOBE >= last:
        raise SpectrumError(f"a tone at {frequency:g} Hz leaves no room in the band")
    in_tone = np.abs(bins - centre) <= LOBE
    in_band = (bins > LOBE) & (bins <= last)
    others = in_band & ~in_tone
    signal = power[..., in_tone].sum(axis=-1)
    rest = power[..., others].sum(axis=-1) * (np.count_nonzero(bins[1:last + 1]) / np.count_nonzero(others))
    kernel = np.ones(2 * LOBE + 1)
    spurs = np.apply_along_axis(lambda row: np.convolve(row, kernel, mode="same"), -1, power * others)
    spur = spurs[..., others].max(axis=-1)
    if np.any(signal <= 0) or np.any(rest <= 0) or np.any(spur <= 0):
        raise SpectrumError("the record has no tone or no noise in the band")
    return 10 * np.log10(signal / rest), 10 * np.log10(signal / spur)


def worst(values):
    """Index and value of the lowest figure of a set of draws."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise SpectrumError("worst needs one finite figure a draw")
    index = int(np.argmin(values))
    return index, float(values[index])


def expected_sndr(amplitude, noise_rms, osr=RATE / 2 / BAND):
    """SNDR of a tone over white noise of noise_rms, counted in the band only."""
    return 10 * math.log10(amplitude ** 2 / 2 / (noise_rms ** 2 / osr))
