"""Clock measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from bootosc import measure
from waves import clock, square_edges

CASES = Path(__file__).parent / "cases"


def edges_of(time, value, vdd=1.2):
    return (measure.full_swing_edges(time, value, vdd, rising=True),
            measure.full_swing_edges(time, value, vdd, rising=False))


def test_frequency_of_a_50_mhz_clock():
    time, value = clock(square_edges(10e-9, 20e-9, 0.5, 30))
    rises, _ = edges_of(time, value)
    assert measure.final_frequency_hz(rises) == pytest.approx(50e6, rel=1e-3)


def test_duty_tells_high_from_low():
    time, value = clock(square_edges(10e-9, 20e-9, 0.3, 30))
    rises, falls = edges_of(time, value)
    assert measure.duty_pct(rises, falls) == pytest.approx(30.0, abs=0.1)


def test_edges_keep_their_direction():
    time, value = clock([10e-9, 16e-9, 30e-9, 36e-9])
    rises, falls = edges_of(time, value)
    assert rises == pytest.approx([10e-9, 30e-9], abs=2e-12)
    assert falls == pytest.approx([16e-9, 36e-9], abs=2e-12)


def test_edge_taken_in_one_sample():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    rises = measure.full_swing_edges(time, value, 1.2, rising=True)
    assert rises == pytest.approx([1.5e-9])


def test_runt_is_no_full_swing_edge():
    time = np.arange(0, 40e-9, 10e-12)
    value = np.where((time > 10e-9) & (time < 11e-9), 0.8, 0.0)
    value = np.where((time > 20e-9) & (time < 30e-9), 1.2, value)
    rises, falls = edges_of(time, value)
    assert len(rises) == 1 and rises[0] == pytest.approx(20e-9, abs=20e-12)
    assert len(falls) == 1 and falls[0] == pytest.approx(30e-9, abs=20e-12)


def test_settling_error_sees_a_late_slow_cycle():
    edges = square_edges(10e-9, 20e-9, 0.5, 40)
    # Stretch cycle 12 by 2%
    edges = [when + (0.4e-9 if when > edges[24] else 0) for when in edges]
    time, value = clock(edges)
    rises, _ = edges_of(time, value)
    assert measure.settling_error_pct(rises) == pytest.approx(100 * (1 - 20 / 20.4), rel=0.02)


def test_settling_ignores_cycles_before_the_tenth():
    edges = square_edges(10e-9, 20e-9, 0.5, 40)
    edges = [when + (2e-9 if when > edges[4] else 0) for when in edges]
    time, value = clock(edges)
    rises, _ = edges_of(time, value)
    assert measure.settling_error_pct(rises) < 0.05


def test_average_current_of_a_known_wave():
    time = np.linspace(0, 100e-9, 10001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 50e6 * time)
    assert measure.average_current(time, current, 0, 100e-9) == pytest.approx(1e-3, rel=1e-4)
    assert measure.average_current(time, 2 * current, 0, 100e-9) == pytest.approx(2e-3, rel=1e-4)


def test_average_current_window_must_lie_inside():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_current(time, time * 0, 5e-9, 20e-9)


def test_pulse_widths_find_the_short_one():
    time, value = clock([10e-9, 20e-9, 30e-9, 33e-9, 50e-9, 60e-9])
    rises = measure.crossing_times(time, value, 0.6, rising=True)
    falls = measure.crossing_times(time, value, 0.6, rising=False)
    widths = measure.pulse_widths(rises, falls)
    assert widths.min() == pytest.approx(3e-9, abs=2e-12)


def test_oscillation_start_after_a_slow_first_cycle():
    edges = [5e-9, 15e-9, 60e-9, 70e-9] + square_edges(80e-9, 20e-9, 0.5, 20)
    time, value = clock(edges)
    rises, _ = edges_of(time, value)
    assert measure.oscillation_start(rises) == pytest.approx(60e-9, abs=20e-12)


def test_too_few_edges_fail():
    time, value = clock(square_edges(10e-9, 20e-9, 0.5, 5))
    rises, falls = edges_of(time, value)
    with pytest.raises(measure.MeasureError):
        measure.final_frequency_hz(rises)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(rises, falls)


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_in_both_orders(order):
    frequencies = np.array([53.1, 52.0, 50.9, 49.6, 48.4])[::order]
    code, error = measure.best_code(frequencies, 50.0)
    assert frequencies[code] == 49.6
    assert error == pytest.approx(0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_in_both_orders(order):
    frequencies = np.array([55.0, 54.0, 52.0, 51.5])[::order]
    assert measure.largest_step_pct(frequencies) == pytest.approx(2.0 / 52.0 * 100)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_drift_in_both_orders(order):
    points = [("1.08 V -40 C", 50.5), ("1.32 V 105 C", 48.9), ("1.2 V 105 C", 49.5)]
    deviation, point = measure.worst_drift_pct(50.0, dict(points[::order]))
    assert point == "1.32 V 105 C"
    assert deviation == pytest.approx(2.2)


def test_trim_figures_refuse_missing_values():
    with pytest.raises(measure.MeasureError):
        measure.best_code([50.0, float("nan")], 50.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_step_pct([50.0])
    with pytest.raises(measure.MeasureError):
        measure.worst_drift_pct(50.0, {"1.08 V -40 C": 0.0})


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "osc.txt", ["v(clk)"])


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wrdata(CASES / "osc_garbled.txt", ["v(clk)"])


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(CASES / "osc_no_current.txt", ["v(clk)", "i(vvdd)"])


def test_pulses_and_runts_from_a_time():
    # Three 10 ns pulses, a 0.07 ns runt that reaches mid-swing only, and a pulse of 4 ns
    edges = [10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 65e-9, 65.07e-9, 70e-9, 74e-9]
    time, value = clock(edges)
    widths, runts = measure.pulses_and_runts(time, value, 1.2)
    assert runts == 1
    assert np.min(widths) < 0.1e-9
    widths, runts = measure.pulses_and_runts(time, value, 1.2, after=66e-9)
    assert runts == 0
    assert widths == pytest.approx([4e-9], abs=0.01e-9)
