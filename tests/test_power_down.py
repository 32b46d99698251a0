"""Power-down bench post script tests on synthetic runs"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from bootosc import measure, pd_current_post, pd_disable_post, wake_post
from waves import clock, square_edges, write

CASES = Path(__file__).parent / "cases"
VDD = 1.2


# Power-down current

def pd_current_run(path, leak_ua, clk_high_at=None, standby=False):
    """Running to 60 ns, pd high from there (or low throughout in standby), a known current after 1 us."""
    time = np.arange(0.0, 2.0e-6 + 1e-9, 1e-9)
    current = np.where(time < 1e-6, -500e-6, -leak_ua * 1e-6)
    clk = np.zeros_like(time)
    if clk_high_at is not None:
        clk[time >= clk_high_at] = VDD
    pd = np.where((time < 60e-9) | standby, 0.0, VDD)
    write(path, {"time": time, "v(clk)": clk, "v(pd)": pd, "v(iref)": np.zeros_like(time), "i(vvdd)": current})


def test_pd_current_known_answer(tmp_path):
    pd_current_run(tmp_path / "pd_current_off.txt", 0.42)
    pd_current_run(tmp_path / "pd_current_on.txt", 20.42)
    pd_current_run(tmp_path / "standby_current.txt", 640.0, standby=True)
    found = pd_current_post.figures(tmp_path, VDD)
    assert found["supply_ua"] == pytest.approx(0.42, rel=1e-3)
    assert found["supply_source_on_ua"] == pytest.approx(20.42, rel=1e-3)
    assert found["standby_ua"] == pytest.approx(640.0, rel=1e-3)


def test_standby_fails_when_pd_is_high(tmp_path):
    pd_current_run(tmp_path / "pd_current_off.txt", 0.42)
    pd_current_run(tmp_path / "pd_current_on.txt", 20.42)
    pd_current_run(tmp_path / "standby_current.txt", 640.0)
    with pytest.raises(measure.MeasureError, match="not low in standby"):
        pd_current_post.figures(tmp_path, VDD)


def test_pd_current_fails_when_clk_runs(tmp_path):
    pd_current_run(tmp_path / "pd_current_off.txt", 0.42, clk_high_at=1.7e-6)
    pd_current_run(tmp_path / "pd_current_on.txt", 20.42)
    pd_current_run(tmp_path / "standby_current.txt", 640.0, standby=True)
    with pytest.raises(measure.MeasureError, match="clk is not low"):
        pd_current_post.figures(tmp_path, VDD)


def test_pd_current_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        pd_current_post.figures(tmp_path, VDD)
    pd_current_run(tmp_path / "pd_current_off.txt", 0.42)
    shutil.copy(CASES / "clk_en_garbled.txt", tmp_path / "pd_current_on.txt")
    with pytest.raises(measure.MeasureError):
        pd_current_post.figures(tmp_path, VDD)


# Wake-up

def wake_run(folder, late_periods, first_edge=520e-9, final_period=20e-9):
    """pd falls at 20 ns, the first edge comes at first_edge, periods of late_periods after 2 us."""
    wake = 20e-9
    edges, when = [], wake + first_edge
    while when < wake + 2e-6:
        edges += [when, when + final_period / 2]
        when += final_period
    for period in late_periods:
        edges += [when, when + period / 2]
        when += period
    edges.append(when)
    time, clk = clock(edges)
    pd = np.where(time < wake, VDD, 0.0)
    write(folder / "wake.txt", {"time": time, "v(clk)": clk, "v(pd)": pd})
    time, clk = clock(square_edges(10e-9, final_period, 0.5, 16))
    write(folder / "settled.txt", {"time": time, "v(clk)": clk, "v(pd)": np.zeros_like(time)})


@pytest.mark.parametrize("late", [[20.1e-9, 19.95e-9] + [20e-9] * 8, [19.95e-9] + [20e-9] * 8 + [20.1e-9]])
def test_wake_takes_the_worst_period_in_either_order(tmp_path, late):
    wake_run(tmp_path, late)
    found = wake_post.figures(tmp_path, VDD)
    assert found["first_edge_ns"] == pytest.approx(520.0, abs=0.05)
    assert found["settled_error_pct"] == pytest.approx(100 * (1 - 20 / 20.1), rel=2e-3)
    assert found["final_freq_mhz"] == pytest.approx(50.0, rel=1e-4)


def test_wake_fails_on_too_few_late_periods(tmp_path):
    wake_run(tmp_path, [20e-9] * 3)
    with pytest.raises(measure.MeasureError, match="fewer than 8"):
        wake_post.figures(tmp_path, VDD)


def test_wake_fails_without_the_settled_run(tmp_path):
    wake_run(tmp_path, [20e-9] * 10)
    (tmp_path / "settled.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        wake_post.figures(tmp_path, VDD)
    shutil.copy(CASES / "clk_en_garbled.txt", tmp_path / "settled.txt")
    with pytest.raises(measure.MeasureError):
        wake_post.figures(tmp_path, VDD)


# pd rising at eight phases

def drop_file(path, phase, period=20e-9, high=None, extra_low=None):
    """en at 5 ns, edges from 15 ns, pd at phase after the second rising edge.

    A drop in the high phase lets it end (after high, if given); a drop in the low phase stops clk at once.
    """
    first, second = 15e-9, 15e-9 + period
    drop = second + phase * period
    fall = second + (high if high is not None else period / 2)
    edges = [first, first + period / 2, second, fall]
    if extra_low is not None:
        edges += [fall + extra_low, fall + extra_low + 3e-9]
    end = max(drop, edges[-1]) + 40e-9
    time, clk = clock(sorted(edges), end=end)
    en = np.where(time < 5e-9, 0.0, VDD)
    pd = np.where(time < drop, 0.0, VDD)
    write(path, {"time": time, "v(clk)": clk, "v(en)": en, "v(pd)": pd})


def lost_file(path, forced_at=45e-9):
    time, clk = clock([1e-9, forced_at], end=100e-9)
    pd = np.where(time < 20e-9, 0.0, VDD)
    write(path, {"time": time, "v(clk)": clk, "v(en)": np.full_like(time, VDD), "v(pd)": pd})


def pd_disable_run(folder, highs=None, forced_at=45e-9):
    for index in range(8):
        phase = (2 * index + 1) / 16
        high = highs.get(index) if highs else None
        drop_file(folder / f"pd_drop{index + 1}.txt", phase, high=high)
    lost_file(folder / "pd_lost.txt", forced_at)


def test_pd_disable_known_answer(tmp_path):
    pd_disable_run(tmp_path)
    found = pd_disable_post.figures(tmp_path, VDD)
    assert found["min_pulse_ns"] == pytest.approx(10.0, abs=0.01)
    assert found["stop_lost_reference_ns"] == pytest.approx(25.0, abs=0.05)
    assert found["phase_span"] == pytest.approx(0.875, abs=0.002)
    assert found["runt_pulses"] == 0

    # The drop at 1/16 of a period waits longest for the high phase to end
    assert found["stop_running_ns"] == pytest.approx(20 * (0.5 - 1 / 16), abs=0.05)


def test_pd_disable_stop_known_answer(tmp_path):
    drop_file(tmp_path / "one.txt", 1 / 16)
    wave = measure.read_wrdata(tmp_path / "one.txt", ["v(clk)", "v(pd)"])
    assert pd_disable_post.stop_time(wave["time"], wave["v(clk)"], wave["v(pd)"], VDD) == pytest.approx(
        10e-9 - 20e-9 / 16, abs=0.05e-9)


@pytest.mark.parametrize("highs", [{0: 8.5e-9, 1: 9.0e-9}, {0: 9.0e-9, 1: 8.5e-9}])
def test_pd_disable_takes_the_shortest_pulse_in_either_order(tmp_path, highs):
    pd_disable_run(tmp_path, highs)
    assert pd_disable_post.figures(tmp_path, VDD)["min_pulse_ns"] == pytest.approx(8.5, abs=0.01)


@pytest.mark.parametrize("forced_at, worst", [(45e-9, 25.0), (70e-9, 50.0)])
def test_pd_disable_takes_the_longest_stop(tmp_path, forced_at, worst):
    pd_disable_run(tmp_path, forced_at=forced_at)
    found = pd_disable_post.figures(tmp_path, VDD)
    assert found["stop_ns"] == pytest.approx(worst, abs=0.05)


def test_pd_disable_fails_when_clk_runs_on(tmp_path):
    pd_disable_run(tmp_path)
    drop_file(tmp_path / "pd_drop4.txt", 7 / 16, extra_low=5e-9)
    with pytest.raises(measure.MeasureError, match="rises"):
        pd_disable_post.figures(tmp_path, VDD)


def test_pd_disable_stops_at_once_when_the_lost_reference_run_starts_low(tmp_path):
    pd_disable_run(tmp_path)
    time, clk = clock([200e-9], end=100e-9)
    pd = np.where(time < 20e-9, 0.0, VDD)
    write(tmp_path / "pd_lost.txt", {"time": time, "v(clk)": np.zeros_like(time), "v(en)": np.full_like(time, VDD), "v(pd)": pd})
    found = pd_disable_post.figures(tmp_path, VDD)
    assert found["stop_lost_reference_ns"] == 0.0
    assert found["lost_reference_clk_high"] == 0


def test_pd_disable_says_when_the_lost_reference_run_starts_high(tmp_path):
    pd_disable_run(tmp_path)
    assert pd_disable_post.figures(tmp_path, VDD)["lost_reference_clk_high"] == 1


def test_pd_disable_fails_on_a_missing_or_garbled_run(tmp_path):
    pd_disable_run(tmp_path)
    (tmp_path / "pd_drop8.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        pd_disable_post.figures(tmp_path, VDD)
    shutil.copy(CASES / "clk_en_garbled.txt", tmp_path / "pd_drop8.txt")
    with pytest.raises(measure.MeasureError):
        pd_disable_post.figures(tmp_path, VDD)
