"""Model parameter and model bench tests on synthetic runs"""

import math

import numpy as np
import pytest

from bootosc import model_bench, model_params
from bootosc.measure import MeasureError
from bootosc.model_params import CODES, Parameters
from waves import write

STEP = 10e-12
VDD = 1.2


def ramp(start, slope, release, end=20e-9, kick=0.0):
    """A node held at 2 mV until the release, then a ramp from start; kick adds a short dip after the release."""
    time = np.arange(0.0, end, STEP)
    node = np.where(time < release, 0.002, start + slope * (time - release))
    node = node - kick * np.exp(-np.clip(time - release, 0, None) / 50e-12) * (time >= release)
    return time, node


def pulse(time, rise, fall, vdd=VDD, edge=60e-12):
    """A net that passes vdd/2 upward at rise and downward at fall."""
    return vdd * np.clip(np.minimum(0.5 + (time - rise) / edge, 0.5 + (fall - time) / edge), 0, 1)


def node_run(path, release=0.55e-9, other=10.8e-9):
    """Node a released at release, node b released at other, node a reset 50 ps after that."""
    time, node = ramp(0.008, 76e6, release)
    write(path, {"time": time, "v(xdut.node_a)": node,
                 "v(xdut.rst_a)": pulse(time, -1.0, release) + pulse(time, other + 50e-12, 1.0),
                 "v(xdut.rst_b)": pulse(time, release - 50e-12, other),
                 "v(vref)": np.full_like(time, 0.70)})


def example(temperature=27.0, shift=0.0):
    """A parameter set near the typical corner's, moved a little by shift."""
    return Parameters(temperature, 99.6e-6 + shift * 1e-8, 0.6993, 0.0087, 1.08e-9,
                      [1.13e-12 + code * 22.8e-15 + shift * 1e-16 for code in range(CODES)])


# Start voltage and crossing

def test_start_voltage_is_the_ramp_taken_back_to_the_release():
    time, node = ramp(0.008, 76e6, 0.55e-9)
    assert model_params.start_voltage(time, node, 0.55e-9) == pytest.approx(0.008, abs=1e-5)


def test_start_voltage_ignores_the_release_kick():
    time, node = ramp(0.008, 76e6, 0.55e-9, kick=0.015)
    assert model_params.start_voltage(time, node, 0.55e-9) == pytest.approx(0.008, abs=1e-5)


def test_start_voltage_keeps_its_sign():
    time, node = ramp(-0.004, 76e6, 0.55e-9)
    assert model_params.start_voltage(time, node, 0.55e-9) == pytest.approx(-0.004, abs=1e-5)


def test_start_voltage_of_a_node_that_never_ramps_fails():
    time = np.arange(0.0, 20e-9, STEP)
    with pytest.raises(MeasureError):
        model_params.start_voltage(time, np.full_like(time, 0.002), 0.55e-9)


def test_ripple_is_vref_at_the_crossing_less_its_level():
    time, node = ramp(0.0, 76e6, 0.5e-9)
    vref = 0.70 + 0.8e-3 * (time > 5e-9)
    assert model_params.reference_ripple(time, node, vref, 0.5e-9) == pytest.approx(0.8e-3, abs=1e-6)
    assert model_params.reference_ripple(time, node, 0.70 - (vref - 0.70), 0.5e-9) == pytest.approx(-0.8e-3, abs=1e-6)


def test_node_events_tell_the_two_releases_apart(tmp_path):
    node_run(tmp_path / "node.txt", release=0.55e-9, other=10.8e-9)
    events = model_params.node_events(tmp_path / "node.txt", VDD)
    assert events["release"] == pytest.approx(0.55e-9, abs=1e-12)
    assert events["start"] == pytest.approx(0.008, abs=1e-5)
    assert model_params.other_release(events, 5e-9, VDD) == pytest.approx(10.8e-9, abs=1e-12)


def test_node_run_without_a_column_fails(tmp_path):
    time, node = ramp(0.008, 76e6, 0.55e-9)
    write(tmp_path / "node.txt", {"time": time, "v(xdut.node_a)": node})
    with pytest.raises(MeasureError):
        model_params.node_events(tmp_path / "node.txt", VDD)


def test_missing_node_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_params.node_events(tmp_path / "node.txt", VDD)


# Capacitance

def test_capacitance_from_current_and_ramp_time():
    # 100 uA for 9.1 ns over 0.69 V is 1.3188 pF
    assert model_params.capacitance(100e-6, 9.1e-9, 0.70, 0.01) == pytest.approx(1.31884e-12, rel=1e-4)


