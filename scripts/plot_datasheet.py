#!/usr/bin/env python3
"""Datasheet curves from signoff sim runs"""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc/plots"

sys.path.insert(0, str(ROOT))
from bootosc import measure, wake_post  # noqa: E402
LABELS = {"typ_1p20V_27C": "tt, 1.2 V", "slow_1p08V_m40C": "ss, 1.08 V", "fast_1p32V_105C": "ff, 1.32 V"}


def axes_for(width=4.8, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(width, height), dpi=100)
    return figure, axes


def save(figure, axes, name):
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path = PLOTS / name
    figure.savefig(path, dpi=100, metadata={"Software": "scripts/plot_datasheet.py"})
    print(f"wrote {path}")


def delay_curves(run):
    """Comparator delay against temperature, {corner: [(temperature, ns)]}, from a comparator run's values.csv."""
    table = Path(run) / "spec" / "values.csv"
    if not table.is_file():
        sys.exit(f"{table}: no such file")
    curves = {}
    with open(table) as stream:
        for line in csv.DictReader(stream):
            if line["row"] != "comparator_delay":
                continue
            found = re.fullmatch(r"(\S+) temp=(-?[\d.]+)", line["where"])
            if not found:
                sys.exit(f"{table}: unreadable point {line['where']!r}")
            curves.setdefault(found[1], []).append((float(found[2]), float(line["value"])))
    if not curves:
        sys.exit(f"{table}: no comparator_delay row")
    return {corner: sorted(points) for corner, points in curves.items()}


def sweep_curves(run):
    """Frequency against temperature, {supply: [(temperature, MHz)]}, from a temperature_sweep run."""
    logs = sorted(Path(run).glob("spec/temperature_sweep/*/command.log"))
    if len(logs) != 1:
        sys.exit(f"{run}: expected one temperature_sweep run, found {len(logs)}")
    text = logs[0].read_text()
    code = re.search(r"(?m)^code = (\d+)", text)
    points = re.findall(r"(?m)^sweep_(\d+p?\d*)V_(m?\d+)C_mhz = (\S+)", text)
    if not code or not points:
        sys.exit(f"{logs[0]}: no sweep figures")
    curves = {}
    for supply, temperature, value in points:
        curves.setdefault(float(supply.replace("p", ".")), []).append((float(temperature.replace("m", "-")), float(value)))
    return int(code[1]), {supply: sorted(values) for supply, values in sorted(curves.items())}


