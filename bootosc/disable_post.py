"""Shortest clk pulse from disable.txt"""

from . import measure, post


def figures(folder, vdd):
    wave = measure.read_wrdata(folder / "disable.txt", ["v(clk)", "v(en)"])
    time, clk = wave["time"], wave["v(clk)"]
    drops = measure.crossing_times(time, wave["v(en)"], vdd / 2, rising=False)
    if len(drops) < 4:
        raise measure.MeasureError(f"en falls {len(drops)} times, fewer than the four phases")

    # Take widths at mid-swing so that a runt counts as a pulse
    rises = measure.crossing_times(time, clk, vdd / 2, rising=True)
    falls = measure.crossing_times(time, clk, vdd / 2, rising=False)
    widths = measure.pulse_widths(rises, falls)
    if len(widths) == 0:
        raise measure.MeasureError("clk has no complete pulse")
    full = len(measure.full_swing_edges(time, clk, vdd, rising=True))
    return {"min_pulse_ns": float(widths.min()) * 1e9, "runt_pulses": len(rises) - full}


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
