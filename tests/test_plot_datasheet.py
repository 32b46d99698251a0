"""Datasheet curve readers on small runs written here"""

import pytest

from scripts import plot_datasheet

VALUES = """row,where,value,unit,netlist
comparator_delay,slow_1p08V_m40C temp=105.0,0.905,ns,schematic
comparator_delay,slow_1p08V_m40C temp=-40.0,0.822,ns,schematic
comparator_delay,typ_1p20V_27C temp=27.0,0.785,ns,schematic
duty_cycle,typ_1p20V_27C,50.4,%,schematic
"""


def write_delay_run(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)


def write_sweep_run(folder, text):
    log = folder / "spec" / "temperature_sweep" / "typ_1p20V_27C"
    log.mkdir(parents=True)
    (log / "command.log").write_text(text)


def test_delay_curves_sorted_by_temperature(tmp_path):
    write_delay_run(tmp_path, VALUES)
    curves = plot_datasheet.delay_curves(tmp_path)
    assert curves["slow_1p08V_m40C"] == [(-40.0, 0.822), (105.0, 0.905)]
    assert curves["typ_1p20V_27C"] == [(27.0, 0.785)]
    assert set(curves) == {"slow_1p08V_m40C", "typ_1p20V_27C"}


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\n", VALUES.replace("temp=105.0", "hot")])
def test_delay_curves_fail_on_garbled_runs(tmp_path, text):
    write_delay_run(tmp_path, text)
    with pytest.raises(SystemExit):
        plot_datasheet.delay_curves(tmp_path)


def test_delay_curves_fail_without_file(tmp_path):
    with pytest.raises(SystemExit):
        plot_datasheet.delay_curves(tmp_path)


def test_sweep_curves_read_supply_and_sign(tmp_path):
    write_sweep_run(tmp_path, "run sweep\ncode = 7\nsweep_1p08V_m40C_mhz = 49.27\nsweep_1p08V_105C_mhz = 48.78\n"
                              "sweep_1p2V_27C_mhz = 49.68\nsweep_1p2V_27C_drift_pct = 0\n")
    code, curves = plot_datasheet.sweep_curves(tmp_path)
    assert code == 7
    assert curves[1.08] == [(-40.0, 49.27), (105.0, 48.78)]
    assert curves[1.2] == [(27.0, 49.68)]


def test_sweep_curves_fail_without_figures(tmp_path):
    write_sweep_run(tmp_path, "run sweep\n")
    with pytest.raises(SystemExit):
        plot_datasheet.sweep_curves(tmp_path)


def test_calibration_trace_columns(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time_us temperature_c code freq_mhz\n10 -40 8 48.9\n20 -39.5 4 52.6\n")
    time, temperature, code, frequency = plot_datasheet.calibration_trace(path)
    assert time == [10.0, 20.0]
    assert temperature == [-40.0, -39.5]
    assert code == [8.0, 4.0]
    assert frequency == [48.9, 52.6]


@pytest.mark.parametrize("text", ["", "time_us code\n1 2\n", "time_us temperature_c code freq_mhz\n",
                                  "time_us temperature_c code freq_mhz\n10 -40 8\n",
                                  "time_us temperature_c code freq_mhz\n10 -40 x 48.9\n"])
def test_calibration_trace_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plot_datasheet.calibration_trace(path)


def write_wake_run(folder, corner, late_period):
    import numpy as np
    from waves import clock, square_edges, write
    run = folder / "spec" / "wake" / corner
    run.mkdir(parents=True)
    edges = square_edges(520e-9, 20e-9, 0.5, 3) + square_edges(580e-9, late_period, 0.5, 4)
    time, clk = clock(edges)
    write(run / "wake.txt", {"time": time, "v(clk)": clk, "v(pd)": np.where(time < 20e-9, 1.2, 0.0)})
    time, clk = clock(square_edges(10e-9, 20e-9, 0.5, 16))
    write(run / "settled.txt", {"time": time, "v(clk)": clk, "v(pd)": np.zeros_like(time)})


def test_wake_curves_give_each_period_error(tmp_path):
    write_wake_run(tmp_path, "typ_1p20V_27C", 20.2e-9)
    starts, errors = plot_datasheet.wake_curves(tmp_path, {"typ_1p20V_27C": 1.2})["typ_1p20V_27C"]
    assert starts[0] == pytest.approx(0.5, abs=1e-4)
    assert errors[0] == pytest.approx(0.0, abs=0.01)
    assert errors[-1] == pytest.approx(100 * (20 / 20.2 - 1), abs=0.01)


def test_wake_curves_without_a_run_stop(tmp_path):
    with pytest.raises(SystemExit):
        plot_datasheet.wake_curves(tmp_path, {"typ_1p20V_27C": 1.2})
    write_wake_run(tmp_path, "typ_1p20V_27C", 20e-9)
    (tmp_path / "spec" / "wake" / "typ_1p20V_27C" / "settled.txt").unlink()
    with pytest.raises(SystemExit):
        plot_datasheet.wake_curves(tmp_path, {"typ_1p20V_27C": 1.2})