def calibration_trace(path):
    """Columns of the calibration bench's warm-up trace: time in us, temperature, code, MHz."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time_us", "temperature_c", "code", "freq_mhz"]:
        sys.exit(f"{path}: not a calibration trace")
    rows = []
    for line in filter(str.strip, lines[1:]):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            sys.exit(f"{path}: unreadable line {line!r}")
        if len(rows[-1]) != 4:
            sys.exit(f"{path}: line {line!r} has {len(rows[-1])} columns")
    if not rows:
        sys.exit(f"{path}: an empty trace")
    return [list(column) for column in zip(*rows)]


def plot_calibration(path):
    time, temperature, code, frequency = calibration_trace(path)
    time = [value * 1e-3 for value in time]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(4.8, 4.0), dpi=100, sharex=True)
    upper.plot(time, frequency, linewidth=1, label="model, mean of 128 periods")
    for share in (0.99, 1.01):
        upper.axhline(50 * share, color="0.4", linestyle="--", linewidth=1, label="50 MHz ±1%" if share < 1 else None)
    upper.set_ylabel("frequency (MHz)")
    upper.grid(alpha=0.3)
    upper.legend(fontsize=7)
    lower.step(time, code, where="post", color="C1", label="trim code")
    lower.set_ylabel("trim code")
    lower.set_xlabel("time after power-on reset (ms)")
    lower.grid(alpha=0.3)
    warm = lower.twinx()
    warm.plot(time, temperature, color="C2", linewidth=1, label="temperature")
    warm.set_ylabel("temperature (C)")
    lower.legend(handles=lower.get_lines() + warm.get_lines(), fontsize=7, loc="lower center")
    figure.tight_layout()
    target = PLOTS / "calibration.png"
    figure.savefig(target, dpi=100, metadata={"Software": "scripts/plot_datasheet.py"})
    print(f"wrote {target}")


def plot_delay(run):
    figure, axes = axes_for()
    for corner, points in delay_curves(run).items():
        axes.plot(*zip(*points), marker="o", markersize=3, label=LABELS.get(corner, corner))
        print(f"read {corner}")
    axes.axhline(1.2, color="0.4", linestyle="--", linewidth=1, label="limit 1.2 ns")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("comparator delay at 80 V/us (ns)")
    axes.set_ylim(0, 1.3)
    save(figure, axes, "comparator_delay.png")


def plot_sweep(run):
    code, curves = sweep_curves(run)
    reference = dict(curves[1.2])[27.0]
    figure, axes = axes_for()
    for supply, points in curves.items():
        axes.plot(*zip(*points), marker="o", markersize=3, label=f"{supply:g} V")
        print(f"read {supply:g} V")
    for share in (0.97, 1.03):
        axes.axhline(reference * share, color="0.4", linestyle="--", linewidth=1,
                     label="±3% of 1.2 V, 27 C" if share < 1 else None)
    axes.set_ylim(reference * 0.96, reference * 1.04)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(f"frequency at code {code}, tt (MHz)")
    save(figure, axes, "frequency_temperature.png")


def wake_curves(run, vdd):
    """Each period's error from the settled frequency against its start after pd falls, {corner: (us, %)}."""
    folders = sorted(path.parent for path in Path(run).glob("spec/wake/*/wake.txt"))
    if not folders:
        sys.exit(f"{run}: no wake run")
    curves = {}
    for folder in folders:
        try:
            wave = measure.read_wrdata(folder / "wake.txt", ["v(clk)", "v(pd)"])
            wake = measure.first_crossing(wave["time"], wave["v(pd)"], vdd[folder.name] / 2, rising=False)
            rises = measure.full_swing_edges(wave["time"], wave["v(clk)"], vdd[folder.name], rising=True)
            final = wake_post.settled_frequency_hz(folder / "settled.txt", vdd[folder.name])
        except (measure.MeasureError, KeyError) as error:
            sys.exit(f"{folder}: {error}")
        rises = rises[rises > wake]
        if len(rises) < 2:
            sys.exit(f"{folder}: fewer than two rising edges after pd falls")
        starts = [(when - wake) * 1e6 for when in rises[:-1]]
        errors = [(1 / period - final) / final * 100 for period in (rises[1:] - rises[:-1])]
        curves[folder.name] = (starts, errors)
    return curves


def plot_wake(run):
    supplies = {"typ_1p20V_27C": 1.2, "slow_1p08V_m40C": 1.08, "fast_1p32V_105C": 1.32}
    figure, axes = axes_for()
    for corner, (starts, errors) in wake_curves(run, supplies).items():
        axes.plot(starts, errors, marker="o", markersize=2, linewidth=1, label=LABELS.get(corner, corner))
        print(f"read {corner}")
    for share in (-1, 1):
        axes.axhline(share, color="0.4", linestyle="--", linewidth=1, label="±1% of the settled frequency" if share < 0 else None)
    axes.axvline(2.0, color="0.6", linestyle=":", linewidth=1, label="2 us")
    axes.set_ylim(-5, 5)
    axes.set_xlabel("period start after pd falls (us)")
    axes.set_ylabel("frequency error of the period (%)")
    save(figure, axes, "wake_up.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=["delay", "temperature", "calibration", "wake"])
    parser.add_argument("run", help="run folder, as --out of signoff sim, or the calibration trace file")
    args = parser.parse_args(argv)
    {"delay": plot_delay, "temperature": plot_sweep, "calibration": plot_calibration, "wake": plot_wake}[args.curve](args.run)


if __name__ == "__main__":
    main()
