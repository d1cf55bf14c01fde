import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "scripts" / "placement_stats.py"
spec = importlib.util.spec_from_file_location("placement_stats", SCRIPT)
stats = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stats)

NAMES = [f"residue_{label}_{side}_mv" for label in ("msb", "mid", "lsb") for side in ("pos", "neg")]


def sweep(root, corner, values):
    for index, value in enumerate(values):
        folder = root / f"{corner}.sim" / "spec" / "placement" / f"{corner}_sample_2026{index + 1:04d}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name in NAMES))


def test_spread_inside_the_window_passes(tmp_path, capsys):
    sweep(tmp_path, "tt", [0.4, 0.5, 0.6])
    assert stats.main(tmp_path, ["tt"]) == 0
    assert "0.500" in capsys.readouterr().out


def test_three_sigma_outside_the_window_counts_every_row(tmp_path):
    # mean 0.5, sigma 0.4: mean - 3 sigma is below 0.1 mV
    sweep(tmp_path, "ss_cold", [0.1, 0.5, 0.9])
    assert stats.main(tmp_path, ["ss_cold"]) == 6


def test_missing_or_short_logs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        stats.main(tmp_path, ["ff_hot"])
    folder = tmp_path / "ff_hot.sim" / "spec" / "placement" / "ff_hot_sample_20260001"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("residue_msb_pos_mv = 0.3\n")
    with pytest.raises(ValueError):
        stats.main(tmp_path, ["ff_hot"])
