"""Codes of the 8-bit converter against its ideal transfer.

Full scale is 1.8 V peak-to-peak differential. Code 128 starts at a differential
input of 0 V, so the transitions lie at whole LSB and code k is centred at
(k - 127.5) LSB.
"""

import numpy as np

from .checks import record

BITS = 8
FULL_SCALE = 1.8
LSB = FULL_SCALE / 2**BITS


def ideal_code(vdiff):
    """The code that an ideal converter gives for each differential input."""
    vdiff = record(np.atleast_1d(vdiff), "inputs", least=1)
    return np.clip(np.floor(vdiff / LSB) + 2 ** (BITS - 1), 0, 2**BITS - 1).astype(int)


def code_centre(code):
    """Differential input at the centre of each code, in volts."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > 2**BITS - 1)):
        raise ValueError("a code lies outside 0 to 255")
    return (code - 2 ** (BITS - 1) + 0.5) * LSB


def from_bits(bits):
    """Integer codes from rows of bits, MSB first."""
    bits = np.atleast_2d(np.asarray(bits))
    if bits.shape[1] != BITS or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"each code needs {BITS} bits of 0 or 1")
    return bits @ (2 ** np.arange(BITS - 1, -1, -1))


def code_errors(codes, inputs):
    """Signed error of each code against the ideal one, in LSB."""
    codes = record(np.atleast_1d(codes), "codes", least=1)
    inputs = record(np.atleast_1d(inputs), "inputs", least=1)
    if codes.size != inputs.size:
        raise ValueError(f"{codes.size} codes for {inputs.size} inputs")
    if np.any((codes < 0) | (codes > 2**BITS - 1) | (codes != np.round(codes))):
        raise ValueError("a code is not a whole number from 0 to 255")
    return (codes - ideal_code(inputs)).astype(int)


def worst_error(codes, inputs):
    """Largest absolute code error in LSB, and the index where it occurs."""
    errors = code_errors(codes, inputs)
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), index


def residues(code, vdiff):
    """Differential residue before each of the eight decisions, MSB first, along the path that
    the code's own bits took: after decision j < 7 the higher side drops 2**(6 - j) LSB."""
    if not 0 <= code <= 2**BITS - 1 or code != int(code):
        raise ValueError("a code is not a whole number from 0 to 255")
    vdiff = float(record([vdiff], "input", least=1)[0])
    found, level = [], vdiff
    for decision in range(BITS):
        found.append(level)
        bit = int(code) >> (BITS - 1 - decision) & 1
        if decision < BITS - 1:
            level -= (1 if bit else -1) * 2 ** (BITS - 2 - decision) * LSB
    return np.array(found)


def forced_residue(code, forced, vdiff):
    """Largest absolute residue among the forced decisions of a frame, in volts (0 if none)."""
    levels = np.abs(residues(code, vdiff))
    chosen = [levels[decision] for decision in range(BITS) if int(forced) >> (BITS - 1 - decision) & 1]
    return max(chosen, default=0.0)


def forced_decisions(words):
    """Number of forced decisions in frames given by their forced[7:0] words."""
    words = record(np.atleast_1d(words), "forced words", least=1)
    if np.any((words < 0) | (words > 2**BITS - 1) | (words != np.round(words))):
        raise ValueError("a forced word is not a whole number from 0 to 255")
    return int(sum(bin(int(word)).count("1") for word in words))
