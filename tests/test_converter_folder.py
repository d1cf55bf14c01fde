from pathlib import Path

import pytest

from measure import ngspice

ROOT = Path(__file__).resolve().parents[1]


def cosim_lines(text):
    return [line for line in text.splitlines() if "d_cosim" in line and not line.startswith("*")]


def test_cosim_lines_hold_only_lowercase_names_relative_to_the_run_folder(tmp_path):
    # ngspice lowercases these lines, so a project in a folder with capitals must not reach them
    root = tmp_path / "Clone"
    (root / "bench").mkdir(parents=True)
    (root / "bench/converter.inc").write_text((ROOT / "bench/converter.inc").read_text())
    folder = ngspice.converter_folder(tmp_path / "Run", root)
    lines = cosim_lines((folder / "converter.inc").read_text())
    assert len(lines) == 3
    for line in lines:
        assert line == line.lower()
        assert str(root).lower() not in line


def test_every_cosim_file_is_linked_into_the_run_folder(tmp_path):
    root = tmp_path / "Clone"
    (root / "bench").mkdir(parents=True)
    (root / "bench/converter.inc").write_text((ROOT / "bench/converter.inc").read_text())
    folder = ngspice.converter_folder(tmp_path / "Run", root)
    assert (folder / "control.vvp").readlink() == root / "build/rtl/frame_log.vvp"
    for corner in ("slow", "typ", "fast"):
        assert (folder / f"sar_ctrl_{corner}.sdf").readlink() == root / f"build/rtl/sar_ctrl_{corner}.sdf"
    assert f"{root}/spice/barmeta_core.spice" in (folder / "converter.inc").read_text()


def test_a_fixture_that_names_an_absolute_control_is_refused(tmp_path):
    root = tmp_path / "Clone"
    (root / "bench").mkdir(parents=True)
    text = (ROOT / "bench/converter.inc").read_text().replace("./control.vvp", "$ROOT/build/rtl/frame_log.vvp")
    (root / "bench/converter.inc").write_text(text)
    with pytest.raises(ValueError, match="control.vvp"):
        ngspice.converter_folder(tmp_path / "Run", root)
