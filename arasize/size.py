# ==============================================================================
# size.py   closed-form sizing of ARAM8 from the tables
# ==============================================================================

import json
import math
from dataclasses import replace
from pathlib import Path

from arasize import capacitor, equations, spice, tables
from arasize.equations import EquationError, worst
from arasize.kit import KIT

# per-corner physics, re-exported for the callers of size
from arasize.physics import (
    ALPHA, CAP_GAP_UM, CAP_RING_UM, CELLS, DEVICE_EDGE, DUMMY_RATIO, ERROR_V, GRID_TOLERANCE, GRID_UM, HEADROOM,
    HEADROOM_AT, HOLD_S, IBIAS_A, IDEAL, INPUT_V, INVERTER, LENGTH_TOLERANCE, LEVELS, LOAD_F, MARGIN, MF_FINGER_W,
    MF_FINGERS, MF_LENGTHS, MIRROR_L, MIRROR_UNITS, MIRROR_W, MS_DROP_V, MS_W, PASSES, PATTERN_S, ROUTING,
    ROW_UNITS, SD_UM, SETTLE_S, STROBE_S, SWITCH_L, SWITCH_W, UNIT_PF, UNITS, Corner, Device, Row, Sizes,
    SizingError, _bisect, area_um2, greatest, judge, least, margin, rows,
)

OUT     = Path("design/aram8.json")
COMMAND = "arasize size"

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
        key = (sizes.switch_w, sizes.mf_l, sizes.mf_ng, sizes.mf_finger_w, sizes.ms_w)
        if key not in self._measured:
            self._measured[key] = measure(to_json(sizes, {}, {}))
        return self._measured[key]

    def evaluate(self, sizes: Sizes) -> tuple[dict, dict]:
        if sizes not in self._evaluated:
            sizes.drawable()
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
                              f"{MF_FINGERS[-1] * sizes.mf_finger_w:g} um meets its limit with a margin "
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
                      mf_l=devices["MF"]["l_um"], mf_ng=devices["MF"]["ng"],
                      mf_finger_w=devices["MF"]["w_um"] / devices["MF"]["ng"], ms_w=devices["MS"]["w_um"],
                      mirror_w=devices["MBO"]["w_um"], mirror_l=devices["MBO"]["l_um"],
                      mirror_units=devices["MBO"]["units"],
                      follower="pmos" if devices["MF"]["model"] == "sg13_hv_pmos" else "nmos")
    except (KeyError, TypeError) as error:
        raise SizingError(f"sizes file has no {error}") from None
    except ZeroDivisionError:
        raise SizingError("sizes file gives MF no fingers") from None
    if sizes.devices() != devices:
        raise SizingError("sizes file devices are not those of arasize size for its own sizes")
    try:
        sizes.drawable()
    except SizingError as error:
        raise SizingError(f"sizes file devices are not those of arasize size: {error}") from None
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
                entry["note"] = ("at 85 C at each process corner, the held cell selected; the larger of the "
                                 "pre-layout and post-layout model modes, with the drawn junctions on ST")
        found[name] = entry
    # per-level pedestal lists stay out of the file
    corners = {corner: {key: _round(value) for key, value in detail.items() if not isinstance(value, list)}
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
        if name == "droop":
            lines += mode_lines(data, entry)
    return "\n".join(lines)


def mode_lines(data: dict, entry: dict) -> list[str]:
    """The droop of each model mode at its own worst corner, under the row, which takes the larger."""
    lines = []
    for mode, label in (("pre", "  pre-layout"), ("post", "  post-layout")):
        key = f"droop_{mode}_mv"
        values = {corner: data["corners"][corner].get(key) for corner in entry["corners"]}
        missing = [corner for corner, value in values.items() if value is None]
        if missing:
            raise SizingError(f"the sizes give no {key} at {missing[0]}")
        corner = worst({name: abs(value) for name, value in values.items()}, "max")
        lines.append(f"{label:<27} {abs(values[corner]):>12.4g} {entry['unit']:<5} {corner:<8} {'-':>7}")
    return lines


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
