"""Input checks shared by the measurements."""

import numpy as np


def record(values, name, least=2):
    """A finite 1-D float array of at least `least` values, or ValueError."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array
