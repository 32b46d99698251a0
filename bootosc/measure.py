"""Clock waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


# Waveform files

def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not a number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, names.index(name.lower())] for name in ["time", *columns] if name.lower() in names}


# Edges

def crossing_times(time, value, level, rising):
    """Times at which value crosses level in one direction, by linear interpolation."""
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    start, end = value[index], value[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def full_swing_edges(time, value, vdd, rising):
    """Mid-swing times of edges that start below 10% and end above 90% of vdd (or the reverse).

    A runt that turns back before the far threshold is no edge.
    """
    low, mid, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    edges, crossed = [], None
    state = "low" if value[0] <= low else "high" if value[0] >= high else None
    for k in range(1, len(value)):
        going_up = value[k - 1] < mid <= value[k]
        going_down = value[k - 1] >= mid > value[k]
        if going_up or going_down:
            fraction = (mid - value[k - 1]) / (value[k] - value[k - 1])
            when = time[k - 1] + fraction * (time[k] - time[k - 1])
            crossed = when if (going_up and state == "low") or (going_down and state == "high") else None
        if value[k] >= high and state != "high":
            if state == "low" and rising and crossed is not None:
                edges.append(crossed)
            state, crossed = "high", None
        elif value[k] <= low and state != "low":
            if state == "high" and not rising and crossed is not None:
                edges.append(crossed)
            state, crossed = "low", None
    return np.array(edges)


def first_crossing(time, value, level, rising, after=-math.inf):
    found = [when for when in crossing_times(time, value, level, rising) if when > after]
    if not found:
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:g}")
    return found[0]


# Clock figures

def periods(rising_edges):
    if len(rising_edges) < 2:
        raise MeasureError(f"{len(rising_edges)} full-swing rising edges, too few for a period")
    return np.diff(rising_edges)


def final_frequency_hz(rising_edges, cycles=10):
    """Mean frequency over the last cycles of the record."""
    spans = periods(rising_edges)
    if len(spans) < cycles:
        raise MeasureError(f"{len(spans)} whole cycles, fewer than the {cycles} that the final frequency takes")
    return cycles / (rising_edges[-1] - rising_edges[-1 - cycles])


def settling_error_pct(rising_edges, first_cycle=10, cycles=10):
    """Largest deviation of any cycle from the first_cycle-th on against the final frequency."""
    spans = periods(rising_edges)
    if len(spans) < first_cycle + cycles:
        raise MeasureError(f"{len(spans)} whole cycles, too few to judge cycle {first_cycle} against the last {cycles}")
    final = final_frequency_hz(rising_edges, cycles)
    return float(np.max(np.abs(1 / spans[first_cycle - 1:] - final)) / final * 100)


def duty_pct(rising_edges, falling_edges, cycles=10):
    """High time over period, averaged over the last whole cycles."""
    rises = rising_edges[-1 - cycles:]
    if len(rises) < cycles + 1:
        raise MeasureError(f"{len(rising_edges) - 1} whole cycles, fewer than the {cycles} that duty takes")
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        falls = falling_edges[(falling_edges > start) & (falling_edges < end)]
        if len(falls) != 1:
            raise MeasureError(f"{len(falls)} falling edges in the cycle at {start * 1e9:.3f} ns")
        shares.append((falls[0] - start) / (end - start))
    return float(np.mean(shares) * 100)


def average_current(time, current, start, end):
    """Mean of a current over [start, end] by the trapezoid rule."""
    if not start < end or start < time[0] or end > time[-1]:
        raise MeasureError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns is outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (end - start))


def pulse_widths(rising_edges, falling_edges):
    """Every complete high and low time between full-swing edges."""
    edges = sorted([(when, True) for when in rising_edges] + [(when, False) for when in falling_edges])
    widths = []
    for (start, up), (end, down) in zip(edges[:-1], edges[1:]):
        if up == down:
            raise MeasureError(f"two {'rising' if up else 'falling'} edges in a row at {start * 1e9:.3f} ns")
        widths.append(end - start)
    return np.array(widths)


def pulses_and_runts(time, clk, vdd, after=-math.inf):
    """Every high and low time between mid-swing crossings from after on, and how many rising
    crossings there are beyond the full-swing rising edges, which counts the runts."""
    rises = edges_from(crossing_times(time, clk, vdd / 2, rising=True), after)
    falls = edges_from(crossing_times(time, clk, vdd / 2, rising=False), after)
    full = edges_from(full_swing_edges(time, clk, vdd, rising=True), after)
    return pulse_widths(rises, falls), len(rises) - len(full)


def edges_from(edges, after):
    """The edges at or after a time."""
    return edges[edges >= after]


def oscillation_start(rising_edges, tolerance=0.05, cycles=5):
    """Time of the first rising edge from which every period lies within tolerance of the final one."""
    spans = periods(rising_edges)
    if len(spans) < 2 * cycles:
        raise MeasureError(f"{len(spans)} whole cycles, too few to tell a steady oscillation")
    final = float(np.mean(spans[-cycles:]))
    good = np.abs(spans - final) <= tolerance * final
    for k in range(len(spans)):
        if good[k:].all():
            return float(rising_edges[k])
    raise MeasureError("the oscillation never settles")


# Trim figures

def best_code(frequencies, target):
    """The code whose frequency is nearest the target, and its error in percent."""
    values = np.asarray(frequencies, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("the trim sweep has a missing or invalid frequency")
    errors = np.abs(values - target) / target * 100
    code = int(np.argmin(errors))
    return code, float(errors[code])


def largest_step_pct(frequencies):
    """Largest change between adjacent codes, as a share of the lower of the two frequencies."""
    values = np.asarray(frequencies, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("the trim sweep has fewer than two valid frequencies")
    steps = np.abs(np.diff(values)) / np.minimum(values[:-1], values[1:]) * 100
    return float(np.max(steps))


def worst_drift_pct(reference, frequencies):
    """Largest deviation from the reference frequency, in percent, with the point that gives it."""
    if not reference > 0 or not frequencies:
        raise MeasureError("the drift sweep has no reference or no point")
    worst = None
    for point, value in frequencies.items():
        if not (value > 0 and math.isfinite(value)):
            raise MeasureError(f"the drift point {point} has no valid frequency")
        deviation = abs(value - reference) / reference * 100
        if worst is None or deviation > worst[0]:
            worst = (deviation, point)
    return worst
