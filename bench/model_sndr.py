"""Model bench: block runs at the corner and sample, then the model on a coherent tone.

Noise, timing and the sampler are simulated once for each corner without mismatch and shared
by its samples; the offsets at the eight decisions' common modes and the CDAC steps are
simulated for each sample. The model converts 4096 frames of bin 2027 (4.949 MHz) at -0.5 dBFS.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure.codes import LSB, forced_decisions
from measure.spectra import enob, sfdr_db, sndr_db
from model import fit, run

FRAMES = 4096
SIGNAL_BIN = 2027
SAMPLE_RATE = 10e6
LEVEL_DBFS = -0.5
FULL_SCALE = 1.8                     # Vppd, the specification's

directory = Path(os.environ["SIGNOFF_DIR"])
corner = os.environ["SIGNOFF_CORNER"]
seed = int(os.environ.get("SIGNOFF_SEED") or 0) + 1

try:
    values = fit.parameters(directory, directory.parent / f"corner_{corner}")
except (OSError, ValueError, RuntimeError) as error:
    sys.exit(f"model: {error}")
fit.write(values, directory / "parameters.txt")

frequency = SIGNAL_BIN / FRAMES * SAMPLE_RATE
amplitude = FULL_SCALE / 4 * 10 ** (LEVEL_DBFS / 20)
try:
    codes, forced, _ = run.convert(values, directory / "tone", FRAMES, frequency, amplitude, seed=seed)
except (OSError, ValueError, RuntimeError) as error:
    sys.exit(f"model: {error}")
np.savetxt(directory / "codes.txt", np.column_stack([codes, forced]), fmt="%d", header="code forced")

sndr = sndr_db(codes, SIGNAL_BIN)
print(f"tone {frequency / 1e6:.4f} MHz at {LEVEL_DBFS} dBFS, {FRAMES} frames, noise seed {seed}")
print(f"sndr_db = {sndr:.2f}")
print(f"sfdr_db = {sfdr_db(codes, SIGNAL_BIN):.2f}")
print(f"enob = {enob(sndr):.2f}")
print(f"forced_decisions = {forced_decisions(forced)}")
inner = np.bincount(codes, minlength=256)[codes.min() + 1:codes.max()]
print(f"missing_codes = {int(np.sum(inner == 0))}")

# the residue that just resolves by DL at the first and the last decision's common mode
for name, index in (("first", 0), ("last", len(fit.TIMING_CMS) - 1)):
    print(f"resolving_{name}_mv = {run.resolving_residue(values, index) * 1e3:.4f}")

# block figures behind the model, for the datasheet
steps = np.array(values["step_p"])
print(f"full_scale_vppd = {2 * (steps.sum() + steps[0]):.4f}")
print(f"trip_shift_mv = {(max(values['trip']) - min(values['trip'])) * 1e3:.3f}")
print(f"noise_worst_mv = {max(values['noise']) * 1e3:.3f}")
print(f"sampler_lag_ps = {values['sampler_tau'] * 1e12:.2f}")
print(f"sampler_fit_uv = {values['sampler_fit_uv']:.1f}")
print(f"lsb_mv = {LSB * 1e3:.3f}")
