# ==============================================================================
# size.py   closed-form sizing of ARAM8 from the tables
# ==============================================================================

import bisect
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from arasize import capacitor, equations, models, spice, tables
from arasize.characterise import VSB_VDS, WIDTH_UM, hot_name
from arasize.equations import EquationError, worst
from arasize.kit import KIT

OUT     = Path("design/aram8.json")
COMMAND = "arasize size"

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
    ms_w: float = 2.0
    mirror_w: float = 40.0
    mirror_l: float = 4.0
    mirror_units: int = 4
    follower: str = "pmos"

    @property
    def mf_w(self) -> float:
        return self.mf_ng * MF_FINGER_W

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


# ------------------------------------------------------------------------------
# one device length at one corner
# ------------------------------------------------------------------------------

class Device:
    """Table columns of one device length as curves over VGS, for fast lookups."""

    COLUMNS = ("id_w", "gm_id", "gds_id", "vth", "cgg_w", "cgd_w", "dlnid_dl", "dlnid_dw")

    def __init__(self, table: tables.Table, length: float):
        self.path = table.path
        missing = [column for column in ("l_um", "vsb", "vds", "vgs") + self.COLUMNS
                   if column not in table.columns]
        if missing:
            raise SizingError(f"table {table.path} has no column {', '.join(missing)}")
        rows = [row for row in table.rows if abs(row["l_um"] - length) <= 1e-9]
        if not rows:
            held = sorted({row["l_um"] for row in table.rows})
            raise SizingError(f"table {table.path} has no length {length:g} um (held: "
                              f"{', '.join(f'{value:g}' for value in held)})")
        groups = {}
        for row in rows:
            groups.setdefault((row["vsb"], row["vds"]), []).append(row)
        self.curves = {}
        self.vgs = None
        for key, group in groups.items():
            group.sort(key=lambda row: row["vgs"])
            grid = np.array([row["vgs"] for row in group])
            if self.vgs is None:
                self.vgs = grid
            elif len(grid) != len(self.vgs) or not np.allclose(grid, self.vgs):
                raise SizingError(f"table {table.path}: the VGS grid at vsb, vds = {key} differs")
            curve = {}
            for column in self.COLUMNS:
                values = np.array([row[column] for row in group], dtype=float)
                curve[column] = np.log(values) if column == "id_w" else values
            self.curves[key] = curve
        self.grid = [float(value) for value in self.vgs]
        self.lists = {key: {column: [float(value) for value in values] for column, values in curve.items()}
                      for key, curve in self.curves.items()}
        self.vds = sorted(vds for vsb, vds in self.curves if vsb == 0)
        self.vsb = sorted(vsb for vsb, vds in self.curves if vds == VSB_VDS)
        if len(self.vds) < 2 or len(self.vsb) < 2:
            raise SizingError(f"table {table.path} has too few VDS or body points at {length:g} um")

    def _along(self, key, column, vgs):
        grid = self.grid
        if vgs < grid[0] - 1e-9 or vgs > grid[-1] + 1e-9:
            raise SizingError(f"table {self.path}: VGS {vgs:.4g} V is outside "
                              f"{grid[0]:g} .. {grid[-1]:g}")
        values = self.lists[key][column]
        # linear interpolation on the sorted grid, clamped at its ends as np.interp does
        index = bisect.bisect_right(grid, vgs)
        if index <= 0:
            return values[0]
        if index >= len(grid):
            return values[-1]
        x0, x1 = grid[index - 1], grid[index]
        return values[index - 1] + (vgs - x0) / (x1 - x0) * (values[index] - values[index - 1])

    def _between(self, grid, x, name, key, column, vgs):
        if x < grid[0] - 1e-9 or x > grid[-1] + 1e-9:
            raise SizingError(f"table {self.path}: {name} {x:.4g} V is outside {grid[0]:g} .. {grid[-1]:g}")
        x = min(max(x, grid[0]), grid[-1])
        high = bisect.bisect_left(grid, x)
        if grid[high] == x or high == 0:
            value = self._along(key(grid[high]), column, vgs)
        else:
            low = high - 1
            t = (x - grid[low]) / (grid[high] - grid[low])
            y0 = self._along(key(grid[low]), column, vgs)
            y1 = self._along(key(grid[high]), column, vgs)
            value = y0 + t * (y1 - y0)
        return math.exp(value) if column == "id_w" else value

    def at(self, column: str, vds: float, vgs: float) -> float:
        """Body on source."""
        return self._between(self.vds, vds, "VDS", lambda v: (0.0, v), column, vgs)

    def at_rail(self, column: str, vsb: float, vgs: float) -> float:
        """Body at its rail, at the low VDS of the table."""
        return self._between(self.vsb, vsb, "source-body", lambda v: (v, VSB_VDS), column, vgs)

    def current(self, width: float, vds: float, vgs: float) -> float:
        """Drain current, linear in VDS below the table's least VDS."""
        if vds <= 0:
            return 0.0
        if vds < self.vds[0]:
            return width * self.at("id_w", self.vds[0], vgs) * vds / self.vds[0]
        return width * self.at("id_w", vds, vgs)


