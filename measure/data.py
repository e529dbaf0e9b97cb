"""Reading ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement could not be made from its input."""


def read_wrdata(path, count):
    """Return `count` vectors and their shared scale from an ngspice wrdata file.

    wrdata writes a scale column before every vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale is not monotonic")
    return scale, [table[:, 2 * index + 1] for index in range(count)]
