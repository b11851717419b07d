# =============================================================================
# measure/wrdata.py : reader for ngspice wrdata tables
# =============================================================================
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .common import MeasureError


@dataclass
class Table:
    path: Path
    scale_name: str
    scale: np.ndarray
    names: list = field(default_factory=list)
    vectors: dict = field(default_factory=dict)

    def vector(self, name):
        if name not in self.vectors:
            raise MeasureError(f"{self.path}: no vector {name!r} (has {', '.join(self.names)})")
        return self.vectors[name]


def _read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    return [line.split() for line in text.splitlines() if line.strip()]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows(path, rows, width):
    values = np.empty((len(rows), width))
    for row_number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(
                f"{path}: line {row_number} has {len(row)} columns, the header has {width}"
            )
        for column, token in enumerate(row):
            try:
                number = float(token)
            except ValueError:
                raise MeasureError(
                    f"{path}: line {row_number} column {column + 1} is not a number ({token!r})"
                ) from None
            if not math.isfinite(number):
                raise MeasureError(f"{path}: line {row_number} column {column + 1} is {token}")
            values[row_number - 2, column] = number
    return values


def _check_scale(path, scale_name, scale):
    steps = np.diff(scale)
    if scale_name == "time":
        if np.any(steps < 0):
            raise MeasureError(f"{path}: time runs backwards")
    elif np.any(steps <= 0):
        raise MeasureError(f"{path}: {scale_name} is not strictly increasing")


def read_table(path, scale_name="frequency", complex_vectors=False):
    """Read one wrdata table written with wr_singlescale and wr_vecnames.

    With complex_vectors every vector takes two columns of one name (real
    then imaginary), otherwise one real column each.
    """
    path = Path(path)
    lines = _read_lines(path)
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    if header[0] != scale_name:
        raise MeasureError(f"{path}: first column is {header[0]!r}, not {scale_name!r}")
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    values = _parse_rows(path, rows, len(header))
    scale = values[:, 0]
    _check_scale(path, scale_name, scale)
    table = Table(path=path, scale_name=scale_name, scale=scale)

    # Complex vectors
    if complex_vectors:
        columns = header[1:]
        if scale_name in columns:
            raise MeasureError(f"{path}: {scale_name} repeated in the header (set wr_singlescale)")
        if len(columns) == 0 or len(columns) % 2:
            raise MeasureError(
                f"{path}: {len(columns)} columns after {scale_name}, complex vectors need pairs"
            )
        for start in range(0, len(columns), 2):
            name, partner = columns[start], columns[start + 1]
            if name != partner:
                raise MeasureError(
                    f"{path}: columns {start + 2} and {start + 3} ({name}, {partner}) "
                    f"are not the two halves of one complex vector"
                )
            if name in table.vectors:
                raise MeasureError(f"{path}: vector {name} appears twice")
            table.names.append(name)
            table.vectors[name] = values[:, start + 1] + 1j * values[:, start + 2]
        return table

    # Real vectors
    for column, name in enumerate(header[1:], start=1):
        # "wrdata ... all" also writes the scale as a vector of its own.
        if name == scale_name:
            if not np.array_equal(values[:, column], scale):
                raise MeasureError(f"{path}: second {scale_name} column differs from the first")
            continue
        if name in table.vectors:
            raise MeasureError(f"{path}: vector {name} appears twice")
        table.names.append(name)
        table.vectors[name] = values[:, column]
    if not table.names:
        raise MeasureError(f"{path}: no vectors after {scale_name}")
    return table
