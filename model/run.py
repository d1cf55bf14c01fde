"""Conversions of a tone by sar_ctrl around the real-number model, in Icarus."""

import subprocess
from pathlib import Path

import numpy as np

from . import fit

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "build/model/model_tb.vvp"
FRAME = 100e-9


def convert(values, folder, frames, frequency, amplitude, delay=0.0, seed=1):
    """Codes, forced bits and hold instants (s) of a tone whose zero phase falls at delay (s)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fit.write(values, folder / "model.txt", fit.MODEL_NAMES)
    if not TESTBENCH.is_file():
        raise FileNotFoundError(f"{TESTBENCH} is not built (make rtl)")
    arguments = [f"+model=model.txt", f"+seed={seed}", f"+frames={frames}", f"+frequency={frequency!r}",
                 f"+amplitude={amplitude!r}", f"+delay={delay * 1e12!r}"]
    done = subprocess.run(["vvp", "-n", str(TESTBENCH), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "ERROR" in done.stdout + done.stderr:
        raise RuntimeError(f"the model failed in {folder}; see vvp.log")
    table = np.loadtxt(folder / "codes.txt", ndmin=2)
    if table.shape != (frames, 4):
        raise ValueError(f"{folder}: {table.shape[0]} frames converted, {frames} expected")
    return table[:, 0].astype(int), table[:, 1].astype(int), table[:, 3] * 1e-12


def first_hold(values, folder):
    """Hold instant of the model's first frame, s."""
    _, _, holds = convert(values, folder, 1, 1e6, 0.0)
    return holds[0]


def resolving_residue(values, index):
    """Residue that just resolves by DL at the tau bench's common mode number index, V. The
    model captures a decision when its decision time is no later than this residue's, so the
    figure is the placement bench's, read back from the parameters the model runs on."""
    return values["resolve"][index]


def tone_codes(samples, directory, values):
    """The model's codes, forced words and hold spread for the transistors' record of one tone.

    Each sample gives time_s, its hold instant counted from the tone's zero phase. The model's
    own frames are 100 ns apart from its first hold, so the tone is delayed to put the
    model's holds on the transistors' ones, on average.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    fit.write(values, directory / "parameters.txt")
    frequency, amplitude = samples[0]["frequency_hz"], samples[0]["amplitude_v"]
    holds = np.array([sample["time_s"] for sample in samples])
    start = first_hold(values, directory / "first_hold")
    own = start + FRAME * np.arange(len(samples))
    delay = float(np.mean(own - holds))
    codes, forced, model_holds = convert(values, directory / "tone", len(samples), frequency, amplitude, delay)
    spread = float(np.abs(model_holds - delay - holds).max())
    return codes, forced, spread
