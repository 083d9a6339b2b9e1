"""Reader for the tables that ngspice writes with wrdata, wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """An input that is missing, garbled or does not cover what a figure needs."""


def read_table(path):
    """Read a wrdata table: (names, scale, vectors), names[0] being the scale's name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror or error})") from error
    if not text.strip():
        raise DataError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise DataError(f"{path}: last line has no newline, the file looks truncated")

    lines = text.splitlines()
    header = lines[0].split()
    if len(header) < 2:
        raise DataError(f"{path}: header needs a scale and at least one vector, got {header}")
    columns = len(header)
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise DataError(f"{path}: header holds a number ({name!r}), was wr_vecnames set?")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if not cells:
            raise DataError(f"{path}:{number}: blank line inside the table")
        if len(cells) != columns:
            raise DataError(f"{path}:{number}: {len(cells)} cells where the header has {columns}")
        row = []
        for cell in cells:
            try:
                value = float(cell)
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {cell!r}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: non-finite value {cell!r}")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise DataError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)

    # a transient repeats a time point at breakpoints; keep the last row of each
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        bad = int(np.argmax(np.diff(scale) < 0)) + 3
        raise DataError(f"{path}:{bad}: scale '{header[0]}' does not increase")
    keep = np.append(np.diff(scale) > 0, True)
    table = table[keep]
    scale = table[:, 0]
    if len(scale) < 2:
        raise DataError(f"{path}: fewer than two distinct points of '{header[0]}'")

    # a complex vector is two adjacent columns of one name, real then imaginary
    names = [header[0]]
    vectors = {}
    index = 1
    while index < columns:
        name = header[index]
        if name in vectors or name == header[0]:
            raise DataError(f"{path}: vector '{name}' appears twice")
        if index + 1 < columns and header[index + 1] == name:
            if index + 2 < columns and header[index + 2] == name:
                raise DataError(f"{path}: vector '{name}' has more than two columns")
            vectors[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            vectors[name] = table[:, index]
            index += 1
        names.append(name)
    return names, scale, vectors


def find_vector(vectors, name, path="table"):
    """The vector called name, or v(name) as ngspice writes a node voltage."""
    for candidate in (name, name.lower(), f"v({name.lower()})"):
        if candidate in vectors:
            return vectors[candidate]
    raise DataError(f"{path}: no vector '{name}' (has {', '.join(vectors) or 'none'})")


def write_table(path, scale_name, scale, vectors):
    """Write a table in the layout read_table expects, complex vectors as two columns."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    table = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in table:
            stream.write(" ".join(f"{value: .8e}" for value in row) + "\n")
