import numpy as np
import pytest

from measure.trip import growing, zero_crossing

TIMES = np.linspace(0, 2e-9, 401)


def latch(input_v, trip=-165e-6, tau=40e-12, start=0.5e-9, gain=20.0):
    """A latch that grows the input's distance from the trip point from start on, clipped at 0.6 V."""
    growth = np.exp(np.clip(TIMES - start, 0, None) / tau)
    return TIMES, np.clip(gain * (input_v - trip) * growth, -0.6, 0.6)


def test_trip_between_the_runs():
    found = zero_crossing((-0.5e-3, *latch(-0.5e-3)), (0.5e-3, *latch(0.5e-3)), 0.1)
    assert found == pytest.approx(-165e-6, abs=1e-9)


def test_trip_outside_the_runs_is_extrapolated():
    found = zero_crossing((0.2e-3, *latch(0.2e-3)), (1.2e-3, *latch(1.2e-3)), 0.1)
    assert found == pytest.approx(-165e-6, abs=1e-9)


def test_order_of_runs_does_not_matter():
    first, second = (-0.5e-3, *latch(-0.5e-3)), (0.5e-3, *latch(0.5e-3))
    assert zero_crossing(first, second, 0.1) == pytest.approx(zero_crossing(second, first, 0.1), abs=1e-12)


def test_read_before_the_clip():
    # at 0.1 V neither run is clipped yet, so a 0.6 V clip does not bend the line
    trip = zero_crossing((-1e-3, *latch(-1e-3, trip=0.3e-3)), (1e-3, *latch(1e-3, trip=0.3e-3)), 0.1)
    assert trip == pytest.approx(0.3e-3, abs=1e-9)


def test_runs_on_their_own_time_steps():
    coarse = TIMES[::3]
    a_times, a_values = latch(-0.5e-3)
    b_times, b_values = latch(0.5e-3)
    found = zero_crossing((-0.5e-3, a_times, a_values), (0.5e-3, coarse, b_values[::3]), 0.1)
    assert found == pytest.approx(-165e-6, abs=20e-6)


def test_a_level_never_reached_gives_none():
    assert zero_crossing((-0.5e-3, *latch(-0.5e-3)), (0.5e-3, *latch(0.5e-3)), 1.0) is None


def test_equal_readings_give_none():
    flat = np.full(TIMES.size, 0.2)
    assert zero_crossing((-0.5e-3, TIMES, flat), (0.5e-3, TIMES, flat), 0.1) is None


def test_one_input_twice_is_refused():
    with pytest.raises(ValueError):
        zero_crossing((1e-3, *latch(1e-3)), (1e-3, *latch(1e-3)), 0.1)


def test_unequal_lengths_are_refused():
    with pytest.raises(ValueError):
        zero_crossing((0.0, TIMES, TIMES[:-1]), (1e-3, *latch(1e-3)), 0.1)


def test_a_nan_is_refused():
    times, values = latch(1e-3)
    values = values.copy()
    values[10] = np.nan
    with pytest.raises(ValueError):
        zero_crossing((0.0, times, values), (1e-3, *latch(1e-3)), 0.1)


def test_exponential_between_coarse_steps_is_exact():
    # steps of half a time constant: a straight line would read 3% high between them
    tau = 40e-12
    times = np.arange(0, 1e-9, 20e-12)
    values = -1e-3 * np.exp(times / tau)
    grid = np.array([10e-12, 510e-12, 990e-12])
    assert growing(grid, times, values) == pytest.approx(-1e-3 * np.exp(grid / tau), rel=1e-9)


def test_sign_change_between_steps_is_linear():
    assert growing(np.array([0.5]), np.array([0.0, 1.0]), np.array([-1.0, 3.0]))[0] == pytest.approx(1.0)


def test_trip_from_coarse_exponential_runs():
    times = np.arange(0, 2e-9, 20e-12)
    coarse = [(input_v, times, np.exp(np.clip(times - 0.5e-9, 0, None) / 40e-12) * 20 * (input_v + 165e-6))
              for input_v in (-0.5e-3, 0.5e-3)]
    shifted = (coarse[1][0], times + 7e-12, np.exp(np.clip(times + 7e-12 - 0.5e-9, 0, None) / 40e-12) * 20 * (0.5e-3 + 165e-6))
    assert zero_crossing(coarse[0], shifted, 0.1) == pytest.approx(-165e-6, abs=0.5e-6)
