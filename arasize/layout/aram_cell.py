# ==============================================================================
# aram_cell.py   sample cell: switches, WR buffers, follower and select
# ==============================================================================

import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from arasize.layout.primitives import (
    COLUMN_METAL, CONT, DBU, CONT_GATE, FOOT_CLEAR, HEAD_CLEAR, METAL1_SPACE, METAL_END, METAL_SPACE, METAL_WIDTH,
    CUTS, NWELL_NTAP, NWELL_PTAP, PSD_GATE, PSD_PACTIV, RING, SIDE_CLEAR, VIA, LayoutError, Placed, Ring, box, cut,
    draw, fit, guard_ring, insert, label, mos, snap,
)

NAME = "aram_cell"

# Devices as (left contact column net, gate net, right contact column net, body).
# With several fingers the contact columns take the left and right nets in turn.
NETS = {
    "MS":   ("DF",  "SEL", "VSS", "VSS"),
    "MIN1": ("WRB", "WR",  "VSS", "VSS"),
    "MIN2": ("VSS", "WRB", "WRD", "VSS"),
    "MWN":  ("VIN", "WRD", "ST",  "VSS"),
    "MDN":  ("ST",  "WRB", "ST",  "VSS"),
    "MIP1": ("WRB", "WR",  "VDD", "VDD"),
    "MIP2": ("VDD", "WRB", "WRD", "VDD"),
    "MWP":  ("VIN", "WRB", "ST",  "VDD"),
    "MDP":  ("ST",  "WRD", "ST",  "VDD"),
    "MF":   ("OUT", "ST",  "DF",  "OUT"),
}
NMOS_ROW = ["MS", "MIN1", "MIN2", "MWN", "MDN"]
PMOS_ROW = ["MIP1", "MIP2", "MWP", "MDP"]
PARTNER  = {"MIP1": "MIN1", "MIP2": "MIN2", "MWP": "MWN", "MDP": "MDN"}

# Metal3 tracks between the switch rows, bottom first. Where a column meets one
# track from the NMOS row and another from the PMOS row, the NMOS track must be
# the lower one, which is why WRD (gate of MWN) sits under WRB (gate of MWP).
# ST has no track: every coupling onto a held ST stays, so ST runs as one
# Metal2 trunk crossing the tracks, and each row's ST columns are joined on
# Metal1 at the devices' feet, away from the gate lines.
TRACKS = ["WRD", "VIN", "WR", "WRB"]
TOP_PINS = ["SEL", "WR", "ST"]
STORAGE_PAIRS = [["MWN", "MDN"], ["MWP", "MDP"]]

# ThickGateOx ends at the cell edge, so TGO.a, not Act.b, sets the ptap ring margin.
EDGE_MARGIN = 0.30     # ptap ring to the left and right cell edges
WELL_MARGIN = 0.90     # NWell to the top and bottom cell edges, half of NW.b1, so cells stack either way up
TRACK_PITCH = METAL_WIDTH + METAL_SPACE
LANDING     = VIA / 2 + METAL_END
METAL_AREA  = 0.144    # Mn.d
WIDE_SPACE  = 0.24     # Mn.e, beside a line over 0.39 um wide
SEARCH      = 40       # columns tried for each PMOS device


# ------------------------------------------------------------------------------
# Metal2 lanes
# ------------------------------------------------------------------------------

@dataclass
class Route:
    column: int
    low: float
    high: float
    net: str
    cuts: list = field(default_factory=list)    # (layer, y)


class Lanes:
    """Vertical Metal2 on the column grid, one net for each stretch of a column."""

    def __init__(self):
        self.used = defaultdict(list)

    def fits(self, route: Route) -> bool:
        return all(route.net == net or route.low >= high + METAL_SPACE or route.high <= low - METAL_SPACE
                   for low, high, net in self.used[route.column])

    def take(self, route: Route):
        if not self.fits(route):
            raise LayoutError(f"Metal2 of {route.net} meets another net in column {route.column}")
        self.used[route.column].append((route.low, route.high, route.net))


def stretch(low: float, high: float) -> tuple[float, float]:
    """Lengthen a 0.2 um line about its middle to the Mn.d area."""
    least = METAL_AREA / METAL_WIDTH
    if high - low >= least:
        return snap(low), snap(high)
    middle = (low + high) / 2
    return snap(middle - least / 2 - 0.0025), snap(middle + least / 2 + 0.0025)


