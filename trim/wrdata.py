# ------------------------------------------------------------------------------
# wrdata.py
# Reader of ngspice wrdata files
# ------------------------------------------------------------------------------
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


class WrdataError(ValueError):
    pass


class Table(NamedTuple):
    names: list
    data: np.ndarray

    def column(self, name):
        """One column by name; a complex vector's name stands twice and is refused."""
        places = [index for index, known in enumerate(self.names) if known == name]
        if not places:
            raise WrdataError(f"no column {name!r}")
        if len(places) > 1:
            raise WrdataError(f"column {name!r} appears {len(places)} times")
        return self.data[:, places[0]]

    def columns(self):
        return {name: self.column(name) for name in self.names}


def _number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read(path, required=None, names=None):
    """Names and rows of a wrdata file, with or without its header line.

    names labels the columns of a file written without wr_vecnames, and
    sets the column count that every file must have. A header line that
    appears again further down (appendwrite) must repeat the first.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: cannot be read ({error})") from None

    header, rows = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        numeric = [_number(field) for field in fields]
        if not any(numeric):
            if header is None and not rows:
                header = fields
            elif fields != header:
                raise WrdataError(f"{path}: line {number} is a header unlike the first: {line!r}")
            continue
        if not all(numeric):
            raise WrdataError(f"{path}: line {number} holds a field that is not a number: "
                              f"{line!r}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}: line {number} holds a value that is not finite: "
                              f"{line!r}")
        rows.append((number, values))

    # column count and names
    if header is not None:
        width = len(header)
        if names is not None and len(names) != width:
            raise WrdataError(f"{path}: header has {width} columns, {len(names)} expected")
    elif names is not None:
        width = len(names)
    elif rows:
        width = len(rows[0][1])
    else:
        width = 0
    if not rows:
        raise WrdataError(f"{path}: no rows")
    for number, values in rows:
        if len(values) != width:
            raise WrdataError(f"{path}: line {number} has {len(values)} fields, "
                              f"{width} expected")

    if header is not None:
        labels = list(header)
    elif names is not None:
        labels = list(names)
    else:
        labels = [f"column{index}" for index in range(width)]
    missing = [name for name in (required or ()) if name not in labels]
    if missing:
        raise WrdataError(f"{path}: no column {', '.join(missing)}")

    return Table(labels, np.array([values for _, values in rows], dtype=float))
