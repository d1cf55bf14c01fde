"""Held levels of the convert bench, and the PWL lines of bench/convert.sp that they give.

Run it to type out the input sources of the deck: python3 bench/convert_levels.py
"""

import sys

from measure.codes import code_centre

# the first frame comes straight after the supply ramp and reset, near full scale
CODES = [250, 1, 17, 33, 50, 66, 82, 99, 115, 127, 128, 140, 156, 173, 189, 205, 222, 238, 254]
PERIOD = 100e-9 / 12
RAMP = 20e-9
FIRST_FRAME = 8 * PERIOD
FRAME = 12 * PERIOD


def level(code):
    return float(code_centre(code))


def changes():
    """(time, differential level) at each change, one CLK cycle before each frame's tracking."""
    yield 0.0, level(CODES[0])
    for index, code in enumerate(CODES[1:], start=1):
        start = FIRST_FRAME + index * FRAME - PERIOD + 1e-9
        yield start, level(CODES[index - 1])
        yield start + 100e-12, level(code)


def pwl(sign):
    """Each input ramps from zero with the supplies, so the operating point is the trivial one."""
    points = " ".join(f"{max(time, RAMP) * 1e9:.4f}n {0.45 + sign * value / 2:.6f}" for time, value in changes())
    return f"pwl(0n 0 {points})"


if __name__ == "__main__":
    sys.stdout.write(f"vinp_src vinp_src 0 {pwl(+1)}\nvinn_src vinn_src 0 {pwl(-1)}\n")