def greatest(values: dict) -> float:
    return values[worst(values, "max")]


def least(values: dict) -> float:
    return values[worst(values, "min")]


def _bisect(function, low, high, steps=40):
    """Root of an increasing function on [low, high]; an end when it has no sign change."""
    if function(low) >= 0:
        return low
    if function(high) <= 0:
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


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
        self.leakage = tables.load(corner.name, "leakage", root)
        self.hot = tables.load(hot_name(corner), "leakage", root)
        self.devices, self.references = {}, {}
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
        side = capacitor.unit_side_um(sizes.unit_pf)
        table = self.tables["cap"]
        area = table.at("area_f_um2", cap=self.corner.cap)
        perimeter = table.at("perimeter_f_um", cap=self.corner.cap)
        return UNITS * (area * side * side + perimeter * 4 * side)

    # ---------------------------------------------------------------- follower
    def reference(self, sizes: Sizes) -> float:
        """Gate-source voltage of the diode-connected mirror reference at IBIAS."""
        key = (sizes.follower, sizes.mirror_w, sizes.mirror_l)
        if key not in self.references:
            unit = self.device(sizes.follower, sizes.mirror_l)
            self.references[key] = _bisect(lambda v: unit.current(sizes.mirror_w, v, v) - IBIAS_A,
                                           0.2, self.vdd)
        return self.references[key]

    def source(self, sizes: Sizes, v_across: float, v_ref: float) -> float:
        unit = self.device(sizes.follower, sizes.mirror_l)
        return sizes.mirror_units * unit.current(sizes.mirror_w, v_across, v_ref)

    def saturated(self, sizes: Sizes, v_ref: float) -> float:
        return self.source(sizes, v_ref, v_ref)

    def select_drop(self, sizes: Sizes, current: float) -> float:
        select = self.device("nmos", SWITCH_L["nmos"])
        return _bisect(lambda v: select.current(sizes.ms_w, v, self.vdd) - current, 0.0, self.vdd)

    def follower(self, sizes: Sizes, level: float) -> dict:
        """DC point of the follower for one stored level: OUT, current and small-signal values."""
        v_ref = self.reference(sizes)
        mf = self.device(sizes.follower, self.mf_length(sizes))
        if sizes.follower == "pmos":
            v_drain = self.select_drop(sizes, self.saturated(sizes, v_ref))

            def excess(out):
                return (mf.current(sizes.mf_w, out - v_drain, out - level)
                        - self.source(sizes, self.vdd - out, v_ref))
            out = _bisect(excess, level, self.vdd)
            vgs, vds, across = out - level, out - v_drain, self.vdd - out
        else:
            # isolated NMOS, body on source, drain on VDD, an NMOS mirror sinking from OUT
            def excess(out):
                return (self.source(sizes, out, v_ref)
                        - mf.current(sizes.mf_w, self.vdd - out, level - out))
            out = _bisect(excess, 0.0, level)
            vgs, vds, across = level - out, self.vdd - out, out
        current = self.source(sizes, across, v_ref)
        source_unit = self.device(sizes.follower, sizes.mirror_l)
        found = {"out": out, "current": current, "across": across, "v_ref": v_ref,
                 "saturated": self.saturated(sizes, v_ref), "vgs": vgs}
        if vds >= mf.vds[0] and vgs >= 0:
            found["gm"] = mf.at("gm_id", vds, vgs) * current
            found["gds"] = mf.at("gds_id", vds, vgs) * current
            found["cgg"] = mf.at("cgg_w", vds, vgs) * sizes.mf_w
            found["cgd"] = mf.at("cgd_w", vds, vgs) * sizes.mf_w
            # the length step is per instance; the width step is spread over the whole width
            found["dvgs_dl"] = -mf.at("dlnid_dl", vds, vgs) / mf.at("gm_id", vds, vgs)
            found["dvgs_dw"] = -mf.at("dlnid_dw", vds, vgs) * WIDTH_UM / sizes.mf_w / mf.at("gm_id", vds, vgs)
        if across >= source_unit.vds[0]:
            found["gds_source"] = source_unit.at("gds_id", across, v_ref) * current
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
        return sizes.mf_w * greatest({vgs: mf.at("cgg_w", mf.vds[0], vgs) for vgs in mf.vgs})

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
        device = self.device(kind, length)
        steps = np.linspace(0.0, vgs_on, 34)
        off = device.at_rail("cgg_w", vsb, 0.0)
        above = [device.at_rail("cgg_w", vsb, v) - off for v in steps]
        charge = width * float(np.sum((np.array(above[1:]) + np.array(above[:-1])) / 2 * np.diff(steps)))
        return charge, width * device.at_rail("cgd_w", vsb, 0.0)

    def switch_charges(self, sizes: Sizes, level: float) -> dict:
        q_n, c_n = self.channel("nmos", sizes.switch_w, SWITCH_L["nmos"], level, self.vdd - level)
        q_p, c_p = self.channel("pmos", sizes.switch_w, SWITCH_L["pmos"], self.vdd - level, level)
        return {"q_n": q_n, "c_n": c_n, "q_p": q_p, "c_p": c_p}

    def conductance(self, sizes: Sizes, level: float) -> float:
        n = self.device("nmos", SWITCH_L["nmos"])
        p = self.device("pmos", SWITCH_L["pmos"])
        return sizes.switch_w * (n.at_rail("id_w", level, self.vdd - level)
                                 + p.at_rail("id_w", self.vdd - level, level)) / VSB_VDS

    def leakage_current(self, table: tables.Table, sizes: Sizes, held: float, vin: float) -> float:
        """Current into ST from both write switches and both dummies, A, positive raises ST."""
        total = 0.0
        for device, width in (("nmos", sizes.switch_w), ("pmos", sizes.switch_w)):
            total += width * table.at("i_node_a", device=device, mode="off", l_um=SWITCH_L[device],
                                      v_held=held, v_in=vin)
        for device in ("nmos", "pmos"):
            total += sizes.dummy_w * table.at("i_node_a", device=device, mode="dummy",
                                              l_um=SWITCH_L[device], v_held=held)
        return total

    # ---------------------------------------------------------------- all rows
    def evaluate(self, sizes: Sizes, measured: dict) -> tuple[dict, dict]:
        """Figures of every row in the row's own unit, and the quantities behind them."""
        points = [self.follower(sizes, level) for level in LEVELS]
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

        # droop at 85 C with the held cell selected, ST at its own level
        cases = {(INPUT_V[0], INPUT_V[1]), (INPUT_V[1], INPUT_V[0])}
        leaks = {case: self.leakage_current(self.hot, sizes, *case) for case in sorted(cases)}
        droops = {case: equations.droop(leak, HOLD_S, cs) for case, leak in leaks.items()}
        figures["droop"] = greatest({case: abs(value) for case, value in droops.items()})
        detail["droop_06_mv"] = droops[(INPUT_V[0], INPUT_V[1])] * 1e3
        detail["droop_24_mv"] = droops[(INPUT_V[1], INPUT_V[0])] * 1e3
        detail["leak_pa"] = greatest({case: abs(value) for case, value in leaks.items()}) * 1e12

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
        g_on = least({level: self.conductance(sizes, level) for level in LEVELS})
        write = c_st / g_on * math.log((INPUT_V[1] - INPUT_V[0]) / ERROR_V)
        detail["write_us"] = write * 1e6
        detail["select_drop_mv"] = self.select_drop(sizes, low["current"]) * 1e3

        # supply, noise, write-and-read, area
        currents = {level: point["current"] for level, point in zip(LEVELS, points)}
        figures["current"] = IBIAS_A + greatest(currents)
        figures["noise"] = equations.sampled_noise(c_st, LOAD_F, self.corner.temp)
        own = greatest({case: abs(self.leakage_current(self.leakage, sizes, *case)) for case in sorted(cases)})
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
        volts, amps = [], []
        for out in np.linspace(start, stop, 24):
            # MF and the select switch in series share one current
            def excess(drain):
                return select.current(sizes.ms_w, drain, self.vdd) - mf.current(sizes.mf_w, out - drain,
                                                                                out - INPUT_V[0])
            drain = _bisect(excess, 0.0, out, steps=30)
            pulled = mf.current(sizes.mf_w, out - drain, out - INPUT_V[0])
            net = pulled - self.source(sizes, self.vdd - out, v_ref)
            if net <= 0:
                raise SizingError(f"{self.name}: the follower cannot pull OUT down past {out:.3f} V")
            volts.append(out)
            amps.append(net)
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


