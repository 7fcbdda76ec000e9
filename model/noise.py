"""Noise of the clocked blocks, estimated from .noise spectra, and thermal kT/C."""

import numpy as np

BOLTZMANN = 1.380649e-23


def kt(temperature):
    """kT in joules at temperature in degrees C."""
    return BOLTZMANN * (temperature + 273.15)


def density_at(frequency, density, points):
    """Input-referred density (V/sqrt(Hz)) at points, log-log interpolated and held flat
    beyond the ends of the .noise sweep."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    points = np.clip(np.asarray(points, dtype=float), frequency[0], frequency[-1])
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def window_variance(frequency, density, window):
    """Variance of the input noise averaged over a window of window seconds.

    An integrating block (the amplifier charging CRES, the comparator's input pair
    charging its internal nodes) sees the input through a boxcar of that length, so
    the one-sided density is weighted by sinc^2(pi f T). Up to the end of the sweep.
    """
    grid = np.geomspace(frequency[0], frequency[-1], 20000)
    weight = np.sinc(grid * window) ** 2
    power = density_at(frequency, density, grid) ** 2 * weight
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))


def sampled_psd(frequency, density, window, rate, points, aliases=400):
    """One-sided PSD (V^2/Hz) at points in 0..rate/2 of the window averages taken once
    a conversion, with every alias up to aliases times the rate folded in."""
    points = np.asarray(points, dtype=float)
    shifts = rate * np.arange(-aliases, aliases + 1)
    total = np.zeros_like(points)
    for shift in shifts:
        f = np.abs(points + shift)
        inside = f <= frequency[-1]
        two_sided = np.where(inside, density_at(frequency, density, np.maximum(f, frequency[0])) ** 2 / 2, 0.0)
        total += two_sided * np.sinc(f * window) ** 2
    return 2 * total


def coloured(psd, rate, rng, shape):
    """Gaussian sequences along the last axis of shape with one-sided PSD psd, given at
    the rfft frequencies of that length."""
    length = shape[-1]
    white = rng.standard_normal(shape)
    spectrum = np.fft.rfft(white, axis=-1) * np.sqrt(np.asarray(psd) * rate / 2)
    return np.fft.irfft(spectrum, n=length, axis=-1)
