"""Latch time constant from decision times.

Near the metastable point a latch decides after t = t0 + tau ln(V1 / r) for a
residue r, so the decision times at several residues lie on a line against ln r
whose slope is -tau. Residues are measured from the comparator's trip point.
"""

import numpy as np

from .checks import record


def fit_tau(residues, times):
    """Fit tau from residues (V, positive) and decision times (s).

    Returns (tau, worst) in seconds: the fitted time constant and the largest
    distance of a point from the fitted line.
    """
    residues = record(residues, "residues")
    times = record(times, "times")
    if residues.size != times.size:
        raise ValueError(f"{residues.size} residues for {times.size} times")
    if np.any(residues <= 0):
        raise ValueError("residues are measured from the trip point and must be positive")
    if np.unique(residues).size != residues.size:
        raise ValueError("two decision times at one residue fit no slope")
    slope, intercept = np.polyfit(np.log(residues), times, 1)
    worst = np.max(np.abs(times - (slope * np.log(residues) + intercept)))
    return -slope, worst


def is_line(residues, times, tolerance=0.1):
    """Whether the points lie on one line to within a share of the fitted tau."""
    tau, worst = fit_tau(residues, times)
    return tau > 0 and worst <= tolerance * tau