def test_capacitance_counts_the_start_voltage_against_the_swing():
    assert model_params.capacitance(100e-6, 9.1e-9, 0.70, -0.01) < model_params.capacitance(100e-6, 9.1e-9, 0.70, 0.01)


def test_capacitance_without_a_ramp_fails():
    for current, ramp_time, threshold, start in [(0, 9e-9, 0.7, 0.01), (1e-4, -9e-9, 0.7, 0.01), (1e-4, 9e-9, 0.01, 0.7)]:
        with pytest.raises(MeasureError):
            model_params.capacitance(current, ramp_time, threshold, start)


def test_composition_adds_each_bit_to_code_0():
    measured = {0: 1.0e-12, 1: 1.02e-12, 2: 1.05e-12, 4: 1.09e-12, 8: 1.17e-12}
    composed = model_params.compose(measured)
    assert composed[0] == measured[0] and composed[8] == measured[8]
    assert composed[3] == pytest.approx(1.07e-12)
    assert composed[15] == pytest.approx(1.33e-12)
    assert len(composed) == CODES


def test_composition_without_a_bit_fails():
    with pytest.raises(MeasureError):
        model_params.compose({0: 1.0e-12, 1: 1.02e-12, 2: 1.05e-12, 4: 1.09e-12})


def test_composition_error_is_the_worst_code():
    measured = {code: 1e-12 + code * 20e-15 for code in range(CODES)}
    assert model_params.composition_error_pct(measured) == pytest.approx(0, abs=1e-9)
    measured[13] *= 1.003
    assert model_params.composition_error_pct(measured) == pytest.approx(0.3 / 1.003, rel=1e-6)
    measured[13] /= 1.003
    measured[2] *= 0.996
    # Code 2 is a measured bit, so its error moves every code with bit 1 set, most of all code 3
    assert model_params.composition_error_pct(measured) == pytest.approx(0.4 * 1.04 / 1.06, rel=1e-6)


def test_half_period_is_ramp_plus_loop_delay():
    one = example()
    assert one.half_period_s(8) == pytest.approx(one.capacitance_f[8] * (0.6993 - 0.0087) / 99.6e-6 + 1.08e-9)


# Parameter file

def test_file_round_trip(tmp_path):
    sets = [example(105.0, 2), example(-40.0, 1), example(27.0)]
    model_params.write_file(tmp_path / "model.txt", sets)
    back = model_params.read_file(tmp_path / "model.txt")
    assert [one.temperature_c for one in back] == [-40.0, 27.0, 105.0]
    for read, written in zip(back, sorted(sets, key=lambda one: one.temperature_c)):
        assert read.current_a == pytest.approx(written.current_a, rel=1e-9)
        assert read.capacitance_f == pytest.approx(written.capacitance_f, rel=1e-9)
        assert read.loop_delay_s == pytest.approx(written.loop_delay_s, rel=1e-9)


def test_file_has_the_model_line_format(tmp_path):
    model_params.write_file(tmp_path / "model.txt", [example()])
    lines = (tmp_path / "model.txt").read_text().splitlines()
    assert lines[0].startswith("#")
    numbers = [float(word) for word in lines[1].split()]
    assert len(numbers) == 21
    assert numbers[:5] == pytest.approx([27.0, 99.6e-6, 0.6993, 0.0087, 1.08e-9])
    assert numbers[5] == pytest.approx(1.13e-12) and numbers[20] == pytest.approx(1.13e-12 + 15 * 22.8e-15)


