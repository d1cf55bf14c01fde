"""Parameters of the real-number model from block runs at one corner and mismatch sample.

Each block run is the project's own bench deck, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
front and, for the offset bench, the eight decisions' common modes in place of its two.
"""

import concurrent.futures
import fcntl
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import ngspice
from measure.wrdata import read_table

ROOT = Path(__file__).resolve().parents[1]

# common modes of the eight decisions under monotonic switching, as in the noise bench
DECISION_CMS = (0.45, 0.224, 0.11, 0.055, 0.027, 0.0128, 0.0058, 0.0023)
TIMING_CMS = (0.45, 0.0023)

# sampler bench: 4.84375 MHz at 0.45 V a side, held 30.85 ns into each frame from the third
TONE_HZ = 4.84375e6
TONE_AMPLITUDE = 0.45
HOLD_AT = 30.85e-9
FRAME = 100e-9
SKIPPED = 2

V1 = 1e-3                       # the tau bench's largest residue, where t0 is read


def block_deck(bench, folder, header, netlist, replace=()):
    """The bench deck with the run's models and cells in front."""
    text = (ROOT / "bench" / bench).read_text()
    body = text.split("\n", 1)[1]
    for old, new in replace:
        if old not in body:
            raise ValueError(f"bench/{bench} no longer holds '{old}'")
        body = body.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    deck = f"* model block run of bench/{bench}\n.include {header}\n.include {netlist}\n{body}"
    (folder / "run.sp").write_text(deck)
    return ngspice.run(folder)


def offsets(folder, header, netlist):
    """Trip point at each decision's common mode, V."""
    cms = " ".join(f"{cm!r}" for cm in DECISION_CMS)
    log = block_deck("offset.sp", folder, header, netlist, [("compose cms values 0.45 2.3m", f"compose cms values {cms}")])
    found = re.findall(r"^trip at ([-+0-9.eE]+) V: ([-+0-9.eE]+) mV$", log, re.M)
    if len(found) != len(DECISION_CMS):
        raise ValueError(f"{folder}: {len(found)} trip points, {len(DECISION_CMS)} expected")
    return [float(mv) * 1e-3 for _, mv in found]


def noise(folder, header, netlist):
    """Input-referred noise at each decision's common mode, V rms."""
    log = block_deck("comp_noise.sp", folder, header, netlist)
    values = [value for name, value in ngspice.figures(log) if name == "noise_mv"]
    cms = [float(cm) for cm in re.findall(r"^common mode ([-+0-9.eE]+) V$", log, re.M)]
    if len(values) != len(DECISION_CMS) or not np.allclose(cms, DECISION_CMS):
        raise ValueError(f"{folder}: the noise bench no longer runs the eight decisions' common modes")
    return [value * 1e-3 for value in values]


def timing(folder, header, netlist):
    """t0 (decision time at V1) and tau at the tau bench's two common modes, s."""
    log = block_deck("tau.sp", folder, header, netlist)
    taus = [value * 1e-12 for name, value in ngspice.figures(log) if name == "tau_ps"]
    decided = [float(first) * 1e-12 for first in re.findall(r"^decision times at 1 mV, 100 uV and 10 uV: (\S+) \S+ \S+ ps$", log, re.M)]
    if len(taus) != len(TIMING_CMS) or len(decided) != len(TIMING_CMS) or not all(np.isfinite(taus)):
        raise ValueError(f"{folder}: the tau bench gave no straight line, or not at both common modes")
    return {"t0": decided, "tau": taus}


