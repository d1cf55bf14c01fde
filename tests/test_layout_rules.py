import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# N+ 2 um from its tie, and a narrow Metal1 strip, well away from the shapes under test
DEVICE = [
    ("Activ", (-60, -60, -59, -59)),
    ("pSD", (-60.1, -60.1, -58.9, -58.9)),
    ("Activ", (-58, -60, -57, -59)),
    ("nSD", (-58.1, -60.1, -56.9, -58.9)),
    ("Metal1", (-60, -59.58, -57, -59.42)),
]


def tie(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top)), ("pSD", (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def nplus(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top)), ("nSD", (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def write(path, shapes, name="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, shape in shapes:
        polygon = db.DBox(*shape) if len(shape) == 4 else db.DPolygon([db.DPoint(*point) for point in shape])
        cell.shapes(layout.layer(*LAYERS[layer])).insert(polygon)
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(RULES), *map(str, paths)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures, result.stdout


# LU.b

# N+ in an NWell (a well tie) far from every substrate tie, and P+ in an NWell right
# beside the N+ under test, neither of which may count
DECOYS = [
    ("NWell", (79, 0, 82, 10)),
    *nplus(80, 2, 81, 8),
    ("NWell", (21.5, 0, 30, 10)),
    *tie(22, 2, 23, 8),
]


@pytest.mark.parametrize("right, distance, code", [(21, "20.000", 0), (21.005, "20.005", 1)])
def test_lu_b_along_x(tmp_path, right, distance, code):
    shapes = [*tie(0, 0, 1, 10), *nplus(15, 2, right, 8), ("Metal1", (0.42, 0.5, 0.58, 9.5)), *DECOYS]
    status, figures, _ = run(write(tmp_path / "lu.gds", shapes))
    assert figures["block.lu_b_um"] == distance
    assert status == code


@pytest.mark.parametrize("right, distance, code", [(12.995, 19.997, 0), (13.005, 20.003, 1)])
def test_lu_b_is_euclidean(tmp_path, right, distance, code):
    # far corner 12 um right of and 16 um above the tie corner, so 20 um away
    shapes = [*tie(0, 0, 1, 1), *nplus(10, 14, right, 17), ("Metal1", (0.42, 0.1, 0.58, 0.9))]
    status, figures, _ = run(write(tmp_path / "lu.gds", shapes))
    assert float(figures["block.lu_b_um"]) == pytest.approx(distance, abs=0.0015)
    assert status == code


@pytest.mark.parametrize("left, distance, code", [(40, "20.000", 0), (40.01, "20.005", 1)])
def test_lu_b_counts_every_part(tmp_path, left, distance, code):
    # every vertex of the N+ is 1 um from a tie, the middle of it is not
    shapes = [*tie(-1, 0, 0, 10), *tie(left, 0, left + 1, 10), *nplus(1, 2, 39, 8), ("Metal1", (-0.58, 0.5, -0.42, 9.5))]
    status, figures, _ = run(write(tmp_path / "lu.gds", shapes))
    assert figures["block.lu_b_um"] == distance
    assert status == code


def test_lu_b_beside_an_oblique_tie(tmp_path):
    # The N+ straddles the normal from the tip of a 45-degree tie, where the edge strips
    # meet the corner arc. Its far corner is 5.25 * sqrt(2) um from the right-hand edge.
    shapes = [
        ("Activ", [(0, 0), (3, 3), (6, 0)]),
        ("pSD", (-0.5, -0.5, 6.5, 3.5)),
        *nplus(4.5, 5.5, 8.5, 8),
        ("Metal1", (4.5, 6, 8.5, 6.16)),
    ]
    status, figures, _ = run(write(tmp_path / "lu.gds", shapes))
    assert float(figures["block.lu_b_um"]) == pytest.approx(5.25 * 2**0.5, abs=0.0015)
    assert status == 0


def test_lu_b_sees_subcells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    tap = layout.create_cell("tap")
    for layer, box in tie(0, 0, 1, 10):
        tap.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(-5, 0))))
    for layer, box in [*nplus(10, 2, 16, 8), ("Metal1", (10, 4, 16, 4.16))]:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = tmp_path / "lu.gds"
    layout.write(str(path))
    status, figures, _ = run(path)
    assert figures["block.lu_b_um"] == "20.000"
    assert status == 0


def test_lu_b_without_tie_fails(tmp_path):
    shapes = [*nplus(0, 0, 1, 1), ("Metal1", (0.42, 0.1, 0.58, 0.9))]
    status, figures, output = run(write(tmp_path / "lu.gds", shapes))
    assert figures["block.lu_b_um"] == "inf"
    assert "no substrate tie" in output
    assert status == 1


def test_lu_b_tie_over_pwell_block_does_not_count(tmp_path):
    shapes = [*tie(0, 0, 1, 10), ("PWell:block", (-1, -1, 2, 11)), *nplus(15, 2, 21, 8), ("Metal1", (15, 4, 21, 4.16))]
    status, figures, _ = run(write(tmp_path / "lu.gds", shapes))
    assert figures["block.lu_b_um"] == "inf"
    assert status == 1


def test_lu_b_without_activ_fails(tmp_path):
    status, figures, _ = run(write(tmp_path / "metal.gds", [("Metal1", (0, 0, 0.16, 3))]))
    assert figures["block.lu_b_um"] == "none"
    assert figures["block.wide_space_violations"] == "0"
    assert status == 1


# wide-metal spacing

WIDE_CASES = [
    # layer, width, run, space, violations
    ("Metal1", 0.305, 2, 0.220, 0),
    ("Metal1", 0.305, 2, 0.215, 1),
    ("Metal1", 0.300, 2, 0.215, 0),
    ("Metal1", 0.305, 1, 0.215, 0),
    ("Metal1", 0.305, 1.005, 0.215, 1),
    ("Metal1", 0.395, 2, 0.220, 0),
    *[(layer, 0.395, 2, 0.240, 0) for layer in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[(layer, 0.395, 2, 0.235, 1) for layer in ("Metal2", "Metal3", "Metal4", "Metal5")],
    ("Metal3", 0.390, 2, 0.235, 0),
    ("Metal3", 0.305, 2, 0.215, 0),
    ("Metal3", 0.395, 1, 0.235, 0),
    ("Metal1", 10.005, 10.005, 0.600, 0),
    ("Metal1", 10.005, 10.005, 0.595, 1),
    ("Metal1", 10.000, 10.005, 0.595, 0),
    ("Metal1", 10.005, 10.000, 0.595, 0),
    ("Metal4", 10.005, 10.005, 0.600, 0),
    ("Metal4", 10.005, 10.005, 0.595, 1),
    ("TopMetal2", 5.005, 50.005, 5.000, 0),
    ("TopMetal2", 5.005, 50.005, 4.995, 1),
    ("TopMetal2", 5.000, 50.005, 4.995, 0),
    ("TopMetal2", 5.005, 50.000, 4.995, 0),
    ("TopMetal1", 5.005, 50.005, 4.995, 0),
]


@pytest.mark.parametrize("layer, width, run_length, space, violations", WIDE_CASES)
def test_wide_space(tmp_path, layer, width, run_length, space, violations):
    # a wide line and a narrow one beside it, over the whole run
    lines = [(layer, (0, 0, width, run_length)), (layer, (width + space, 0, width + space + 0.16, run_length))]
    status, figures, output = run(write(tmp_path / "metal.gds", DEVICE + lines))
    assert figures["block.lu_b_um"] == "2.000"
    assert figures["block.wide_space_violations"] == str(violations)
    assert status == (1 if violations else 0)
    if violations:
        assert f"space {space:.3f} um" in output


def test_two_wide_lines_are_one_violation(tmp_path):
    lines = [("Metal2", (0, 0, 0.395, 2)), ("Metal2", (0.63, 0, 1.025, 2))]
    status, figures, output = run(write(tmp_path / "metal.gds", DEVICE + lines))
    assert figures["block.wide_space_violations"] == "1"
    assert "M2.e space 0.235 um" in output
    assert status == 1


def test_wide_space_through_a_notch(tmp_path):
    # a wide arm and a narrow arm of one polygon, joined at the top
    shapes = [("Metal1", (0, 0, 0.305, 2)), ("Metal1", (0, 2, 0.68, 2.3)), ("Metal1", (0.52, 0, 0.68, 2))]
    status, figures, _ = run(write(tmp_path / "metal.gds", DEVICE + shapes))
    assert figures["block.wide_space_violations"] == "1"
    assert status == 1


# files that cannot be checked

def test_missing_file_fails(tmp_path):
    status, _, _ = run(tmp_path / "absent.gds")
    assert status != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    status, _, _ = run(path)
    assert status != 0


def test_truncated_file_fails(tmp_path):
    good = write(tmp_path / "good.gds", DEVICE).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(good[: len(good) // 2])
    status, _, _ = run(path)
    assert status != 0


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        for layer, box in DEVICE:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    status, _, _ = run(path)
    assert status != 0


def test_empty_cell_fails(tmp_path):
    status, figures, _ = run(write(tmp_path / "empty.gds", []))
    assert figures["block.lu_b_um"] == "none"
    assert figures["block.wide_space_violations"] == "none"
    assert status != 0


def test_one_bad_file_fails_the_run(tmp_path):
    good = write(tmp_path / "good.gds", DEVICE)
    status, figures, _ = run(good, tmp_path / "absent.gds")
    assert figures["block.lu_b_um"] == "2.000"
    assert figures["block.wide_space_violations"] == "0"
    assert status != 0


def test_clean_device_passes(tmp_path):
    status, figures, _ = run(write(tmp_path / "good.gds", DEVICE))
    assert figures == {"block.lu_b_um": "2.000", "block.wide_space_violations": "0"}
    assert status == 0
