"""A coherent tone record converted in segments, each after its own start-up."""

import math


def sine_delay(frequency, lag):
    """Start of a segment's sine, in seconds, for a segment that runs `lag` seconds behind the
    record: at every instant it then has the record's phase. Whole cycles are dropped from the
    lag, so the delay is less than one cycle and never negative."""
    if not frequency > 0 or not math.isfinite(frequency):
        raise ValueError(f"the frequency must be positive, not {frequency}")
    if not lag >= 0 or not math.isfinite(lag):
        raise ValueError(f"the lag must be zero or more, not {lag}")
    cycle = 1 / frequency
    delay = (-lag) % cycle
    # a lag of whole cycles can round to just under one cycle
    return 0.0 if math.isclose(delay, cycle, rel_tol=1e-12) else delay
