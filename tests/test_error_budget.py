"""Error budget split on parameter sets with known answers"""

import dataclasses

import pytest

from bootosc.model_params import Parameters, write_file
from scripts import error_budget


def typical():
    # Ramp 1e-12 * 0.7 / 1e-4 = 7 ns, loop 3 ns, half-period 10 ns
    return Parameters(27.0, 1e-4, 0.7, 0.0, 3e-9, [1e-12] * 16)


def test_each_term_alone():
    reference = typical()
    doubled = dataclasses.replace(reference, current_a=2e-4)
    changes = error_budget.split_pct(reference, doubled, 8)
    assert changes["charge"] == pytest.approx((10 / 6.5 - 1) * 100)
    assert changes["threshold"] == pytest.approx(0)
    assert changes["delay"] == pytest.approx(0)
    assert changes["total"] == pytest.approx(changes["charge"])

    slower = dataclasses.replace(reference, loop_delay_s=4e-9)
    changes = error_budget.split_pct(reference, slower, 8)
    assert changes["delay"] == pytest.approx((10 / 11 - 1) * 100)
    assert changes["charge"] == pytest.approx(0)


def test_start_voltage_counts_in_the_threshold_with_its_sign():
    reference = typical()
    raised = dataclasses.replace(reference, start_v=0.07)
    changes = error_budget.split_pct(reference, raised, 8)
    assert changes["threshold"] == pytest.approx((10 / (6.3 + 3) - 1) * 100)
    assert changes["threshold"] > 0


def test_split_is_antisymmetric_in_order():
    reference, other = typical(), dataclasses.replace(typical(), capacitance_f=[1.1e-12] * 16)
    forward = error_budget.split_pct(reference, other, 3)["charge"]
    backward = error_budget.split_pct(other, reference, 3)["charge"]
    assert forward < 0 < backward


def test_cli_fails_on_a_garbled_file(tmp_path, capsys):
    good, bad = tmp_path / "good.txt", tmp_path / "bad.txt"
    write_file(good, [typical()])
    bad.write_text("27 1e-4 0.7\n")
    with pytest.raises(SystemExit):
        error_budget.main([str(good), f"ss={bad}"])
    with pytest.raises(SystemExit):
        error_budget.main([str(good), f"ss={tmp_path / 'missing.txt'}"])


def test_cli_prints_each_point(tmp_path, capsys):
    good, slow = tmp_path / "good.txt", tmp_path / "slow.txt"
    write_file(good, [typical()])
    write_file(slow, [dataclasses.replace(typical(), loop_delay_s=4e-9)])
    error_budget.main([str(good), f"ss={slow}"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].split()[0] == "ss"
    assert float(lines[-1].split()[3]) == pytest.approx(-9.091, abs=1e-3)
