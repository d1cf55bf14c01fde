import numpy as np
import pytest

from measure.codes import LSB, code_centre, code_errors, from_bits, ideal_code, worst_error


def test_lsb_is_7_03_mv():
    assert LSB == pytest.approx(7.03125e-3)


def test_transitions_and_ends():
    assert list(ideal_code([-0.9, -1e-6, 0.0, 1e-6, 0.8999, 0.95])) == [0, 127, 128, 128, 255, 255]


def test_centres_round_trip():
    codes = np.arange(256)
    assert np.array_equal(ideal_code(code_centre(codes)), codes)
    assert code_centre(128) == pytest.approx(LSB / 2)


def test_from_bits_is_msb_first():
    assert list(from_bits([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]])) == [128, 1]


def test_signed_error():
    assert list(code_errors([130, 125], code_centre([128, 128]))) == [2, -3]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    codes = np.array([10, 101, 200])[::order]
    inputs = code_centre(np.array([10, 100, 203]))[::order]
    assert worst_error(codes, inputs)[0] == 3


def test_worst_of_a_case_file():
    table = np.loadtxt("tests/cases/codes_levels.csv", delimiter=",", skiprows=1)
    worst, index = worst_error(table[:, 1], table[:, 0])
    assert worst == 2 and table[index, 1] == 254


@pytest.mark.parametrize("codes,inputs", [([1, 2], [0.0]), ([256], [0.0]), ([1.5], [0.0]), ([1], [np.nan]), ([], [])])
def test_bad_inputs_fail(codes, inputs):
    with pytest.raises(ValueError):
        code_errors(codes, inputs)


def test_bad_bits_fail():
    with pytest.raises(ValueError):
        from_bits([[1, 0, 2, 0, 0, 0, 0, 0]])
