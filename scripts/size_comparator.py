#!/usr/bin/env python3
"""Comparator sizing from the constant-delay approximation"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bootosc.reduce_netlist import value as si_value  # noqa: E402

CONFIG = "scripts/sizing.toml"
NETLIST = ROOT / "build/netlist/comparator.spice"

# The paper's simulations run 30 to 35% above its analysis.
PAPER_CORRECTION = 1.33

# Bench load on out: one nand2_1 input (0.74 um NMOS, 1.12 um PMOS) and 5 fF of wire
LATCH_INPUT_N_UM = 0.74
LATCH_INPUT_P_UM = 1.12
OUT_WIRE_F = 5e-15
OB_WIRE_F = 2e-15

FIGURES = (
    "stage_iss_ua", "stage_gm_ms", "stage_r_kohm", "stage_c_ff",
    "stage2_iss_ua", "stage2_gm_ms", "stage2_r_kohm", "stage2_c_ff",
    "ds_iss_ua", "ds_gm_ms", "ds_vinit_v", "ds_c_ff",
    "pinv_iss_ua", "pinv_gm_ms", "pinv_c_ff", "supply_v",
    "ion_n_ua_per_um", "ion_p_ua_per_um", "cgate_n_ff_per_um", "cgate_p_ff_per_um",
    "cdrain_n_ff_per_um", "cdrain_p_ff_per_um",
)

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def parse_figures(text, wanted=FIGURES):
    """Figures printed as 'name = number' by a bench; every wanted one must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and match[1] in wanted:
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"figure {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"figure {match[1]} is not finite: {match[2]!r}")
            found[match[1]] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError("bench output lacks " + ", ".join(missing))
    return found


def device_widths(netlist_text):
    """Width in metres of every MOSFET of a netlist, by instance name."""
    widths = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            for word in words[6:]:
                if word.lower().startswith("w="):
                    widths[words[0].upper()] = si_value(word[2:])
    if not widths:
        raise ValueError("netlist holds no MOSFET")
    return widths


# Equation 21, with stages that need not be identical
def partial_delay(stages, alpha, iss2, gm2):
    """stages: (gm, R, C) of each preamplifier stage. Returns (stage delays, final rise)."""
    gain = math.prod(gm * r for gm, r, _ in stages)
    chain = sum(r * c for _, r, c in stages)
    rise = iss2 / (2 * gm2) / (alpha * gain)
    return chain, rise


# Equation 29 for any p, equation 30 where p = -1
def optimum_stage_count(wu1o, iss2_over_gm2, alpha, p=-1.0):
    x = iss2_over_gm2 / (2 * alpha) * wu1o
    if x <= 0:
        raise ValueError("equation 29 needs a positive argument")
    if p == -1.0:
        return math.log(x) - 1
    low, high = 1e-6, 100.0
    f = lambda n: (p + 2) * (n + 1) + (p + 1) * math.log(n) - math.log(x)
    if f(low) > 0:
        return low
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if f(middle) < 0 else (low, middle)
    return (low + high) / 2


# Equation 27
def optimum_gain(n, wu1o, iss2_over_gm2, alpha, p=-1.0):
    return (wu1o / n ** (p + 1) * iss2_over_gm2 / (2 * alpha)) ** (1 / (n + 1))


# Equation 24, the divided preamplifier at a fixed gain per stage
def divided_partial_delay(n, gain, wu1o, iss2_over_gm2, alpha, p=-1.0):
    return n ** (p + 2) * gain / wu1o + iss2_over_gm2 / (2 * alpha * gain ** n)


# Equation 28, after the gain is optimised
def optimum_partial_delay(n, wu1o, iss2_over_gm2, alpha, p=-1.0):
    ratio = iss2_over_gm2 / (2 * alpha)
    return (n + 1) * ratio ** (1 / (n + 1)) * (n ** (p + 1) / wu1o) ** (n / (n + 1))


# Equation 32, at the optimum stage count
def minimum_partial_delay(n_opt, iss2_over_gm2, alpha, p=-1.0):
    return (n_opt + 1) / math.exp(n_opt * (p + 2)) * iss2_over_gm2 / (2 * alpha)