# ------------------------------------------------------------------------------
# sizing
# ------------------------------------------------------------------------------

class Sizer:
    def __init__(self, limits=spice.LIMITS, root=tables.ROOT):
        self.rows = {row.name: row for row in rows(limits)}
        self.corners = {name: Corner(corner, root) for name, corner in spice.corners(limits).items()}
        self._measured = {}
        self._evaluated = {}

    def measured(self, sizes: Sizes) -> dict:
        from arasize.layout.aram_cell import measure
        key = (sizes.switch_w, sizes.mf_l, sizes.mf_ng, sizes.ms_w)
        if key not in self._measured:
            self._measured[key] = measure(to_json(sizes, {}, {}))
        return self._measured[key]

    def evaluate(self, sizes: Sizes) -> tuple[dict, dict]:
        if sizes not in self._evaluated:
            figures, details = {}, {}
            measured = self.measured(sizes)
            for name, corner in self.corners.items():
                figures[name], details[name] = corner.evaluate(sizes, measured)
            self._evaluated[sizes] = (figures, details)
        return self._evaluated[sizes]

    def margins(self, sizes: Sizes, names) -> dict:
        figures, _ = self.evaluate(sizes)
        found = {}
        for name in names:
            if name not in self.rows:
                continue
            values = {corner: figures[corner][name] for corner in figures}
            found[name] = judge(self.rows[name], values)["margin"]
        return found

    def holds(self, sizes: Sizes, names) -> bool:
        return all(value >= MARGIN for value in self.margins(sizes, names).values())

    def time_margin(self, sizes: Sizes, key: str) -> float:
        _, details = self.evaluate(sizes)
        return least({corner: SETTLE_S * 1e6 / detail[key] for corner, detail in details.items()})

    def headroom(self, sizes: Sizes) -> dict:
        return {name: self.corners[name].headroom(sizes) for name in HEADROOM_AT if name in self.corners}

    # ---------------------------------------------------------------- steps
    def _first(self, candidates, test, message: str):
        for sizes in candidates:
            if test(sizes):
                return sizes
        raise SizingError(message)

    def size_switch(self, sizes: Sizes) -> Sizes:
        def test(candidate):
            _, details = self.evaluate(candidate)
            return all(STROBE_S * 1e6 / detail["write_us"] >= MARGIN for detail in details.values())
        return self._first([replace(sizes, switch_w=w) for w in SWITCH_W], test,
                           f"writeread: no write gate of up to {SWITCH_W[-1]:g} um settles ST to 1 mV "
                           f"within {MARGIN:g} times the {STROBE_S * 1e6:g} us strobe")

    def size_capacitor(self, sizes: Sizes) -> Sizes:
        rows = ("droop", "pedestal", "writeread")
        largest = replace(sizes, unit_pf=UNIT_PF[-1])
        return self._first([replace(sizes, unit_pf=unit) for unit in UNIT_PF],
                           lambda candidate: self.holds(candidate, rows),
                           f"{self._failing(largest, rows)}: no storage capacitor of up to "
                           f"{UNITS * UNIT_PF[-1]:g} pF meets its limit with a margin of {MARGIN:g}")

    def size_mirror(self, sizes: Sizes) -> Sizes:
        """The fewest output units, then the least gate area of unit, that keep the current
        within HEADROOM at the top of the range and settle both edges with a margin.

        A longer or wider unit keeps more headroom but slows the gate's return from the
        kick that each edge at OUT gives it, so the search runs over both.
        """
        shapes = sorted(((w * length, length, w) for length in MIRROR_L for w in MIRROR_W))

        def headroom(candidate):
            try:
                drops = self.headroom(candidate)
            except SizingError:
                # the follower's point leaves the tables' VDS grid: the source has no room
                return False
            return all(equations.headroom_holds(point["drop"], HEADROOM) for point in drops.values())

        def settles(candidate):
            return (self.time_margin(candidate, "rise_us") >= MARGIN
                    and self.time_margin(candidate, "fall_us") >= MARGIN
                    and self.holds(candidate, ("current", "inl", "gain")))
        candidates = [replace(sizes, mirror_units=units, mirror_l=length, mirror_w=w)
                      for units in MIRROR_UNITS for _, length, w in shapes]
        return self._first(candidates, lambda candidate: headroom(candidate) and settles(candidate),
                           f"settle_rise: no mirror of up to {MIRROR_UNITS[-1]} units of "
                           f"{' / '.join(f'{length:g}' for length in MIRROR_L)} um length and up to "
                           f"{MIRROR_W[-1]:g} um width keeps the current within {HEADROOM:.0%} at "
                           f"{' and '.join(HEADROOM_AT)}, settles to 1 mV within 1 us with a margin of "
                           f"{MARGIN:g} and meets the current, inl and gain rows")

    def size_follower(self, sizes: Sizes) -> Sizes:
        rows = ("offset", "inl", "gain")
        passing = []
        for length in MF_LENGTHS:
            for fingers in MF_FINGERS:
                candidate = replace(sizes, mf_l=length, mf_ng=fingers)
                try:
                    passes = self.holds(candidate, rows) and self.time_margin(candidate, "rise_us") >= MARGIN
                except SizingError:
                    # a follower or mirror point off the tables' grid has no room to work
                    passes = False
                if passes:
                    passing.append((candidate.mf_w * length, length, fingers, candidate))
                    break
        if not passing:
            largest = replace(sizes, mf_l=MF_LENGTHS[-1], mf_ng=MF_FINGERS[-1])
            raise SizingError(f"{self._failing(largest, rows)}: no follower input of up to "
                              f"{MF_FINGERS[-1] * MF_FINGER_W:g} um meets its limit with a margin "
                              f"of {MARGIN:g}")
        return min(passing)[-1]

    def size_select(self, sizes: Sizes) -> Sizes:
        def test(candidate):
            _, details = self.evaluate(candidate)
            return all(detail["select_drop_mv"] <= MS_DROP_V * 1e3 for detail in details.values())
        return self._first([replace(sizes, ms_w=w) for w in MS_W], test,
                           f"inl: no select switch of up to {MS_W[-1]:g} um keeps its on-voltage under "
                           f"{MS_DROP_V * 1e3:g} mV at the follower current")

    def _failing(self, sizes: Sizes, names) -> str:
        margins = self.margins(sizes, names)
        return worst(margins, "min") if margins else names[0]

    def size(self, start: Sizes = Sizes()) -> Sizes:
        sizes = start
        for _ in range(PASSES):
            before = sizes
            sizes = self.size_switch(sizes)
            sizes = self.size_select(sizes)
            sizes = self.size_mirror(sizes)
            sizes = self.size_follower(sizes)
            sizes = self.size_capacitor(sizes)
            if sizes == before:
                break
        else:
            raise SizingError(f"the sizes did not settle in {PASSES} passes")
        self.check(sizes)
        return sizes

    def check(self, sizes: Sizes):
        figures, _ = self.evaluate(sizes)
        short = []
        for name, row in self.rows.items():
            if row.stretch or name == "crosstalk":
                continue
            verdict = judge(row, {corner: figures[corner][name] for corner in figures})
            if verdict["margin"] < MARGIN:
                short.append(f"{name} {verdict['value']:.4g} {row.unit} at {verdict['worst']} "
                             f"(margin {verdict['margin']:.2f})")
        for name, key in (("settle_rise", "rise_us"), ("settle_fall", "fall_us")):
            if name in self.rows and self.time_margin(sizes, key) < MARGIN:
                short.append(f"{name} time to 1 mV (margin {self.time_margin(sizes, key):.2f})")
        if short:
            raise SizingError(f"the sizes miss a margin of {MARGIN:g}: " + "; ".join(short))

    # ---------------------------------------------------------------- follower choice
    def choice(self, sizes: Sizes) -> dict:
        """Both follower kinds at the chosen sizes, each with its headroom and verdict."""
        found = {}
        for kind in ("pmos", "nmos"):
            drops = self.headroom(replace(sizes, follower=kind))
            name = worst({corner: point["drop"] for corner, point in drops.items()}, "max")
            point = drops[name]
            holds = equations.headroom_holds(point["drop"], HEADROOM)
            found[kind] = {"holds": holds, "corner": name, "drop": point["drop"], "level_v": point["level_v"],
                           "out_v": point["out_v"]}
        return found