def deadline(folder, header):
    """DL after CLKC and the residue that just resolves by DL (the geometric mean of both sides)
    at the first and the last decision's common mode, from the placement bench run at those two
    common modes alone."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), PLACEMENT_PARTS="msb lsb")
    done = subprocess.run([sys.executable, str(ROOT / "bench/placement.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "placement.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"the placement bench failed in {folder}; see placement.log")
    found = dict(ngspice.figures(done.stdout))
    values = {"resolve": [], "dl": []}
    for label in ("msb", "lsb"):
        try:
            values["resolve"].append(math.sqrt(found[f"residue_{label}_pos_mv"] * found[f"residue_{label}_neg_mv"]) * 1e-3)
            values["dl"].append(found[f"dl_{label}_ns"] * 1e-9)
        except KeyError as missing:
            raise ValueError(f"{folder}: the placement bench printed no {missing}") from None
    return values


def sampler(folder, header, netlist):
    """Gain, lag (s), its growth with the swing (s/V^2) and offset (V) of the held difference.

    The held difference is fitted as 2 g u - 2 (lag + kappa u^2) du/dt + offset, u being each
    side's swing about the common mode, which is the tracking error of a switch whose RC
    grows with the swing. The lag also holds the aperture delay after trk falls.
    """
    block_deck("sampler.sp", folder, header, netlist)
    held = read_table(folder / "held.txt", ["held"])["held"]
    frames = np.arange(held.size) + SKIPPED
    omega = 2 * math.pi * TONE_HZ
    instant = HOLD_AT + frames * FRAME
    swing = TONE_AMPLITUDE * np.sin(omega * instant)
    slope = TONE_AMPLITUDE * omega * np.cos(omega * instant)
    columns = np.column_stack([2 * swing, -2 * slope, -2 * swing**2 * slope, np.ones_like(swing)])
    (gain, lag, kappa, offset), *_ = np.linalg.lstsq(columns, held, rcond=None)
    residual = held - columns @ [gain, lag, kappa, offset]
    return {"sampler_gain": gain, "sampler_tau": lag, "sampler_kappa": kappa, "sampler_offset": offset,
            "sampler_fit_uv": float(np.abs(residual).max() * 1e6)}


def cdac(folder, header, netlist):
    """Top-plate step of each capacitor on both halves (V) and the top-plate capacitance (F)."""
    log = block_deck("cdac.sp", folder, header, netlist)
    steps = {int(bit): (float(p) * 1e-3, float(n) * 1e-3) for bit, p, n in
             re.findall(r"^step (\d) p ([-+0-9.eE]+) mV n ([-+0-9.eE]+) mV$", log, re.M)}
    capacitance = dict(ngspice.figures(log)).get("top_cap_pf")
    if sorted(steps) != list(range(7)) or capacitance is None:
        raise ValueError(f"{folder}: the CDAC bench gave {len(steps)} steps")
    return {"step_p": [steps[bit][0] for bit in range(7)], "step_n": [steps[bit][1] for bit in range(7)],
            "sample_cap": capacitance * 1e-12}


def nominal_header(header, folder):
    """The run's header with the corner's plain model sections in place of the mismatch ones."""
    text = Path(header).read_text()
    plain = re.sub(r"^(\.lib \S+ \S+)_mismatch$", r"\1", text, flags=re.M)
    path = folder / "header.spice"
    path.write_text(plain)
    return path


def corner_blocks(folder, header, netlist):
    """Noise, timing, deadline and sampler at the corner, without mismatch, side by side.

    The corner's other runs wait for these, so they run at once rather than in turn.
    """
    folder.mkdir(parents=True, exist_ok=True)
    plain = nominal_header(header, folder)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        jobs = [pool.submit(noise, folder / "noise", plain, netlist), pool.submit(timing, folder / "tau", plain, netlist),
                pool.submit(deadline, folder / "placement", plain), pool.submit(sampler, folder / "sampler", plain, netlist)]
        noise_values, *others = [job.result() for job in jobs]
    values = {"noise": noise_values}
    for other in others:
        values.update(other)
    return values


def parameters(directory, corner_folder=None):
    """Every parameter of the model for this run.

    With a corner folder, the corner-wide blocks are simulated once for all the corner's
    samples: the first run to take the folder's lock simulates them while the others
    simulate their own offsets and CDAC, then wait for the lock and read the result.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    directory = Path(directory)
    if corner_folder is None:
        values = corner_blocks(directory, header, netlist)
        values.update(sample_blocks(directory, header, netlist))
        return values

    corner_folder = Path(corner_folder)
    corner_folder.mkdir(parents=True, exist_ok=True)
    result = corner_folder / "corner.txt"
    with open(corner_folder / "lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            pass
        else:
            if not result.is_file():
                write(corner_blocks(corner_folder, header, netlist), corner_folder / "corner.part")
                (corner_folder / "corner.part").rename(result)
            fcntl.flock(lock, fcntl.LOCK_UN)
        values = sample_blocks(directory, header, netlist)
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not result.is_file():
            raise RuntimeError(f"{corner_folder}: the corner's blocks failed in another run")
        values.update(read(result))
    return values


def sample_blocks(directory, header, netlist):
    """Offsets and CDAC steps of this mismatch sample, and the corner's own values."""
    values = {"trip": offsets(directory / "offset", header, netlist)}
    values.update(cdac(directory / "cdac", header, netlist))
    values["cm"] = list(DECISION_CMS)
    values["time_cm"] = list(TIMING_CMS)
    values["v1"] = [V1] * len(TIMING_CMS)
    values["vref"] = float(os.environ["SIGNOFF_VREF"])
    values["kelvin"] = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    return values


def write(values, path, names=None):
    """A parameter file: 'name index value' a line, index 0 for a scalar."""
    lines = []
    for name, value in values.items():
        if names is not None and name not in names:
            continue
        items = value if isinstance(value, (list, tuple)) else [value]
        lines += [f"{name} {index} {float(item)!r}" for index, item in enumerate(items)]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """A parameter file back into a dictionary; a name seen once with index 0 is a scalar."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, index, value = line.split()
        found.setdefault(name, []).append((int(index), float(value)))
    values = {}
    for name, items in found.items():
        items.sort()
        if [index for index, _ in items] != list(range(len(items))):
            raise ValueError(f"{path}: {name} has gaps in its indices")
        values[name] = items[0][1] if len(items) == 1 and name not in ARRAYS else [value for _, value in items]
    return values


# what the model reads; the rest of a parameter set is printed beside it
SCALARS = ("vref", "kelvin", "sampler_gain", "sampler_tau", "sampler_kappa", "sampler_offset", "sample_cap")
ARRAYS = ("step_p", "step_n", "cm", "trip", "noise", "time_cm", "t0", "tau", "v1", "resolve", "dl")
MODEL_NAMES = SCALARS + ARRAYS
