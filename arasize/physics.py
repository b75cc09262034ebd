# ==============================================================================
# physics.py   per-corner closed forms of ARAM8 on the tables
# ==============================================================================

import functools
import math
import numbers
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

from arasize import capacitor, equations, models, spice, tables
from arasize.characterise import VSB_VDS, WIDTH_UM, hot_name
from arasize.equations import worst
from arasize.tables import MODES

# ------------------------------------------------------------------------------
# specification and operation
# ------------------------------------------------------------------------------

CELLS        = 8
LOAD_F       = 2e-12
IBIAS_A      = 2e-6
INPUT_V      = (0.6, 2.4)
LEVELS       = tuple(round(0.6 + 0.225 * step, 3) for step in range(9))
HOLD_S       = 1e-3
SETTLE_S     = 1e-6        # a read is valid 1 us after the select
STROBE_S     = 1e-6        # WR held 1 us after SEL rises
ERROR_V      = 1e-3
PATTERN_S    = 330e-6      # first write to last read of the write-and-read pattern
MARGIN       = 1.25
HEADROOM     = 0.02
HEADROOM_AT  = ("ss_cold", "fs_cold")
MS_DROP_V    = 0.05        # select switch on-voltage at the follower current

# droop cases, (held, VIN), and their names in the detail
DROOP_CASES  = ((INPUT_V[0], INPUT_V[1]), (INPUT_V[1], INPUT_V[0]))
CASE_NAMES   = {INPUT_V[0]: "06", INPUT_V[1]: "24"}

# The share of a switch's channel charge that enters ST lies between one half
# for a fast edge and less for a slower one, where more leaves through VIN.
ALPHA        = (0.35, 0.5)

# ------------------------------------------------------------------------------
# size choices
# ------------------------------------------------------------------------------

SWITCH_W     = (0.6, 0.8, 1.0, 1.2, 1.6, 2.0, 3.0, 4.0)
SWITCH_L     = {"nmos": 0.45, "pmos": 0.4}
DUMMY_RATIO  = 0.5
MF_LENGTHS   = (0.4, 0.7, 1.0, 2.0)
MF_FINGER_W  = 5.0
MF_FINGERS   = range(2, 25)
MS_W         = (0.6, 1.0, 2.0, 4.0)
MIRROR_L     = (1.0, 2.0, 4.0)
MIRROR_W     = (20.0, 30.0, 40.0, 50.0, 60.0, 80.0, 120.0, 160.0)
MIRROR_UNITS = range(1, 9)
UNIT_PF      = tuple(round(0.05 + 0.025 * step, 3) for step in range(39))   # 0.05 to 1.0 pF
UNITS        = 2
PASSES       = 4

# drawing grid and the match of a length to a characterised one
GRID_UM          = 0.005
GRID_TOLERANCE   = 1e-9
LENGTH_TOLERANCE = 1e-9

# inverters of WR, minimum devices
INVERTER = {"n": (0.3, 0.45), "p": (0.6, 0.40)}

# area estimate: cap array pitch beyond a unit, dummy ring, mirror device overhead, routing
CAP_GAP_UM   = 1.6
CAP_RING_UM  = 3.0
SD_UM        = 0.38        # contacted diffusion between two gates
DEVICE_EDGE  = 1.0         # diffusion end, ring and clearance on each side
ROUTING      = 1.2

ROW_UNITS = {"inl": 1e3, "gain": 1.0, "pedestal": 1e3, "droop": 1e3, "offset": 1e3,
             "settle_rise": 1e3, "settle_fall": 1e3, "current": 1e6, "writeread": 1e3,
             "area": 1.0, "crosstalk": 1.0, "noise": 1e6}
IDEAL = {"gain": 1.0}


class SizingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    unit_pf: float = 0.25
    switch_w: float = 0.6
    mf_l: float = 0.7
    mf_ng: int = 8
    mf_finger_w: float = MF_FINGER_W
    ms_w: float = 2.0
    mirror_w: float = 40.0
    mirror_l: float = 4.0
    mirror_units: int = 4
    follower: str = "pmos"

    @property
    def mf_w(self) -> float:
        return round(self.mf_ng * self.mf_finger_w, 6)

    @property
    def dummy_w(self) -> float:
        return round(self.switch_w * DUMMY_RATIO, 3)

    def devices(self) -> dict:
        n, p = INVERTER["n"], INVERTER["p"]
        mirror_ng = max(1, round(self.mirror_w / 10))
        entries = {
            "MWN":  ("sg13_hv_nmos", self.switch_w, SWITCH_L["nmos"], 1, "write gate, gate on WRD"),
            "MWP":  ("sg13_hv_pmos", self.switch_w, SWITCH_L["pmos"], 1, "write gate, gate on WRB"),
            "MDN":  ("sg13_hv_nmos", self.dummy_w, SWITCH_L["nmos"], 1, "half-size dummy, gate on WRB"),
            "MDP":  ("sg13_hv_pmos", self.dummy_w, SWITCH_L["pmos"], 1, "half-size dummy, gate on WRD"),
            "MIN1": ("sg13_hv_nmos", n[0], n[1], 1, "WR to WRB inverter"),
            "MIP1": ("sg13_hv_pmos", p[0], p[1], 1, "WR to WRB inverter"),
            "MIN2": ("sg13_hv_nmos", n[0], n[1], 1, "WRB to WRD inverter"),
            "MIP2": ("sg13_hv_pmos", p[0], p[1], 1, "WRB to WRD inverter"),
            "MF":   ("sg13_hv_pmos", self.mf_w, self.mf_l, self.mf_ng,
                     "follower input, gate ST, source and well on OUT"),
            "MS":   ("sg13_hv_nmos", self.ms_w, SWITCH_L["nmos"], 1, "read select"),
            "MBR":  ("sg13_hv_pmos", self.mirror_w, self.mirror_l, mirror_ng, "bias mirror reference"),
            "MBO":  ("sg13_hv_pmos", self.mirror_w, self.mirror_l, mirror_ng, "bias mirror output unit"),
        }
        found = {}
        for name, (model, w, l, ng, role) in entries.items():
            found[name] = {"model": model, "w_um": w, "l_um": l, "ng": ng}
            if name == "MBO":
                found[name]["units"] = self.mirror_units
            found[name]["role"] = role
        return found

    def drawable(self):
        """Raise SizingError for sizes that the layout cannot draw or the tables do not hold."""
        for name, count in (("MF finger count", self.mf_ng), ("mirror unit count", self.mirror_units)):
            if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
                raise SizingError(f"{name} {count!r} is not a whole number of at least 1")
        if not (isinstance(self.unit_pf, numbers.Real) and math.isfinite(self.unit_pf) and self.unit_pf > 0):
            raise SizingError(f"capacitor unit {self.unit_pf!r} pF is not a positive number")
        for name, length, held in (("MF", self.mf_l, MF_LENGTHS), ("the mirror", self.mirror_l, MIRROR_L)):
            if not any(abs(length - value) <= LENGTH_TOLERANCE for value in held):
                raise SizingError(f"{name} has no length {length:g} um among the characterised "
                                  f"{' / '.join(f'{value:g}' for value in held)} um")
        for name, device in self.devices().items():
            fingers = self.mf_finger_w if name == "MF" else device["w_um"] / device["ng"]
            for what, width in (("width", device["w_um"]), ("finger width", fingers)):
                steps = width / GRID_UM
                on_grid = math.isfinite(steps) and abs(steps - round(steps)) * GRID_UM <= GRID_TOLERANCE
                if not (width > 0 and on_grid):
                    raise SizingError(f"{name} {what} {width:g} um is not a positive multiple of the "
                                      f"{GRID_UM * 1e3:g} nm grid")


