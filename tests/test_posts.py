"""Bench post script tests on synthetic runs"""

import numpy as np
import pytest

from bootosc import disable_post, measure, osc_post, recovery_post
from waves import clock, square_edges, write


def test_osc_figures(tmp_path):
    edges = square_edges(15e-9, 20e-9, 0.48, 40)
    time, clk = clock(edges)
    _, en = clock([5e-9], end=time[-1] + 1e-12, step=10e-12)
    current = -0.9e-3 * np.ones_like(time)
    write(tmp_path / "osc.txt", {"time": time, "v(clk)": clk, "v(en)": en[:len(time)], "i(vvdd)": current})
    found = osc_post.figures(tmp_path, 1.2)
    assert found["freq_mhz"] == pytest.approx(50.0, rel=1e-3)
    assert found["duty_pct"] == pytest.approx(48.0, abs=0.1)
    assert found["first_edge_ns"] == pytest.approx(10.0, abs=0.01)
    assert found["cycle10_error_pct"] < 0.05
    assert found["supply_ma"] == pytest.approx(0.9, rel=1e-3)


def test_osc_without_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        osc_post.figures(tmp_path, 1.2)


def test_disable_finds_a_runt(tmp_path):
    edges = square_edges(10e-9, 20e-9, 0.5, 3) + [75e-9, 76e-9] + square_edges(100e-9, 20e-9, 0.5, 3)
    time, clk = clock(edges, end=200e-9)
    _, en = clock([1e-9, 20e-9, 40e-9, 60e-9, 80e-9, 100e-9, 120e-9, 140e-9], end=200e-9)
    write(tmp_path / "disable.txt", {"time": time, "v(clk)": clk, "v(en)": en})
    found = disable_post.figures(tmp_path, 1.2)
    assert found["min_pulse_ns"] == pytest.approx(1.0, abs=0.01)


def test_disable_clean_pulses(tmp_path):
    edges = square_edges(10e-9, 20e-9, 0.5, 3) + square_edges(100e-9, 20e-9, 0.5, 3)
    time, clk = clock(edges, end=200e-9)
    _, en = clock([1e-9, 20e-9, 40e-9, 60e-9, 80e-9, 100e-9, 120e-9, 140e-9], end=200e-9)
    write(tmp_path / "disable.txt", {"time": time, "v(clk)": clk, "v(en)": en})
    assert disable_post.figures(tmp_path, 1.2)["min_pulse_ns"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("slow", ["q1", "q0"])
def test_recovery_takes_the_later_state(tmp_path, slow):
    for state in ("q1", "q0"):
        late = 40e-9 if state == slow else 0
        time, clk = clock([5e-9 + late] + square_edges(25e-9 + late, 20e-9, 0.5, 15), end=400e-9)
        write(tmp_path / f"recovery_{state}.txt", {"time": time, "v(clk)": clk})
    found = recovery_post.figures(tmp_path, 1.2)
    # The first period, 45 to 75 ns, is 30 ns, so steady oscillation starts at 75 ns
    assert found["start_ns"] == pytest.approx(75.0, abs=0.05)
