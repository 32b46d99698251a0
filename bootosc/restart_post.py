"""Start-up after power-on or power-down, from restart.txt"""

import numpy as np

from . import measure, post

SETTLE_CYCLE = 10
FINAL_PERIODS = 6


def ramp_end(time, supply, vdd):
    """First time at which the supply reaches its final value."""
    reached = np.nonzero(supply >= vdd * (1 - 1e-6))[0]
    if len(reached) == 0:
        raise measure.MeasureError(f"vdd never reaches {vdd:g} V")
    return float(time[reached[0]])


def figures(folder, vdd):
    wave = measure.read_wrdata(folder / "restart.txt", ["v(clk)", "v(en)", "v(vdd)"])
    time, clk = wave["time"], wave["v(clk)"]

    # Count from en rising, or from the end of the supply ramp where en is tied high through it
    start = max(ramp_end(time, wave["v(vdd)"], vdd), measure.first_crossing(time, wave["v(en)"], vdd / 2, rising=True))
    rises = measure.full_swing_edges(time, clk, vdd, rising=True)
    rises = rises[rises > start]
    if len(rises) < SETTLE_CYCLE + FINAL_PERIODS + 1:
        raise measure.MeasureError(f"{len(rises)} full-swing rising edges after the start, fewer than {SETTLE_CYCLE + FINAL_PERIODS + 1}")

    # Judge each period from the tenth cycle on against the mean of the last six
    spans = np.diff(rises)
    final = float(np.mean(spans[-FINAL_PERIODS:]))
    late = np.abs(spans[SETTLE_CYCLE - 1:] - final) / final * 100
    fastest = float(np.max((final - spans) / final * 100))

    # Take every pulse from the first edge on, runts included
    widths, runts = measure.pulses_and_runts(time, clk, vdd, after=rises[0])
    return {
        "first_edge_ns": (rises[0] - start) * 1e9,
        "settling_pct": float(np.max(late)),
        "overspeed_pct": fastest,
        "min_pulse_ns": float(np.min(widths)) * 1e9,
        "runt_pulses": runts,
        "final_freq_mhz": 1e-6 / final,
        "start_ns": start * 1e9,
    }


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
