"""Crossings table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import crossings  # noqa: E402

LOG = """\
osc ss_bcs_1p20V_27C: freq_mhz=53.094, duty_pct=50.554
trim ss_bcs_1p20V_27C temp=27 vdd=1.2: best_code=12, error_pct=0.035
bias_tree ss_bcs_1p20V_27C: ichg_a_ua=99.565, vbn_v=0.5222
row function_typical, missed on the schematic: 53.0945 MHz (at least 47.5, at most 52.5) at ss_bcs_1p20V_27C
row duty_cycle, met on the schematic: 50.5537 % (at least 47, at most 53) at ss_bcs_1p20V_27C
row comparator_delay, met on the schematic: 0.834533 ns (at most 1.2) at ss_bcs_1p20V_27C temp=105; 3 values
"""


def test_rows_keep_status_and_text():
    print("parse row lines")
    found = crossings.rows(LOG)
    assert found["function_typical"][0] == "missed on the schematic"
    assert found["duty_cycle"][0] == "met on the schematic"
    assert found["comparator_delay"][1].startswith("0.834533 ns")


def test_figures_of_one_bench():
    print("parse figure lines")
    assert crossings.figures(LOG, "trim")["best_code"] == 12
    assert crossings.figures(LOG, "osc")["duty_pct"] == pytest.approx(50.554)
    assert crossings.figures(LOG, "bias_tree")["vbn_v"] == pytest.approx(0.5222)


def test_missing_bench_fails():
    print("bench that printed nothing")
    with pytest.raises(crossings.CrossingError):
        crossings.figures(LOG, "phase_latch")


def test_garbled_figure_fails():
    print("garbled figure value")
    with pytest.raises(ValueError):
        crossings.figures("osc x: freq_mhz=fifty", "osc")
    with pytest.raises(ValueError):
        crossings.figures("timing_cap x: t_release=1e-8..late", "timing_cap")


def test_swept_figure_keeps_both_ends():
    print("figure printed as a range over a sweep")
    found = crossings.figures("timing_cap x: t_release=1.0137e-08..1.0201e-08, v0_mv=3.3867", "timing_cap")
    assert found["t_release"] == (pytest.approx(1.0137e-08), pytest.approx(1.0201e-08))
    assert found["v0_mv"] == pytest.approx(3.3867)


def test_spare_codes_at_both_ends():
    print("spare codes below and above")
    assert crossings.spare_codes(12) == (12, 3)
    assert crossings.spare_codes(2) == (2, 13)
    assert crossings.spare_codes(0) == (0, 15)
    for bad in (16, -1, 7.5):
        with pytest.raises(crossings.CrossingError):
            crossings.spare_codes(bad)


def test_typical_rows_printed_and_misses_kept():
    print("summary of one crossing")
    lines = crossings.summary("x", "label", True, 1, LOG + "row trim_accuracy, missed on the schematic: 1.4 %\n",
                              Path("build/runs/crossings/x"))
    checks = {line[1]: line for line in lines}
    assert checks["function_typical"][2].startswith("typical-only row")
    assert not crossings.is_failure(checks["function_typical"][2])
    assert checks["trim_accuracy"][2].startswith("missed")
    assert crossings.is_failure(checks["trim_accuracy"][2])
    assert checks["signoff sim"][2] == "exit 1"
    assert checks["trim codes"][3] == "12 spare below, 3 above"
    assert checks["phase_latch"][2] == "failed"
    assert checks["bias_tree"][3] == "ichg_a_ua=99.565"
    assert checks["timing_cap"][2] == "failed"


def test_exit_from_a_typical_row_alone_is_no_failure():
    print("exit 1 with only a typical-only row missed")
    lines = crossings.summary("x", "label", False, 1, LOG, Path("build/runs/crossings/x"))
    checks = {line[1]: line for line in lines}
    assert checks["signoff sim"][2] == "exit from typical-only rows"
    assert not crossings.is_failure(checks["signoff sim"][2])
    assert crossings.is_failure(checks["phase_latch"][2])


def test_exit_without_rows_fails():
    print("exit 1 and no row judged")
    lines = crossings.summary("x", "label", False, 1, "osc x: freq_mhz=50\n", Path("build/runs/crossings/x"))
    results = [line[2] for line in lines]
    assert "exit 1" in results and "none judged" in results
    assert crossings.is_failure("exit 1") and crossings.is_failure("none judged")


def test_saved_run_read_back(tmp_path):
    print("saved exit code and log")
    (tmp_path / "x.exit").write_text("1\n")
    (tmp_path / "x.log").write_text(LOG)
    assert crossings.saved("x", tmp_path) == (1, LOG)


@pytest.mark.parametrize("exit_text", [None, "one\n"])
def test_missing_or_garbled_saved_run_fails(tmp_path, exit_text):
    print("saved run without a readable exit code")
    (tmp_path / "x.log").write_text(LOG)
    if exit_text is not None:
        (tmp_path / "x.exit").write_text(exit_text)
    with pytest.raises(crossings.CrossingError):
        crossings.saved("x", tmp_path)


def test_long_line_with_more_figures():
    print("figure line cut short by signoff sim")
    found = crossings.figures("phase_latch x: release_a_ns=0.27803, clk_14=1.2 and 42 more", "phase_latch")
    assert found == {"release_a_ns": pytest.approx(0.27803), "clk_14": pytest.approx(1.2)}