# ------------------------------------------------------------------------------
# sizes
# ------------------------------------------------------------------------------

def finger(sizes: dict, name: str) -> tuple[str, float, float, int]:
    """Model, drawn finger width, length and finger count of one device."""
    entry = sizes["devices"].get(name)
    if entry is None:
        raise LayoutError(f"the sizes file has no device {name}, which aram_cell needs")
    wanted = "sg13_hv_nmos" if name in NMOS_ROW else "sg13_hv_pmos"
    if entry["model"] != wanted:
        raise LayoutError(f"{name} must be an {wanted}, the sizes file has {entry['model']}")
    fingers = entry["ng"]
    width = snap(entry["w_um"] / fingers)
    if abs(width * fingers - entry["w_um"]) > 1e-6:
        raise LayoutError(f"{name} width {entry['w_um']} um in {fingers} fingers is off the 0.005 um grid")
    return wanted, width, float(entry["l_um"]), fingers


def column_net(name: str, column: int) -> str:
    left, _, right, _ = NETS[name]
    return left if column % 2 == 0 else right


def row_body(names: list[str]) -> str:
    """The one body net of a row, which its ring ties."""
    bodies = {NETS[name][3] for name in names}
    if len(bodies) != 1:
        raise LayoutError(f"{', '.join(names)} share a ring but have the bodies {', '.join(sorted(bodies))}")
    return bodies.pop()


# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------

