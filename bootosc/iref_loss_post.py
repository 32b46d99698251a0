"""Clock while the reference current is lost and after it returns, from iref_loss.txt"""

import numpy as np

from . import measure, post

LOSS_S = 200e-9
RESTORE_S = 3200e-9


def figures(folder, vdd, loss=LOSS_S, restore=RESTORE_S):
    wave = measure.read_wrdata(folder / "iref_loss.txt", ["v(clk)"])
    time, clk = wave["time"], wave["v(clk)"]
    if not time[0] <= loss < restore < time[-1]:
        raise measure.MeasureError("the record does not span the loss and the restore")
    rises = measure.full_swing_edges(time, clk, vdd, rising=True)
    before, during, after = rises[rises < loss], rises[(rises >= loss) & (rises < restore)], rises[rises >= restore]
    if len(before) < 6 or len(after) < 11:
        raise measure.MeasureError(f"{len(before)} rising edges before the loss and {len(after)} after the restore, too few")

    # Time the last edge of the loss and the return to within 1% of the final period
    last = during[-1] if len(during) else before[-1]
    return {
        "freq_before_mhz": measure.final_frequency_hz(before, cycles=5) / 1e6,
        "edges_during_loss": len(during),
        "last_edge_after_loss_ns": (last - loss) * 1e9,
        "first_edge_after_restore_ns": (after[0] - restore) * 1e9,
        "settled_after_restore_ns": (measure.oscillation_start(after, tolerance=0.01) - restore) * 1e9,
        "freq_after_mhz": measure.final_frequency_hz(after, cycles=5) / 1e6,
        "longest_period_ns": float(np.max(np.diff(rises))) * 1e9,
    }


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
