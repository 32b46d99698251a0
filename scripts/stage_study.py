#!/usr/bin/env python3
"""Comparator delay against preamplifier stage count"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import size_comparator as sizing  # noqa: E402

ROOT = sizing.ROOT
PDK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PLOT = ROOT / "doc/plots/stage_study.png"

# The locked corners: process, passive corner, supply, temperature
CORNERS = {
    "typ_1p20V_27C": ("tt", "typ", 1.2, 27),
    "slow_1p08V_m40C": ("ss", "wcs", 1.08, -40),
    "fast_1p32V_105C": ("ff", "bcs", 1.32, 105),
}

# Total preamplifier current, 240 uA or 12 fingers of the iref diode, as in the cell (140 + 100 uA).
# Each of n stages takes 12/n fingers, a pair of 96/n um and n times 0.95 kohm, so the gain per stage stays put.
TAIL_FINGERS = 12
PAIR_WIDTH_UM = 96.0
LOAD_OHM = 950.0
WIRE_FF = 5
PREAMP_NODES = {"vin", "vref", "o1n", "o1p", "t1", "t2"}
STAGE_FIGURES = ("first_gm_ms", "first_r_kohm", "first_c_ff", "last_gm_ms", "last_r_kohm", "last_c_ff",
                 "ds_iss_ua", "ds_gm_ms", "preamp_ua", "delay_ns", "pa_ns")


def geometry(width_um, fingers):
    """Junction areas and perimeters by the kit's formula for z1 = 0.34 um and z2 = 0.38 um."""
    z1, z2 = 0.34, 0.38
    finger = width_um / fingers
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2)
    drain = finger * z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2)
    drain_perimeter = (finger + z2) * fingers
    return source, drain, source_perimeter, drain_perimeter


def nmos(name, drain, gate, source, width_um, length_um, fingers):
    source_area, drain_area, source_perimeter, drain_perimeter = geometry(width_um, fingers)
    return (f"x{name} {drain} {gate} {source} vss sg13_lv_nmos w={width_um:g}u l={length_um:g}u ng={fingers} m=1 "
            f"as={source_area:.4g}p ad={drain_area:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")


def rppd_length_um(ohm, width_um=2.0):
    """Length of an unbent rppd for a resistance, from the kit symbol's own formula."""
    return (ohm - 70e-6 / (width_um * 1e-6)) * (width_um + 0.006) / 260.0


def back_end(netlist_text):
    """Device lines of the cell from the D/S pair on, with the preamplifiers dropped."""
    body = re.search(r"^\*\*\.subckt comparator .*?$(.*?)^\*\*\.ends", netlist_text, re.S | re.M)
    if not body:
        raise ValueError("netlist holds no comparator subcircuit")
    kept = []
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nodes = set(words[1:5] if words[0].upper().startswith("XM") else words[1:3])
        passive_on_output = words[0].upper()[:2] in ("XR", "XC") and nodes & {"o2n", "o2p"}
        if nodes & PREAMP_NODES or passive_on_output:
            continue
        kept.append(line)
    names = {line.split()[0].upper() for line in kept}
    for needed in ("XM7", "XM8", "XM12", "XM21"):
        if needed not in names:
            raise ValueError(f"back end of the netlist lacks {needed}")
    return kept


def chain(n):
    """n identical stages from vin and vref to o2p and o2n."""
    fingers, width = TAIL_FINGERS // n, PAIR_WIDTH_UM / n
    if fingers * n != TAIL_FINGERS:
        raise ValueError(f"{TAIL_FINGERS} tail fingers do not split into {n} stages")
    length = rppd_length_um(n * LOAD_OHM)
    lines = []
    for k in range(1, n + 1):
        plus_in, minus_in = ("vin", "vref") if k == 1 else (f"s{k - 1}p", f"s{k - 1}n")
        minus_out, plus_out = ("o2n", "o2p") if k == n else (f"s{k}n", f"s{k}p")
        lines += [
            f"* stage {k}",
            f"xra{k} vdd {minus_out} vss rppd w=2e-6 l={length:.4g}e-6 m=1 b=0",
            f"xrb{k} vdd {plus_out} vss rppd w=2e-6 l={length:.4g}e-6 m=1 b=0",
            nmos(f"ma{k}", minus_out, plus_in, f"tail{k}", width, 0.25, 2 * fingers),
            nmos(f"mb{k}", plus_out, minus_in, f"tail{k}", width, 0.25, 2 * fingers),
            nmos(f"mt{k}", f"tail{k}", "vbn", "vss", 4.0 * fingers, 2.0, fingers),
            f"xca{k} {minus_out} vss cparasitic C={WIRE_FF}f",
            f"xcb{k} {plus_out} vss cparasitic C={WIRE_FF}f",
        ]
    return lines


