"""Convert bench: held levels at code centres after a supply ramp, on the whole converter.

The deck bench/convert.sp runs in the run folder beside the co-simulation's files
(measure.ngspice.converter_folder) with the corner's header and cells. Figures: the analog power
and the comparator's bias error that the deck prints, then the codes against the held levels.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from convert_levels import CODES, level  # noqa: E402

from measure import ngspice  # noqa: E402
from measure.codes import LSB, code_errors, forced_decisions, forced_residue  # noqa: E402
from measure.frames import read_log  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

try:
    folder = ngspice.converter_folder(os.environ["SIGNOFF_DIR"], ROOT)
except ValueError as error:
    sys.exit(str(error))
title, *body = (ROOT / "bench/convert.sp").read_text().splitlines()
header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
(folder / "run.sp").write_text("\n".join([title, *header, *body]) + "\n")
try:
    log = ngspice.run(folder)
except ngspice.SimulationError as error:
    sys.exit(str(error))
for name, value in ngspice.figures(log):
    print(f"{name} = {value!r}")

frames, _ = read_log(folder / "frames.log")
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
