"""Calibration bench result lines and the lock run"""

from pathlib import Path

import pytest

from bootosc import calibration, calibration_bench, model_params
from bootosc.measure import MeasureError

CASE_FILE = Path(__file__).parent / "cases" / "calibration_typical.txt"

GOOD = """bench: parameters from model_parameters.txt
case lock_typical: running
  lock at code 7, -0.749% from 50 MHz, 662.1 us after reset
case lock_typical: pass, 5 checks
case warm_up: running
case warm_up: pass, 10 checks
case disable_mid_window: running
case disable_mid_window: FAIL, 2 of 8 checks failed
case reset_reference_levels: pass, 13 checks
case hold_across_disable: FAIL, 1 of 4 checks failed
case code_at_rising_edge: pass, 3 checks
figure lock_code = 7
figure lock_error_pct = -0.748732
figure lock_us = 662.095
figure tracking_moves = 1
failures = 3
bench done
"""

RESET = """reset: asserted with clk stopped, trim 1000, locked 0
samples = 52036
unknown_outputs = 2
reset done
"""

LOCK = """case lock: running
lock code = 12
lock error_pct = -0.481
lock time_us = 701.5
lock done
"""


# Testbench log

def test_bench_counts_failed_checks_and_reads_figures():
    found = calibration.parse_bench(GOOD)
    assert found["failures"] == 3
    assert found["cases"]["disable_mid_window"] == 2
    assert found["cases"]["hold_across_disable"] == 1
    assert found["cases"]["lock_typical"] == 0
    assert found["lock_code"] == 7
    assert found["lock_error_pct"] == pytest.approx(-0.748732)
    assert found["lock_us"] == pytest.approx(662.095)
    assert found["tracking_moves"] == 1


@pytest.mark.parametrize("old, new", [
    ("case warm_up: pass, 10 checks\n", ""),
    ("failures = 3\n", ""),
    ("failures = 3\n", "failures = 0\n"),
    ("failures = 3\n", "failures = three\n"),
    ("bench done\n", ""),
    ("figure lock_us = 662.095\n", ""),
    ("figure lock_us = 662.095\n", "figure lock_us = nan\n"),
    ("figure lock_code = 7\n", "figure lock_code = x\n"),
    ("figure lock_code = 7\n", "figure lock_code = none\n"),
    ("case warm_up: pass, 10 checks\n", "case warm_up: passed, 10 checks\n"),
    ("case warm_up: pass, 10 checks\n", "case warm_up: FAIL, 0 of 10 checks failed\n"),
    ("case warm_up: pass, 10 checks\n", "case warm_up: pass, 10 checks\ncase warm_up: pass, 10 checks\n"),
    ("case warm_up: pass, 10 checks\n", "case warm_up: pass, 10 checks\ncase cool_down: pass, 4 checks\n"),
])
def test_bench_log_that_is_garbled_or_short_fails(old, new):
    assert old in GOOD
    with pytest.raises(MeasureError):
        calibration.parse_bench(GOOD.replace(old, new, 1))


def test_bench_lock_figures_may_be_none_only_when_the_lock_case_failed():
    text = GOOD.replace("case lock_typical: pass, 5 checks", "case lock_typical: FAIL, 1 of 5 checks failed")
    text = text.replace("failures = 3", "failures = 4")
    for name in ("lock_code", "lock_error_pct", "lock_us"):
        text = "\n".join(f"figure {name} = none" if line.startswith(f"figure {name} ") else line
                         for line in text.splitlines())
    found = calibration.parse_bench(text)
    assert found["failures"] == 4
    assert "lock_code" not in found and found["tracking_moves"] == 1


# Reset test log

def test_reset_reads_unknown_outputs():
    assert calibration.parse_reset(RESET) == {"unknown_outputs": 2, "samples": 52036}


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 2\n", ""),
    ("unknown_outputs = 2\n", "unknown_outputs = \n"),
    ("unknown_outputs = 2\n", "unknown_outputs = 6\n"),
    ("unknown_outputs = 2\n", "unknown_outputs = 2\nunknown_outputs = 0\n"),
    ("samples = 52036\n", "samples = 0\n"),
    ("reset done\n", ""),
])
def test_reset_log_that_is_garbled_or_short_fails(old, new):
    with pytest.raises(MeasureError):
        calibration.parse_reset(RESET.replace(old, new, 1))


# Lock run log

def test_lock_reads_code_magnitude_and_time():
    assert calibration.parse_lock(LOCK) == (12, pytest.approx(0.481), pytest.approx(701.5))


@pytest.mark.parametrize("old, new", [
    ("lock code = 12\n", ""),
    ("lock code = 12\n", "lock code = 16\n"),
    ("lock code = 12\n", "lock code = x\n"),
    ("lock time_us = 701.5\n", "lock time_us = -3\n"),
    ("lock done\n", ""),
    ("lock code = 12\n", "lock none\n"),
])
def test_lock_log_that_is_garbled_or_short_fails(old, new):
    with pytest.raises(MeasureError):
        calibration.parse_lock(LOCK.replace(old, new, 1))


# Icarus runs

def expected_error_pct(parameters, code):
    """The model's frequency error at a code, from its own formula."""
    return (0.5 / parameters.half_period_s(code) / 50e6 - 1) * 100


def test_lock_on_the_hand_made_case(tmp_path):
    print("lock on the hand-made typical case at 27 C")
    typical = [one for one in model_params.read_file(CASE_FILE) if one.temperature_c == 27][0]
    errors = {code: expected_error_pct(typical, code) for code in range(16)}
    nearest = min(errors, key=lambda code: abs(errors[code]))
    code, error, lock_us = calibration.lock(CASE_FILE, tmp_path, temperature=27)
    assert nearest == 7
    assert code == nearest
    assert error == pytest.approx(abs(errors[nearest]), abs=0.01)
    assert 5 * 122 < lock_us < 7 * 122


def test_icarus_compile_error_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb;\n  initial begin\n    $display(\"x\")\n  end\nendmodule\n")
    with pytest.raises(MeasureError):
        calibration.simulate(bench, CASE_FILE, tmp_path, "broken")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        calibration.lock(tmp_path / "none.txt", tmp_path, temperature=27)


def test_parameters_only_from_the_typical_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    with pytest.raises(MeasureError):
        calibration_bench.simulate_parameters(tmp_path)
