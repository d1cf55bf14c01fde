"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np


def read_table(path, columns=None):
    """{name: array} from a wrdata file; each named column must be there."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data rows")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has a row whose length differs from its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in columns or () if name not in table]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    return table


def value_at(table, name, time):
    """A column's value at a time, interpolated between rows."""
    times = table[next(iter(table))]
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time:g} s lies outside the table's {times[0]:g} to {times[-1]:g} s")
    return float(np.interp(time, times, table[name]))