# ------------------------------------------------------------------------------
# sizes file
# ------------------------------------------------------------------------------

def _round(value, digits=4):
    if value is None:
        return None
    if isinstance(value, float):
        if not math.isfinite(value):
            return None
        return float(f"{value:.{digits}g}")
    return value


def to_json(sizes: Sizes, report: dict, choice: dict) -> dict:
    data = {
        "source": f"generated by `{COMMAND}` (arasize/size.py) from tables/ and "
                  "signoff/aram8.limits.toml; do not edit",
        "kit": KIT,
        "block": {"cells": CELLS, "supply_v": 3.3, "load_pf": LOAD_F * 1e12, "ibias_ua": IBIAS_A * 1e6},
        "storage": {"cs_pf": _round(UNITS * sizes.unit_pf), "units_per_cell": UNITS, "unit_pf": sizes.unit_pf},
        "devices": sizes.devices(),
    }
    if choice:
        data["follower"] = {kind: {key: _round(value) for key, value in entry.items()}
                            for kind, entry in choice.items()}
    if report:
        data["margin"] = MARGIN
        data["rows"] = report["rows"]
        data["corners"] = report["corners"]
    return data


def from_json(data: dict) -> Sizes:
    """Sizes of a sizes file, which must be exactly what arasize size would write for them."""
    devices = data.get("devices", {})
    try:
        sizes = Sizes(unit_pf=data["storage"]["unit_pf"], switch_w=devices["MWN"]["w_um"],
                      mf_l=devices["MF"]["l_um"], mf_ng=devices["MF"]["ng"], ms_w=devices["MS"]["w_um"],
                      mirror_w=devices["MBO"]["w_um"], mirror_l=devices["MBO"]["l_um"],
                      mirror_units=devices["MBO"]["units"],
                      follower="pmos" if devices["MF"]["model"] == "sg13_hv_pmos" else "nmos")
    except (KeyError, TypeError) as error:
        raise SizingError(f"sizes file has no {error}") from None
    if sizes.devices() != devices:
        raise SizingError("sizes file devices are not those of arasize size for its own sizes")
    return sizes


