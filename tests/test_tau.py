import numpy as np
import pytest

from measure.tau import fit_tau, is_line

RESIDUES = np.array([1e-3, 100e-6, 10e-6])


def times(tau, t0=1e-9, residues=RESIDUES):
    return t0 + tau * np.log(1e-3 / residues)


def test_fit_of_40_ps():
    tau, worst = fit_tau(RESIDUES, times(40e-12))
    assert tau == pytest.approx(40e-12, rel=1e-6) and worst < 1e-15


def test_order_of_points_does_not_matter():
    assert fit_tau(RESIDUES[::-1], times(40e-12)[::-1])[0] == pytest.approx(40e-12, rel=1e-6)


def test_two_residues_give_the_same_tau():
    assert fit_tau(RESIDUES[[0, 2]], times(25e-12)[[0, 2]])[0] == pytest.approx(25e-12, rel=1e-6)


def test_offset_residue_shows_as_a_bent_line():
    # a trip point 100 uV off makes the true residues 1.1 mV, 200 uV and 110 uV
    late = times(100e-12, residues=RESIDUES + 100e-6)
    tau, worst = fit_tau(RESIDUES, late)
    assert tau < 60e-12 and not is_line(RESIDUES, late)


def test_swapped_times_give_a_negative_tau():
    assert fit_tau(RESIDUES, times(40e-12)[::-1])[0] == pytest.approx(-40e-12, rel=1e-6)


def test_worst_deviation_is_found_wherever_the_bend_is():
    # three points evenly spaced in ln r: a bend of d at an end leaves d/3 at the middle, one at the middle 2d/3
    for index, share in ((0, 1 / 3), (1, 2 / 3), (2, 1 / 3)):
        bent = times(40e-12)
        bent[index] += 30e-12
        assert fit_tau(RESIDUES, bent)[1] == pytest.approx(30e-12 * share, rel=1e-6)


def test_a_case_file_of_decision_times():
    table = np.loadtxt("tests/cases/tau_times.csv", delimiter=",", skiprows=1)
    tau, worst = fit_tau(table[:, 0], table[:, 1])
    assert tau == pytest.approx(38e-12, rel=0.01) and is_line(table[:, 0], table[:, 1])


@pytest.mark.parametrize("residues,values", [([1e-3], [1e-9]), ([1e-3, -1e-5], [1e-9, 2e-9]), ([1e-3, 1e-3], [1e-9, 2e-9]),
                                             ([1e-3, 1e-5], [1e-9]), ([1e-3, np.nan], [1e-9, 2e-9])])
def test_bad_inputs_fail(residues, values):
    with pytest.raises(ValueError):
        fit_tau(residues, values)
