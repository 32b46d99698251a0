"""Synthetic clock waveforms with known answers"""

import numpy as np


def clock(edges, vdd=1.2, rise=0.1e-9, step=10e-12, end=None):
    """A trapezoid that starts low and toggles at each time in edges (mid-swing)."""
    end = end if end is not None else edges[-1] + 20e-9
    time = np.arange(0.0, end, step)
    value = np.zeros_like(time)
    level = 0.0
    for when in edges:
        target = vdd - level
        ramp = np.clip((time - (when - rise / 2)) / rise, 0, 1)
        value = value + (target - level) * ramp
        level = target
    return time, value


def square_edges(start, period, duty, cycles):
    edges = []
    for k in range(cycles):
        edges += [start + k * period, start + k * period + duty * period]
    return edges


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
