"""Trip point of a latch from the early difference of its nodes in two runs.

While the difference is small, the latch is a linear system, so at any instant the difference
is a gain times the input's distance from the trip point, with the same gain in every run.
Two runs at inputs a and b, read at the instant the larger difference first reaches a level,
give the trip point by straight-line interpolation. The difference grows exponentially while
the latch regenerates, so between two time points of one sign it is interpolated on a log
scale: on a straight line, steps of half a time constant put it 3% high, enough to move the
trip point by 15 uV from runs 1 mV apart.
"""

import numpy as np

from .checks import record


def zero_crossing(first, second, level):
    """Trip point (V) from two runs, each (input V, times s, latch difference V).

    The runs are read at the first instant that either difference reaches level in magnitude
    and that both runs cover. Returns None when neither reaches it or both read the same value.
    """
    (input_a, times_a, difference_a), (input_b, times_b, difference_b) = first, second
    times_a, difference_a = record(times_a, "times"), record(difference_a, "difference")
    times_b, difference_b = record(times_b, "times"), record(difference_b, "difference")
    if times_a.size != difference_a.size or times_b.size != difference_b.size:
        raise ValueError("each run needs as many times as differences")
    if input_a == input_b:
        raise ValueError("two runs at one input give no slope")

    end = min(times_a[-1], times_b[-1])
    grid = np.union1d(times_a, times_b)
    grid = grid[grid <= end]
    along_a = growing(grid, times_a, difference_a)
    along_b = growing(grid, times_b, difference_b)
    reached = np.nonzero(np.maximum(np.abs(along_a), np.abs(along_b)) >= level)[0]
    if reached.size == 0:
        return None
    value_a, value_b = along_a[reached[0]], along_b[reached[0]]
    if value_a == value_b:
        return None
    return float(input_a - value_a * (input_b - input_a) / (value_b - value_a))


def growing(grid, times, values):
    """values at the grid's times, on a log scale between neighbours of one sign, else linear."""
    after = np.clip(np.searchsorted(times, grid, side="right"), 1, times.size - 1)
    before = after - 1
    span = times[after] - times[before]
    share = np.divide(grid - times[before], span, out=np.zeros_like(grid), where=span > 0)
    first, second = values[before], values[after]
    linear = first + share * (second - first)
    same = first * second > 0
    logarithmic = np.sign(first) * np.exp(np.log(np.abs(np.where(same, first, 1.0)))
                                           + share * np.log(np.abs(np.where(same, second / np.where(same, first, 1.0), 1.0))))
    return np.where(same, logarithmic, linear)
