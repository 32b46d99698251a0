"""Period jitter estimate from noise spectra"""

import numpy as np

from .measure import MeasureError


def integrate(frequency, density):
    """Integral of a spectral density over frequency by the trapezoid rule."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise MeasureError("a noise spectrum needs at least two points of frequency and density")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)):
        raise MeasureError("a noise spectrum has a negative, unordered or missing point")
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


def ramp_voltage_rms(frequency, current_density, ramp_s, capacitance):
    """rms voltage that current noise (A^2/Hz, one-sided) leaves on a capacitor charged for ramp_s.

    Charging over a window T weights the noise by |sin(pi f T) / (pi f)|^2, which is T/2 for white noise.
    """
    frequency = np.asarray(frequency, float)
    weight = (np.sin(np.pi * frequency * ramp_s) / (np.pi * frequency)) ** 2
    return float(np.sqrt(integrate(frequency, np.asarray(current_density, float) * weight)) / capacitance)


def period_jitter_s(comparator_rms_v, ramp_rms_v, slope_v_per_s):
    """rms period jitter from two independent crossings a period."""
    if not slope_v_per_s > 0:
        raise MeasureError("the ramp slope must be positive")
    crossing = np.hypot(comparator_rms_v, ramp_rms_v) / slope_v_per_s
    return float(np.sqrt(2) * crossing)
