"""Bench post script tests on synthetic runs"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from bootosc import disable_post, duty_post, iref_loss_post, measure, osc_post, recovery_post
from waves import clock, square_edges, write

CASES = Path(__file__).parent / "cases"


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


EIGHT_PHASES = [(2 * k + 1) / 16 for k in range(8)]


def disable_run(folder, phases, runts=(), period=20e-9):
    """Enable, two cycles and a share of the third, en low at that phase, then 40 ns off; runts follow chosen drops."""
    clk_edges, en_edges, enable = [], [], 5e-9
    for index, phase in enumerate(phases):
        first = enable + 10e-9
        second = first + period
        drop = second + phase * period
        clk_edges += [first, first + period / 2, second, second + period / 2]
        en_edges += [enable, drop]
        for place, width in runts:
            if place == index:
                clk_edges += [second + period, second + period + width]
        enable = drop + 40e-9
    end = enable + 20e-9
    time, clk = clock(sorted(clk_edges), end=end)
    _, en = clock(en_edges, end=end)
    write(folder / "disable.txt", {"time": time, "v(clk)": clk, "v(en)": en})


def test_disable_sees_eight_phases(tmp_path):
    disable_run(tmp_path, EIGHT_PHASES)
    found = disable_post.figures(tmp_path, 1.2)
    assert found["min_pulse_ns"] == pytest.approx(10.0, abs=0.01)
    assert found["drops"] == 8 and found["runt_pulses"] == 0
    assert found["phase_span"] == pytest.approx(0.875, abs=0.002)


def test_disable_phases_known_answer(tmp_path):
    disable_run(tmp_path, EIGHT_PHASES)
    wave = measure.read_wrdata(tmp_path / "disable.txt", ["v(clk)", "v(en)"])
    phases = disable_post.drop_phases(wave["time"], wave["v(clk)"], wave["v(en)"], 1.2)
    assert phases == pytest.approx(EIGHT_PHASES, abs=0.002)


@pytest.mark.parametrize("runts", [((2, 1e-9), (6, 2e-9)), ((2, 2e-9), (6, 1e-9))])
def test_disable_takes_the_shortest_pulse(tmp_path, runts):
    disable_run(tmp_path, EIGHT_PHASES, runts)
    assert disable_post.figures(tmp_path, 1.2)["min_pulse_ns"] == pytest.approx(1.0, abs=0.01)


def test_disable_fails_on_clustered_drops(tmp_path):
    disable_run(tmp_path, [0.6 + 0.04 * k for k in range(8)])
    with pytest.raises(measure.MeasureError, match="span"):
        disable_post.figures(tmp_path, 1.2)


def test_disable_fails_on_seven_drops(tmp_path):
    disable_run(tmp_path, EIGHT_PHASES[:7])
    with pytest.raises(measure.MeasureError, match="fewer than the 8"):
        disable_post.figures(tmp_path, 1.2)


def test_disable_fails_on_a_drop_before_a_whole_period(tmp_path):
    time, clk = clock([15e-9, 25e-9], end=100e-9)
    _, en = clock([5e-9, 30e-9], end=100e-9)
    write(tmp_path / "disable.txt", {"time": time, "v(clk)": clk, "v(en)": en})
    with pytest.raises(measure.MeasureError, match="before a whole period"):
        disable_post.figures(tmp_path, 1.2)


@pytest.mark.parametrize("phases, span", [([0.1, 0.2, 0.9], 0.3), ([0.4, 0.5, 0.6], 0.2)])
def test_phase_span_in_either_order(phases, span):
    assert disable_post.phase_span(phases) == pytest.approx(span)
    assert disable_post.phase_span(phases[::-1]) == pytest.approx(span)


@pytest.mark.parametrize("post, name", [(disable_post, "disable.txt"), (duty_post, "duty_mismatch.txt")])
def test_missing_and_garbled_waveforms_fail(tmp_path, post, name):
    with pytest.raises(measure.MeasureError):
        post.figures(tmp_path, 1.2)
    shutil.copy(CASES / "clk_en_garbled.txt", tmp_path / name)
    with pytest.raises(measure.MeasureError):
        post.figures(tmp_path, 1.2)


def duty_run(folder, edges):
    time, clk = clock(edges)
    _, en = clock([5e-9], end=time[-1] + 1e-12)
    write(folder / "duty_mismatch.txt", {"time": time, "v(clk)": clk, "v(en)": en[:len(time)]})


def test_duty_known_answer(tmp_path):
    duty_run(tmp_path, square_edges(15e-9, 20e-9, 0.48, 13))
    found = duty_post.figures(tmp_path, 1.2)
    assert found["duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert found["freq_mhz"] == pytest.approx(50.0, rel=1e-3)


def test_duty_leaves_out_the_first_cycles(tmp_path):
    early = square_edges(15e-9, 25e-9, 0.40, 3)
    duty_run(tmp_path, early + square_edges(90e-9, 20e-9, 0.52, 10))
    found = duty_post.figures(tmp_path, 1.2)
    assert found["duty_pct"] == pytest.approx(52.0, abs=0.05)
    assert found["freq_mhz"] == pytest.approx(50.0, rel=1e-3)


def test_duty_fails_on_too_few_cycles(tmp_path):
    duty_run(tmp_path, square_edges(15e-9, 20e-9, 0.5, 10))
    with pytest.raises(measure.MeasureError, match="fewer than 12"):
        duty_post.figures(tmp_path, 1.2)


@pytest.mark.parametrize("slow", ["q1", "q0"])
def test_recovery_takes_the_later_state(tmp_path, slow):
    for state in ("q1", "q0"):
        late = 40e-9 if state == slow else 0
        time, clk = clock([5e-9 + late] + square_edges(25e-9 + late, 20e-9, 0.5, 15), end=400e-9)
        write(tmp_path / f"recovery_{state}.txt", {"time": time, "v(clk)": clk})
    found = recovery_post.figures(tmp_path, 1.2)
    # The first period, 45 to 75 ns, is 30 ns, so steady oscillation starts at 75 ns
    assert found["start_ns"] == pytest.approx(75.0, abs=0.05)


def iref_loss_run(folder, stretch_from=None):
    """50 MHz to the loss at 200 ns, 25 MHz through it, then 50 MHz again from 3.26 us after the restore."""
    edges = square_edges(15.6e-9, 20e-9, 0.5, 10)
    edges += square_edges(215.6e-9, 40e-9, 0.5, 20)
    edges += square_edges(3260e-9, 20e-9, 0.5, 30)
    time, clk = clock(edges, step=20e-12)
    write(folder / "iref_loss.txt", {"time": time, "v(clk)": clk})


def test_iref_loss_known_answer(tmp_path):
    iref_loss_run(tmp_path)
    found = iref_loss_post.figures(tmp_path, 1.2)
    assert found["freq_before_mhz"] == pytest.approx(50.0, rel=1e-3)
    assert found["edges_during_loss"] == 20
    assert found["last_edge_after_loss_ns"] == pytest.approx(15.6 + 19 * 40, abs=0.05)
    assert found["first_edge_after_restore_ns"] == pytest.approx(60.0, abs=0.05)
    assert found["settled_after_restore_ns"] == pytest.approx(60.0, abs=0.05)
    assert found["freq_after_mhz"] == pytest.approx(50.0, rel=1e-3)
    assert found["longest_period_ns"] == pytest.approx(3260 - 975.6, abs=0.05)


def test_iref_loss_fails_without_the_restore(tmp_path):
    edges = square_edges(15.6e-9, 20e-9, 0.5, 10)
    time, clk = clock(edges, step=20e-12, end=3300e-9)
    write(tmp_path / "iref_loss.txt", {"time": time, "v(clk)": clk})
    with pytest.raises(measure.MeasureError):
        iref_loss_post.figures(tmp_path, 1.2)


def test_iref_loss_fails_without_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        iref_loss_post.figures(tmp_path, 1.2)
