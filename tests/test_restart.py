"""Restart bench post script tests on synthetic runs"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from bootosc import measure, restart_post
from waves import clock, write

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 20e-9


def restart_run(folder, periods, first_edge, ramp=20e-9, en_at=None, runt_at=None):
    """vdd ramps from 0 V over ramp; en rises at en_at, or with vdd when en_at is None.

    The clock has a rising edge at first_edge and the given periods after it, at 50% duty.
    """
    edges, when = [], first_edge
    for period in periods:
        edges += [when, when + period / 2]
        when += period
    edges.append(when)
    if runt_at is not None:
        edges += [runt_at, runt_at + 0.07e-9]
    time, clk = clock(sorted(edges), end=when + 5e-9)
    supply = np.clip(time / ramp, 0, 1) * VDD
    en = supply.copy() if en_at is None else np.where(time < en_at, 0.0, VDD)
    write(folder / "restart.txt", {"time": time, "v(clk)": clk, "v(en)": en, "v(vdd)": supply})


def test_restart_known_answer(tmp_path):
    periods = [PERIOD] * 9 + [PERIOD * 1.02] + [PERIOD] * 20
    restart_run(tmp_path, periods, first_edge=531e-9, en_at=520e-9)
    found = restart_post.figures(tmp_path, VDD)
    assert found["first_edge_ns"] == pytest.approx(11.0, abs=0.02)
    assert found["settling_pct"] == pytest.approx(2.0, rel=1e-3)
    assert found["final_freq_mhz"] == pytest.approx(50.0, rel=1e-4)
    assert found["min_pulse_ns"] == pytest.approx(10.0, abs=0.01)
    assert found["runt_pulses"] == 0


def test_restart_counts_from_the_end_of_the_ramp_when_en_is_tied_high(tmp_path):
    restart_run(tmp_path, [PERIOD] * 30, first_edge=2.4e-6, ramp=2e-6)
    found = restart_post.figures(tmp_path, VDD)
    assert found["start_ns"] == pytest.approx(2000.0, abs=0.1)
    assert found["first_edge_ns"] == pytest.approx(400.0, abs=0.05)


def test_restart_ignores_cycles_before_the_tenth(tmp_path):
    periods = [PERIOD * 0.9, PERIOD * 1.1] + [PERIOD] * 28
    restart_run(tmp_path, periods, first_edge=531e-9, en_at=520e-9)
    found = restart_post.figures(tmp_path, VDD)
    assert found["settling_pct"] < 0.01
    assert found["overspeed_pct"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("late", [(1.02, 0.985), (0.985, 1.02)])
def test_restart_takes_the_worst_cycle_in_either_order(tmp_path, late):
    periods = [PERIOD] * 11 + [PERIOD * late[0]] + [PERIOD] * 3 + [PERIOD * late[1]] + [PERIOD] * 14
    restart_run(tmp_path, periods, first_edge=531e-9, en_at=520e-9)
    assert restart_post.figures(tmp_path, VDD)["settling_pct"] == pytest.approx(2.0, rel=1e-3)


def test_restart_counts_a_runt(tmp_path):
    restart_run(tmp_path, [PERIOD] * 30, first_edge=531e-9, en_at=520e-9, runt_at=531e-9 + 15.7 * PERIOD)
    found = restart_post.figures(tmp_path, VDD)
    assert found["runt_pulses"] == 1
    assert found["min_pulse_ns"] < 0.1


def test_restart_fails_on_too_few_cycles(tmp_path):
    restart_run(tmp_path, [PERIOD] * 12, first_edge=531e-9, en_at=520e-9)
    with pytest.raises(measure.MeasureError, match="fewer than 17"):
        restart_post.figures(tmp_path, VDD)


def test_restart_fails_when_the_supply_never_arrives(tmp_path):
    restart_run(tmp_path, [PERIOD] * 30, first_edge=531e-9, en_at=520e-9)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        restart_post.figures(tmp_path, 1.32)


def test_restart_fails_on_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        restart_post.figures(tmp_path, VDD)
    shutil.copy(CASES / "clk_en_garbled.txt", tmp_path / "restart.txt")
    with pytest.raises(measure.MeasureError):
        restart_post.figures(tmp_path, VDD)
