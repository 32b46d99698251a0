#!/usr/bin/env python3
"""Frequency error split into charge, threshold and delay terms from the model's parameter files"""

import argparse
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bootosc.measure import MeasureError  # noqa: E402
from bootosc.model_params import read_file  # noqa: E402

TERMS = {
    "charge": ("current_a", "capacitance_f"),
    "threshold": ("threshold_v", "start_v"),
    "delay": ("loop_delay_s",),
}


def split_pct(reference, other, code):
    """Frequency change from reference to other at one code, in percent, in total and by term.

    Each term swaps only its own parameters into the reference set, so the terms add up to the
    total less a small cross term, which is returned as well.
    """
    base = reference.half_period_s(code)
    changes = {}
    for term, names in TERMS.items():
        mixed = dataclasses.replace(reference, **{name: getattr(other, name) for name in names})
        changes[term] = (base / mixed.half_period_s(code) - 1) * 100
    changes["total"] = (base / other.half_period_s(code) - 1) * 100
    changes["cross"] = changes["total"] - sum(changes[term] for term in TERMS)
    return changes


def single_set(path):
    sets = read_file(path)
    if len(sets) != 1:
        raise MeasureError(f"{path}: {len(sets)} parameter sets, one expected")
    return sets[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="parameter file of the reference corner")
    parser.add_argument("others", nargs="+", help="NAME=FILE, a corner's parameter file")
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--temperatures", help="a file with sets at several temperatures; each is split against "
                                              "the set nearest 27 C")
    args = parser.parse_args(argv)

    try:
        reference = single_set(args.reference)
        rows = []
        for item in args.others:
            name, _, path = item.partition("=")
            if not path:
                parser.error(f"{item}: give NAME=FILE")
            rows.append((name, split_pct(reference, single_set(path), args.code)))
        if args.temperatures:
            sets = read_file(args.temperatures)
            middle = min(sets, key=lambda one: abs(one.temperature_c - 27))
            rows += [(f"{one.temperature_c:g} C", split_pct(middle, one, args.code)) for one in sets if one is not middle]
    except MeasureError as error:
        sys.exit(f"error_budget: {error}")

    # Print one line a corner, in percent of frequency
    print(f"code {args.code}, percent of frequency against the reference")
    print(f"{'point':>12} {'charge':>8} {'threshold':>10} {'delay':>8} {'cross':>7} {'total':>8}")
    for name, changes in rows:
        print(f"{name:>12} {changes['charge']:8.3f} {changes['threshold']:10.3f} {changes['delay']:8.3f} "
              f"{changes['cross']:7.3f} {changes['total']:8.3f}")


if __name__ == "__main__":
    main()
