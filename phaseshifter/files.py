import os
from pathlib import Path

import numpy as np


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path, path.read_text().splitlines()


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def finite_number(text, path, line_number, name=""):
    label = f"{name} '{text}'" if name else f"'{text}'"
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: {label} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}:{line_number}: non-finite value {label}")
    return value


def kit_path(*parts):
    """A path inside the kit's ihp-sg13g2 folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    return Path(root, "ihp-sg13g2", *parts)


# NGSPICE WRDATA

def read_wrdata(path):
    """Vectors of a file written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict in column order whose first entry is the scale. A name given
    twice in a row is a complex vector (real and imaginary columns).
    """
    path, lines = _lines(path)
    rows = [(number, fields) for number, fields in enumerate(map(str.split, lines), 1) if fields]
    if not rows:
        raise ValueError(f"{path}: empty file")

    header = rows[0][1]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line of vector names (set wr_vecnames)")

    if len(rows) < 2:
        raise ValueError(f"{path}: no data rows")
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns, the header names {len(header)}")
    try:
        table = np.array([fields for _, fields in rows[1:]], dtype=float)
    except ValueError:
        for number, fields in rows[1:]:
            for field in fields:
                finite_number(field, path, number)
        raise
    if not np.all(np.isfinite(table)):
        index = np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]
        number, fields = rows[1 + index]
        raise ValueError(f"{path}:{number}: non-finite value in '{' '.join(fields)}'")

    vectors = {header[0]: table[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise ValueError(
                f"{path}: vector '{name}' appears twice (is wr_singlescale set?)")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def real_vectors(path, scale, *names):
    """The scale and the named real vectors of a wrdata file."""
    vectors = read_wrdata(path)
    found = next(iter(vectors))
    if found != scale:
        raise ValueError(f"{path}: scale is '{found}', expected '{scale}'")
    result = [vectors[scale]]
    for name in names:
        if name not in vectors:
            raise ValueError(f"{path}: no vector '{name}' (found {', '.join(vectors)})")
        if np.iscomplexobj(vectors[name]):
            raise ValueError(f"{path}: vector '{name}' is complex, expected real")
        result.append(vectors[name])
    return result


def complex_vector(path, scale, name):
    """The scale and one complex vector of a wrdata file."""
    vectors = read_wrdata(path)
    found = next(iter(vectors))
    if found != scale:
        raise ValueError(f"{path}: scale is '{found}', expected '{scale}'")
    if name not in vectors:
        raise ValueError(f"{path}: no vector '{name}' (found {', '.join(vectors)})")
    if not np.iscomplexobj(vectors[name]):
        raise ValueError(f"{path}: vector '{name}' is real, expected complex")
    return vectors[scale], vectors[name]


# PLAIN TABLES

def read_rows(path, kinds):
    """Whitespace-separated rows whose columns have the given types (int or float)."""
    path, lines = _lines(path)
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(kinds):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(kinds)}")
        row = []
        for kind, field in zip(kinds, fields):
            if kind is int:
                try:
                    row.append(int(field))
                except ValueError:
                    raise ValueError(
                        f"{path}:{number}: '{field}' is not an integer") from None
            else:
                row.append(finite_number(field, path, number))
        rows.append(tuple(row))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows
