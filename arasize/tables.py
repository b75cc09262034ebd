# ==============================================================================
# tables.py   reader and interpolation of the characterisation tables
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

ROOT  = Path("tables")
KINDS = ("nmos", "pmos", "leakage", "cap")
TEXT  = ("device", "mode", "cap")
LOG   = ("id_w",)          # interpolated in log, as it spans decades along VGS
EPS   = 1e-9
SPARE = 16                 # columns past the header that catch a line with too many fields
# fields that the writer leaves empty on purpose, and the rows where it does: a dummy's
# source is on the held node, and a junction row has no channel, so neither has a VIN
BLANK = {"v_in": ("mode", ("dummy", "junction_area", "junction_perimeter"))}

# leakage tables, one file for each model mode of the kit's hv devices
MODES = {
    "pre":  ("leakage.csv", "# model mode: pre-layout (pre_layout=1)"),
    "post": ("leakage_post.csv", "# model mode: post-layout (pre_layout=0)"),
}
MODE_MARK = "# model mode:"


class TableError(ValueError):
    pass


def corners(root=ROOT) -> list[str]:
    root = Path(root)
    if not root.is_dir():
        raise TableError(f"table folder {root} not found; run arasize characterise")
    return sorted(path.name for path in root.iterdir() if path.is_dir())


def load(corner: str, kind: str, root=ROOT, mode: str | None = None) -> "Table":
    """One table of a corner; a leakage table in the model mode asked for, pre or post."""
    if kind not in KINDS:
        raise TableError(f"table kind {kind!r} is not one of {', '.join(KINDS)}")
    if kind == "leakage" and mode not in MODES:
        raise TableError(f"a leakage table is read in model mode {' or '.join(MODES)}, not {mode!r}")
    if kind != "leakage" and mode is not None:
        raise TableError(f"a {kind} table has no model mode, {mode!r} was asked for")
    held = corners(root)
    if corner not in held:
        raise TableError(f"the tables in {root} hold no corner {corner!r} (held: {', '.join(held)})")
    name = MODES[mode][0] if kind == "leakage" else f"{kind}.csv"
    path = Path(root) / corner / name
    if not path.is_file():
        raise TableError(f"table {path} not found")
    if kind == "leakage":
        check_mode(path, mode)
    return Table.read(path)


def check_mode(path: Path, mode: str):
    """The model mode line of a leakage table must be exactly the one of the mode asked for."""
    wanted = MODES[mode][1]
    found = [line.strip() for line in path.read_text().splitlines() if line.startswith(MODE_MARK)]
    if not found:
        raise TableError(f"table {path} has no model mode line, expected '{wanted}'")
    if found != [wanted]:
        raise TableError(f"table {path} holds '{' / '.join(found)}', expected '{wanted}'")


