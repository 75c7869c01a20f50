"""Integration of noise densities from ngspice .noise runs."""

import numpy as np


def integrate_density(frequency, density, f_stop):
    """RMS value of a one-sided density (V/sqrt(Hz)) from DC to f_stop.

    Below the first point the density is taken as flat, and the band ends at
    f_stop by linear interpolation of the power density.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise ValueError("the density holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not frequency[0] < f_stop <= frequency[-1]:
        raise ValueError(f"f_stop {f_stop:g} Hz lies outside the swept band {frequency[0]:g} to {frequency[-1]:g} Hz")

    inside = frequency < f_stop
    band = np.append(frequency[inside], f_stop)
    level = np.append(power[inside], np.interp(f_stop, frequency, power))
    total = power[0] * frequency[0] + np.trapezoid(level, band)
    return float(np.sqrt(total))
