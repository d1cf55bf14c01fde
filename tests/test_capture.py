import math
from pathlib import Path

import numpy as np
import pytest

from measure.capture import (YEAR, Unsettled, hang_fit, log10_mtbf_years, log_band, register_window,
                             residue_density, settling_time)

LIBERTY = Path(__file__).parent / "cases" / "register.lib"
VDD = 1.0


def ramp(start, stop, final=VDD, end=5e-9):
    times = np.linspace(0, end, 5001)
    return times, np.clip((times - start) / (stop - start), 0, 1) * final


def test_rising_edge_settles_at_its_90_percent_point():
    times, values = ramp(1e-9, 2e-9)
    assert settling_time(times, values, VDD, 0.0) == pytest.approx(1.9e-9, abs=2e-12)


def test_signal_on_a_rail_settles_at_the_start():
    times, values = ramp(1e-9, 2e-9, final=0.0)
    assert settling_time(times, values, VDD, 0.5e-9) == 0.5e-9


def test_a_partial_rise_that_falls_back_settles_at_its_10_percent_exit():
    times = np.linspace(0, 5e-9, 5001)
    values = np.interp(times, [0, 1e-9, 2e-9, 3e-9, 5e-9], [0, 0, 0.5, 0, 0])
    assert settling_time(times, values, VDD, 0.0) == pytest.approx(2.8e-9, abs=2e-12)


def test_a_signal_still_in_between_at_the_end_is_unsettled():
    times, values = ramp(1e-9, 10e-9)
    with pytest.raises(Unsettled):
        settling_time(times, values, VDD, 0.0)


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        settling_time([0, 1, 1], [0, 0, 0], VDD, 0)
    with pytest.raises(ValueError):
        settling_time([0, 1, 2], [0, 0], VDD, 0)
    with pytest.raises(ValueError):
        settling_time([0, 1, 2], [0, 0, 0], VDD, 3)


def test_hang_fit_recovers_tau_and_intercept_in_either_order():
    distances = np.array([1e-11, 1e-12, 1e-13])
    settled = 2e-9 - 40e-12 * np.log(distances)
    for order in (slice(None), slice(None, None, -1)):
        tau, intercept, worst = hang_fit(distances[order], settled[order])
        assert tau == pytest.approx(40e-12, rel=1e-6)
        assert intercept == pytest.approx(2e-9, rel=1e-9)
        assert worst < 1e-15


def test_band_from_the_time_available():
    # ten time constants between the settling intercept and the window leave exp(-10)
    assert log_band(50e-12, 1e-9, 1.5e-9) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        log_band(0.0, 1e-9, 1.5e-9)


def test_residue_density_of_eight_decisions():
    assert residue_density() == pytest.approx(255 / 1.8)
    assert residue_density(bits=1, full_scale=2.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        residue_density(bits=0)


def test_mtbf_of_one_band_by_hand():
    band, residue, tau, rate, density = 1e-20, 1e-3, 50e-12, 10e6, 100.0
    per_conversion = density * residue / tau * band
    expected = math.log10(1 / (rate * per_conversion) / YEAR)
    assert log10_mtbf_years([math.log(band)], [residue], tau, rate, density) == pytest.approx(expected)


def test_bands_add_up():
    one = log10_mtbf_years([math.log(1e-20)], [1e-3], 50e-12, 10e6, 100.0)
    two = log10_mtbf_years([math.log(1e-20)] * 2, [1e-3] * 2, 50e-12, 10e6, 100.0)
    assert one - two == pytest.approx(math.log10(2))


def test_mtbf_inputs_must_make_sense():
    with pytest.raises(ValueError):
        log10_mtbf_years([-40.0], [1e-3, 2e-3], 50e-12, 10e6, 100.0)
    with pytest.raises(ValueError):
        log10_mtbf_years([-40.0], [1e-3], 0.0, 10e6, 100.0)
    with pytest.raises(ValueError):
        log10_mtbf_years([-40.0], [-1e-3], 50e-12, 10e6, 100.0)


def test_register_window_takes_the_larger_constraint_interpolated():
    setup, hold = register_window(LIBERTY, "flop_a", "D", 0.1, 0.1)
    assert setup == pytest.approx(0.3) and hold == pytest.approx(0.05)
    # half-way along the data transition, rise dominates the setup
    setup, hold = register_window(LIBERTY, "flop_a", "D", 0.6, 0.1)
    assert setup == pytest.approx(0.4) and hold == pytest.approx(0.0)
    # the clock transition moves it the other way, and the ends are clamped
    setup, _ = register_window(LIBERTY, "flop_a", "D", 5.0, 1.1)
    assert setup == pytest.approx(0.5)


def test_register_window_needs_both_constraints():
    with pytest.raises(ValueError, match="hold_rising"):
        register_window(LIBERTY, "flop_b", "D", 0.1, 0.1)
    with pytest.raises(ValueError):
        register_window(LIBERTY, "flop_c", "D", 0.1, 0.1)
    with pytest.raises(ValueError):
        register_window(LIBERTY, "flop_a", "Q", 0.1, 0.1)
