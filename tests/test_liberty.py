import re
from pathlib import Path

import pytest

from measure import liberty

CASE = Path(__file__).parent / "cases" / "delay.lib"


def test_delay_at_a_table_corner():
    assert liberty.delay(CASE, "buffer_a", "X", "A", "rise", 0.1, 0.01) == pytest.approx((0.20, 0.05))


def test_delay_between_the_indices_in_both_directions():
    # halfway along each index: the mean of the four corners
    assert liberty.delay(CASE, "buffer_a", "X", "A", "rise", 0.3, 0.03)[0] == pytest.approx(0.375)
    # slew moves the rise delay, load moves it more; the fall does not see the slew
    assert liberty.delay(CASE, "buffer_a", "X", "A", "rise", 0.5, 0.01)[0] == pytest.approx(0.30)
    assert liberty.delay(CASE, "buffer_a", "X", "A", "rise", 0.1, 0.05)[0] == pytest.approx(0.40)
    assert liberty.delay(CASE, "buffer_a", "X", "A", "fall", 0.5, 0.05) == pytest.approx((0.20, 0.08))


def test_values_beyond_the_table_are_clamped():
    assert liberty.delay(CASE, "buffer_a", "X", "A", "rise", 2.0, 1.0)[0] == pytest.approx(0.60)


def test_missing_cell_arc_or_edge_fails():
    with pytest.raises(ValueError):
        liberty.delay(CASE, "buffer_b", "X", "A", "rise", 0.1, 0.01)
    with pytest.raises(ValueError):
        liberty.delay(CASE, "buffer_a", "X", "B", "rise", 0.1, 0.01)
    with pytest.raises(ValueError):
        liberty.delay(CASE, "buffer_a", "X", "A", "up", 0.1, 0.01)
    with pytest.raises(ValueError):
        liberty.path("nokit")


def test_a_short_table_fails():
    with pytest.raises(ValueError):
        liberty.interpolate([0, 1], [0, 1], [1, 2, 3], 0.5, 0.5)


def test_done_comes_later_at_the_slow_corner_and_the_switch_lines_after_it():
    slow, typical, fast = (liberty.done_delay(process)[0] for process in ("ss", "tt", "ff"))
    assert slow > typical > fast > 0.1
    for process in ("ss", "tt", "ff"):
        assert liberty.switch_delay(process) > liberty.done_delay(process)[0] + 0.1


def test_the_done_path_names_the_cells_that_the_conversion_control_instantiates():
    source = (Path(__file__).parents[1] / "rtl" / "sar_ctrl.sv").read_text()
    for (cell, *_), instance in zip(liberty.DONE_PATH, ("done_invert", "done_delay")):
        assert re.search(rf"\b{cell}\s+{instance}\b", source), f"{instance} is not a {cell}"
