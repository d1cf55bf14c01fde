"""Metastability of the detector's capture: hang times, the band of decision times that leaves
an output in transition at the register, and the mean time between such events.

A capture released at DL regenerates from the distance d between the latch's output edge and
the capture's boundary, so its output settles at t = c - tau_c ln(d). The register takes its
input in transition when the settling time passes the start of its setup window, which
happens for d below exp((c - t_window) / tau_c) on each side of the boundary: the band. A
decision edge lands in the band at a rate set by the density of decision times at the
boundary, which for a residue r_b resolving with the latch's tau is p(r_b) r_b / tau a volt of
residue density, from both signs of the residue.
"""

import math
import re
from pathlib import Path

import numpy as np

from .checks import record
from .liberty import group, interpolate, numbers
from .tau import fit_tau

YEAR = 365.25 * 24 * 3600


class Unsettled(ValueError):
    """The signal is still between the thresholds at the end of the record."""


def settling_time(times, values, vdd, start, low=0.1, high=0.9):
    """Last time after start at which values lie strictly between low and high shares of vdd.

    Returns start when the signal never leaves the rails after start, and raises when it is
    still in between at the end of the record, since its settling is then unknown.
    """
    times = record(times, "times")
    values = record(values, "values")
    if times.size != values.size:
        raise ValueError(f"{times.size} times for {values.size} values")
    if not np.all(np.diff(times) > 0):
        raise ValueError("times must increase")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    after = times >= start
    if not np.any(after):
        raise ValueError(f"the record ends before {start:g} s")
    inside = (values > low * vdd) & (values < high * vdd) & after
    if inside[-1]:
        raise Unsettled("the signal is still between the thresholds at the end of the record")
    if not np.any(inside):
        return float(start)
    last = int(np.nonzero(inside)[0][-1])
    # the crossing out of the band, between the last sample inside and the next one
    level = high * vdd if values[last + 1] >= high * vdd else low * vdd
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def hang_fit(distances, settling):
    """(tau_c, c, worst) from settling times at distances (s) from the boundary: the fitted
    time constant, the intercept c of settling = c - tau_c ln(d) and the largest distance of a
    point from that line."""
    tau, worst = fit_tau(distances, settling)
    distances = record(distances, "distances")
    settling = record(settling, "settling times")
    intercept = float(np.mean(settling + tau * np.log(distances)))
    return tau, intercept, worst


def log_band(tau, intercept, window_start):
    """Natural logarithm of the width (s) of decision times on one side of the boundary whose
    output is still between the thresholds at window_start. The width itself can lie far
    below the smallest double."""
    if tau <= 0:
        raise ValueError("a capture that does not regenerate has no band")
    return (intercept - window_start) / tau


def residue_density(bits=8, full_scale=1.8):
    """Probability density at zero residue, summed over the decisions of one conversion, for
    inputs spread evenly over full scale (1/V). Decision k sees a residue spread over
    full_scale / 2**(k - 1)."""
    if bits < 1 or full_scale <= 0:
        raise ValueError("a converter needs at least one bit and a positive full scale")
    return sum(2 ** (k - 1) for k in range(1, bits + 1)) / full_scale


def log10_mtbf_years(log_bands, resolving_v, latch_tau_s, rate_hz, density_per_v):
    """Base-10 logarithm of the mean time between register inputs in transition, in years.

    log_bands holds the natural logarithm of each band's width (s), one for each side of each
    boundary, and resolving_v the residue whose edge lands on that boundary. Near a boundary a
    residue step dr moves the latch's edge by latch_tau dr / r_b, so a band of width b holds
    residues of width b r_b / latch_tau.
    """
    log_bands = record(log_bands, "band logarithms", least=1)
    resolving = record(resolving_v, "resolving residues", least=1)
    if resolving.size != log_bands.size:
        raise ValueError(f"{resolving.size} residues for {log_bands.size} bands")
    for name, value in (("latch tau", latch_tau_s), ("rate", rate_hz), ("density", density_per_v)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, not {value!r}")
    if np.any(resolving <= 0):
        raise ValueError("resolving residues must be positive")
    terms = log_bands + np.log(resolving / latch_tau_s)
    largest = float(np.max(terms))
    log_per_conversion = largest + math.log(float(np.sum(np.exp(terms - largest)))) + math.log(density_per_v)
    return (-math.log(rate_hz) - log_per_conversion - math.log(YEAR)) / math.log(10)


CONSTRAINT = re.compile(r"(rise|fall)_constraint\s*\([^)]*\)\s*\{\s*index_1\s*\(\"([^\"]*)\"\);\s*"
                        r"index_2\s*\(\"([^\"]*)\"\);\s*values\s*\((.*?)\);", re.S)


def register_window(liberty, cell, pin, data_slew_ns, clock_slew_ns):
    """(setup, hold) in ns of a flop's data pin against its clock from a Liberty file, each the
    larger of its rise and fall constraint at the given transitions (the tables' own
    thresholds), clamped to the tables' range."""
    text = Path(liberty).read_text()
    body = group(group(text, "cell", cell), "pin", pin)
    found = {}
    for block in re.split(r"\btiming\s*\(\s*\)\s*\{", body)[1:]:
        kind = re.search(r"timing_type\s*:\s*(\w+)", block)
        if not kind or kind.group(1) not in ("setup_rising", "hold_rising"):
            continue
        values = []
        for _, first, second, table in CONSTRAINT.findall(block):
            values.append(interpolate(numbers(first), numbers(second), numbers(table), data_slew_ns, clock_slew_ns))
        if not values:
            raise ValueError(f"{kind.group(1)} of {cell}/{pin} has no constraint table")
        found[kind.group(1)] = max(values)
    missing = [name for name in ("setup_rising", "hold_rising") if name not in found]
    if missing:
        raise ValueError(f"{cell}/{pin} lacks {', '.join(missing)}")
    return found["setup_rising"], found["hold_rising"]
