"""Calibration bench result lines and the lock run"""

import re
from pathlib import Path

import pytest

from bootosc import calibration, calibration_bench, model_params
from bootosc.measure import MeasureError

CASE_FILE = Path(__file__).parent / "cases" / "calibration_typical.txt"
BENCH_LOG = Path(__file__).parent / "cases" / "calibration_bench.log"
GOOD = BENCH_LOG.read_text()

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
    print("known answer from the hand-made bench log")
    found = calibration.parse_bench(GOOD)
    assert found["failures"] == 1
    assert found["cases"]["extra_edge_window_10"] == 1
    assert found["cases"]["lock_typical"] == 0
    assert len(found["cases"]) == len(calibration.CASES) == 42
    assert found["lock_code"] == 7
    assert found["lock_error_pct"] == pytest.approx(-0.748732)
    assert found["lock_time_us"] == pytest.approx(1272.45)
    assert found["tracking_moves"] == 2
    assert found["glitch_lock_error_pct"] == pytest.approx(0.912345)
    assert found["glitch_case"] == "runt_window_3"
    assert found["tracking_band_counts"] == 57
    assert found["band_case"] == "missing_edge_window_9"


def test_worst_glitch_is_the_largest_magnitude_in_either_order():
    print("worst glitch error with the larger magnitude first and last, and of either sign")
    larger = "glitch runt_window_3 error_pct = -0.912345\n"
    smaller = "glitch extra_edge_tracking error_pct = 0.601000\n"
    found = calibration.parse_bench(GOOD)
    assert (found["glitch_lock_error_pct"], found["glitch_case"]) == (pytest.approx(0.912345), "runt_window_3")
    text = GOOD.replace(larger, "glitch runt_window_3 error_pct = 0.601000\n")
    text = text.replace(smaller, "glitch extra_edge_tracking error_pct = -0.912345\n")
    found = calibration.parse_bench(text)
    assert (found["glitch_lock_error_pct"], found["glitch_case"]) == (pytest.approx(0.912345), "extra_edge_tracking")
    text = GOOD.replace(larger, "glitch runt_window_3 error_pct = 0.912345\n")
    found = calibration.parse_bench(text)
    assert (found["glitch_lock_error_pct"], found["glitch_case"]) == (pytest.approx(0.912345), "runt_window_3")


def test_widest_band_in_either_order():
    print("widest band with the wider band first and last")
    text = GOOD.replace("band missing_edge_window_9 = 57", "band missing_edge_window_9 = 51")
    found = calibration.parse_bench(text.replace("band lock_typical = 51", "band lock_typical = 57"))
    assert (found["tracking_band_counts"], found["band_case"]) == (57, "lock_typical")
    found = calibration.parse_bench(GOOD.replace("band reset_reference_levels = 50", "band reset_reference_levels = 58"))
    assert (found["tracking_band_counts"], found["band_case"]) == (58, "reset_reference_levels")


@pytest.mark.parametrize("old, new", [
    ("case warm_up: pass, 16 checks\n", ""),
    ("failures = 1\n", ""),
    ("failures = 1\n", "failures = 0\n"),
    ("failures = 1\n", "failures = one\n"),
    ("bench done\n", ""),
    ("figure lock_time_us = 1272.450\n", ""),
    ("figure lock_time_us = 1272.450\n", "figure lock_time_us = nan\n"),
    ("figure lock_code = 7\n", "figure lock_code = x\n"),
    ("figure lock_code = 7\n", "figure lock_code = none\n"),
    ("case warm_up: pass, 16 checks\n", "case warm_up: passed, 16 checks\n"),
    ("case warm_up: pass, 16 checks\n", "case warm_up: FAIL, 0 of 16 checks failed\n"),
    ("case warm_up: pass, 16 checks\n", "case warm_up: pass, 16 checks\ncase warm_up: pass, 16 checks\n"),
    ("case warm_up: pass, 16 checks\n", "case warm_up: pass, 16 checks\ncase cool_down: pass, 4 checks\n"),
    ("glitch runt_window_5 error_pct = -0.748732\n", ""),
    ("glitch runt_window_5 error_pct = -0.748732\n", "glitch runt_window_5 error_pct = -0.7487x\n"),
    ("glitch runt_window_5 error_pct = -0.748732\n", "glitch runt_window_5 error_pct = inf\n"),
    ("glitch runt_window_5 error_pct = -0.748732\n", "glitch runt_window_55 error_pct = -0.748732\n"),
    ("glitch runt_window_5 error_pct = -0.748732\n", "glitch runt_window_5 error_pct = -0.748732\n" * 2),
    ("band lock_typical = 51\n", ""),
    ("band lock_typical = 51\n", "band lock_typical = 51.5\n"),
    ("band lock_typical = 51\n", "band lock_typical = -51\n"),
    ("band lock_typical = 51\n", "band lock_typical = wide\n"),
    ("band warm_up = 49\n", "band cool_down = 49\n"),
])
def test_bench_log_that_is_garbled_or_short_fails(old, new):
    assert old in GOOD
    with pytest.raises(MeasureError):
        calibration.parse_bench(GOOD.replace(old, new, 1))


def test_failed_glitch_case_may_lack_its_error():
    text = GOOD.replace("case runt_window_5: pass, 7 checks", "case runt_window_5: FAIL, 2 of 7 checks failed")
    text = text.replace("glitch runt_window_5 error_pct = -0.748732\n", "").replace("failures = 1", "failures = 3")
    found = calibration.parse_bench(text)
    assert found["failures"] == 3 and found["cases"]["runt_window_5"] == 2
    assert found["glitch_case"] == "runt_window_3"


