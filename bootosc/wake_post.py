"""Wake-up from power-down, from wake.txt and the settled run in settled.txt"""

import numpy as np

from . import measure, post

SETTLE_S = 2e-6
MIN_PERIODS = 8


def settled_frequency_hz(path, vdd):
    wave = measure.read_wrdata(path, ["v(clk)"])
    return measure.final_frequency_hz(measure.full_swing_edges(wave["time"], wave["v(clk)"], vdd, rising=True))


def figures(folder, vdd):
    wave = measure.read_wrdata(folder / "wake.txt", ["v(clk)", "v(pd)"])
    time, clk = wave["time"], wave["v(clk)"]
    wake = measure.first_crossing(time, wave["v(pd)"], vdd / 2, rising=False)
    rises = measure.full_swing_edges(time, clk, vdd, rising=True)
    rises = rises[rises > wake]
    if len(rises) == 0:
        raise measure.MeasureError("no full-swing rising clk edge after pd falls")

    # Judge every period that starts from the settling mark on
    final = settled_frequency_hz(folder / "settled.txt", vdd)
    late = rises[rises >= wake + SETTLE_S]
    if len(late) < MIN_PERIODS + 1:
        raise measure.MeasureError(f"{len(late) - 1} whole periods after the {SETTLE_S * 1e6:g} us mark, fewer than {MIN_PERIODS}")
    errors = np.abs(1 / np.diff(late) - final) / final * 100
    return {
        "first_edge_ns": (rises[0] - wake) * 1e9,
        "settled_error_pct": float(errors.max()),
        "final_freq_mhz": final / 1e6,
        "periods_judged": len(errors),
    }


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
