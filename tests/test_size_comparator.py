"""Comparator sizing equations"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import size_comparator as sizing  # noqa: E402
import stage_study as study  # noqa: E402

ALPHA = 80e6          # 80 V/us
RATIO = 0.1           # I_SS2/g_m2
WU = 20e9             # stage unity frequency, rad/s


def test_stage_count_of_the_plan():
    # ln(0.1 / (2 * 80e6) * 20e9) - 1 = ln(12.5) - 1
    print("equation 30 at 100 mV, 80 V/us, 20 Grad/s")
    assert sizing.optimum_stage_count(WU, RATIO, ALPHA) == pytest.approx(1.5257, abs=1e-3)


def test_two_stages_at_gain_e():
    # 2 e / 20 Grad/s = 0.2718 ns and 0.05 V / (80 V/us * e^2) = 0.0846 ns
    print("equation 21, two stages of gain e")
    gm = 1e-3
    stage = (gm, math.e / gm, gm / WU)
    chain, rise = sizing.partial_delay([stage, stage], ALPHA, RATIO * 1e-4, 1e-4)
    assert chain == pytest.approx(0.2718e-9, rel=1e-3)
    assert rise == pytest.approx(0.0846e-9, rel=1e-3)


def test_unequal_stages_keep_their_order_free():
    print("equation 21, unequal stages in both orders")
    first, second = (1.5e-3, 1.7e3, 80e-15), (0.75e-3, 2.9e3, 45e-15)
    forward = sizing.partial_delay([first, second], ALPHA, 60e-6, 0.55e-3)
    backward = sizing.partial_delay([second, first], ALPHA, 60e-6, 0.55e-3)
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(1.7e3 * 80e-15 + 2.9e3 * 45e-15)


def test_optimum_gain_is_e_or_e_cubed():
    print("equation 31 against equations 27 and 29")
    for p in (-1.0, 1.0):
        n_opt = sizing.optimum_stage_count(WU, 0.08, 1e6, p)
        gain = sizing.optimum_gain(n_opt, WU, 0.08, 1e6, p)
        assert gain == pytest.approx(math.exp(p + 2), rel=1e-6)


def test_paper_example():
    # 1 V/us, 80 mV, 10 Grad/s, p = -1: the paper reads n_opt = 5 and t_pd = 1.6 ns from its figures
    print("equation 30 and 32 at the paper's example")
    n_opt = sizing.optimum_stage_count(10e9, 0.08, 1e6)
    assert n_opt == pytest.approx(math.log(400) - 1, rel=1e-9)
    assert 4.5 < n_opt < 5.5
    assert sizing.minimum_partial_delay(n_opt, 0.08, 1e6) == pytest.approx(1.6e-9, rel=0.1)


def test_divided_delay_at_its_optimum_gain_is_equation_28():
    print("equation 24 at the gain of equation 27 equals equation 28")
    for n in (1, 2, 3, 4):
        gain = sizing.optimum_gain(n, WU, RATIO, ALPHA)
        assert sizing.divided_partial_delay(n, gain, WU, RATIO, ALPHA) == pytest.approx(
            sizing.optimum_partial_delay(n, WU, RATIO, ALPHA), rel=1e-9)


def test_integrator_settles():
    # 50 uA / (2 * 0.5 mS * 1 V/ns) + 20 fF * 0.5 V / 50 uA = 0.05 ns + 0.2 ns
    print("equation 18 for a D/S that saturates")
    delay, settles, slope = sizing.integrator_delay(1e9, 0.5e-3, 50e-6, 20e-15, -0.5)
    assert settles
    assert delay == pytest.approx(0.25e-9, rel=1e-6)
    assert slope == pytest.approx(50e-6 / 20e-15)


def test_integrator_slews():
    # sqrt(2 * 10 fF * 0.6 V / (0.2 mS * 2 V/ns)) = sqrt(3e-20) s
    print("equation 15 for a PINV that never saturates")
    delay, settles, slope = sizing.integrator_delay(2e9, 0.2e-3, 2e-3, 10e-15, 0.6)
    assert not settles
    assert delay == pytest.approx(math.sqrt(3e-20), rel=1e-6)
    assert slope == pytest.approx(1.2 / delay)


def test_figures_are_read():
    print("bench figures are parsed")
    text = "\n".join(f"{name} = {index + 1}.5e+00" for index, name in enumerate(sizing.FIGURES))
    figures = sizing.parse_figures("Circuit: * run\n" + text + "\nf1                  =  8.59e+08\n")
    assert figures["stage_gm_ms"] == 2.5
    assert len(figures) == len(sizing.FIGURES)


def test_missing_figure_fails():
    print("a missing figure fails")
    text = "\n".join(f"{name} = 1.0" for name in sizing.FIGURES if name != "ds_c_ff")
    with pytest.raises(ValueError, match="ds_c_ff"):
        sizing.parse_figures(text)


@pytest.mark.parametrize("value", ["failed", "nan", "1.2.3"])
def test_garbled_figure_fails(value):
    print("a garbled figure fails:", value)
    text = "\n".join(f"{name} = {value if name == 'stage_c_ff' else '1.0'}" for name in sizing.FIGURES)
    with pytest.raises(ValueError, match="stage_c_ff"):
        sizing.parse_figures(text)


def test_empty_log_fails():
    print("an empty log fails")
    with pytest.raises(ValueError):
        sizing.parse_figures("")


def test_netlist_widths():
    print("device widths from a netlist")
    text = "XM12 pout dso vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1\nXR1 vdd o1n vss rppd w=2e-6 l=14u\n"
    assert sizing.device_widths(text) == {"XM12": pytest.approx(8e-6)}
    with pytest.raises(ValueError):
        sizing.device_widths("XR1 vdd o1n vss rppd w=2e-6\n")


def test_best_count_in_both_orders():
    print("stage count with the least delay, in both orders")
    assert study.best_count({1: 0.9, 2: 0.7}) == 2
    assert study.best_count({1: 0.7, 2: 0.9}) == 1
    with pytest.raises(ValueError):
        study.best_count({})


def test_junction_geometry():
    # 12 fingers of 4 um: two outer sources, drains shared
    print("junction areas by the kit's formula")
    assert study.geometry(48, 12) == pytest.approx((10.32, 9.12, 61.16, 52.56))
    assert study.geometry(28, 7) == pytest.approx((5.92, 5.92, 34.96, 34.96))


def test_rppd_length():
    # 35 ohm of heads plus 260 ohm/sq over 2.006 um
    print("rppd length for 1.9 kohm")
    assert study.rppd_length_um(1900) == pytest.approx(14.389, abs=1e-3)


def test_chain_split():
    print("stage counts that split the tail")
    assert sum(line.startswith("xmt") for line in study.chain(3)) == 3
    with pytest.raises(ValueError):
        study.chain(5)


def test_back_end_needs_the_cell():
    print("a netlist without the cell or its D/S fails")
    with pytest.raises(ValueError):
        study.back_end("XM1 a b c d sg13_lv_nmos w=1u\n")
    netlist = "**.subckt comparator vin vref vbn arm out vdd vss\nXM7 dsm o2n t3 vss sg13_lv_nmos w=12u\n**.ends\n"
    with pytest.raises(ValueError, match="XM8"):
        study.back_end(netlist)


def test_back_end_of_the_cell():
    print("back end of build/netlist/comparator.spice")
    names = {line.split()[0] for line in study.back_end(sizing.NETLIST.read_text())}
    assert names == {f"XM{k}" for k in range(7, 22)}