def test_bench_lock_figures_may_be_none_only_when_the_lock_case_failed():
    text = GOOD.replace("case lock_typical: pass, 6 checks", "case lock_typical: FAIL, 1 of 6 checks failed")
    text = text.replace("failures = 1", "failures = 2").replace("band lock_typical = 51\n", "")
    for name in ("lock_code", "lock_error_pct", "lock_time_us"):
        text = "\n".join(f"figure {name} = none" if line.startswith(f"figure {name} ") else line
                         for line in text.splitlines())
    found = calibration.parse_bench(text)
    assert found["failures"] == 2
    assert "lock_code" not in found and found["tracking_moves"] == 2


# Logs of the bench's parts

def split_parts(text, lock_code="7"):
    """The hand-made whole log cut into the four parts' logs, as the testbench prints them.

    Each part gets the header, the 27 C lock, its own cases and code_at_rising_edge, the figures,
    and its own failures line; the tracking moves go to main.
    """
    header, _, rest = text.partition("case lock_typical: running\n")
    blocks = re.finditer(r"(?ms)^case (\S+): running\n.*?^case \1: (?:pass|FAIL)[^\n]*\n", "case lock_typical: running\n" + rest)
    bodies = {block.group(1): block.group(0) for block in blocks}
    figures = re.search(r"(?ms)^figure lock_code.*?^figure tracking_moves = \d+\n", text).group(0)
    parts = {}
    for part in calibration.PARTS:
        names = calibration.part_cases(part)
        failed = sum(int(re.search(r"FAIL, (\d+) of", bodies[name]).group(1)) for name in names if "FAIL," in bodies[name])
        moves = "2" if part == "main" else "0"
        part_figures = figures.replace("figure tracking_moves = 2", f"figure tracking_moves = {moves}")
        part_figures = part_figures.replace("figure lock_code = 7", f"figure lock_code = {lock_code if part == 'runt' else '7'}")
        parts[part] = (header + "".join(bodies[name] for name in names) + part_figures
                       + f"failures = {failed}\nbench done\n")
    return parts


PARTS = split_parts(GOOD)


def test_parts_give_the_whole_bench_figures():
    print("known answer: the hand-made log cut into parts reads as the whole log")
    whole = calibration.parse_bench(GOOD)
    found = calibration.parse_bench(PARTS)
    assert found["failures"] == whole["failures"] == 1
    assert found["cases"] == whole["cases"]
    assert found["cases"]["extra_edge_window_10"] == 1
    for name in ("lock_code", "lock_error_pct", "lock_time_us", "tracking_moves", "glitch_lock_error_pct",
                 "glitch_case", "tracking_band_counts", "band_case"):
        assert found[name] == whole[name], name


def test_parts_add_failures_of_a_case_that_each_part_runs():
    parts = dict(PARTS)
    for part in ("main", "extra_edge"):
        parts[part] = parts[part].replace("case code_at_rising_edge: pass, 3 checks",
                                          "case code_at_rising_edge: FAIL, 1 of 3 checks failed")
    parts["main"] = parts["main"].replace("failures = 0", "failures = 1")
    parts["extra_edge"] = parts["extra_edge"].replace("failures = 1", "failures = 2")
    found = calibration.parse_bench(parts)
    assert found["cases"]["code_at_rising_edge"] == 2 and found["failures"] == 3


def test_widest_band_and_worst_glitch_across_parts_in_either_order():
    print("the wider band and the larger glitch error in the first part and in the last")
    parts = dict(PARTS)
    parts["main"] = parts["main"].replace("band warm_up = 49", "band warm_up = 58")
    found = calibration.parse_bench(parts)
    assert (found["tracking_band_counts"], found["band_case"]) == (58, "warm_up")
    parts = dict(PARTS)
    parts["extra_edge"] = parts["extra_edge"].replace("band extra_edge_tracking = 51", "band extra_edge_tracking = 58")
    found = calibration.parse_bench(parts)
    assert (found["tracking_band_counts"], found["band_case"]) == (58, "extra_edge_tracking")
    parts["extra_edge"] = parts["extra_edge"].replace("glitch extra_edge_tracking error_pct = 0.601000",
                                                      "glitch extra_edge_tracking error_pct = -0.990000")
    found = calibration.parse_bench(parts)
    assert (found["glitch_lock_error_pct"], found["glitch_case"]) == (pytest.approx(0.99), "extra_edge_tracking")


def test_parts_that_are_missing_swapped_or_disagree_fail():
    short = {part: text for part, text in PARTS.items() if part != "missing_edge"}
    with pytest.raises(MeasureError):
        calibration.parse_bench(short)
    swapped = dict(PARTS, runt=PARTS["missing_edge"], missing_edge=PARTS["runt"])
    with pytest.raises(MeasureError):
        calibration.parse_bench(swapped)
    with pytest.raises(MeasureError):
        calibration.parse_bench(dict(PARTS, all=GOOD))
    with pytest.raises(MeasureError):
        calibration.parse_bench(split_parts(GOOD, lock_code="8"))
    with pytest.raises(MeasureError):
        calibration.parse_bench(dict(PARTS, main=PARTS["main"].replace("bench done\n", "")))
    with pytest.raises(MeasureError):
        calibration.parse_bench(dict(PARTS, runt=PARTS["runt"] + "glitch extra_edge_window_1 error_pct = 0.1\n"))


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
    # Five decisions of two windows each, after the skipped first edge and the opening one
    assert 10 * 122 < lock_us < 11 * 122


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
