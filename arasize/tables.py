# ==============================================================================
# tables.py   reader and interpolation of the characterisation tables
# ==============================================================================

import csv
import math
from pathlib import Path

ROOT  = Path("tables")
KINDS = ("nmos", "pmos", "leakage", "cap")
TEXT  = ("device", "mode", "cap")
LOG   = ("id_w",)          # interpolated in log, as it spans decades along VGS
EPS   = 1e-9
# fields that the writer leaves empty on purpose, and the rows where it does: a dummy's
# source is on the held node, so its leakage row has no VIN
BLANK = {"v_in": ("mode", "dummy")}


class TableError(ValueError):
    pass


def corners(root=ROOT) -> list[str]:
    root = Path(root)
    if not root.is_dir():
        raise TableError(f"table folder {root} not found; run arasize characterise")
    return sorted(path.name for path in root.iterdir() if path.is_dir())


def load(corner: str, kind: str, root=ROOT) -> "Table":
    if kind not in KINDS:
        raise TableError(f"table kind {kind!r} is not one of {', '.join(KINDS)}")
    held = corners(root)
    if corner not in held:
        raise TableError(f"the tables in {root} hold no corner {corner!r} (held: {', '.join(held)})")
    path = Path(root) / corner / f"{kind}.csv"
    if not path.is_file():
        raise TableError(f"table {path} not found")
    return Table.read(path)


class Table:
    def __init__(self, path: Path, columns: list[str], rows: list[dict]):
        self.path, self.columns, self.rows = path, columns, rows

    # --------------------------------------------------------------------------
    # reading
    # --------------------------------------------------------------------------

    @classmethod
    def read(cls, path) -> "Table":
        path = Path(path)
        numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
                    if line and not line.startswith("#")]
        if not numbered:
            raise TableError(f"table {path} has no header line")
        columns = next(csv.reader([numbered[0][1]]))
        if len(set(columns)) != len(columns) or not all(columns):
            raise TableError(f"table {path} line {numbered[0][0]} is a garbled header")
        rows = []
        for number, line in numbered[1:]:
            fields = next(csv.reader([line]))
            if len(fields) != len(columns):
                raise TableError(f"table {path} line {number} has {len(fields)} fields, "
                                 f"expected {len(columns)}")
            row = {}
            for name, field in zip(columns, fields):
                row[name] = field if name in TEXT else cls._number(path, number, name, field)
            for name, field in zip(columns, fields):
                if field == "" and not cls._blank_allowed(name, row):
                    raise TableError(f"table {path} line {number}: {name} is empty")
            rows.append(row)
        if not rows:
            raise TableError(f"table {path} has no data rows")
        return cls(path, columns, rows)

    @staticmethod
    def _blank_allowed(name: str, row: dict) -> bool:
        if name not in BLANK:
            return False
        key, value = BLANK[name]
        return row.get(key) == value

    @staticmethod
    def _number(path, number, name, field):
        if field == "":
            return None
        try:
            value = float(field)
        except ValueError:
            raise TableError(f"table {path} line {number}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"table {path} line {number}: {name} = {field} is not finite")
        return value

    # --------------------------------------------------------------------------
    # lookup
    # --------------------------------------------------------------------------

    def at(self, column: str, **point) -> float:
        """Value of a column at a point; text keys select rows, numeric keys interpolate in order."""
        self._known(column, *point)
        rows = self.rows
        for name, value in point.items():
            if isinstance(value, str):
                rows = [row for row in rows if row[name] == value]
                if not rows:
                    raise TableError(f"table {self.path} has no rows with {name} = {value}")
        axes = [(name, float(value)) for name, value in point.items() if not isinstance(value, str)]
        return self._interpolate(rows, column, axes, point)

    def solve(self, column: str, value: float, axis: str, **point) -> float:
        """The value of axis at which column reaches value, the other keys held at point."""
        self._known(column, axis, *point)
        rows = [row for row in self.rows
                if all(row[name] == wanted for name, wanted in point.items() if isinstance(wanted, str))]
        grid = sorted({row[axis] for row in rows if row[axis] is not None})
        if len(grid) < 2:
            raise TableError(f"table {self.path} has fewer than two {axis} values at {point}")
        values = [self.at(column, **point, **{axis: x}) for x in grid]
        for (x0, y0), (x1, y1) in zip(zip(grid, values), zip(grid[1:], values[1:])):
            if min(y0, y1) - EPS * abs(value) <= value <= max(y0, y1) + EPS * abs(value):
                if y0 == y1:
                    return x0
                if column in LOG and y0 > 0 and y1 > 0 and value > 0:
                    return x0 + (x1 - x0) * math.log(value / y0) / math.log(y1 / y0)
                return x0 + (x1 - x0) * (value - y0) / (y1 - y0)
        raise TableError(f"table {self.path}: {column} = {value:g} lies outside "
                         f"{min(values):g} .. {max(values):g} over {axis} at {point}")

    def _known(self, *names):
        for name in names:
            if name not in self.columns:
                raise TableError(f"table {self.path} has no column {name!r} "
                                 f"(columns: {', '.join(self.columns)})")

    def _interpolate(self, rows, column, axes, point):
        if not axes:
            if len(rows) != 1:
                raise TableError(f"table {self.path}: {len(rows)} rows match {point}; "
                                 f"name every axis of the table")
            value = rows[0][column]
            if value is None:
                raise TableError(f"table {self.path}: {column} is empty at {point}")
            return value
        (name, x), rest = axes[0], axes[1:]
        grid = sorted({row[name] for row in rows if row[name] is not None})
        if not grid:
            raise TableError(f"table {self.path}: no {name} values at {point}")
        if x < grid[0] - EPS or x > grid[-1] + EPS:
            raise TableError(f"table {self.path}: {name} = {x:g} is outside the grid "
                             f"{grid[0]:g} .. {grid[-1]:g} at {point}")
        exact = [g for g in grid if abs(g - x) <= EPS]
        if exact:
            return self._interpolate([r for r in rows if r[name] == exact[0]], column, rest, point)
        high = next(g for g in grid if g > x)
        low = max(g for g in grid if g < x)
        y0 = self._interpolate([r for r in rows if r[name] == low], column, rest, point)
        y1 = self._interpolate([r for r in rows if r[name] == high], column, rest, point)
        t = (x - low) / (high - low)
        if column in LOG and y0 > 0 and y1 > 0:
            return math.exp(math.log(y0) + t * (math.log(y1) - math.log(y0)))
        return y0 + t * (y1 - y0)
