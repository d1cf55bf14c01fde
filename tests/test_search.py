import pytest

from measure.search import first_passing


def counted(threshold):
    asked = []

    def test(index):
        asked.append(index)
        return index >= threshold
    return test, asked


@pytest.mark.parametrize("threshold", range(0, 34))
def test_bisection_finds_every_threshold(threshold):
    test, asked = counted(threshold)
    assert first_passing(33, test) == (threshold - 1, threshold)
    assert len(asked) <= 7


def test_bisection_order_of_33_points():
    test, asked = counted(1)
    first_passing(33, test)
    assert asked == [16, 8, 4, 2, 1, 0]


def test_right_guess_takes_two_tests():
    test, asked = counted(21)
    assert first_passing(33, test, guess=lambda: 21) == (20, 21)
    assert asked == [21, 20]


@pytest.mark.parametrize("guess", [0, 5, 20, 22, 32, 40, -3])
def test_wrong_guess_still_finds_the_threshold(guess):
    test, asked = counted(21)
    assert first_passing(33, test, guess=lambda: guess) == (20, 21)


def test_guess_of_none_bisects():
    test, asked = counted(10)
    first_passing(33, test, guess=lambda: None)
    assert asked[0] == 16


def test_nothing_passes():
    test, _ = counted(99)
    assert first_passing(33, test) == (32, 33)


def test_everything_passes():
    test, _ = counted(0)
    assert first_passing(33, test, guess=lambda: 12) == (-1, 0)


def test_no_points_is_refused():
    with pytest.raises(ValueError):
        first_passing(0, lambda index: True)
