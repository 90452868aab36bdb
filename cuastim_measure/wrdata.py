"""Reader for files written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

The first line holds the names, the scale first. A complex vector takes two
adjacent columns under the same name (real, then imaginary part) and is
returned as one complex array.
"""

import math
from pathlib import Path

import numpy as np

from . import MeasureError


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_header(line, path):
    names = line.split()
    if not names:
        raise MeasureError(f"{path}: empty header line")
    numeric = [name for name in names if _is_number(name)]
    if numeric:
        raise MeasureError(
            f"{path}: header has numbers ({', '.join(numeric)}), so the file was "
            "written without wr_vecnames")

    # group columns into vectors
    vectors = [(names[0], [0])]
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            vectors.append((name, [index, index + 1]))
            index += 2
        else:
            vectors.append((name, [index]))
            index += 1

    # a column may share the scale's name (the default scale of an op plot is a
    # node), in which case the column wins; any other repeat is ambiguous
    seen = set()
    for name, _ in vectors[1:]:
        if name in seen:
            raise MeasureError(f"{path}: column name '{name}' appears twice")
        seen.add(name)
    if vectors[0][0] in seen:
        vectors = vectors[1:]
    return names, vectors


def read(path, names=None):
    """Return a dict of name -> numpy array, the scale included.

    names, if given, lists the vectors that must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header, vectors = _parse_header(lines[0], path)
    width = len(header)

    # trailing blank lines are harmless, inner ones split sweeps
    while lines and not lines[-1].strip():
        lines.pop()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if not cells:
            raise MeasureError(
                f"{path}:{number}: blank line inside the data (more than one sweep?)")
        if len(cells) != width:
            raise MeasureError(
                f"{path}:{number}: {len(cells)} cells, the header has {width}")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric cell in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value in '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    table = np.array(rows)
    data = {}
    for name, columns in vectors:
        if len(columns) == 2:
            data[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            data[name] = table[:, columns[0]]

    missing = [name for name in (names or []) if name not in data]
    if missing:
        raise MeasureError(
            f"{path}: no column {', '.join(repr(n) for n in missing)} "
            f"(columns: {' '.join(header)})")
    return data
