"""DAC settling bench: every step of one CDAC half in the converter's decision cycle."""

import os
import sys
from pathlib import Path

from measure import ngspice, settle

directory = Path(os.environ["SIGNOFF_DIR"])

try:
    found, delay = settle.from_environment(directory / "steps")
    slowest = settle.worst(found)
except ngspice.SimulationError as error:
    sys.exit(str(error))
except (KeyError, OSError, ValueError) as error:
    sys.exit(f"dac_settle: {error}")

for step in found:
    print(f"bit {step['bit']}: step {step['step'] * 1e3:.2f} mV, settled {step['top'] * 1e9:.3f} ns on the top plate, "
          f"{step['diff'] * 1e9:.3f} ns differential, {step['other'] * 1e9:.3f} ns on the other side; "
          f"VREF sag {step['sag'] * 1e3:.1f} mV")

# The row takes the later of the switching top plate and the difference. The other side
# follows VREF alone, a common-mode error, and is printed beside it.
settled = max(slowest["top"], slowest["diff"])
margins = settle.margins(slowest["clock_rise"], slowest["edge"] + settled)
print(f"switch_delay_ns = {delay * 1e9:.4f}")
print(f"slowest_bit = {slowest['bit']}")
print(f"settle_ns = {settled * 1e9:.4f}")
print(f"settle_top_ns = {slowest['top'] * 1e9:.4f}")
print(f"settle_diff_ns = {slowest['diff'] * 1e9:.4f}")
print(f"settle_other_ns = {slowest['other'] * 1e9:.4f}")
print(f"vref_sag_mv = {found[0]['sag'] * 1e3:.2f}")
print(f"margin_45_ns = {margins[0.45] * 1e9:.4f}")
print(f"margin_50_ns = {margins[0.50] * 1e9:.4f}")
print(f"margin_ns = {margins[0.55] * 1e9:.4f}")