def deck(n, corner, back_end_lines, temp=None):
    process, passive, vdd, corner_temp = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    first_out = ("s1p", "s1n") if n > 1 else ("o2p", "o2n")
    last_in = (f"s{n - 1}p", f"s{n - 1}n") if n > 1 else ("vin", "vref")
    tails = " + ".join(f"@n.xdut.xmt{k}.nsg13_lv_nmos[ids]" for k in range(1, n + 1))
    return f"""Comparator with {n} preamplifier stages at constant total current
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{passive}
.lib {MODELS}/cornerCAP.lib cap_{passive}
.include {STDCELLS}
.option reltol=1e-4 method=gear
.temp {temp}
.param vdd={vdd}

.subckt comparator_{n} vin vref vbn arm out vdd vss
{chr(10).join(chain(n))}
* back end of the cell
{chr(10).join(back_end_lines)}
.ends

vdd vdd 0 {{vdd}}
vddc vddc 0 {{vdd}}
rmidtop vdd mid 1meg
rmidbot mid 0 1meg
vrefsrc vrefsrc 0 0.70
rrefsrc vrefsrc vref 5k
xcref vref 0 cap_cmim w=36.5u l=36.5u m=1
iref 0 vbn 20u
riref vbn 0 10meg
ciref vbn 0 0.2p
xdiode vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xarm arm vdd vdd 0 sg13g2_buf_1
vinsrc vinsrc 0 dc 0.70 ac 1 pwl(0 0 1n 0 16n 1.2)
rin vinsrc vin 50
xdut vin vref vbn arm out vddc 0 comparator_{n}
xlatch latch out vdd vdd 0 sg13g2_nand2_1
xwire out 0 cparasitic c=5f

.control
dc vinsrc 0.60 0.80 1e-3
meas dc vcoarse when v(xdut.dso)=v(xdut.dsm)
let vlow = vcoarse - 2e-3
let vhigh = vcoarse + 2e-3
dc vinsrc $&vlow $&vhigh 1e-6
meas dc vtrip when v(xdut.dso)=v(xdut.dsm)
alter vinsrc dc = $&vtrip
op
let first_gm_ms = @n.xdut.xma1.nsg13_lv_nmos[gm]*1e3
let first_r_kohm = 1/((@n.xdut.xma1.nsg13_lv_nmos[ids])/(v(vddc) - v(xdut.{first_out[1]})) + @n.xdut.xma1.nsg13_lv_nmos[gds])/1e3
let last_gm_ms = @n.xdut.xma{n}.nsg13_lv_nmos[gm]*1e3
let last_r_kohm = 1/((@n.xdut.xma{n}.nsg13_lv_nmos[ids])/(v(vddc) - v(xdut.o2n)) + @n.xdut.xma{n}.nsg13_lv_nmos[gds])/1e3
let ds_iss_ua = (@n.xdut.xm7.nsg13_lv_nmos[ids] + @n.xdut.xm8.nsg13_lv_nmos[ids])*1e6
let ds_gm_ms = @n.xdut.xm8.nsg13_lv_nmos[gm]*1e3
let preamp_ua = ({tails})*1e6
print first_gm_ms first_r_kohm last_gm_ms last_r_kohm ds_iss_ua ds_gm_ms preamp_ua
set rfirst = $&first_r_kohm
set rlast = $&last_r_kohm

ac dec 40 1meg 200g
let gfirst = mag(v(xdut.{first_out[0]}) - v(xdut.{first_out[1]}))/mag(v(vin) - v(vref))
let glast = mag(v(xdut.o2p) - v(xdut.o2n))/mag(v({"xdut." if n > 1 else ""}{last_in[0]}) - v({"xdut." if n > 1 else ""}{last_in[1]}))
let gfirstcorner = gfirst[0]/sqrt(2)
let glastcorner = glast[0]/sqrt(2)
meas ac ffirst when gfirst=$&gfirstcorner fall=1
meas ac flast when glast=$&glastcorner fall=1
let first_c_ff = 1/(2*pi*ffirst*$rfirst*1e3)*1e15
let last_c_ff = 1/(2*pi*flast*$rlast*1e3)*1e15
print first_c_ff last_c_ff

alter vinsrc dc = 0
tran 2p 12n
meas tran tcross when v(vin)=v(vref) rise=1
meas tran tout when v(out)=v(mid) rise=1
meas tran tzero when v(xdut.o2p)=v(xdut.o2n) rise=1
let delay_ns = (tout - tcross)*1e9
let pa_ns = (tzero - tcross)*1e9
print delay_ns pa_ns
.endc
.end
"""


def run(path, minutes=5):
    """Run one deck in its own folder with the kit's start-up file and one thread."""
    print("running ngspice on", path.relative_to(ROOT), flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK.parent))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                            env=environment, timeout=minutes * 60)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    trouble = [line for line in log.splitlines() if re.search(r"^\s*Error|failed|Timestep too small|aborted", line)]
    if result.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed on {path.name}: " + "; ".join(trouble[:3] or [f"exit {result.returncode}"]))
    return log