def test_garbled_file_fails(tmp_path):
    model_params.write_file(tmp_path / "model.txt", [example()])
    text = (tmp_path / "model.txt").read_text()
    for garbled in [text.replace("e-12", "x-12", 1), text.rsplit(" ", 1)[0] + "\n", "# only a comment\n",
                    text + text.splitlines()[1] + "\n"]:
        (tmp_path / "bad.txt").write_text(garbled)
        with pytest.raises(MeasureError):
            model_params.read_file(tmp_path / "bad.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_params.read_file(tmp_path / "none.txt")


def test_writer_refuses_a_set_with_no_ramp(tmp_path):
    broken = [example(), example(), example(), example()]
    broken[0].current_a = 0.0
    broken[1].threshold_v = 0.005
    broken[2].capacitance_f = broken[2].capacitance_f[:15]
    broken[3].loop_delay_s = math.nan
    for one in broken:
        with pytest.raises(MeasureError):
            model_params.write_file(tmp_path / "model.txt", [one])
    with pytest.raises(MeasureError):
        model_params.write_file(tmp_path / "model.txt", [example(27.0), example(27.0, 1)])
    with pytest.raises(MeasureError):
        model_params.write_file(tmp_path / "model.txt", [])


# Log readers

def test_printed_value_is_the_last_one():
    assert model_params.printed("charging_ua = 1.0\ncharging_ua = 9.96e+01\n", "charging_ua") == pytest.approx(99.6)
    with pytest.raises(MeasureError):
        model_params.printed("offset_uv = 1\n", "charging_ua")
    with pytest.raises(MeasureError):
        model_params.printed("charging_ua = nan\n", "charging_ua")


def test_node_top_level_cuts_cmp_b_from_the_latch():
    text = model_params.node_top_level()
    assert ".subckt boot_osc_node iref vref en pd trim3 trim2 trim1 trim0 clk vdd vss set_b" in text
    assert "xlatch cmp_a set_b en " in text
    assert "xcmp_b node_b vref vbn arm_b cmp_b vdd vss comparator" in text


def test_stimulus_lines_are_the_oscillator_sources():
    current, resistor, capacitor = model_params.stimulus_lines("iiref", "riref", "ciref")
    assert current.split()[-1] == "20u" and resistor.split()[-1] == "10meg" and capacitor.split()[-1] == "0.2p"
    with pytest.raises(MeasureError):
        model_params.stimulus_lines("inone")


def test_node_deck_runs_every_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = model_params.node_deck(".temp 27\n.param vdd=1.2", [(code, f"node_{code}.txt") for code in (0, 8)])
    assert text.count("tran 10p 18n 0 10p") == 2
    assert "alterparam code=8" in text and "wrdata node_0.txt v(xdut.node_a)" in text
    assert "xset set_b set_source vbench 0 sg13g2_buf_1" in text
    assert "v(xdut.xlatch.q)=0" in text


# Model bench

def test_edge_period_takes_the_chosen_edges():
    edges = np.array([10e-9 + 20e-9 * k for k in range(12)])
    edges[:3] -= 1e-9
    assert model_bench.edge_period_s(edges) == pytest.approx(20e-9)
    with pytest.raises(MeasureError):
        model_bench.edge_period_s(edges[:10])


def test_model_period_is_read_once():
    assert model_bench.model_period_s("rise 1 at 15 ns\nperiod_ns = 20.469\n") == pytest.approx(20.469e-9)
    for log in ["rise 1 at 15 ns\n", "period_ns = 20\nperiod_ns = 21\n", "period_ns = x\n", "period_ns = -1\n"]:
        with pytest.raises(MeasureError):
            model_bench.model_period_s(log)


def test_frequency_error_is_against_the_oscillator():
    # 50 MHz from the model against 49.0196 MHz from the oscillator is 2.0%, and 1.96% the other way round
    assert model_bench.frequency_error_pct(20e-9, 20.4e-9) == pytest.approx(2.0, rel=1e-6)
    assert model_bench.frequency_error_pct(20.4e-9, 20e-9) == pytest.approx(100 * 0.4 / 20.4, rel=1e-6)
    with pytest.raises(MeasureError):
        model_bench.frequency_error_pct(20e-9, 0.0)


def test_model_in_icarus_gives_the_parameters_period(tmp_path):
    one = example()
    model_params.write_file(tmp_path / "model.txt", [one])
    period = model_bench.model_period_s(model_bench.run_model(tmp_path, tmp_path / "model.txt", 27.0))
    assert period == pytest.approx(2 * one.half_period_s(8), rel=1e-6)


def test_model_wakes_after_the_restart_time(tmp_path):
    # In power-down the model holds clk low; the first edge comes one half-period after the wake-up time
    one = example()
    model_params.write_file(tmp_path / "model.txt", [one])
    log = model_bench.run_model(tmp_path, tmp_path / "model.txt", 27.0, wake_ns=640.0)
    assert model_bench.model_first_edge_ns(log) == pytest.approx(640.0 + one.half_period_s(8) * 1e9, abs=0.01)
    assert model_bench.model_period_s(log) == pytest.approx(2 * one.half_period_s(8), rel=1e-6)


def test_model_first_edge_is_read_once():
    assert model_bench.model_first_edge_ns("first_edge_ns = 512.5\n") == pytest.approx(512.5)
    for log in ["rise 1 at 15 ns\n", "first_edge_ns = 1\nfirst_edge_ns = 2\n", "first_edge_ns = x\n", "first_edge_ns = 0\n"]:
        with pytest.raises(MeasureError):
            model_bench.model_first_edge_ns(log)


def test_model_without_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.run_model(tmp_path, tmp_path / "none.txt", 27.0)
