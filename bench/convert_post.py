"""Codes of the convert bench against the held levels."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from convert_levels import CODES, level  # noqa: E402

from measure.codes import LSB, code_errors, forced_decisions, forced_residue  # noqa: E402
from measure.frames import read_log  # noqa: E402

frames, _ = read_log(Path(os.environ["SIGNOFF_DIR"]) / "frames.log")
if len(frames) != len(CODES):
    sys.exit(f"{len(frames)} frames were converted, {len(CODES)} were expected")

codes = [frame.code for frame in frames]
errors = code_errors(codes, [level(code) for code in CODES])
for expected, frame, error in zip(CODES, frames, errors):
    print(f"level at code {expected:3d}: code {frame.code:3d}, error {error:+d} LSB, forced {frame.forced:08b}")

# a forced decision must have had a residue below 1 LSB
worst_forced = max(forced_residue(frame.code, frame.forced, level(code)) for frame, code in zip(frames, CODES))
print(f"forced_residue_lsb = {worst_forced / LSB:.3f}")
print(f"forced_decisions = {forced_decisions([frame.forced for frame in frames])}")
print(f"startup_error_lsb = {abs(errors[0])}")
print(f"code_error_lsb = {max(abs(errors[1:]))}")