def report(sizer: Sizer, sizes: Sizes) -> dict:
    figures, details = sizer.evaluate(sizes)
    found = {}
    for name, row in sizer.rows.items():
        values = {corner: figures[corner][name] for corner in figures
                  if row.corners is None or corner in row.corners}
        entry = {"unit": row.unit, "min": row.low, "max": row.high, "stretch": row.stretch,
                 "corners": {corner: _round(value) for corner, value in values.items()}}
        if any(value is None for value in values.values()):
            entry.update(worst=None, margin=None, note="no closed form; the schematic's models hold no "
                                                       "source-drain capacitance (design review R8)")
        else:
            verdict = judge(row, values)
            entry.update(worst=verdict["worst"], margin=_round(verdict["margin"], 3))
            if name in ("settle_rise", "settle_fall"):
                key = "rise_us" if name == "settle_rise" else "fall_us"
                times = {corner: details[corner][key] for corner in details}
                slow = worst(times, "max")
                entry.update(time_us={corner: _round(value) for corner, value in times.items()},
                             time_worst=slow, margin=_round(SETTLE_S * 1e6 / times[slow], 3),
                             note="margin on the time to 1 mV against 1 us; the residue at 1 us "
                                  "lies too close to zero to size by")
            if name == "droop":
                entry["note"] = "at 85 C at each process corner, the held cell selected"
        found[name] = entry
    corners = {corner: {key: _round(value) for key, value in detail.items()}
               for corner, detail in details.items()}
    return {"rows": found, "corners": corners}


