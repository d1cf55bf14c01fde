"""Logic bench: sar_ctrl around the real-number model with the ideal parameter set, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "build/rtl/logic_tb.vvp"
SOURCES = [ROOT / "bench/logic_tb.sv", ROOT / "model/barmeta_model.sv", ROOT / "rtl/sar_ctrl.sv"]
FIGURES = ("failures", "reset_unknowns")
ERRORS = re.compile(r"^\s*(error|fatal|vvp error|internal error)\b|:\s*(error|fatal)\b|unable to open|\bSDF (error|warning)\b",
                    re.I | re.M)
MINUTES = 5

# The ideal set holds the nominal values with no mismatch, noise or lag. kT/C noise is still added
# at 300.15 K, about 40 uV differential, and we keep it because every residue of a code-centre
# input is an odd multiple of half an LSB (3.5 mV), so the expected codes are exact.
PARAMETERS = ROOT / "tests/cases/model_ideal.txt"
SEED = 1

# DONE at the slow corner, the latest, which leaves the output register the least time
SDF = ROOT / "build/rtl/sar_ctrl_slow.sdf"

directory = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
directory.mkdir(parents=True, exist_ok=True)

if not TESTBENCH.is_file():
    sys.exit(f"logic: {TESTBENCH.relative_to(ROOT)} is missing, run make {TESTBENCH.relative_to(ROOT)}")
stale = [source.name for source in SOURCES if source.stat().st_mtime > TESTBENCH.stat().st_mtime]
if stale:
    sys.exit(f"logic: {TESTBENCH.relative_to(ROOT)} is older than {', '.join(stale)}, so it must be rebuilt")
if not SDF.is_file():
    sys.exit(f"logic: {SDF.relative_to(ROOT)} is missing, run make rtl")

try:
    run = subprocess.run(["vvp", "-n", str(TESTBENCH), f"+model={PARAMETERS}", f"+seed={SEED}", f"+sdf={SDF}"],
                         cwd=directory, capture_output=True, text=True, timeout=60 * MINUTES)
except subprocess.TimeoutExpired:
    sys.exit(f"logic: vvp ran longer than {MINUTES} minutes")
log = run.stdout + run.stderr
(directory / "logic.log").write_text(log)

for line in [line for line in log.splitlines() if line.startswith("FAIL")][:20]:
    print(line, file=sys.stderr)

found = {name: re.findall(rf"^{name} = (\d+)$", log, re.M) for name in FIGURES}
if run.returncode != 0:
    sys.exit(f"logic: vvp exited with {run.returncode}, see {directory / 'logic.log'}")
if ERRORS.search(log):
    sys.exit(f"logic: the simulator reported an error: {ERRORS.search(log).group(0).strip()}")
if any(len(values) != 1 for values in found.values()):
    sys.exit(f"logic: the bench did not print each of {', '.join(FIGURES)} once")

for name in FIGURES:
    print(f"{name} = {found[name][0]}")
