# ============================================================================
# table.py   reader and writer of the device table devices.csv
# ============================================================================

import csv
import math
from collections import namedtuple
from pathlib import Path

COLUMNS     = ("device", "corner", "w_um", "l_um", "m", "bias_v", "condition", "at",
               "quantity", "value", "unit")
NUMBERS     = ("w_um", "l_um", "m", "bias_v", "at", "value")
KEY         = tuple(name for name in COLUMNS if name not in ("value", "unit"))
CORNER_LINE = "# corners "

Row = namedtuple("Row", COLUMNS)


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def number(value):
    """Fixed text of a figure, six significant digits, no negative zero."""
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def render(rows, corners, banner):
    """Text of the whole table, comments and corner line first."""
    lines = [f"# {line}" if line else "#" for line in banner]
    lines.append(CORNER_LINE + " ".join(corners))
    lines.append(",".join(COLUMNS))
    for row in rows:
        lines.append(",".join(number(getattr(row, name)) if name in NUMBERS else getattr(row, name)
                              for name in COLUMNS))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _same(field, wanted, found):
    if field in NUMBERS:
        return math.isclose(float(wanted), found, rel_tol=1e-5)
    return wanted == found


class Table(tuple):
    """The rows of devices.csv with the corners its header declares."""

    def __new__(cls, rows, corners):
        table = super().__new__(cls, rows)
        table.corners = tuple(corners)
        return table

    def select(self, **match):
        """Every row whose fields equal the ones given, numbers to the six digits written."""
        for field in match:
            if field not in COLUMNS:
                raise TableError(f"devices table has no column {field!r}")
        if "corner" in match and match["corner"] not in self.corners:
            raise TableError(f"corner {match['corner']!r} is not in the devices table "
                             f"({', '.join(self.corners)})")
        return [row for row in self
                if all(_same(field, wanted, getattr(row, field)) for field, wanted in match.items())]

    def value(self, **match):
        """The one figure that the fields given pick out."""
        rows = self.select(**match)
        if len(rows) != 1:
            told = ", ".join(f"{field}={wanted}" for field, wanted in match.items())
            raise TableError(f"devices table has {len(rows)} rows for {told}, expected one")
        return rows[0].value

    def series(self, **match):
        """(at, value) pairs of the rows picked out, in rising order of at."""
        rows = self.select(**match)
        if not rows:
            told = ", ".join(f"{field}={wanted}" for field, wanted in match.items())
            raise TableError(f"devices table has no rows for {told}")
        return sorted((row.at, row.value) for row in rows)


def load(path):
    """Table of the rows in path, or TableError on anything that does not parse."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read the devices table {path}: {error.strerror}") from None

    # corner line and comments
    corners = None
    body = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith(CORNER_LINE):
            corners = line[len(CORNER_LINE):].split()
        elif line.startswith("#"):
            continue
        elif line.strip():
            body.append((line_number, line))
    if not corners:
        raise TableError(f"{path} has no '{CORNER_LINE.strip()}' line")
    if not body:
        raise TableError(f"{path} has no column line")

    # column line
    first, header = body[0]
    names = next(csv.reader([header]))
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise TableError(f"{path}:{first}: missing column {', '.join(missing)}")
    if tuple(names) != COLUMNS:
        raise TableError(f"{path}:{first}: columns are {','.join(names)}, expected {','.join(COLUMNS)}")

    # rows
    rows = []
    keys = set()
    for line_number, line in body[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{line_number}: {len(fields)} fields, expected {len(COLUMNS)}: {line!r}")
        values = dict(zip(COLUMNS, fields))
        for name in NUMBERS:
            try:
                values[name] = float(values[name])
            except ValueError:
                raise TableError(f"{path}:{line_number}: {name} {values[name]!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise TableError(f"{path}:{line_number}: {name} {values[name]!r} is not finite")
        for name in COLUMNS:
            if name not in NUMBERS and not values[name]:
                raise TableError(f"{path}:{line_number}: {name} is empty")
        if values["corner"] not in corners:
            raise TableError(f"{path}:{line_number}: corner {values['corner']!r} is not one of {' '.join(corners)}")
        row = Row(**values)
        key = tuple(getattr(row, name) for name in KEY)
        if key in keys:
            raise TableError(f"{path}:{line_number}: a second row for the same figure: {line!r}")
        keys.add(key)
        rows.append(row)

    # every declared corner present
    empty = [corner for corner in corners if not any(row.corner == corner for row in rows)]
    if empty:
        raise TableError(f"{path}: no rows for corner {', '.join(empty)}")
    return Table(rows, corners)