# Equations 15 to 19 for a stage that integrates onto its load
def integrator_delay(alpha_in, gm, i_max, c, v_init):
    """Zero-crossing delay from the input crossing, whether the current saturates before the output
    crosses (inequality 16, then equation 18), and the output slope at the crossing."""
    v_init = abs(v_init)
    if alpha_in > i_max ** 2 / (2 * gm * c * v_init):
        return i_max / (2 * gm * alpha_in) + c * v_init / i_max, True, i_max / c
    delay = math.sqrt(2 * c * v_init / (gm * alpha_in))
    return delay, False, 2 * v_init / delay


def inverter_delays(fig, widths, alpha_in):
    """Both output inverters as integrators like the PINV, each switching device with g_m taken as
    2 I_on / VDD, driven by the slope of the stage before."""
    cgn, cgp = fig["cgate_n_ff_per_um"] * 1e-15, fig["cgate_p_ff_per_um"] * 1e-15
    cdn, cdp = fig["cdrain_n_ff_per_um"] * 1e-15, fig["cdrain_p_ff_per_um"] * 1e-15
    um = {name: w * 1e6 for name, w in widths.items()}
    vdd = fig["supply_v"]
    c_ob = cgn * um["XM20"] + cgp * um["XM21"] + cdn * um["XM18"] + cdp * um["XM19"] + OB_WIRE_F
    c_out = cgn * LATCH_INPUT_N_UM + cgp * LATCH_INPUT_P_UM + cdn * um["XM20"] + cdp * um["XM21"] + OUT_WIRE_F
    ion_first = fig["ion_n_ua_per_um"] * 1e-6 * um["XM18"]
    ion_second = fig["ion_p_ua_per_um"] * 1e-6 * um["XM21"]
    first, _, slope = integrator_delay(alpha_in, 2 * ion_first / vdd, ion_first, c_ob, vdd / 2)
    second, _, _ = integrator_delay(slope, 2 * ion_second / vdd, ion_second, c_out, vdd / 2)
    return first, second


def predict(fig, widths, alpha, p=-1.0):
    """Every term of equations 20 and 21 and the stage-count optimum, in SI units."""
    stages = [
        (fig["stage_gm_ms"] * 1e-3, fig["stage_r_kohm"] * 1e3, fig["stage_c_ff"] * 1e-15),
        (fig["stage2_gm_ms"] * 1e-3, fig["stage2_r_kohm"] * 1e3, fig["stage2_c_ff"] * 1e-15),
    ]
    iss2, gm2 = fig["ds_iss_ua"] * 1e-6, fig["ds_gm_ms"] * 1e-3
    c2, c3 = fig["ds_c_ff"] * 1e-15, fig["pinv_c_ff"] * 1e-15
    iss3, gm3 = fig["pinv_iss_ua"] * 1e-6, fig["pinv_gm_ms"] * 1e-3
    wu1o = stages[0][0] / stages[0][2]

    chain, rise = partial_delay(stages, alpha, iss2, gm2)
    gain = math.prod(gm * r for gm, r, _ in stages)

    # D/S: the first term of equation 18 is the final rise of equation 21
    ds, ds_settles, _ = integrator_delay(alpha * gain, gm2, iss2, c2, fig["ds_vinit_v"])
    ds_slew = ds - rise if ds_settles else ds

    # PINV: its PMOS drive, less the load, charges pout, and the D/S output slews at I_SS2/C2 (equation 19)
    i_pinv = fig["ion_p_ua_per_um"] * 1e-6 * widths["XM12"] * 1e6 - iss3
    pinv, pinv_settles, pinv_slope = integrator_delay(iss2 / c2, gm3, i_pinv, c3, fig["supply_v"] / 2)

    first, second = inverter_delays(fig, widths, pinv_slope)
    n_opt = optimum_stage_count(wu1o, iss2 / gm2, alpha, p)
    return {
        "wu1o": wu1o, "gains": [gm * r for gm, r, _ in stages], "iss2_over_gm2": iss2 / gm2,
        "n_opt": n_opt, "gain_opt": math.exp(p + 2),
        "chain": chain, "rise": rise, "ds_slew": ds_slew, "ds_settles": ds_settles,
        "pinv": pinv, "pinv_settles": pinv_settles, "inverters": first + second,
        "optimum": [(n, optimum_gain(n, wu1o, iss2 / gm2, alpha, p), optimum_partial_delay(n, wu1o, iss2 / gm2, alpha, p))
                    for n in (1, 2, 3, 4)],
        "minimum": minimum_partial_delay(n_opt, iss2 / gm2, alpha, p) if n_opt > 0 else float("nan"),
        "iss3": iss3, "iss3_paper": c2 / iss2 * iss3 / (2 * gm3) + c3 * fig["supply_v"] / 2 / iss3,
    }


