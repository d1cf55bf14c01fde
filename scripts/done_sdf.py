"""SDF of sar_ctrl's DONE path at one Liberty corner, for the co-simulated benches.

Usage: done_sdf.py slow|typ|fast OUT.sdf
"""

import sys
from pathlib import Path

from measure import liberty

PROCESS = {"slow": "ss", "typ": "tt", "fast": "ff"}

# instances of the inverter and the delay cell in rtl/sar_ctrl.sv, in DONE_PATH's order
INSTANCES = ("done_invert", "done_delay")

FLIP = {"rise": "fall", "fall": "rise"}


def stage_delays(liberty_file, path, edges):
    """Delay of each stage of path, ns, for the output edges given, starting from CLOCK_SLEW."""
    slew = liberty.CLOCK_SLEW
    delays = []
    for (cell, pin, related, _, load), edge in zip(path, edges):
        step, slew = liberty.delay(liberty_file, cell, pin, related, edge, slew, load)
        delays.append(step)
    return delays


def sdf_text(liberty_file, path=liberty.DONE_PATH, corner=""):
    """The SDF: each named instance with its IOPATH (rise and fall of its output).

    The flow adds the clock tree's buffers after the delay cell, and the RTL has no instance for
    them, so their delay is added to the delay cell's IOPATH.
    """
    if len(path) <= len(INSTANCES):
        raise ValueError(f"the DONE path has {len(path)} stages, {len(INSTANCES)} cells and the tree expected")
    rising_edges = [stage[3] for stage in path]
    rising = stage_delays(liberty_file, path, rising_edges)
    falling = stage_delays(liberty_file, path, [FLIP[edge] for edge in rising_edges])

    # the folded tree
    last = len(INSTANCES) - 1
    rising = rising[:last] + [sum(rising[last:])]
    falling = falling[:last] + [sum(falling[last:])]

    cells = []
    for (cell, pin, related, edge, _), instance, up, down in zip(path, INSTANCES, rising, falling):
        rise, fall = (up, down) if edge == "rise" else (down, up)
        cells.append(f"  (CELL\n    (CELLTYPE \"{cell}\")\n    (INSTANCE {instance})\n"
                     f"    (DELAY\n      (ABSOLUTE\n        (IOPATH {related} {pin} ({rise:.4f}) ({fall:.4f}))\n"
                     f"      )\n    )\n  )\n")
    header = ("(DELAYFILE\n  (SDFVERSION \"3.0\")\n  (DESIGN \"sar_ctrl\")\n"
              f"  (PROGRAM \"scripts/done_sdf.py\")\n  (PROCESS \"{corner}\")\n"
              "  (DIVIDER .)\n  (TIMESCALE 1ns)\n")
    return header + "".join(cells) + ")\n"


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in PROCESS:
        sys.exit(f"usage: done_sdf.py {'|'.join(PROCESS)} OUT.sdf")
    corner, out = arguments
    text = sdf_text(liberty.path(PROCESS[corner]), corner=liberty.LIBERTY[PROCESS[corner]])
    Path(out).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