def write(data: dict, out=OUT) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=2) + "\n")
    return out


def table_text(data: dict) -> str:
    lines = [f"{'row':<12} {'limit':>14} {'prediction':>12} {'unit':<5} {'worst':<8} {'margin':>7}"]
    for name, entry in data["rows"].items():
        bounds = []
        if entry["min"] is not None:
            bounds.append(f">= {entry['min']:g}")
        if entry["max"] is not None:
            bounds.append(f"<= {entry['max']:g}")
        if entry["worst"] is None:
            lines.append(f"{name:<12} {' '.join(bounds):>14} {'none':>12} {entry['unit']:<5} {'-':<8} {'-':>7}")
            continue
        value = entry["corners"][entry["worst"]]
        note = " stretch" if entry["stretch"] else ""
        if "time_worst" in entry:
            # the residue at 1 us at its own worst corner; the margin is that of the time to 1 mV,
            # printed on the next line with the corner where the time is longest
            slow = entry["time_worst"]
            lines.append(f"{name:<12} {' '.join(bounds):>14} {value:>12.4g} {entry['unit']:<5} "
                         f"{entry['worst']:<8} {'-':>7}{note}")
            lines.append(f"{'  to 1 mV':<12} {'<= ' + format(SETTLE_S * 1e6, 'g'):>14} "
                         f"{entry['time_us'][slow]:>12.4g} {'us':<5} {slow:<8} {entry['margin']:>7.2f}")
            continue
        lines.append(f"{name:<12} {' '.join(bounds):>14} {value:>12.4g} {entry['unit']:<5} "
                     f"{entry['worst']:<8} {entry['margin']:>7.2f}{note}")
    return "\n".join(lines)


def size(out=OUT, limits=spice.LIMITS, root=tables.ROOT, echo=print) -> Path:
    sizer = Sizer(limits, root)
    try:
        sizes = sizer.size()
    except EquationError as error:
        raise SizingError(str(error)) from None
    choice = sizer.choice(sizes)
    if not choice[sizes.follower]["holds"]:
        raise SizingError(f"the {sizes.follower} follower fails headroom")
    for kind, entry in choice.items():
        verdict = "kept" if entry["holds"] else "rejected"
        side = "top" if entry["level_v"] > 1.5 else "bottom"
        echo(f"follower {kind}: {verdict}, the current source loses {entry['drop']:.1%} at {entry['corner']} "
             f"for a {entry['level_v']:g} V sample at the {side} of the range, OUT {entry['out_v']:.3f} V "
             f"(limit {HEADROOM:.0%})")
    data = to_json(sizes, report(sizer, sizes), choice)
    path = write(data, out)
    echo(table_text(data))
    return path