class Table:
    def __init__(self, path: Path, frame: pd.DataFrame):
        self.path, self.frame = path, frame
        self.columns = list(frame.columns)
        self._rows = None
        self._arrays = None
        self._grids = {}

    @property
    def rows(self) -> list[dict]:
        """One dict a data line, numbers as floats, empty fields as None."""
        if self._rows is None:
            self._rows = [{name: None if isinstance(value, float) and math.isnan(value) else value
                           for name, value in row.items()}
                          for row in self.frame.astype(object).to_dict("records")]
        return self._rows

    # --------------------------------------------------------------------------
    # reading
    # --------------------------------------------------------------------------

    @classmethod
    def read(cls, path) -> "Table":
        path = Path(path)
        # file line of each line that pandas keeps, for the messages
        numbers = [number for number, line in enumerate(path.read_text().split("\n"), start=1)
                   if line.split("#", 1)[0].strip()]
        if not numbers:
            raise TableError(f"table {path} has no header line")
        header = pd.read_csv(path, comment="#", header=None, nrows=1, dtype=str, keep_default_na=False,
                             engine="python")
        columns = header.iloc[0].tolist()
        if len(set(columns)) != len(columns) or not all(columns):
            raise TableError(f"table {path} line {numbers[0]} is a garbled header")
        if len(numbers) < 2:
            raise TableError(f"table {path} has no data rows")

        # The python engine leaves a missing field as NaN and an empty one as "", which the C
        # engine does not, and the spare columns take the fields of a line that is too long.
        try:
            frame = pd.read_csv(path, comment="#", header=None, skiprows=numbers[0],
                                names=columns + list(range(SPARE)), dtype=str, keep_default_na=False,
                                engine="python", index_col=False)
        except pd.errors.ParserError as error:
            long = re.search(r"Expected \d+ fields in line (\d+), saw (\d+)", str(error))
            if long:
                raise TableError(f"table {path} line {long[1]} has {long[2]} fields, "
                                 f"expected {len(columns)}") from None
            raise TableError(f"table {path}: {error}") from None
        if len(frame) != len(numbers) - 1:
            raise TableError(f"table {path}: pandas read {len(frame)} rows from {len(numbers) - 1} data lines")
        lines = numbers[1:]

        # faults, first line first
        fields = frame.to_numpy(dtype=object)
        missing = pd.isna(fields)
        body, missing = fields[:, :len(columns)], missing[:, :len(columns)]
        empty = body == ""
        numeric = [index for index, name in enumerate(columns) if name not in TEXT]
        text = np.where(empty | missing, "nan", body)[:, numeric]
        try:
            parsed = text.astype(float)
        except ValueError:
            parsed = pd.DataFrame(text).apply(pd.to_numeric, errors="coerce").to_numpy(dtype=float)
        faults = (~pd.isna(fields)).sum(axis=1) != len(columns)
        faults |= (~empty[:, numeric] & ~missing[:, numeric] & ~np.isfinite(parsed)).any(axis=1)
        faults |= (empty & ~cls._blank_allowed(columns, body)).any(axis=1)
        if faults.any():
            first = int(np.argmax(faults))
            cls._fault(path, lines[first], columns, fields[first].tolist())

        values = {name: body[:, index].astype(str) for index, name in enumerate(columns) if name in TEXT}
        values.update({columns[index]: parsed[:, place] for place, index in enumerate(numeric)})
        return cls(path, pd.DataFrame({name: values[name] for name in columns}))

    @staticmethod
    def _blank_allowed(columns: list, body: np.ndarray) -> np.ndarray:
        allowed = np.zeros(body.shape, dtype=bool)
        for index, name in enumerate(columns):
            key, values = BLANK.get(name, (None, ()))
            if key in columns:
                allowed[:, index] = np.isin(body[:, columns.index(key)], values)
        return allowed

    @classmethod
    def _fault(cls, path, number, columns, fields):
        fields = [field for field in fields if not (isinstance(field, float) and math.isnan(field))]
        if len(fields) != len(columns):
            raise TableError(f"table {path} line {number} has {len(fields)} fields, expected {len(columns)}")
        row = dict(zip(columns, fields))
        for name, field in row.items():
            if name not in TEXT:
                cls._number(path, number, name, field)
        for name, field in row.items():
            if field == "" and not (name in BLANK and row.get(BLANK[name][0]) in BLANK[name][1]):
                raise TableError(f"table {path} line {number}: {name} is empty")
        raise TableError(f"table {path} line {number}: a field is not a plain number")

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
        """Value of a column at a point; text keys select rows, numeric keys interpolate."""
        self._known(column, *point)
        if column in TEXT:
            raise TableError(f"table {self.path}: {column} is text and cannot be interpolated")
        keys = tuple((name, value) for name, value in point.items() if isinstance(value, str))
        axes = tuple(name for name, value in point.items() if not isinstance(value, str))
        key = (keys, axes, column)
        if key not in self._grids:
            self._grids[key] = self._build(keys, axes, column, point)
        return self._grids[key].at(tuple(float(point[name]) for name in axes), point)

    def solve(self, column: str, value: float, axis: str, **point) -> float:
        """The value of axis at which column reaches value, the other keys held at point."""
        self._known(column, axis, *point)
        frame = self.frame
        for name, wanted in point.items():
            if isinstance(wanted, str):
                frame = frame[frame[name] == wanted]
        grid = [float(x) for x in np.unique(frame[axis].dropna().to_numpy(dtype=float))]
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

    def _build(self, keys, axes, column, point):
        if self._arrays is None:
            self._arrays = {name: self.frame[name].to_numpy() for name in self.columns}
        chosen = np.ones(len(self.frame), dtype=bool)
        for name, value in keys:
            chosen &= self._arrays[name] == value
            if not chosen.any():
                raise TableError(f"table {self.path} has no rows with {name} = {value}")
        for name in axes:
            chosen &= ~np.isnan(self._arrays[name])
            if not chosen.any():
                raise TableError(f"table {self.path}: no {name} values at {point}")
        coordinates = np.empty((int(chosen.sum()), len(axes)))
        for axis, name in enumerate(axes):
            coordinates[:, axis] = self._arrays[name][chosen]
        return _block(self.path, column, axes, coordinates, self._arrays[column][chosen], point)


