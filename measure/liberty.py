"""Cell timing from the kit's Liberty: table look-up, the register's window, and the decision
path from CLKC's fall through DONE to the switch lines.

DONE is made inside sar_ctrl from CLKC's falling edge: an inverter, the kit's delay cell and two
levels of clock-tree buffers, then the decision register's clock-to-output drives the switch lines. The
analog benches place DONE and the switch lines' edges with these figures at the Liberty corner
nearest their own. The kit has no slow Liberty at -40 C: ss_cold takes slow_1p08V_125C, where
DONE's cells are slower than at -40 C.
"""

import os
import re
from pathlib import Path

import numpy as np

LIBERTY = {"ss": "slow_1p08V_125C", "tt": "typ_1p20V_25C", "ff": "fast_1p32V_m40C"}

# CLKC's fall to DONE's rise at the register clocks: (cell, output pin, input pin, output edge,
# load in pF). The loads are the next stage's input and a short wire. DONE clocks 26 flops, and
# the flow's clock tree takes it through two levels of buffers to them.
DONE_PATH = (
    ("sg13g2_inv_1", "Y", "A", "rise", 0.006),
    ("sg13g2_dlygate4sd3_1", "X", "A", "rise", 0.010),
    ("sg13g2_buf_4", "X", "A", "rise", 0.020),
    ("sg13g2_buf_4", "X", "A", "rise", 0.040),
)
REGISTER = ("sg13g2_dfrbp_1", "CLK")
REGISTER_LOAD = 0.015                 # a switch line: the CDAC's input buffer (9 fF on the largest bits) and its wire
CLOCK_SLEW = 0.1                      # CLKC at the gate's output, ns


def path(process):
    """Liberty file of the kit's standard cells at the corner nearest process."""
    if process not in LIBERTY:
        raise ValueError(f"no Liberty corner for process {process!r}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{LIBERTY[process]}.lib"


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?", text)]


def group(text, keyword, name):
    """Body of the Liberty group `keyword (name) { ... }` within text."""
    start = re.search(r"%s\s*\(\s*\"?%s\"?\s*\)\s*\{" % (keyword, re.escape(name)), text)
    if not start:
        raise ValueError(f"the Liberty has no {keyword} {name}")
    depth = 0
    for index in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start.end():index]
    raise ValueError(f"{keyword} {name} is not closed")


def interpolate(first, second, values, x, y):
    """Table value at (x, y), linear in each index and clamped to the table's range."""
    if len(values) != len(first) * len(second):
        raise ValueError(f"{len(values)} values for a {len(first)} x {len(second)} table")
    grid = np.array(values).reshape(len(first), len(second))
    x = min(max(x, first[0]), first[-1])
    y = min(max(y, second[0]), second[-1])
    along = np.array([np.interp(y, second, row) for row in grid])
    return float(np.interp(x, first, along))


def _table(block, name):
    found = re.search(r"\b%s\s*\([^)]*\)\s*\{\s*index_1\s*\(\"([^\"]*)\"\);\s*index_2\s*\(\"([^\"]*)\"\);\s*"
                      r"values\s*\((.*?)\);" % name, block, re.S)
    if not found:
        raise ValueError(f"no {name} table")
    return numbers(found.group(1)), numbers(found.group(2)), numbers(found.group(3))


def _arc(text, cell, pin, related):
    body = group(group(text, "cell", cell), "pin", pin)
    for block in re.split(r"\btiming\s*\(\s*\)\s*\{", body)[1:]:
        found = re.search(r"related_pin\s*:\s*\"?(\w+)\"?", block)
        if found and found.group(1) == related:
            return block
    raise ValueError(f"{cell} has no arc from {related} to {pin}")


def delay(liberty, cell, pin, related, edge, slew_ns, load_pf):
    """(delay, transition) in ns of pin's `edge` ('rise' or 'fall') from related, at the given
    input transition and output load."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"an edge is rise or fall, not {edge!r}")
    block = _arc(Path(liberty).read_text(), cell, pin, related)
    value = interpolate(*_table(block, f"cell_{edge}"), slew_ns, load_pf)
    transition = interpolate(*_table(block, f"{edge}_transition"), slew_ns, load_pf)
    return value, transition


def done_delay(process):
    """CLKC's fall to DONE's rise at the register's clock pins, and DONE's transition, ns."""
    liberty = path(process)
    total, slew = 0.0, CLOCK_SLEW
    for cell, pin, related, edge, load in DONE_PATH:
        step, slew = delay(liberty, cell, pin, related, edge, slew, load)
        total += step
    return total, slew


def switch_delay(process):
    """CLKC's fall to the later edge of a switch line at the register's output, ns."""
    done, slew = done_delay(process)
    liberty = path(process)
    cell, related = REGISTER
    output = max(delay(liberty, cell, "Q", related, edge, slew, REGISTER_LOAD)[0] for edge in ("rise", "fall"))
    return done + output