def best_count(delays):
    """Stage count with the least delay, from {n: delay}."""
    if not delays:
        raise ValueError("no delays to choose from")
    return min(delays, key=lambda n: (delays[n], n))


def plot(rows, ideal, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    counts = [row["n"] for row in rows]
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.plot(counts, [row["delay_ns"] for row in rows], "o", color="black", label="ngspice")
    axes.plot(counts, [row["predicted_ns"] for row in rows], "-", color="tab:blue", label="equation 20, measured stages")
    axes.plot(counts, ideal, "--", color="tab:orange", label="equation 24, p = -1")
    axes.set_xticks(counts)
    axes.set_xlabel("preamplifier stages n, 240 uA in all")
    axes.set_ylabel("delay (ns)")
    axes.set_title(f"Comparator delay at 80 V/us, {corner}", fontsize=9)
    axes.legend(fontsize=7, frameon=False)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": "scripts/stage_study.py"})
    plt.close(figure)
    print("wrote", path, f"({path.stat().st_size // 1024} kB)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_27C", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's")
    parser.add_argument("--stage-log", help="run log of comparator_stage at the same conditions, for the back end")
    parser.add_argument("--out", default="build/runs/stage_study")
    parser.add_argument("--plot", default=str(PLOT))
    parser.add_argument("--slope", type=float, default=80.0, help="input slope in V/us")
    args = parser.parse_args(argv)
    alpha = args.slope * 1e6
    if not PDK.is_dir():
        sys.exit(f"no IHP SG13G2 kit at {PDK}; set PDK_ROOT")

    # back end from the one-stage bench
    if args.stage_log:
        stage_text = Path(args.stage_log).read_text()
    else:
        at = f"temp={args.temp:g}" if args.temp is not None else ""
        stage_text = sizing.run_stage_bench(args.corner, at, Path(args.out) / "stage_bench")
    netlist = sizing.NETLIST.read_text()
    cell = sizing.predict(sizing.parse_figures(stage_text), sizing.device_widths(netlist), alpha)
    rest = cell["ds_slew"] + cell["pinv"] + cell["inverters"]
    print(f"back end from equations 19 and 20: {rest * 1e9:.3f} ns", flush=True)

    # one deck for each stage count
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    init = (PDK / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    lines = back_end(netlist)
    rows = []
    for n in (1, 2, 3, 4):
        path = folder / f"stages_{n}.sp"
        path.write_text(deck(n, args.corner, lines, args.temp))
        figures = sizing.parse_figures(run(path), STAGE_FIGURES)
        first = (figures["first_gm_ms"] * 1e-3, figures["first_r_kohm"] * 1e3, figures["first_c_ff"] * 1e-15)
        last = (figures["last_gm_ms"] * 1e-3, figures["last_r_kohm"] * 1e3, figures["last_c_ff"] * 1e-15)
        stages = [first] * (n - 1) + [last]
        stage_part, rise = sizing.partial_delay(stages, alpha, figures["ds_iss_ua"] * 1e-6, figures["ds_gm_ms"] * 1e-3)
        rows.append(dict(figures, n=n, gain=first[0] * first[1], wu=first[0] / first[2] / 1e9,
                         eq21_ns=(stage_part + rise) * 1e9, predicted_ns=(stage_part + rise + rest) * 1e9))

    # Equation 24 with p = -1 keeps the unity frequency of a stage that drives its own copy, so it is read
    # from the first stage of n = 2. The last stage of every chain drives the smaller D/S pair instead.
    inner = rows[1]
    wu1o = inner["first_gm_ms"] * 1e-3 / (inner["first_c_ff"] * 1e-15)
    ratio = inner["ds_iss_ua"] / inner["ds_gm_ms"] * 1e-3
    ideal = [(sizing.divided_partial_delay(row["n"], inner["gain"], wu1o, ratio, alpha) + rest) * 1e9 for row in rows]

    # table and choice
    print()
    print("| n | preamplifier current (uA) | gain per stage | first-stage unity frequency (Grad/s) | equation 21 (ns) | equation 20 (ns) | equation 24 (ns) | ngspice delay (ns) | ngspice chain zero crossing (ns) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row, eq24 in zip(rows, ideal):
        print(f"| {row['n']} | {row['preamp_ua']:.0f} | {row['gain']:.2f} | {row['wu']:.1f} | {row['eq21_ns']:.3f} | "
              f"{row['predicted_ns']:.3f} | {eq24:.3f} | {row['delay_ns']:.3f} | {row['pa_ns']:.3f} |")
    best = best_count({row["n"]: row["delay_ns"] for row in rows})
    print()
    print(f"least simulated delay at n = {best}; equation 30 with the unity frequency of n = 2 gives "
          f"n_opt = {sizing.optimum_stage_count(wu1o, ratio, alpha):.2f}")
    plot(rows, ideal, args.corner + (f", {args.temp:g} C" if args.temp is not None else ""), (ROOT / args.plot).resolve())
    return 0


if __name__ == "__main__":
    sys.exit(main())
