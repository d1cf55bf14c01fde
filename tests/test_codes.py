import numpy as np
import pytest

from measure.codes import (
    LSB,
    code_centre,
    code_errors,
    forced_decisions,
    forced_residue,
    from_bits,
    ideal_code,
    residues,
    worst_error,
)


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


def test_residues_follow_the_monotonic_path():
    # half an LSB above zero: MSB 1, then -63.5 LSB, and the last residue is -0.5 LSB
    levels = residues(128, 0.5 * LSB) / LSB
    assert levels[0] == pytest.approx(0.5) and levels[1] == pytest.approx(-63.5) and levels[7] == pytest.approx(-0.5)


def test_forced_residue_picks_the_forced_decision():
    # code 2 at the centre of code 1: decision 6 sees -0.5 LSB and, after the wrong 1, the LSB sees -1.5
    vin = code_centre(1)
    assert forced_residue(2, 0b00000010, vin) / LSB == pytest.approx(0.5)
    assert forced_residue(2, 0b00000001, vin) / LSB == pytest.approx(1.5)
    assert forced_residue(2, 0, vin) == 0.0


@pytest.mark.parametrize("order", [(0b10000000, 0b00000001), (0b00000001, 0b10000000)])
def test_forced_residue_takes_the_larger_in_either_order(order):
    vin = code_centre(128)
    assert forced_residue(128, order[0] | order[1], vin) / LSB == pytest.approx(0.5)


def test_residues_reject_a_bad_code():
    with pytest.raises(ValueError):
        residues(256, 0.0)


def test_forced_decisions_count_bits_over_frames():
    assert forced_decisions([0b10000001, 0, 0b00000110, 0xFF]) == 12
    assert forced_decisions([0]) == 0


@pytest.mark.parametrize("words", [[256], [-1], [1.5], []])
def test_forced_decisions_reject_bad_words(words):
    with pytest.raises(ValueError):
        forced_decisions(words)