# ------------------------------------------------------------------------------
# one device length at one corner
# ------------------------------------------------------------------------------

class Device:
    """Table columns of one device length as surfaces over (VDS, VGS) with the body on the
    source and over (VSB, VGS) at the table's low VDS; numbers or numpy arrays in and out."""

    COLUMNS = ("id_w", "gm_id", "gds_id", "vth", "cgg_w", "cgd_w", "dlnid_dl", "dlnid_dw")

    def __init__(self, table: tables.Table, length: float):
        self.path = table.path
        missing = [column for column in ("l_um", "vsb", "vds", "vgs") + self.COLUMNS
                   if column not in table.columns]
        if missing:
            raise SizingError(f"table {table.path} has no column {', '.join(missing)}")
        lengths = table.frame["l_um"].to_numpy(dtype=float)
        chosen = np.abs(lengths - length) <= 1e-9
        if not chosen.any():
            held = sorted(set(lengths.tolist()))
            raise SizingError(f"table {table.path} has no length {length:g} um (held: "
                              f"{', '.join(f'{value:g}' for value in held)})")
        rows = table.frame.loc[chosen, ["vsb", "vds", "vgs", *self.COLUMNS]].to_numpy(dtype=float)
        groups = {}
        for index, key in enumerate(zip(rows[:, 0].tolist(), rows[:, 1].tolist())):
            groups.setdefault(key, []).append(index)
        curves = {}
        self.vgs = None
        for key, indices in groups.items():
            group = rows[indices]
            group = group[np.argsort(group[:, 2], kind="stable")]
            grid = group[:, 2]
            if self.vgs is None:
                self.vgs = grid
            elif len(grid) != len(self.vgs) or not np.allclose(grid, self.vgs):
                raise SizingError(f"table {table.path}: the VGS grid at vsb, vds = {key} differs")
            curves[key] = {column: group[:, 3 + index] for index, column in enumerate(self.COLUMNS)}
        if len(self.vgs) < 2 or not np.all(np.diff(self.vgs) > 0):
            raise SizingError(f"table {table.path}: the VGS grid at {length:g} um is not increasing")
        self.vds = sorted(vds for vsb, vds in curves if vsb == 0)
        self.vsb = sorted(vsb for vsb, vds in curves if vds == VSB_VDS)
        if len(self.vds) < 2 or len(self.vsb) < 2:
            raise SizingError(f"table {table.path} has too few VDS or body points at {length:g} um")
        self.body = self._surfaces(curves, self.vds, [(0.0, vds) for vds in self.vds])
        self.rail = self._surfaces(curves, self.vsb, [(vsb, VSB_VDS) for vsb in self.vsb])

    def _surfaces(self, curves, grid, keys):
        # bilinear, the current in log as it spans decades along VGS
        surfaces = {}
        for column in self.COLUMNS:
            values = np.array([curves[key][column] for key in keys])
            if column == "id_w":
                values = np.log(values)
            surfaces[column] = RectBivariateSpline(np.array(grid), self.vgs, values, kx=1, ky=1, s=0)
        return surfaces

    def _outside(self, value, grid, name):
        return SizingError(f"table {self.path}: {name} {value:.4g} V is outside {grid[0]:g} .. {grid[-1]:g}")

    def _inside(self, values, grid, name):
        """values clamped to the grid's ends; an error beyond them by more than 1 nV."""
        listed = values.ravel().tolist()
        low, high = min(listed), max(listed)
        if low >= grid[0] and high <= grid[-1]:
            return values
        if low < grid[0] - 1e-9 or high > grid[-1] + 1e-9:
            outside = values[(values < grid[0] - 1e-9) | (values > grid[-1] + 1e-9)]
            raise self._outside(outside.flat[0], grid, name)
        return np.minimum(np.maximum(values, grid[0]), grid[-1])

    def _lookup(self, surfaces, grid, name, column, x, vgs):
        if np.ndim(x) == 0 and np.ndim(vgs) == 0:
            # numbers take a shorter way, as the bisections of one lane call here often
            x, vgs = float(x), float(vgs)
            if not grid[0] - 1e-9 <= x <= grid[-1] + 1e-9:
                raise self._outside(x, grid, name)
            if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
                raise self._outside(vgs, self.vgs, "VGS")
            value = float(surfaces[column].ev(min(max(x, grid[0]), grid[-1]),
                                              min(max(vgs, self.vgs[0]), self.vgs[-1])))
            return math.exp(value) if column == "id_w" else value
        x, vgs = _pair(x, vgs)
        x = self._inside(x, grid, name)
        vgs = self._inside(vgs, self.vgs, "VGS")
        value = surfaces[column].ev(x.ravel(), vgs.ravel()).reshape(x.shape)
        return np.exp(value) if column == "id_w" else value

    def at(self, column: str, vds, vgs):
        """Body on source."""
        return self._lookup(self.body, self.vds, "VDS", column, vds, vgs)

    def at_rail(self, column: str, vsb, vgs):
        """Body at its rail, at the low VDS of the table."""
        return self._lookup(self.rail, self.vsb, "source-body", column, vsb, vgs)

    def current(self, width: float, vds, vgs):
        """Drain current, linear in VDS below the table's least VDS and nil at or under zero."""
        least = self.vds[0]
        if np.ndim(vds) == 0 and np.ndim(vgs) == 0:
            vds = float(vds)
            if vds <= 0:
                return 0.0
            if vds < least:
                return width * self.at("id_w", least, vgs) * vds / least
            return width * self.at("id_w", vds, vgs)
        vds, vgs = _pair(vds, vgs)
        on = vds > 0
        if on.all():
            value = width * self.at("id_w", np.maximum(vds, least), vgs)
            return np.where(vds < least, value * vds / least, value)
        # the table is not read where a lane carries no current
        found = np.zeros(vds.shape)
        if on.any():
            drain = vds[on]
            value = width * self.at("id_w", np.maximum(drain, least), vgs[on])
            found[on] = np.where(drain < least, value * drain / least, value)
        return found