def run_stage_bench(corner, at, out):
    """Run the one-stage bench through signoff and return its run log."""
    command = ["signoff", "sim", CONFIG, "comparator_stage", "--schematic", "--corner", corner, "-j", "2", "--out", str(out)]
    if at:
        command += ["--at", at]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim failed ({result.returncode}): {result.stderr.strip()[-500:]}")
    logs = sorted((ROOT / out).glob("spec/comparator_stage/*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"expected one run log under {out}, found {len(logs)}")
    return logs[0].read_text()


def report(result, alpha):
    ns = 1e9
    chain = result["chain"] + result["rise"]
    back_end = result["ds_slew"] + result["pinv"] + result["inverters"]
    total = chain + back_end
    print(f"stage gains {result['gains'][0]:.2f} and {result['gains'][1]:.2f}, "
          f"first-stage unity frequency {result['wu1o'] / 1e9:.1f} Grad/s, I_SS2/g_m2 {result['iss2_over_gm2'] * 1e3:.0f} mV, "
          f"slope {alpha / 1e6:.0f} V/us")
    print(f"equation 30: n_opt = {result['n_opt']:.2f}; equation 31: gain per stage {result['gain_opt']:.2f}; "
          f"equation 32: least partial delay {result['minimum'] * ns:.3f} ns")
    print()
    print("| n | equation 27 gain | equation 28 partial delay (ns) |")
    print("|---|---|---|")
    for n, gain, delay in result["optimum"]:
        print(f"| {n} | {gain:.2f} | {delay * ns:.3f} |")
    print()
    print("| part | equation | predicted (ns) |")
    print("|---|---|---|")
    print(f"| preamplifier stages | 21, first term | {result['chain'] * ns:.3f} |")
    print(f"| final output rise | 21, second term | {result['rise'] * ns:.3f} |")
    print(f"| preamplifier chain | 21 | {chain * ns:.3f} |")
    print(f"| D/S slewing | 20, second term | {result['ds_slew'] * ns:.3f} |")
    branch = "18" if result["pinv_settles"] else "15, slewing throughout"
    print(f"| PINV | {branch} | {result['pinv'] * ns:.3f} |")
    print(f"| two inverters | 15 or 18 for each, g_m as 2 I_on / VDD | {result['inverters'] * ns:.3f} |")
    print(f"| comparator | 20 | {total * ns:.3f} |")
    print(f"| comparator, chain times {PAPER_CORRECTION} | 20 with the paper's correction | {(chain * PAPER_CORRECTION + back_end) * ns:.3f} |")
    print()
    print(f"The last terms of equation 20 taken literally, with the {result['iss3'] * 1e6:.1f} uA load as I_SS3, "
          f"give {result['iss3_paper'] * ns:.3f} ns for the PINV.")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_27C")
    parser.add_argument("--at", default="", help="condition as for signoff sim, such as temp=105")
    parser.add_argument("--log", help="read this run log of comparator_stage instead of running it")
    parser.add_argument("--out", default="build/runs/size_comparator")
    parser.add_argument("--slope", type=float, default=80.0, help="input slope in V/us")
    parser.add_argument("--p", type=float, default=-1.0, help="load index of equation 23")
    args = parser.parse_args(argv)

    text = Path(args.log).read_text() if args.log else run_stage_bench(args.corner, args.at, args.out)
    figures = parse_figures(text)
    print("read", len(figures), "figures of comparator_stage", flush=True)
    widths = device_widths(NETLIST.read_text())
    alpha = args.slope * 1e6
    report(predict(figures, widths, alpha, args.p), alpha)
    return 0


if __name__ == "__main__":
    sys.exit(main())
