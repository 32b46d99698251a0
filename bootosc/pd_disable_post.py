"""Shortest clk pulse and stop time while pd rises, from pd_drop1.txt to pd_drop8.txt and pd_lost.txt"""

import numpy as np

from . import disable_post, measure, post

DROPS = 8
SET_UNDER_WAY_S = 2e-9


def stop_time(time, clk, pd, vdd):
    """pd rising to clk low for good; zero when clk is already low and stays low."""
    down = measure.first_crossing(time, pd, vdd / 2, rising=True)
    if clk[-1] > 0.1 * vdd:
        raise measure.MeasureError(f"clk is not low at the end of the record, {(time[-1] - down) * 1e9:.1f} ns after pd rises")
    rises = measure.crossing_times(time, clk, vdd / 2, rising=True)
    falls = measure.crossing_times(time, clk, vdd / 2, rising=False)
    falls = falls[falls > down]

    # A set already under way when pd rises may still raise clk, within a latch delay
    late = rises[rises > down + SET_UNDER_WAY_S]
    if len(late):
        raise measure.MeasureError(f"clk rises {(late[0] - down) * 1e9:.2f} ns after pd rises")
    if len(falls) == 0:
        return 0.0
    return float(falls[-1] - down)


def figures(folder, vdd):
    phases, stops, shortest, runts = [], [], [], 0
    for index in range(1, DROPS + 1):
        wave = measure.read_wrdata(folder / f"pd_drop{index}.txt", ["v(clk)", "v(en)", "v(pd)"])
        time, clk, pd = wave["time"], wave["v(clk)"], wave["v(pd)"]

        # Run while en is high and pd low, so that the pd rise is the drop that the disable bench places
        running = np.minimum(wave["v(en)"], vdd - pd)
        phases += list(disable_post.drop_phases(time, clk, running, vdd))
        stops.append(stop_time(time, clk, pd, vdd))
        found, runt = measure.pulses_and_runts(time, clk, vdd)
        shortest += list(found)
        runts += runt
    print("pd phases, share of a period:", " ".join(f"{phase:.3f}" for phase in phases))
    span = disable_post.phase_span(np.array(phases))
    if len(phases) != DROPS or span < disable_post.MIN_SPAN - disable_post.SPAN_TOLERANCE:
        raise measure.MeasureError(f"{len(phases)} pd rises spanning {span:.3f} of a period")

    # With no reference current the clock can rest high, and then only the timeout ends the high
    # phase. At the fast corner the unbiased comparator's output leaks high and ends phase A by
    # itself, so clk is already low when pd rises, and the stop time is zero.
    wave = measure.read_wrdata(folder / "pd_lost.txt", ["v(clk)", "v(pd)"])
    lost = stop_time(wave["time"], wave["v(clk)"], wave["v(pd)"], vdd)
    raised = measure.first_crossing(wave["time"], wave["v(pd)"], vdd / 2, rising=True)
    lost_high = int(np.interp(raised, wave["time"], wave["v(clk)"]) > vdd / 2)
    print(f"lost reference: clk {'high' if lost_high else 'low'} when pd rises, stop {lost * 1e9:.2f} ns", flush=True)
    if not shortest:
        raise measure.MeasureError("clk has no complete pulse")
    return {
        "min_pulse_ns": float(min(shortest)) * 1e9,
        "stop_ns": max(stops + [lost]) * 1e9,
        "stop_running_ns": max(stops) * 1e9,
        "stop_lost_reference_ns": lost * 1e9,
        "lost_reference_clk_high": lost_high,
        "runt_pulses": runts,
        "phase_span": span,
    }


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
