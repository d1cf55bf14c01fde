import importlib.util
import re
from pathlib import Path

import pytest

from measure import liberty

SCRIPT = Path(__file__).parents[1] / "scripts" / "done_sdf.py"
spec = importlib.util.spec_from_file_location("done_sdf", SCRIPT)
done_sdf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(done_sdf)

CASE = Path(__file__).parent / "cases" / "delay.lib"
STAGE = ("buffer_a", "X", "A", "rise", 0.01)


def iopaths(text):
    """(instance, rise, fall) of every IOPATH in an SDF."""
    found = re.findall(r"\(INSTANCE (\w+)\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH \w+ \w+ \(([0-9.]+)\) \(([0-9.]+)\)\)", text)
    return [(instance, float(rise), float(fall)) for instance, rise, fall in found]


def test_known_path_with_the_tree_buffer_folded_into_the_delay_cell():
    # each stage is 0.20 ns rising and 0.10 ns falling at this slew and load
    text = done_sdf.sdf_text(CASE, (STAGE, STAGE, STAGE))
    assert iopaths(text) == [("done_invert", 0.2, 0.1), ("done_delay", 0.4, 0.2)]
    assert "(TIMESCALE 1ns)" in text and text.count("(") == text.count(")")


def test_the_kit_path_adds_up_to_the_done_delay():
    for process in ("ss", "tt", "ff"):
        text = done_sdf.sdf_text(liberty.path(process))
        rises = [rise for _, rise, _ in iopaths(text)]
        assert len(rises) == 2
        assert sum(rises) == pytest.approx(liberty.done_delay(process)[0], abs=2e-4)


def test_garbled_liberty_or_path_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CASE.read_text().replace('"0.30, 0.60" \\', ""))
    with pytest.raises(ValueError):
        done_sdf.sdf_text(garbled, (STAGE, STAGE, STAGE))
    with pytest.raises(ValueError):
        done_sdf.sdf_text(CASE, (STAGE, STAGE))
    with pytest.raises(ValueError):
        done_sdf.sdf_text(CASE, (STAGE, ("buffer_a", "X", "B", "rise", 0.01), STAGE))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SystemExit):
        done_sdf.main(["worst", str(tmp_path / "out.sdf")])
    assert not (tmp_path / "out.sdf").exists()