class Floorplan:
    """Row heights, the column grid of the switch rows and the Metal2 routes."""

    def __init__(self, layout, sizes: dict):
        shape = {name: finger(sizes, name) for name in NMOS_ROW + PMOS_ROW + ["MF"]}

        # One gate pitch for both switch rows keeps their columns on a common grid.
        longest = max(shape[name][2] for name in NMOS_ROW + PMOS_ROW)
        pitch = math.ceil((longest + 2 * CONT_GATE + CONT) / 0.01 - 1e-6) * 0.01
        self.half = snap(max(pitch, 2 * TRACK_PITCH) / 2)
        self.devices = {name: mos(layout, *entry, pitch=None if name == "MF" else 2 * self.half,
                                  body=NETS[name][3]) for name, entry in shape.items()}
        if row_body(NMOS_ROW) != "VSS":
            raise LayoutError("the NMOS row must sit on the substrate, VSS")
        self.fingers = {name: entry[3] for name, entry in shape.items()}

        # row edges, bottom up
        widest_n = max(shape[name][1] for name in NMOS_ROW)
        widest_p = max(shape[name][1] for name in PMOS_ROW)
        rows = {"mf_ring": WELL_MARGIN + NWELL_NTAP + RING}
        rows["mf_edge"] = rows["mf_ring"] + FOOT_CLEAR + shape["MF"][1]
        rows["mf_ring_top"] = rows["mf_edge"] + HEAD_CLEAR
        rows["ptap"] = rows["mf_ring_top"] + RING + NWELL_NTAP + NWELL_PTAP + RING
        rows["n_edge"] = rows["ptap"] + FOOT_CLEAR + widest_n
        rows["ptap_top"] = rows["n_edge"] + HEAD_CLEAR
        rows["ntap"] = rows["ptap_top"] + RING + NWELL_PTAP + NWELL_NTAP + RING
        rows["p_edge"] = rows["ntap"] + HEAD_CLEAR
        rows["ntap_top"] = rows["p_edge"] + widest_p + FOOT_CLEAR
        rows["top"] = rows["ntap_top"] + RING + NWELL_NTAP + WELL_MARGIN
        # Top pins stop half of Mn.b short of the edge, so that two cells
        # stacked top to top keep their pins apart.
        rows["pin_end"] = rows["top"] - METAL_SPACE / 2
        self.rows = {key: snap(value) for key, value in rows.items()}

        middle = (self.rows["n_edge"] + self.rows["p_edge"]) / 2
        self.track = {net: snap(middle + (n - (len(TRACKS) - 1) / 2) * TRACK_PITCH)
                      for n, net in enumerate(TRACKS)}
        contact = self.devices["MS"].head_y - self.devices["MS"].width
        if (self.track[TRACKS[0]] - TRACK_PITCH < self.rows["n_edge"] + contact
                or self.track[TRACKS[-1]] + TRACK_PITCH > self.rows["p_edge"] - contact):
            raise LayoutError("the Metal3 tracks do not fit between the gate contacts of the switch rows")

        first = self.devices["MS"].columns[0]
        self.origin = snap(EDGE_MARGIN + RING + SIDE_CLEAR + first)
        self.mf = Placed(self.devices["MF"], snap(NWELL_NTAP + RING + SIDE_CLEAR + first),
                         self.rows["mf_edge"], 1)
        self.bus = snap(self.rows["mf_edge"] - shape["MF"][1] / 2)
        self.columns, self.routes, self.lanes = {}, [], Lanes()
        self._route()

    def x(self, column: int) -> float:
        return snap(self.origin + column * self.half)

    def span(self, name: str) -> int:
        return 2 * self.fingers[name]

    def placed(self, name: str, column: int | None = None) -> Placed:
        column = self.columns[name] if column is None else column
        if name in PMOS_ROW:
            return Placed(self.devices[name], self.x(column), self.rows["p_edge"], -1)
        return Placed(self.devices[name], self.x(column), self.rows["n_edge"], 1)

    # ---------------------------------------------------------------- terminals
    def terminals(self, name: str, first: int) -> list[list[Route]]:
        """Metal2 that a switch-row device at column first needs, each item as its alternatives."""
        device, trial = self.devices[name], self.placed(name, first)
        pmos, track, wanted = name in PMOS_ROW, self.track, []

        for index in range(len(device.columns)):
            net, column = column_net(name, index), first + 2 * index
            if net in (device.body, "ST"):
                continue
            if net == "DF":
                y = trial.column_via_y(index, near_head=False)
                wanted.append([Route(column, self.bus - METAL_WIDTH / 2, y + LANDING, net, [("Via1", y)])])
                continue
            y = trial.column_via_y(index)
            low, high = (track[net] - LANDING, y + LANDING) if pmos else (y - LANDING, track[net] + LANDING)
            wanted.append([Route(column, low, high, net, [("Via1", y), ("Via2", track[net])])])

        gate, options, y = NETS[name][1], [], trial.head_y
        for index in range(len(device.gates)):
            column = first + 2 * index + 1
            if gate == "SEL":
                options.append(Route(column, y - LANDING, self.rows["pin_end"], gate, [("Via1", y)]))
            else:
                low, high = (track[gate] - LANDING, y + LANDING) if pmos else (y - LANDING, track[gate] + LANDING)
                options.append(Route(column, low, high, gate, [("Via1", y), ("Via2", track[gate])]))
        wanted.append(options)
        return wanted

    def choose(self, wanted: list[list[Route]]) -> list[Route] | None:
        chosen = []
        for options in wanted:
            fitting = [route for route in options if self.lanes.fits(route)]
            if not fitting:
                return None
            chosen.append(fitting[0])
        return chosen

    def take(self, routes: list[Route]):
        for route in routes:
            self.lanes.take(route)
        self.routes += routes

    # ---------------------------------------------------------------- placement
    def _route(self):
        column = 0
        for name in NMOS_ROW:
            self.columns[name] = column
            chosen = self.choose(self.terminals(name, column))
            if chosen is None:
                raise LayoutError(f"{name} cannot be wired in the NMOS row")
            self.take(chosen)
            column += self.span(name) + 2

        # The ST trunk runs from the follower's gate bar to the top edge in the
        # first ST column of MWN, and MWP is placed with an ST column on it.
        mwn = self.columns["MWN"]
        index = next(index for index in range(self.fingers["MWN"] + 1) if column_net("MWN", index) == "ST")
        self.trunk = mwn + 2 * index
        y = self.placed("MWN").column_via_y(index)
        self.trunk_route = Route(self.trunk, self.mf.head_y - LANDING, self.rows["pin_end"], "ST",
                                 [("Via1", self.mf.head_y), ("Via1", y)])
        self.take([self.trunk_route])

        # VSS and VDD shields right of the trunk, between it and the dummies' gate lines
        for low, high, net in ((self.rows["ptap"] - RING / 2, self.rows["ptap_top"] + RING / 2, "VSS"),
                               (self.rows["ntap"] - RING / 2, self.rows["ntap_top"] + RING / 2, "VDD")):
            self.take([Route(self.trunk + 1, low - LANDING, high + LANDING, net, [("Via1", low), ("Via1", high)])])

        # Each PMOS device starts above its NMOS partner and moves right until its Metal2 is free.
        least = NWELL_NTAP + RING + SIDE_CLEAR + self.devices["MIP1"].columns[0]
        start = max(0, math.ceil((least - self.origin) / self.half - 1e-6))
        for name in PMOS_ROW:
            first = max(start, self.columns[PARTNER[name]])
            candidates = range(first, first + SEARCH)
            if name == "MWP":
                candidates = [self.trunk - 2 * index for index in range(self.fingers[name] + 1)
                              if column_net(name, index) == "ST" and self.trunk - 2 * index >= start]
            for column in candidates:
                chosen = self.choose(self.terminals(name, column))
                if chosen is not None:
                    break
            else:
                raise LayoutError(f"{name} finds no free columns in the PMOS row")
            self.columns[name] = column
            self.take(chosen)
            start = column + self.span(name) + 2
        mwp = self.placed("MWP")
        self.trunk_route.cuts.append(("Via1", mwp.column_via_y((self.trunk - self.columns["MWP"]) // 2)))

        # WR rises from its track to the top edge
        last = max(self.columns[name] + self.span(name) for name in self.columns)
        column = self.columns["MIN1"] + 1
        for other in sorted(range(last + 1), key=lambda other: (abs(other - column), other)):
            route = Route(other, self.track["WR"] - LANDING, self.rows["pin_end"], "WR", [("Via2", self.track["WR"])])
            if self.lanes.fits(route):
                self.take([route])
                break
        else:
            raise LayoutError("no free column takes the WR pin to the top edge")

    # ---------------------------------------------------------------- outline
    def width(self) -> float:
        end = self.devices["MS"].columns[0]
        last_n = max(self.x(self.columns[name] + self.span(name)) for name in NMOS_ROW)
        last_p = max(self.x(self.columns[name] + self.span(name)) for name in PMOS_ROW)
        mf_right = self.mf.column_x(len(self.mf.device.columns) - 1)
        needed = max(last_n + end + SIDE_CLEAR + RING + EDGE_MARGIN,
                     last_p + end + SIDE_CLEAR + RING + NWELL_NTAP,
                     mf_right + end + SIDE_CLEAR + RING + NWELL_NTAP,
                     self.x(max(route.column for route in self.routes)) + TRACK_PITCH)
        return snap(math.ceil(needed / 0.01 - 1e-6) * 0.01)


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------

def follower_well(plan: Floorplan, width: float) -> db.DBox:
    """The NWell of MF, which sits on OUT: the follower ring with its NW.e1 enclosure."""
    rows = plan.rows
    return box(0, rows["mf_ring"] - RING - NWELL_NTAP, width, rows["mf_ring_top"] + RING + NWELL_NTAP)


def measure(sizes: dict) -> dict:
    """Outline, follower well and junctions on ST of the cell as it would be drawn, um and um2."""
    layout = db.Layout()
    layout.dbu = DBU
    plan = Floorplan(layout, sizes)
    width = plan.width()
    well = follower_well(plan, width)
    found = {"width_um": width, "height_um": plan.rows["top"],
             "well_area_um2": well.width() * well.height(),
             "well_perimeter_um": 2 * (well.width() + well.height())}

    # source and drain islands on ST, from a drawn copy
    from arasize import junctions
    drawn = db.Layout()
    drawn.dbu = DBU
    found["st_junctions"] = [junction.as_dict() for junction in junctions.on_net(draw_cell(drawn, sizes), "ST")]
    return found


def draw_cell(layout, sizes: dict) -> db.Cell:
    plan = Floorplan(layout, sizes)
    rows, width, height = plan.rows, plan.width(), plan.rows["top"]
    cell = layout.create_cell(NAME)

    # devices
    for name in NMOS_ROW + PMOS_ROW:
        insert(cell, plan.placed(name))
    insert(cell, plan.mf)

    # rings, wells and markers
    mf_ring = guard_ring(layout, "ntap", box(NWELL_NTAP + RING, rows["mf_ring"],
                                             width - NWELL_NTAP - RING, rows["mf_ring_top"]))
    ptap = guard_ring(layout, "ptap", box(EDGE_MARGIN + RING, rows["ptap"],
                                          width - EDGE_MARGIN - RING, rows["ptap_top"]))
    ntap = guard_ring(layout, "ntap", box(NWELL_NTAP + RING, rows["ntap"],
                                          width - NWELL_NTAP - RING, rows["ntap_top"]))
    for ring in (mf_ring, ptap, ntap):
        cell.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    draw(cell, "NWell", follower_well(plan, width))
    draw(cell, "NWell", box(0, ntap.outer.bottom - NWELL_NTAP, width, ntap.outer.top + NWELL_NTAP))
    draw(cell, "ThickGateOx", box(0, 0, width, height))
    draw(cell, "prBoundary", box(0, 0, width, height))

    # One pSD over the whole PMOS row, so that neighbours leave no gap under pSD.b.
    pmos = [plan.placed(name).activ for name in PMOS_ROW]
    draw(cell, "pSD", box(min(area.left for area in pmos) - PSD_PACTIV, rows["p_edge"] - PSD_GATE,
                          max(area.right for area in pmos) + PSD_PACTIV,
                          max(area.top for area in pmos) + PSD_GATE))

    # Contact columns on the body net run on Metal1 to their ring, whose side is that net's strap.
    straps = {row_body(NMOS_ROW): ptap.side("bottom"), row_body(PMOS_ROW): ntap.side("top")}
    for name in NMOS_ROW + PMOS_ROW:
        device = plan.placed(name)
        body = device.device.body
        for index in range(len(device.device.columns)):
            if column_net(name, index) != body:
                continue
            side, column_x, foot = straps[body], device.column_x(index), device.foot(index)
            reach = side.bottom if device.facing > 0 else side.top
            draw(cell, "Metal1", box(column_x - COLUMN_METAL / 2, min(foot, reach),
                                     column_x + COLUMN_METAL / 2, max(foot, reach)))

    for net, side in straps.items():
        draw(cell, "Metal1", box(0, side.bottom, width, side.top))
        label(cell, "Metal1", net, box(0, side.bottom, 2 * RING, side.top))

    for pair in STORAGE_PAIRS:
        _storage_strap(cell, plan, pair)

    bus = _out_bus(cell, plan, mf_ring, width)
    _well_tie(cell, mf_ring, bus)
    _wire(cell, plan, width)
    return cell


def _out_bus(cell, plan: Floorplan, ring: Ring, width: float) -> db.DBox:
    """Metal2 OUT bus over the follower ring's bottom side, which the source columns of MF reach by Via1."""
    mf = plan.mf
    sources = [index for index in range(len(mf.device.columns)) if column_net("MF", index) == "OUT"]
    feet = [mf.column_via_y(index, near_head=False) for index in sources]
    bus = box(0, ring.side("bottom").bottom, width, max(feet) + LANDING)
    if bus.top + WIDE_SPACE > plan.bus - METAL_WIDTH / 2:
        raise LayoutError("the OUT bus comes within Mn.e of the DF bus")

    draw(cell, "Metal2", bus)
    for index, y in zip(sources, feet):
        cut(cell, "Via1", mf.column_x(index), y)
    label(cell, "Metal2", "OUT", box(0, bus.bottom, 2 * RING, bus.top))
    return bus


def _well_tie(cell, ring: Ring, bus: db.DBox):
    """Via1 row from the follower ring's bottom side up to the OUT bus, the follower well's only tie."""
    side, kind = ring.side("bottom"), CUTS["Metal2"]
    y = side.center().y
    if not (bus.bottom <= y - LANDING and y + LANDING <= bus.top):
        raise LayoutError("the OUT bus does not cover the follower ring's bottom side")
    for x in fit(side.left, side.right, kind.size, kind.space):
        draw(cell, "Via1", box(x, y - kind.size / 2, x + kind.size, y + kind.size / 2))


def _storage_strap(cell, plan: Floorplan, names: list[str]):
    """Metal1 joining the ST columns of a write gate and its dummy beyond their feet."""
    placed = [plan.placed(name) for name in names]
    columns = [(device, index) for device, name in zip(placed, names)
               for index in range(len(device.device.columns)) if column_net(name, index) == "ST"]
    xs = [device.column_x(index) for device, index in columns]
    others = [device.column_x(index) for device, name in zip(placed, names)
              for index in range(len(device.device.columns)) if column_net(name, index) != "ST"]
    if any(min(xs) < x < max(xs) for x in others):
        raise LayoutError(f"a column of another net lies between the ST columns of {' and '.join(names)}")

    facing = placed[0].facing
    feet = [device.foot(index) for device, index in columns]
    edge = min(feet) if facing > 0 else max(feet)
    strap = box(min(xs) - COLUMN_METAL / 2, edge - METAL_WIDTH if facing > 0 else edge,
                max(xs) + COLUMN_METAL / 2, edge if facing > 0 else edge + METAL_WIDTH)
    draw(cell, "Metal1", strap)
    for (device, index), x, foot in zip(columns, xs, feet):
        draw(cell, "Metal1", box(x - COLUMN_METAL / 2, min(foot, edge), x + COLUMN_METAL / 2, max(foot, edge)))


def _wire(cell, plan: Floorplan, width: float):
    end, cuts, reach = plan.rows["pin_end"], set(), defaultdict(set)

    # A track that all its lines meet in one column is left out, and they run on through.
    for route in plan.routes:
        reach[route.net] |= {plan.x(route.column) for layer, _ in route.cuts if layer == "Via2"}
    tracks = {net: y for net, y in plan.track.items() if net == "VIN" or len(reach[net]) > 1}

    # Metal2 lines and their cuts
    for route in plan.routes:
        x = plan.x(route.column)
        low, high = stretch(route.low, route.high)
        draw(cell, "Metal2", box(x - METAL_WIDTH / 2, low, x + METAL_WIDTH / 2, high))
        for layer, y in route.cuts:
            if (layer, x, y) not in cuts and (layer != "Via2" or route.net in tracks):
                cuts.add((layer, x, y))
                cut(cell, layer, x, y)

    # Metal3 tracks, VIN as a strap over the whole width
    for net, y in tracks.items():
        left, right = (0, width) if net == "VIN" else stretch(min(reach[net]) - LANDING, max(reach[net]) + LANDING)
        draw(cell, "Metal3", box(left, y - METAL_WIDTH / 2, right, y + METAL_WIDTH / 2))
    vin = plan.track["VIN"]
    label(cell, "Metal3", "VIN", box(0, vin - METAL_WIDTH / 2, 2 * RING, vin + METAL_WIDTH / 2))

    # follower drains on a Metal2 bus that the DF lines of MS come down to
    mf, columns = plan.mf, range(len(plan.mf.device.columns))
    drains = [mf.column_x(index) for index in columns if column_net("MF", index) == "DF"]
    risers = [plan.x(route.column) for route in plan.routes if route.net == "DF"]
    for x in drains:
        cut(cell, "Via1", x, plan.bus)
    draw(cell, "Metal2", box(min(drains + risers) - LANDING, plan.bus - METAL_WIDTH / 2,
                             max(drains + risers) + LANDING, plan.bus + METAL_WIDTH / 2))

    # gate bar of the follower, lengthened when the ST trunk lands beyond it
    bar, trunk = mf.local_box(mf.device.head_metal), plan.x(plan.trunk)
    if not bar.left + LANDING <= trunk <= bar.right - LANDING:
        inside = NWELL_NTAP + RING + METAL1_SPACE + LANDING
        if not inside <= trunk <= width - inside:
            raise LayoutError("the ST trunk lands outside the follower ring")
        draw(cell, "Metal1", box(min(bar.left, trunk - LANDING), bar.bottom,
                                 max(bar.right, trunk + LANDING), bar.top))

    # pins on the top edge
    pinned = set()
    for route in plan.routes:
        if route.net in TOP_PINS and route.high >= end - 1e-6:
            x = plan.x(route.column)
            label(cell, "Metal2", route.net,
                  box(x - METAL_WIDTH / 2, end - 0.5, x + METAL_WIDTH / 2, end))
            pinned.add(route.net)
    if missing := set(TOP_PINS) - pinned:
        raise LayoutError(f"no pin on the top edge for {', '.join(sorted(missing))}")
