"""Duty cycle and frequency from duty_mismatch.txt"""

from . import measure, post

SETTLE_CYCLES = 3
CYCLES = 8


def figures(folder, vdd):
    wave = measure.read_wrdata(folder / "duty_mismatch.txt", ["v(clk)", "v(en)"])
    time, clk = wave["time"], wave["v(clk)"]
    enable = measure.first_crossing(time, wave["v(en)"], vdd / 2, rising=True)
    rises = measure.full_swing_edges(time, clk, vdd, rising=True)
    falls = measure.full_swing_edges(time, clk, vdd, rising=False)
    rises, falls = rises[rises > enable], falls[falls > enable]

    # Take the last eight cycles and ask for three more before them, so that the bias and reference have settled
    needed = SETTLE_CYCLES + CYCLES + 1
    if len(rises) < needed:
        raise measure.MeasureError(f"{len(rises)} full-swing rising edges after enable, fewer than {needed}")

    return {
        "duty_pct": measure.duty_pct(rises, falls, CYCLES),
        "freq_mhz": measure.final_frequency_hz(rises, CYCLES) / 1e6,
    }


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
