"""Whole-oscillator figures from osc.txt"""

from . import measure, post

SETTLE_CYCLE = 10


def figures(folder, vdd):
    wave = measure.read_wrdata(folder / "osc.txt", ["v(clk)", "v(en)", "i(vvdd)"])
    time, clk = wave["time"], wave["v(clk)"]
    enable = measure.first_crossing(time, wave["v(en)"], vdd / 2, rising=True)
    rises = measure.full_swing_edges(time, clk, vdd, rising=True)
    falls = measure.full_swing_edges(time, clk, vdd, rising=False)
    rises, falls = rises[rises > enable], falls[falls > enable]
    if len(rises) < 2 * SETTLE_CYCLE:
        raise measure.MeasureError(f"{len(rises)} full-swing rising edges after enable, fewer than {2 * SETTLE_CYCLE}")

    # Average supply over whole steady cycles
    supply = -measure.average_current(time, wave["i(vvdd)"], rises[SETTLE_CYCLE], rises[-1])

    return {
        "freq_mhz": measure.final_frequency_hz(rises) / 1e6,
        "duty_pct": measure.duty_pct(rises, falls),
        "first_edge_ns": (rises[0] - enable) * 1e9,
        "cycle10_error_pct": measure.settling_error_pct(rises, SETTLE_CYCLE),
        "supply_ma": supply * 1e3,
    }


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
