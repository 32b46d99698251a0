"""Frequency against temperature at three supplies, trim code held"""

import argparse
from pathlib import Path

from . import post
from .trim_bench import STOP_NS, deck, frequency_mhz, run_all

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, -10, 27, 60, 105)


def point_name(supply, temperature):
    return f"sweep_{supply:g}V_{temperature:g}C".replace("-", "m").replace(".", "p")


def figures(folder, code):
    from .spice import header

    points = {point_name(supply, temperature): (supply, temperature)
              for supply in SUPPLIES for temperature in TEMPERATURES}
    run_all([(deck(header(temp=temperature, vdd=supply), [(code, f"{name}.txt")], STOP_NS), name)
             for name, (supply, temperature) in points.items()], folder)

    # Report each point against the 1.2 V, 27 C frequency
    found = {"code": code}
    reference = frequency_mhz(folder / f"{point_name(1.2, 27)}.txt", 1.2)
    for name, (supply, _) in points.items():
        frequency = frequency_mhz(folder / f"{name}.txt", supply)
        found[f"{name}_mhz"] = frequency
        found[f"{name}_drift_pct"] = (frequency / reference - 1) * 100
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, required=True, help="trim code held over the sweep")
    args = parser.parse_args()
    if not 0 <= args.code <= 15:
        parser.error("the code must lie in 0 to 15")
    post.main(lambda: figures(Path(post.setting("DIR")), args.code))


if __name__ == "__main__":
    main()
