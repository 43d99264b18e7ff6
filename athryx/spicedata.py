"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A simulator output file that is missing, empty or malformed."""


def read_wrdata(path):
    """Return the scale and every vector of a wrdata file, keyed by name.

    A vector that ngspice wrote as a real and an imaginary column under one
    name comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise DataError(f"{path}: the first line is not a header of vector names")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise DataError(f"{path}: rows do not match the {len(names)} columns of the header")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value is not finite")

    vectors = {"scale": table[:, 0], names[0]: table[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def vector(data, name, path="data"):
    """One vector of a wrdata table, failing plainly where it is absent."""
    if name not in data:
        raise DataError(f"{path}: vector {name} missing (has {', '.join(sorted(data))})")
    return data[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
