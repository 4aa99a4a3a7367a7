"""Tables written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class TableError(ValueError):
    """A table that is missing, empty or garbled."""


def read_table(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from column name to array. Raises TableError for a missing
    file, a missing column, a short row or a value that is not a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise TableError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise TableError(f"{path}: a value is not finite")
    table = {name: rows[:, index] for index, name in enumerate(names)}
    if missing := [name for name in required if name not in table]:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    return table
