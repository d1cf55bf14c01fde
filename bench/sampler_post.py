"""SFDR of the held samples written by the sampler bench."""

import os
import sys
from pathlib import Path

from measure.spectra import sfdr_db
from measure.wrdata import read_table

FRAMES = 64

try:
    held = read_table(Path(os.environ["SIGNOFF_DIR"]) / "held.txt", ["held"])["held"]
except (KeyError, OSError, ValueError) as error:
    sys.exit(f"sampler: {error}")
if held.size != FRAMES:
    sys.exit(f"sampler: {held.size} held samples, {FRAMES} expected")

print(f"sfdr_db = {sfdr_db(held):.2f}")
