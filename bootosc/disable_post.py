"""Shortest clk pulse and drop phases from disable.txt"""

import numpy as np

from . import measure, post

DROPS = 8
MIN_SPAN = 7 / 8

# Eight drops an eighth of a period apart span exactly 7/8 of it, so the span may fall short by
# 1% of a period, the placement error of a period measured a few cycles earlier.
SPAN_TOLERANCE = 0.01


def drop_phases(time, clk, en, vdd):
    """Phase of each falling en within its clk period, as a share of the period before it."""
    enables = measure.crossing_times(time, en, vdd / 2, rising=True)
    drops = measure.crossing_times(time, en, vdd / 2, rising=False)
    rises = measure.full_swing_edges(time, clk, vdd, rising=True)
    phases = []
    for drop in drops:
        enable = enables[enables < drop]
        if len(enable) == 0:
            raise measure.MeasureError(f"en falls at {drop * 1e9:.3f} ns before it ever rose")
        cycle = rises[(rises > enable[-1]) & (rises < drop)]
        if len(cycle) < 2:
            raise measure.MeasureError(f"en falls at {drop * 1e9:.3f} ns after {len(cycle)} rising clk edges, before a whole period")
        phases.append((drop - cycle[-1]) / (cycle[-1] - cycle[-2]))
    return np.array(phases)


def phase_span(phases):
    """Share of the period that the phases span, one less the widest gap between neighbours on the circle."""
    ordered = np.sort(np.mod(phases, 1.0))
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 1])))
    return float(1 - gaps.max())


def figures(folder, vdd):
    wave = measure.read_wrdata(folder / "disable.txt", ["v(clk)", "v(en)"])
    time, clk, en = wave["time"], wave["v(clk)"], wave["v(en)"]

    # Check that the drops cover the period
    phases = drop_phases(time, clk, en, vdd)
    print("drop phases, share of a period:", " ".join(f"{phase:.3f}" for phase in phases))
    if len(phases) < DROPS:
        raise measure.MeasureError(f"en falls {len(phases)} times, fewer than the {DROPS} drops")
    span = phase_span(phases)
    if span < MIN_SPAN - SPAN_TOLERANCE:
        raise measure.MeasureError(f"the drops span {span:.3f} of a period, less than {MIN_SPAN:.3f}")

    # Take widths at mid-swing so that a runt counts as a pulse
    rises = measure.crossing_times(time, clk, vdd / 2, rising=True)
    falls = measure.crossing_times(time, clk, vdd / 2, rising=False)
    widths = measure.pulse_widths(rises, falls)
    if len(widths) == 0:
        raise measure.MeasureError("clk has no complete pulse")
    full = len(measure.full_swing_edges(time, clk, vdd, rising=True))
    return {
        "min_pulse_ns": float(widths.min()) * 1e9,
        "runt_pulses": len(rises) - full,
        "drops": len(phases),
        "phase_span": span,
    }


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