def _pair(x, y) -> tuple:
    """Two float arrays of one shape."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape == y.shape:
        return x, y
    if y.ndim == 0:
        return x, np.full(x.shape, y)
    if x.ndim == 0:
        return np.full(y.shape, x), y
    return np.broadcast_arrays(x, y)


def greatest(values: dict) -> float:
    return values[worst(values, "max")]


def least(values: dict) -> float:
    return values[worst(values, "min")]


def _bisect(function, low, high, steps=40):
    """Roots of an increasing function on [low, high], lane by lane; an end where a lane has no
    sign change.

    function(x, lanes) gives the function at x for the lanes of index lanes; each step calls it
    once for every lane still open, and each lane takes the same steps as a scalar bisection.
    Numbers in give a number out, with lanes 0.
    """
    if np.ndim(low) == 0 and np.ndim(high) == 0:
        low, high = float(low), float(high)
        if function(low, 0) >= 0:
            return low
        if function(high, 0) <= 0:
            return high
        for _ in range(steps):
            middle = (low + high) / 2
            if function(middle, 0) > 0:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    shape = low.shape
    low, high = low.ravel().copy(), high.ravel().copy()
    found = np.empty(low.size)
    lanes = np.arange(low.size)

    # ends without a sign change
    done = np.asarray(function(low, lanes)) >= 0
    found[done] = low[done]
    lanes = lanes[~done]
    if lanes.size:
        done = np.asarray(function(high[lanes], lanes)) <= 0
        found[lanes[done]] = high[lanes[done]]
        lanes = lanes[~done]

    low, high = low[lanes], high[lanes]
    for _ in range(steps):
        if not lanes.size:
            break
        middle = (low + high) / 2
        above = np.asarray(function(middle, lanes)) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    found[lanes] = (low + high) / 2
    return found.reshape(shape)


# ------------------------------------------------------------------------------
# corner model
# ------------------------------------------------------------------------------

class Corner:
    """Tables and kit constants of one corner, and the closed forms evaluated there."""

    def __init__(self, corner: spice.Corner, root=tables.ROOT):
        self.corner = corner
        self.name = corner.name
        self.vdd = corner.vdd
        self.tables = {kind: tables.load(corner.name, kind, root) for kind in ("nmos", "pmos", "cap")}
        capacitor.check_table(self.tables["cap"].rows, corner.cap)
        self.leakage = {mode: tables.load(corner.name, "leakage", root, mode=mode) for mode in MODES}
        self.hot = {mode: tables.load(hot_name(corner), "leakage", root, mode=mode) for mode in MODES}
        # lookups kept across designs, each keyed by the sizes it depends on
        self.devices, self.references, self.channels, self.leaks, self.drops = {}, {}, {}, {}, {}
        self.capacitors, self.junctions = {}, {}
        self.well = models.nwell_junction()
        self.drain = models.drain_junction("pmos", corner.process)
        self.mismatch = {device: models.mismatch(device) for device in ("nmos", "pmos")}

    def device(self, kind: str, length: float) -> Device:
        key = (kind, round(length, 6))
        if key not in self.devices:
            self.devices[key] = Device(self.tables[kind], length)
        return self.devices[key]

    def mf_length(self, sizes: Sizes) -> float:
        """MF's length, raised to the device's least length for an NMOS in its place."""
        return max(sizes.mf_l, SWITCH_L[sizes.follower])

    # ---------------------------------------------------------------- capacitors
    def cs(self, sizes: Sizes) -> float:
        if sizes.unit_pf not in self.capacitors:
            side = capacitor.unit_side_um(sizes.unit_pf)
            table = self.tables["cap"]
            area = table.at("area_f_um2", cap=self.corner.cap)
            perimeter = table.at("perimeter_f_um", cap=self.corner.cap)
            self.capacitors[sizes.unit_pf] = UNITS * (area * side * side + perimeter * 4 * side)
        return self.capacitors[sizes.unit_pf]

    # ---------------------------------------------------------------- follower
    def reference(self, sizes: Sizes) -> float:
        """Gate-source voltage of the diode-connected mirror reference at IBIAS."""
        key = (sizes.follower, sizes.mirror_w, sizes.mirror_l)
        if key not in self.references:
            unit = self.device(sizes.follower, sizes.mirror_l)
            self.references[key] = _bisect(lambda v, lanes: unit.current(sizes.mirror_w, v, v) - IBIAS_A,
                                           0.2, self.vdd)
        return self.references[key]

    def source(self, sizes: Sizes, v_across: float, v_ref: float) -> float:
        unit = self.device(sizes.follower, sizes.mirror_l)
        return sizes.mirror_units * unit.current(sizes.mirror_w, v_across, v_ref)

    def saturated(self, sizes: Sizes, v_ref: float) -> float:
        return self.source(sizes, v_ref, v_ref)

    def select_drop(self, sizes: Sizes, current: float) -> float:
        key = (sizes.ms_w, current)
        if key not in self.drops:
            select = self.device("nmos", SWITCH_L["nmos"])
            self.drops[key] = _bisect(lambda v, lanes: select.current(sizes.ms_w, v, self.vdd) - current,
                                      0.0, self.vdd)
        return self.drops[key]

    def follower(self, sizes: Sizes, level: float) -> dict:
        """DC point of the follower for one stored level: OUT, current and small-signal values."""
        return self.followers(sizes, [level])[0]

    def followers(self, sizes: Sizes, levels) -> list[dict]:
        """DC points of the follower for several stored levels, solved together."""
        levels = np.asarray(levels, dtype=float)
        v_ref = self.reference(sizes)
        mf = self.device(sizes.follower, self.mf_length(sizes))
        if sizes.follower == "pmos":
            v_drain = self.select_drop(sizes, self.saturated(sizes, v_ref))

            def excess(out, lanes):
                return (mf.current(sizes.mf_w, out - v_drain, out - levels[lanes])
                        - self.source(sizes, self.vdd - out, v_ref))
            out = _bisect(excess, levels, self.vdd)
            vgs, vds, across = out - levels, out - v_drain, self.vdd - out
        else:
            # isolated NMOS, body on source, drain on VDD, an NMOS mirror sinking from OUT
            def excess(out, lanes):
                return (self.source(sizes, out, v_ref)
                        - mf.current(sizes.mf_w, self.vdd - out, levels[lanes] - out))
            out = _bisect(excess, 0.0, levels)
            vgs, vds, across = levels - out, self.vdd - out, out
        current = self.source(sizes, across, v_ref)
        saturated = self.saturated(sizes, v_ref)
        found = [{"out": float(out[lane]), "current": float(current[lane]), "across": float(across[lane]),
                  "v_ref": v_ref, "saturated": saturated, "vgs": float(vgs[lane])}
                 for lane in range(len(levels))]

        # small-signal values where MF sits on the tables' grid
        lanes = np.flatnonzero((vds >= mf.vds[0]) & (vgs >= 0))
        if lanes.size:
            on_vds, on_vgs, on_current = vds[lanes], vgs[lanes], current[lanes]
            gm_id = mf.at("gm_id", on_vds, on_vgs)
            small = {"gm": gm_id * on_current,
                     "gds": mf.at("gds_id", on_vds, on_vgs) * on_current,
                     "cgg": mf.at("cgg_w", on_vds, on_vgs) * sizes.mf_w,
                     "cgd": mf.at("cgd_w", on_vds, on_vgs) * sizes.mf_w,
                     # the length step is per instance; the width step is spread over the whole width
                     "dvgs_dl": -mf.at("dlnid_dl", on_vds, on_vgs) / gm_id,
                     "dvgs_dw": -mf.at("dlnid_dw", on_vds, on_vgs) * WIDTH_UM / sizes.mf_w / gm_id}
            for place, lane in enumerate(lanes):
                found[lane].update({key: float(values[place]) for key, values in small.items()})
        source_unit = self.device(sizes.follower, sizes.mirror_l)
        lanes = np.flatnonzero(across >= source_unit.vds[0])
        if lanes.size:
            gds_source = source_unit.at("gds_id", across[lanes], v_ref) * current[lanes]
            for place, lane in enumerate(lanes):
                found[lane]["gds_source"] = float(gds_source[place])
        return found

    def headroom(self, sizes: Sizes) -> dict:
        """Current drop at the worst end of the input range."""
        level = INPUT_V[1] if sizes.follower == "pmos" else INPUT_V[0]
        point = self.follower(sizes, level)
        return {"level_v": level, "out_v": point["out"],
                "drop": equations.current_drop(point["current"], point["saturated"])}

    # ---------------------------------------------------------------- loads
    def c_gg_max(self, sizes: Sizes) -> float:
        """Gate capacitance of an unselected MF, strongly inverted at its least VDS."""
        mf = self.device(sizes.follower, self.mf_length(sizes))
        values = mf.at("cgg_w", mf.vds[0], mf.vgs)
        return sizes.mf_w * greatest({vgs: float(value) for vgs, value in zip(mf.vgs, values)})

    def c_well(self, sizes: Sizes, measured: dict, out_low: float, out_high: float) -> float:
        bottom, edge = self.well
        one = (measured["well_area_um2"] * equations.mean_junction_cap(bottom.cj, bottom.vj, bottom.m,
                                                                       out_low, out_high)
               + measured["well_perimeter_um"] * equations.mean_junction_cap(edge.cj, edge.vj, edge.m,
                                                                             out_low, out_high))
        return CELLS * one

    def c_drain(self, sizes: Sizes, out_low: float, out_high: float) -> float:
        """Drains of the mirror's output units on OUT, inner diffusions between gates."""
        fingers = max(1, round(sizes.mirror_w / 10))
        strips = max(1, fingers // 2)
        finger_w = sizes.mirror_w / fingers
        bottom, sti, gate = self.drain
        low, high = self.vdd - out_high, self.vdd - out_low
        one = (strips * finger_w * SD_UM * equations.mean_junction_cap(bottom.cj, bottom.vj, bottom.m, low, high)
               + strips * 2 * SD_UM * equations.mean_junction_cap(sti.cj, sti.vj, sti.m, low, high)
               + strips * 2 * finger_w * equations.mean_junction_cap(gate.cj, gate.vj, gate.m, low, high))
        return sizes.mirror_units * one

    # ---------------------------------------------------------------- switches
    def channel(self, kind: str, width: float, length: float, vsb: float, vgs_on: float) -> tuple:
        """Channel charge (gate charge above its off value) and the gate's coupling to one side
        when off (the drain overlap with its fringe, table cgd_w), C and F."""
        key = (kind, length, vsb, vgs_on)
        if key not in self.channels:
            device = self.device(kind, length)
            steps = np.linspace(0.0, vgs_on, 34)
            # the first step is the gate at 0 V, the off value
            values = device.at_rail("cgg_w", vsb, steps)
            above = values - values[0]
            self.channels[key] = (float(np.sum((above[1:] + above[:-1]) / 2 * np.diff(steps))),
                                  device.at_rail("cgd_w", vsb, 0.0))
        charge, coupling = self.channels[key]
        return width * charge, width * coupling

    def switch_charges(self, sizes: Sizes, level: float) -> dict:
        q_n, c_n = self.channel("nmos", sizes.switch_w, SWITCH_L["nmos"], level, self.vdd - level)
        q_p, c_p = self.channel("pmos", sizes.switch_w, SWITCH_L["pmos"], self.vdd - level, level)
        return {"q_n": q_n, "c_n": c_n, "q_p": q_p, "c_p": c_p}

    def conductance(self, sizes: Sizes, level):
        n = self.device("nmos", SWITCH_L["nmos"])
        p = self.device("pmos", SWITCH_L["pmos"])
        level = np.asarray(level, dtype=float)
        return sizes.switch_w * (n.at_rail("id_w", level, self.vdd - level)
                                 + p.at_rail("id_w", self.vdd - level, level)) / VSB_VDS

    def leakage_current(self, table: tables.Table, sizes: Sizes, held: float, vin: float) -> float:
        """Current into ST from both write switches and both dummies, A, positive raises ST."""
        key = (table.path, held, vin)
        if key not in self.leaks:
            off = [table.at("i_node_a", device=device, mode="off", l_um=SWITCH_L[device], v_held=held, v_in=vin)
                   for device in ("nmos", "pmos")]
            dummy = [table.at("i_node_a", device=device, mode="dummy", l_um=SWITCH_L[device], v_held=held)
                     for device in ("nmos", "pmos")]
            self.leaks[key] = (off, dummy)
        off, dummy = self.leaks[key]
        total = 0.0
        for current in off:
            total += sizes.switch_w * current
        for current in dummy:
            total += sizes.dummy_w * current
        return total

    def junction_current(self, table: tables.Table, measured: dict, held: float) -> float:
        """Current into ST from the drawn junction area and perimeter on ST beyond the kit's
        default for each terminal, A, positive raises ST."""
        total = 0.0
        for device, area, perimeter in excess_junctions(measured):
            key = (table.path, device, held)
            if key not in self.junctions:
                self.junctions[key] = tuple(
                    table.at("i_node_a", device=device, mode=mode, l_um=SWITCH_L[device], v_held=held)
                    for mode in ("junction_area", "junction_perimeter"))
            per_area, per_length = self.junctions[key]
            total += area * per_area + perimeter * per_length
        return total

    def hold_currents(self, leakage: dict, sizes: Sizes, measured: dict) -> dict:
        """Signed current into ST in each model mode at each droop case, the drawn junctions'
        own leakage added to both, A."""
        found = {}
        for held, vin in DROOP_CASES:
            junction = self.junction_current(leakage["pre"], measured, held)
            for mode, table in leakage.items():
                found[(mode, held)] = self.leakage_current(table, sizes, held, vin) + junction
        return found

    # ---------------------------------------------------------------- all rows
    def evaluate(self, sizes: Sizes, measured: dict) -> tuple[dict, dict]:
        """Figures of every row in the row's own unit, and the quantities behind them."""
        sizes.drawable()
        points = self.followers(sizes, LEVELS)
        outs = [point["out"] for point in points]
        low, high = points[0], points[-1]
        middle = points[len(points) // 2]
        for level, point in zip(LEVELS, points):
            if "gm" not in point:
                raise SizingError(f"{self.name}: the follower at {level:g} V leaves the table grid "
                                  f"(OUT {point['out']:.3f} V); it has no room to work there")
        cs = self.cs(sizes)
        c_st = cs + middle["cgg"]
        detail = {"cs_pf": cs * 1e12, "c_st_pf": c_st * 1e12, "out_low_v": low["out"],
                  "out_high_v": high["out"], "i_out_ua": high["current"] * 1e6}

        # follower
        gain = equations.endpoint_gain(LEVELS, outs)
        detail["gain_small_signal"] = equations.follower_gain(middle["gm"], middle["gds"],
                                                              middle.get("gds_source", 0.0))
        detail["headroom_drop"] = equations.current_drop(high["current"], high["saturated"])
        figures = {"inl": equations.inl(LEVELS, outs), "gain": gain}

        # pedestal, with the charge split at either end of its range
        charges = [self.switch_charges(sizes, level) for level in LEVELS]

        def steps(alpha, ratio):
            return [equations.pedestal(c["q_n"], c["q_p"], c["c_n"], c["c_p"], c_st, self.vdd,
                                       alpha, ratio, ratio) for c in charges]
        with_dummies = [steps(alpha, DUMMY_RATIO) for alpha in ALPHA]
        bare = steps(ALPHA[1], 0.0)
        figures["pedestal"] = greatest({alpha: equations.variation(values)
                                        for alpha, values in zip(ALPHA, with_dummies)})
        detail["pedestal_bare_mv"] = equations.variation(bare) * 1e3
        detail["pedestal_bare_06_mv"] = bare[0] * 1e3
        detail["pedestal_bare_24_mv"] = bare[-1] * 1e3
        detail["pedestal_slow_mv"] = [value * 1e3 for value in with_dummies[0]]
        detail["pedestal_fast_mv"] = [value * 1e3 for value in with_dummies[1]]

        # droop at 85 C with the held cell selected, ST at its own level, in both model modes;
        # the silicon is one, so the row takes the larger
        leaks = self.hold_currents(self.hot, sizes, measured)
        droops = {key: equations.droop(leak, HOLD_S, cs) for key, leak in leaks.items()}
        largest = worst({key: abs(value) for key, value in droops.items()}, "max")
        figures["droop"] = abs(droops[largest])
        detail["leak_pa"] = abs(leaks[largest]) * 1e12
        for mode in MODES:
            held = worst({held: abs(droops[(mode, held)]) for held, _ in DROOP_CASES}, "max")
            detail[f"droop_{mode}_mv"] = droops[(mode, held)] * 1e3
        for held, vin in DROOP_CASES:
            case = CASE_NAMES[held]
            larger = worst({mode: abs(droops[(mode, held)]) for mode in MODES}, "max")
            detail[f"droop_{case}_mv"] = droops[(larger, held)] * 1e3
            for mode in MODES:
                detail[f"droop_{mode}_{case}_mv"] = droops[(mode, held)] * 1e3
            detail[f"junction_{case}_pa"] = self.junction_current(self.hot["pre"], measured, held) * 1e12
            # as the schematic benches see it: pre-layout mode, the kit's default areas
            detail[f"droop_schematic_{case}_mv"] = equations.droop(
                self.leakage_current(self.hot["pre"], sizes, held, vin), HOLD_S, cs) * 1e3
        detail["junction_pa"] = detail[f"junction_{CASE_NAMES[largest[1]]}_pa"]

        # offset of a cell pair
        figures["offset"] = self.offset(sizes, middle, self.sigma_pedestal(sizes, c_st), detail)

        # settling
        c_well = self.c_well(sizes, measured, low["out"], high["out"])
        c_drain = self.c_drain(sizes, low["out"], high["out"])
        c_out = equations.c_out(LOAD_F, CELLS, self.c_gg_max(sizes), cs, c_well, c_drain)
        detail.update(c_out_pf=c_out * 1e12, c_well_ff=c_well * 1e15, c_drain_ff=c_drain * 1e15)
        step = high["out"] - low["out"]
        rise_time, figures["settle_rise"] = self.rise(sizes, c_out, low, high, detail)
        fall_time, figures["settle_fall"] = self.fall(sizes, c_out, low, high, detail)
        detail.update(slew_us=equations.slew_time(c_out, step, high["current"]) * 1e6,
                      rise_us=rise_time * 1e6, fall_us=fall_time * 1e6)

        # write gate into ST within the strobe
        g_on = least({level: float(value) for level, value in zip(LEVELS, self.conductance(sizes, LEVELS))})
        write = c_st / g_on * math.log((INPUT_V[1] - INPUT_V[0]) / ERROR_V)
        detail["write_us"] = write * 1e6
        detail["select_drop_mv"] = self.select_drop(sizes, low["current"]) * 1e3

        # supply, noise, write-and-read, area
        currents = {level: point["current"] for level, point in zip(LEVELS, points)}
        figures["current"] = IBIAS_A + greatest(currents)
        figures["noise"] = equations.sampled_noise(c_st, LOAD_F, self.corner.temp)
        own = self.hold_currents(self.leakage, sizes, measured)
        own = greatest({key: abs(value) for key, value in own.items()})
        figures["writeread"] = (figures["inl"] + figures["pedestal"]
                                + abs(equations.droop(own, PATTERN_S, cs)))
        figures["area"] = area_um2(sizes, measured)
        figures["crosstalk"] = None
        return ({row: None if value is None else value * ROW_UNITS[row] for row, value in figures.items()},
                detail)

    def offset(self, sizes: Sizes, point: dict, sigma_pedestal: float, detail: dict | None = None) -> float:
        """Offset sigma of a cell pair read at one follower point, V."""
        kit = self.mismatch[sizes.follower]
        gm_id = point["gm"] / point["current"]
        length = self.mf_length(sizes)
        sigma = equations.offset_sigma(kit.delvto, kit.factuo, sizes.mf_w, length, gm_id, sigma_pedestal,
                                       point["dvgs_dl"], kit.dl, point["dvgs_dw"], kit.dw)
        if detail is not None:
            root = math.sqrt(sizes.mf_w * length)
            detail.update(sigma_pedestal_mv=sigma_pedestal * 1e3,
                          offset_vt_mv=kit.delvto / root * 1e3,
                          offset_mobility_mv=kit.factuo / root / gm_id * 1e3,
                          offset_length_mv=abs(point["dvgs_dl"]) * kit.dl * 1e3,
                          offset_width_mv=abs(point["dvgs_dw"]) * kit.dw * 1e3,
                          dvgs_dl_mv_nm=point["dvgs_dl"])
        return sigma

    def sigma_pedestal(self, sizes: Sizes, c_st: float) -> float:
        """Pedestal sigma from the mismatch of the switches and dummies, V.

        The threshold term moves the channel charge by its share of the overdrive, the
        length and width steps by their share of the drawn size.
        """
        total = 0.0
        level = sum(INPUT_V) / 2
        for kind, vsb, vgs in (("nmos", level, self.vdd - level), ("pmos", self.vdd - level, level)):
            kit = self.mismatch[kind]
            length = SWITCH_L[kind]
            charge, _ = self.channel(kind, 1.0, length, vsb, vgs)
            per_area = charge / max(vgs - self.device(kind, length).at_rail("vth", vsb, vgs), 0.05) / length
            for width, share in ((sizes.switch_w, ALPHA[1]), (sizes.dummy_w, 1.0)):
                total += (share * per_area * math.sqrt(width * length) * kit.delvto) ** 2
                total += (share * charge * width * kit.dl / length) ** 2
                total += (share * charge * kit.dw) ** 2
        return math.sqrt(total) / c_st

    # ---------------------------------------------------------------- settling
    def mirror_gate(self, sizes: Sizes, point: dict) -> dict:
        """The mirror's gate node with the follower at point: its capacitance, the output units'
        gate-drain capacitance to OUT, and the reference's and the output's transconductance."""
        unit = self.device(sizes.follower, sizes.mirror_l)
        v_ref, across = point["v_ref"], point["across"]
        if across < unit.vds[0]:
            raise SizingError(f"{self.name}: the mirror's output has {across * 1e3:.1f} mV across it, under "
                              f"the tables' least VDS; it has no room to work there")
        # the reference's own gate-drain capacitance is shorted by its diode connection
        reference = sizes.mirror_w * (unit.at("cgg_w", v_ref, v_ref) - unit.at("cgd_w", v_ref, v_ref))
        c_gd = sizes.mirror_units * sizes.mirror_w * unit.at("cgd_w", across, v_ref)
        c_gate = reference + sizes.mirror_units * sizes.mirror_w * unit.at("cgg_w", across, v_ref)
        gm_ref = unit.at("gm_id", v_ref, v_ref) * IBIAS_A
        return {"c_gate": c_gate, "c_gd": c_gd, "gm_ref": gm_ref, "tau": c_gate / gm_ref,
                "gm_out": unit.at("gm_id", across, v_ref) * point["current"]}

    def follower_gm(self, sizes: Sizes, point: dict) -> float:
        """The selected follower's gm less the share that its own gate gives back.

        ST floats on CS, so the gate follows OUT through the follower's gate-source and
        gate-body capacitance (the body is on OUT) by their share of the charge on ST.
        """
        cs = self.cs(sizes)
        follows = (point["cgg"] - point["cgd"]) / (cs + point["cgg"])
        return point["gm"] * (1 - follows)

    def rise(self, sizes: Sizes, c_out: float, low: dict, high: dict, detail: dict | None = None) -> tuple:
        """Time to 1 mV and residue at 1 us of a read from a low sample to a high one.

        The mirror slews OUT while the rising OUT holds the mirror's gate up through the output
        units' gate-drain capacitance, then the follower takes over one inverse gm/ID short of
        the final value and the gate returns to its rest.
        """
        step = high["out"] - low["out"]
        gate = self.mirror_gate(sizes, high)
        linear = min(step, high["current"] / high["gm"])
        slewed, offset = equations.kicked_slew(c_out, step - linear, high["current"], gate["gm_out"],
                                               gate["c_gd"], gate["c_gate"], gate["gm_ref"])
        gm = self.follower_gm(sizes, high)
        excess = gate["gm_out"] * offset / gm
        tau = c_out / gm

        def distance(t):
            if t <= slewed:
                return step
            return equations.follower_tail(linear, excess, tau, gate["tau"], t - slewed)
        time = equations.time_within(distance, 0.0, slewed + 40 * max(tau, gate["tau"]), ERROR_V)
        if detail is not None:
            detail.update(gate_tau_ns=gate["tau"] * 1e9, kick_rise_mv=offset * 1e3)
        return float(time), float(distance(SETTLE_S))

    def fall(self, sizes: Sizes, c_out: float, low: dict, high: dict, detail: dict | None = None) -> tuple:
        """Time to 1 mV and residue at 1 us of a read from a high sample to a low one.

        The follower pulls OUT down at its own current less the mirror's, then settles;
        the falling OUT pulls the mirror's gate down through the output units' gate-drain
        capacitance, and the excess current that the gate then gives decays with the gate.
        """
        mf = self.device(sizes.follower, self.mf_length(sizes))
        select = self.device("nmos", SWITCH_L["nmos"])
        v_ref = low["v_ref"]
        linear = low["current"] / low["gm"]
        start, stop = high["out"], low["out"] + linear
        outs = np.linspace(start, stop, 24)

        # MF and the select switch in series share one current
        def excess(drain, lanes):
            out = outs[lanes]
            return select.current(sizes.ms_w, drain, self.vdd) - mf.current(sizes.mf_w, out - drain,
                                                                            out - INPUT_V[0])
        drains = _bisect(excess, 0.0, outs, steps=30)
        pulled = mf.current(sizes.mf_w, outs - drains, outs - INPUT_V[0])
        net = pulled - self.source(sizes, self.vdd - outs, v_ref)
        if (net <= 0).any():
            raise SizingError(f"{self.name}: the follower cannot pull OUT down past "
                              f"{outs[np.argmax(net <= 0)]:.3f} V")
        volts, amps = outs.tolist(), net.tolist()
        slewed = equations.integrated_slew(c_out, volts, amps) if start > stop else 0.0
        gm = self.follower_gm(sizes, low)
        tau = c_out / gm
        gate = self.mirror_gate(sizes, low)
        # the slewed part of the fall taken as even over its time; the last inverse gm/ID, which
        # the follower settles, kicks the gate by only a few per cent more and is left out
        if start > stop:
            offset = equations.edge_kick(gate["c_gd"], gate["c_gate"], gate["gm_ref"], start - stop, slewed)
        else:
            offset = equations.edge_kick(gate["c_gd"], gate["c_gate"], gate["gm_ref"], start - low["out"], tau)
        excess = gate["gm_out"] * offset / gm

        def distance(t):
            if t <= slewed:
                return start - low["out"]
            return equations.follower_tail(linear, excess, tau, gate["tau"], t - slewed)
        time = equations.time_within(distance, 0.0, slewed + 40 * max(tau, gate["tau"]), ERROR_V)
        if detail is not None:
            detail.update(kick_fall_mv=float(offset) * 1e3)
        return float(time), float(distance(SETTLE_S))


# ------------------------------------------------------------------------------
# junctions on ST
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _default_junction(device: str, width_um: float) -> tuple[float, float]:
    return models.default_junction(device, width_um)


def excess_junctions(measured: dict) -> list[tuple[str, float, float]]:
    """(device, area um2, perimeter um) of each drawn terminal on ST beyond the kit's default
    for its width; nothing is taken off where the drawing is smaller."""
    entries = measured.get("st_junctions")
    if entries is None:
        raise SizingError("the measured cell gives no st_junctions, the drawn junctions on ST")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"the measured st_junctions are {entries!r}, not a list of terminals")
    found = []
    for number, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict) or entry.get("device") not in models.DEVICES:
            raise SizingError(f"st_junctions entry {number} is {entry!r}, not a terminal of nmos or pmos")
        values = {}
        for key in ("width_um", "area_um2", "perimeter_um"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                    or value <= 0:
                raise SizingError(f"st_junctions entry {number}: {key} is {value!r}, not a positive number")
            values[key] = float(value)
        area, perimeter = _default_junction(entry["device"], values["width_um"])
        found.append((entry["device"], max(0.0, values["area_um2"] - area),
                      max(0.0, values["perimeter_um"] - perimeter)))
    return found


# ------------------------------------------------------------------------------
# area
# ------------------------------------------------------------------------------

def area_um2(sizes: Sizes, measured: dict) -> float:
    """Cells as drawn, the capacitor array with its dummy ring, the mirror, and routing."""
    cells = CELLS * measured["width_um"] * measured["height_um"]
    side = capacitor.unit_side_um(sizes.unit_pf)
    per_side = math.ceil(math.sqrt(CELLS * UNITS))
    array = (per_side * (side + CAP_GAP_UM) + 2 * (CAP_RING_UM + CAP_GAP_UM)) ** 2
    fingers = max(1, round(sizes.mirror_w / 10))
    one = ((sizes.mirror_w / fingers + 2 * DEVICE_EDGE)
           * (fingers * (sizes.mirror_l + SD_UM) + SD_UM + 2 * DEVICE_EDGE))
    mirror = (sizes.mirror_units + 1) * one
    return ROUTING * (cells + array + mirror)


# ------------------------------------------------------------------------------
# rows and margins
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: tuple | None


def rows(limits=spice.LIMITS) -> list[Row]:
    path = Path(limits)
    data = spice.limits_file(path)
    found = []
    for entry in data.get("spec", []):
        name = entry.get("name")
        if name not in ROW_UNITS:
            raise SizingError(f"limits file {path}: row {name!r} has no closed form in arasize size")
        low, high = entry.get("min"), entry.get("max")
        if low is None and high is None:
            raise SizingError(f"limits file {path}: row {name} has neither min nor max")
        found.append(Row(name, entry.get("unit", ""), low, high, bool(entry.get("stretch", False)),
                         tuple(entry["corners"]) if "corners" in entry else None))
    if not found:
        raise SizingError(f"limits file {path} has no [[spec]] rows")
    return found


def margin(row: Row, value: float) -> float:
    """How many times over the figure holds its limit: 1 on the limit, below 1 when it fails.

    A row with an ideal value (the gain) is measured by its distance from that value.
    """
    ideal = IDEAL.get(row.name)
    margins = []
    if row.high is not None:
        if ideal is not None:
            margins.append(math.inf if value <= ideal else (row.high - ideal) / (value - ideal))
        else:
            margins.append(math.inf if value <= 0 else row.high / value)
    if row.low is not None:
        if ideal is not None:
            margins.append(math.inf if value >= ideal else (ideal - row.low) / (ideal - value))
        else:
            margins.append(0.0 if value <= 0 else value / row.low)
    return min(margins)


def judge(row: Row, values: dict) -> dict:
    """Worst corner and margin of one row; a two-sided row keeps its tighter side."""
    values = {corner: value for corner, value in values.items()
              if row.corners is None or corner in row.corners}
    if not values:
        raise SizingError(f"row {row.name} has no corner to judge")
    picks = []
    if row.high is not None:
        corner = worst(values, "max")
        picks.append((margin(replace(row, low=None), values[corner]), corner))
    if row.low is not None:
        corner = worst(values, "min")
        picks.append((margin(replace(row, high=None), values[corner]), corner))
    tight, corner = min(picks)
    return {"worst": corner, "margin": tight, "value": values[corner]}