# ------------------------------------------------------------------------------
# grids
# ------------------------------------------------------------------------------

def _block(path, column, axes, coordinates, values, point):
    """Interpolator over the rows of one selection: a regular grid where the rows fill one,
    else a split on the first axis into sub-grids."""
    if not axes:
        if len(values) != 1:
            raise TableError(f"table {path}: {len(values)} rows match {point}; name every axis of the table")
        return _Regular(path, column, (), (), values.reshape(()))
    grids, places = zip(*(np.unique(coordinates[:, axis], return_inverse=True) for axis in range(len(axes))))
    shape = tuple(len(grid) for grid in grids)
    cells = np.ravel_multi_index(tuple(place.ravel() for place in places), shape)
    counts = np.bincount(cells, minlength=math.prod(shape))
    if counts.max() > 1:
        raise TableError(f"table {path}: {counts.max()} rows match {point}; name every axis of the table")
    if counts.min() == 1:
        filled = np.empty(shape)
        filled.flat[cells] = values
        return _Regular(path, column, axes, grids, filled)

    # The MOS tables hold their body points at one VDS only, so (vsb, vds) is no full grid:
    # such a selection is split on its outer axis and blended between the two sub-grids.
    outer = places[0].ravel()
    children = [_block(path, column, axes[1:], coordinates[outer == index, 1:], values[outer == index], point)
                for index in range(shape[0])]
    return _Split(path, column, axes[0], grids[0], children)


def _place(path, name, grid, x, point):
    """Index of the grid point within EPS of x, or None; an error outside the grid."""
    if x < grid[0] - EPS or x > grid[-1] + EPS:
        raise TableError(f"table {path}: {name} = {x:g} is outside the grid "
                         f"{grid[0]:g} .. {grid[-1]:g} at {point}")
    nearest = int(np.abs(grid - x).argmin())
    return nearest if abs(grid[nearest] - x) <= EPS else None


class _Regular:
    def __init__(self, path, column, axes, grids, values):
        self.path, self.column, self.axes, self.grids, self.values = path, column, axes, grids, values
        # a LOG column that holds a value at or under zero is interpolated linearly
        self.log = column in LOG and bool(np.all(values > 0))
        self.moving = [axis for axis, grid in enumerate(grids) if len(grid) > 1]
        self.interpolator = None
        if self.moving:
            data = (np.log(values) if self.log else values).reshape([len(grids[axis]) for axis in self.moving])
            self.interpolator = RegularGridInterpolator([grids[axis] for axis in self.moving], data)

    def at(self, x, point) -> float:
        index = [_place(self.path, name, grid, value, point)
                 for name, grid, value in zip(self.axes, self.grids, x)]
        if all(place is not None for place in index):
            found = float(self.values[tuple(index)])
        else:
            snapped = [value if place is None else grid[place] for grid, value, place in zip(self.grids, x, index)]
            found = float(self.interpolator([[snapped[axis] for axis in self.moving]])[0])
            if self.log:
                found = math.exp(found)
        if math.isnan(found):
            raise TableError(f"table {self.path}: {self.column} is empty at {point}")
        return found


class _Split:
    def __init__(self, path, column, axis, grid, children):
        self.path, self.column, self.axis, self.grid, self.children = path, column, axis, grid, children

    def at(self, x, point) -> float:
        place = _place(self.path, self.axis, self.grid, x[0], point)
        if place is not None:
            return self.children[place].at(x[1:], point)
        high = int(np.searchsorted(self.grid, x[0]))
        low = high - 1
        y0 = self.children[low].at(x[1:], point)
        y1 = self.children[high].at(x[1:], point)
        t = (x[0] - self.grid[low]) / (self.grid[high] - self.grid[low])
        if self.column in LOG and y0 > 0 and y1 > 0:
            return math.exp(math.log(y0) + t * (math.log(y1) - math.log(y0)))
        return y0 + t * (y1 - y0)
