"""Batch ngspice runs for the command benches, each in its own folder."""

import re
import subprocess
from pathlib import Path

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!?$", re.I | re.M)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def run(folder, deck="run.sp"):
    """Run one deck in batch mode; the log is kept beside it and any error raises."""
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise SimulationError(f"ngspice failed in {folder}; see run.log")
    return log


def figures(log):
    """Every 'name = number' line, in order, as (name, value) pairs."""
    return [(name, float(value)) for name, value in FIGURE.findall(log)]


# The co-simulation's files, linked into each run folder under these lowercase names:
# ngspice lowercases the d_cosim line, so a path through a folder with capitals would not open.
COSIM_FILES = {"control.vvp": "build/rtl/frame_log.vvp"} | {
    f"sar_ctrl_{corner}.sdf": f"build/rtl/sar_ctrl_{corner}.sdf" for corner in ("slow", "typ", "fast")
}


def converter_folder(folder, root):
    """A run folder for a deck that includes bench/converter.inc: the fixture with the core's
    path made absolute, and the conversion control's Icarus build and SDF files linked beside it."""
    folder = Path(folder)
    root = Path(root)
    folder.mkdir(exist_ok=True)
    (folder / "frames.log").unlink(missing_ok=True)
    fixture = (root / "bench/converter.inc").read_text()
    for name, target in COSIM_FILES.items():
        if f"./{name}" not in fixture:
            raise ValueError(f"bench/converter.inc no longer names ./{name}, so the bench can't place its runs")
        (folder / name).unlink(missing_ok=True)
        (folder / name).symlink_to(root / target)
    core = "../spice/barmeta_core.spice"
    if core not in fixture:
        raise ValueError(f"bench/converter.inc no longer names {core}, so the bench can't place its runs")
    (folder / "converter.inc").write_text(fixture.replace(core, str(root / "spice/barmeta_core.spice")))
    return folder
