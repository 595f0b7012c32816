from collections import OrderedDict
from pathlib import Path

import numpy as np

from . import _checks

SCALES = ("frequency", "time", "v-sweep")


class Vectors(OrderedDict):
    """Vectors of one wrdata file, keyed by name, scale first."""

    def __init__(self, source, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.source = source

    def __missing__(self, name):
        raise ValueError(
            f"{self.source} has no vector {name!r}; it holds {', '.join(self.keys())}"
        )

    @property
    def scale(self):
        return next(iter(self.values()))


def _columns(names, path):
    groups = []
    for index, name in enumerate(names):
        if groups and groups[-1][0] == name:
            groups[-1][1].append(index)
        else:
            groups.append((name, [index]))

    seen = set()
    for name, columns in groups:
        if name in seen:
            raise ValueError(f"{path}: vector {name!r} appears twice in the header")
        seen.add(name)
        if len(columns) > 2:
            raise ValueError(
                f"{path}: vector {name!r} has {len(columns)} adjacent columns, "
                "expected one (real) or two (complex)"
            )
    return groups


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path} is empty")

    # HEADER
    header_line, names = rows[0]
    for token in names:
        try:
            float(token)
        except ValueError:
            continue
        raise ValueError(f"{path}: line {header_line} is not a header of vector names")
    if names[0] not in SCALES:
        raise ValueError(
            f"{path}: the first column is {names[0]!r}, expected one of {', '.join(SCALES)}"
        )
    groups = _columns(names, path)
    if len(groups[0][1]) != 1:
        raise ValueError(f"{path}: the scale {names[0]!r} must be a single real column")

    # DATA ROWS
    table = []
    for number, tokens in rows[1:]:
        if len(tokens) != len(names):
            raise ValueError(
                f"{path}: line {number} has {len(tokens)} values, the header names {len(names)}"
            )
        values = [_checks.parse_finite(token, f"{path}: line {number}") for token in tokens]
        table.append(values)
    if not table:
        raise ValueError(f"{path}: header only, no data rows")
    data = np.array(table, dtype=float)

    scale = data[:, 0]
    if scale.size > 1 and np.any(np.diff(scale) <= 0.0):
        bad = int(np.argmax(np.diff(scale) <= 0.0))
        raise ValueError(
            f"{path}: {names[0]} is not strictly increasing after {scale[bad]:.9g}"
        )

    vectors = Vectors(path)
    for name, columns in groups:
        if len(columns) == 2:
            vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            vectors[name] = data[:, columns[0]]
    return vectors
