"""Jitter estimate tests"""

import numpy as np
import pytest

from bootosc import jitter
from bootosc.measure import MeasureError


def test_white_current_noise_on_a_ramp():
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 1e-24)
    rms = jitter.ramp_voltage_rms(frequency, density, 9e-9, 1.3e-12)
    assert rms == pytest.approx(np.sqrt(1e-24 * 9e-9 / 2) / 1.3e-12, rel=0.01)


def test_period_jitter_of_known_parts():
    # 0.18 mV and no ramp noise at 76 V/us: 2.37 ps a crossing, 3.35 ps a period
    assert jitter.period_jitter_s(0.18e-3, 0.0, 76e6) == pytest.approx(np.sqrt(2) * 0.18e-3 / 76e6)
    assert jitter.period_jitter_s(0.0, 0.18e-3, 76e6) == pytest.approx(np.sqrt(2) * 0.18e-3 / 76e6)


def test_flat_density_integrates_to_its_width():
    assert jitter.integrate([1.0, 11.0], [2.0, 2.0]) == pytest.approx(20.0)


def test_garbled_spectra_fail():
    with pytest.raises(MeasureError):
        jitter.integrate([1.0], [1.0])
    with pytest.raises(MeasureError):
        jitter.integrate([2.0, 1.0], [1.0, 1.0])
    with pytest.raises(MeasureError):
        jitter.integrate([1.0, 2.0], [1.0, float("nan")])
    with pytest.raises(MeasureError):
        jitter.period_jitter_s(1e-4, 1e-4, 0.0)
