"""Mean and 3 sigma of the residue resolving by DL over the mismatch samples of a placement
sweep (make placement-stats), written as a table for doc/placement_stats.rst."""

import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(residue_(msb|mid|lsb)_(pos|neg)_mv)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
LOW, HIGH = 0.1, 1.5
COMMON_MODES = {"msb": "0.45 V", "mid": "55 mV", "lsb": "2.3 mV"}


def residues(run, corner):
    """{figure: [value of each sample]} from the sample folders of one corner's sweep."""
    found = {}
    folder = Path(run) / f"{corner}.sim" / "spec" / "placement"
    samples = sorted(path for path in folder.glob(f"{corner}_sample_*") if path.is_dir())
    if not samples:
        raise FileNotFoundError(f"{folder} holds no sample runs")
    for sample in samples:
        log = sample / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing")
        figures = {name: float(value) for name, _, _, value in FIGURE.findall(log.read_text())}
        if len(figures) != 6:
            raise ValueError(f"{log} holds {len(figures)} of the six residues")
        for name, value in figures.items():
            found.setdefault(name, []).append(value)
    return found


def main(run, corners):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Common mode, side",
             "     - Samples", "     - Mean (mV)", "     - Sigma (mV)", "     - Mean - 3 sigma", "     - Mean + 3 sigma",
             "     - Inside 0.1 to 1.5 mV"]
    missed = 0
    for corner in corners:
        found = residues(run, corner)
        for label in COMMON_MODES:
            for side in ("pos", "neg"):
                values = np.array(found[f"residue_{label}_{side}_mv"])
                mean, sigma = values.mean(), values.std(ddof=1)
                inside = mean - 3 * sigma >= LOW and mean + 3 * sigma <= HIGH
                missed += not inside
                lines += [f"   * - {corner}", f"     - {COMMON_MODES[label]}, {'above' if side == 'pos' else 'below'}",
                          f"     - {values.size}", f"     - {mean:.3f}", f"     - {sigma:.3f}", f"     - {mean - 3 * sigma:.3f}",
                          f"     - {mean + 3 * sigma:.3f}", f"     - {'yes' if inside else 'no'}"]
    print("\n".join(lines))
    return missed


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: placement_stats.py RUN_FOLDER CORNER...")
    sys.exit(1 if main(sys.argv[1], sys.argv[2:]) else 0)
