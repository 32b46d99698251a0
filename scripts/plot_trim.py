#!/usr/bin/env python3
"""Frequency against trim code"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc/plots/trim.png"


def frequencies(log):
    """The sixteen code frequencies that a trim run printed."""
    found = dict(re.findall(r"(?m)^freq_code(\d+)_mhz = (\S+)", log.read_text()))
    if sorted(map(int, found)) != list(range(16)):
        raise SystemExit(f"{log}: the run printed {len(found)} of the 16 code frequencies")
    return [float(found[str(code)]) for code in range(16)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="trim run folders, as --out of signoff sim")
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)

    # Read every run
    curves = {}
    for folder in args.runs:
        logs = sorted(Path(folder).glob("spec/trim/*/command.log"))
        if len(logs) != 1:
            sys.exit(f"{folder}: expected one trim run, found {len(logs)}")
        corner = logs[0].parent.name.split("_temp_")[0]
        curves[corner] = frequencies(logs[0])
        print(f"read {corner}")

    # Draw the curves and the 1% band
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    for corner, values in curves.items():
        axes.plot(range(16), values, marker="o", markersize=3, label=corner)
    axes.axhspan(49.5, 50.5, color="0.85", label="50 MHz ±1%")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency at 1.2 V, 27 C (MHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.plot, dpi=100, metadata={"Software": "scripts/plot_trim.py"})
    print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
