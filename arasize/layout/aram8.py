# ==============================================================================
# aram8.py   ARAM8 block: cells, array, bias mirror, rings, pins
# ==============================================================================

import math
from dataclasses import dataclass

import klayout.db as db

from arasize.layout import aram_cell, array
from arasize.layout.array import _draw_region, _region, _slots, _stitch
from arasize.layout.layers import index, table
from arasize.layout.primitives import (
    COLUMN_METAL, CUTS, DBU, FOOT_CLEAR, GRID, HEAD_CLEAR, METAL_END, METAL_SPACE, METAL_WIDTH, NWELL_NTAP,
    PSD_GATE, PSD_PACTIV, RING, SIDE_CLEAR, TGO_ACTIV, VIA, LayoutError, Placed, box, cut, draw, grow, guard_ring,
    insert, label, mos, snap, via_stack,
)

NAME   = "aram8"
CELLS  = 8
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")

# block margins, um
BORDER        = 0.30    # outline to the block ring and the trunks
RING_SPACE    = 0.90    # cell edge to the block ptap ring, NW.f1 with room
LINE          = array.LINE
WIDE_SPACE    = array.WIDE_SPACE
ROUTE_SPACE   = LINE + 2 * WIDE_SPACE + METAL_WIDTH    # two ST lines with a VSS line between
PLANE_START   = 0.30    # cell top edge to the channel's Metal2 plane, above the cells' pin ends
LANDING_START = 0.10    # cell top edge to the WR and SEL landings
LANDING       = (0.29, 0.50)
TRACK_PITCH   = METAL_WIDTH + METAL_SPACE
DEVICE_GAP    = 1.00    # Activ to Activ between mirror units


# ------------------------------------------------------------------------------
# drawn pins of a subcell
# ------------------------------------------------------------------------------

def pins(cell) -> dict[str, tuple[str, db.DBox]]:
    """Each label of a drawn cell as its metal and pin box, in the cell's own um."""
    layout, found = cell.layout(), {}
    for metal in METALS + ("Metal5", "TopMetal1"):
        if f"{metal}.text" not in table() or f"{metal}.pin" not in table():
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(index(layout, metal, "pin")).each()]
        for shape in cell.shapes(index(layout, metal, "text")).each():
            point = db.DPoint(shape.text_dtrans.disp.x, shape.text_dtrans.disp.y)
            inside = [area for area in boxes if area.contains(point)]
            if not inside:
                raise LayoutError(f"label {shape.text_string} of {cell.name} has no pin shape on {metal}")
            found[shape.text_string] = (metal, inside[0])
    return found


# ------------------------------------------------------------------------------
# storage routes
# ------------------------------------------------------------------------------

@dataclass
class StorageRoute:
    cell: int
    pin: float       # x at the array's lower edge
    target: float    # x of the cell's ST pin
    height: int = 0  # level, 1 the lowest

    @property
    def span(self) -> tuple[float, float]:
        return min(self.pin, self.target), max(self.pin, self.target)


def levels(routes: list[StorageRoute], pitch: float = ROUTE_SPACE) -> int:
    """Give every route the level of its horizontal run so that none crosses another.

    A route whose upper leg lies within another's run turns above it, and one whose
    lower leg does turns below it. Returns the number of levels, or raises where two
    routes need each other both ways.
    """
    def near(x: float, route: StorageRoute) -> bool:
        low, high = route.span
        return low - pitch + 1e-6 < x < high + pitch - 1e-6

    below = {number: set() for number in range(len(routes))}
    for first, route in enumerate(routes):
        for second, other in enumerate(routes):
            if first == second:
                continue
            upper, lower = near(other.pin, route), near(other.target, route)
            if upper and lower:
                raise LayoutError(f"the ST routes of cells {route.cell} and {other.cell} cross")
            if upper:
                below[second].add(first)
            if lower:
                below[first].add(second)

    heights = {}

    def height(number: int, path: tuple = ()) -> int:
        if number in path:
            raise LayoutError("the ST routes need a level order that loops")
        if number not in heights:
            heights[number] = 1 + max((height(other, path + (number,)) for other in below[number]), default=0)
        return heights[number]

    for number, route in enumerate(routes):
        route.height = height(number)
    return max(heights.values())


def array_pins(sizes: dict) -> dict[int, float]:
    """x of each cell's ST pin on the array's lower edge."""
    found = array.plan(sizes)
    return {cell: min(found.lanes[place] for place in places) for cell, places in array.placement().items()}


def storage_routes(pins_x: dict[int, float], offset: float, width: float, st_x: float) -> list[StorageRoute]:
    """One route a cell, the cells placed left to right in the order of their array pins."""
    order = sorted(pins_x, key=pins_x.get)
    return [StorageRoute(cell, snap(offset + pins_x[cell]), snap(slot * width + st_x))
            for slot, cell in enumerate(order)]


def array_offset(sizes: dict, width: float, st_x: float) -> tuple[float, int]:
    """Array x against the cell row that costs the least area in route levels and in width.

    Offsets up to one cell beyond the row are tried, because at some unit sizes no
    place within it lets the routes pass each other.
    """
    found, pins_x = array.plan(sizes), array_pins(sizes)
    row = CELLS * width
    costs, counts = {}, {}
    for step in range(math.floor((row - found.width + 2 * width) / GRID + 1e-6) + 1):
        offset = snap(-width + step * GRID)
        try:
            count = levels(storage_routes(pins_x, offset, width, st_x))
        except LayoutError:
            continue
        wider = max(0.0, -offset) + max(0.0, offset + found.width - row)
        costs[offset] = round(count * ROUTE_SPACE * row + wider * found.height, 3)
        counts[offset] = count
    if not costs:
        raise LayoutError("no place of the array over the cell row lets the ST routes pass each other")
    least = min(costs.values())
    best = [offset for offset, cost in sorted(costs.items()) if cost == least]

    # the middle of the longest run of offsets at the least cost
    runs, run = [], [best[0]]
    for offset in best[1:]:
        if offset - run[-1] > 1.5 * GRID:
            runs.append(run)
            run = []
        run.append(offset)
    runs.append(run)
    longest = max(runs, key=len)
    middle = longest[len(longest) // 2]
    return middle, counts[middle]


# ------------------------------------------------------------------------------
# bias mirror
# ------------------------------------------------------------------------------

def mirror_units(sizes: dict) -> list[str]:
    count = sizes["devices"]["MBO"].get("units", 1)
    outputs = [f"MBO{number + 1}" for number in range(count)]
    middle = (len(outputs) + 1) // 2
    return outputs[:middle] + ["MBR"] + outputs[middle:]


def _mirror_device(layout, sizes: dict, name: str):
    entry = sizes["devices"]["MBR" if name == "MBR" else "MBO"]
    if entry["model"] != "sg13_hv_pmos":
        raise LayoutError(f"{name} must be an sg13_hv_pmos, the sizes file has {entry['model']}")
    fingers = entry["ng"]
    width = snap(entry["w_um"] / fingers)
    if abs(width * fingers - entry["w_um"]) > 1e-6:
        raise LayoutError(f"{name} width {entry['w_um']} um in {fingers} fingers is off the 0.005 um grid")
    return mos(layout, "sg13_hv_pmos", width, float(entry["l_um"]), fingers, body="VDD")


# ------------------------------------------------------------------------------
# block
# ------------------------------------------------------------------------------

def bus_top(sizes: dict) -> float:
    """Top of the array's bus band, where its Metal2 and Metal3 VSS planes end."""
    found = array.plan(sizes)
    return snap(max(found.tracks.values()) + LINE / 2 + WIDE_SPACE + array.ISLAND - found.bottom)


def draw_block(layout, sizes: dict) -> db.Cell:
    sample = aram_cell.draw_cell(layout, sizes)
    storage = array.draw_array(layout, sizes)
    cell_pins = pins(sample)
    frame = sample.dbbox()
    cell_width, cell_height = frame.width(), frame.height()
    block = layout.create_cell(NAME)

    # cell row in the block ring, trunks for OUT and VDD on its left
    row_y = snap(BORDER + RING)
    trunks = {"OUT": snap(BORDER + LINE / 2)}
    trunks["VDD"] = snap(trunks["OUT"] + LINE + WIDE_SPACE)
    x0 = snap(trunks["VDD"] + LINE / 2 + WIDE_SPACE + RING + RING_SPACE)
    row_top = snap(row_y + cell_height)
    _, st_pin = cell_pins["ST"]
    offset, count = array_offset(sizes, cell_width, st_pin.center().x)
    routes = storage_routes(array_pins(sizes), offset, cell_width, st_pin.center().x)
    levels(routes)

    # channel heights: WR and SEL landings just over the cells' pins, a VSS line,
    # the ST levels, then the array
    landing_y = snap(row_top + LANDING_START + LANDING[1] / 2)
    first_level = snap(landing_y + LANDING[1] / 2 + ROUTE_SPACE - LINE / 2)
    level_y = {height: snap(first_level + (height - 1) * ROUTE_SPACE) for height in range(1, count + 1)}
    array_y = snap(level_y[count] + LINE / 2 + WIDE_SPACE)
    if offset < 0:
        shift = snap(-offset)
        x0 = snap(x0 + shift)
        trunks = {net: snap(x + shift) for net, x in trunks.items()}
    array_x = snap(x0 + offset)
    row_right = snap(x0 + CELLS * cell_width)
    width = snap(max(row_right + RING_SPACE + RING + BORDER, array_x + storage.dbbox().width()))
    height = snap(array_y + storage.dbbox().height())

    for slot in range(CELLS):
        block.insert(db.DCellInstArray(sample.cell_index(), db.DTrans(snap(x0 + slot * cell_width), row_y)))
    block.insert(db.DCellInstArray(storage.cell_index(), db.DTrans(array_x, array_y)))

    ring = guard_ring(layout, "ptap", box(x0 - RING_SPACE, row_y, row_right + RING_SPACE, row_top + PLANE_START))
    block.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))

    # The mirror sits under the array, above its bus band, where the array has
    # nothing below Metal4, so its nets see only the ST lanes, and those only
    # VDD, IBIAS and OUT, none of which moves a held sample.
    mirror = _draw_mirror(layout, block, sizes, array_x, storage.dbbox().width(), snap(array_y + bus_top(sizes)))

    def at_row(name: str, slot: int = 0) -> tuple[str, db.DBox]:
        metal, area = cell_pins[name]
        return metal, area.moved(db.DVector(x0 + slot * cell_width, row_y))

    # ST: Metal2 from each array pin down to its level, across, and down to the cell
    st_shapes = []
    for slot, route in enumerate(routes):
        x_pin, x_cell, y = snap(x0 + route.pin), snap(x0 + route.target), level_y[route.height]
        _, cell_pin = at_row("ST", slot)
        upper = box(x_pin - LINE / 2, y - LINE / 2, x_pin + LINE / 2, array_y)
        run = box(min(x_pin, x_cell) - LINE / 2, y - LINE / 2, max(x_pin, x_cell) + LINE / 2, y + LINE / 2)
        lower = box(x_cell - LINE / 2, row_top + PLANE_START, x_cell + LINE / 2, y)
        into = box(x_cell - METAL_WIDTH / 2, cell_pin.bottom, x_cell + METAL_WIDTH / 2, row_top + PLANE_START)
        st_shapes += [upper, run, lower, into]
        label(block, "Metal2", f"ST[{route.cell}]", box(x_cell - LINE / 2, y - LINE / 2, x_cell + LINE / 2, y + LINE / 2))
    for area in st_shapes:
        draw(block, "Metal2", area)

    # WR and SEL: up from the cell pins onto Metal4, out to the block's sides
    wiring = _strobes(block, routes, at_row, landing_y, width)

    # VSS planes over the channel, Metal2 round ST, WR and SEL, Metal3 over it all
    channel = box(x0 - RING_SPACE - RING, row_top + PLANE_START, row_right + RING_SPACE + RING, array_y)
    metal2 = _region(channel) - _slots(st_shapes + wiring["Metal2"])
    # kept off the array's own Metal3 plane, so that the two never merge into one wider than Slt.c allows
    metal3 = _region(box(channel.left, channel.bottom, channel.right, channel.top - WIDE_SPACE)) - _slots(wiring["Metal3"])
    _draw_region(block, "Metal2", metal2)
    _draw_region(block, "Metal3", metal3)
    _stitch(block, CUTS["Metal3"], metal2, metal3, CUTS["Metal3"].enclosure, CUTS["Metal3"].enclosure)
    _tie_down(block, ring.side("top"), metal2)

    # cells' VSS strap onto the ring's sides
    _, vss = at_row("VSS")
    draw(block, "Metal1", box(x0 - RING_SPACE, vss.bottom, row_right + RING_SPACE, vss.top))

    _rails(block, at_row, mirror, trunks, x0, row_right, width, ring)

    # outline
    draw(block, "ThickGateOx", box(0, 0, width, row_top + PLANE_START + RING + TGO_ACTIV))
    draw(block, "prBoundary", box(0, 0, width, height))
    return block


def _tie_down(block, side: db.DBox, plane: db.Region, pitch: float = 1.0) -> int:
    """Via1 from a ring side on Metal1 up to a VSS plane on Metal2, wherever the plane covers it."""
    y, count = snap(side.center().y), 0
    x = snap(side.left + VIA)
    while x < side.right - VIA:
        landing = box(x - VIA / 2 - METAL_END, y - VIA / 2 - METAL_END, x + VIA / 2 + METAL_END, y + VIA / 2 + METAL_END)
        if (_region(landing) - plane).is_empty():
            cut(block, "Via1", x, y)
            count += 1
        x = snap(x + pitch)
    if count == 0:
        raise LayoutError("the channel's VSS plane meets the block ring nowhere")
    return count


def _draw_mirror(layout, block, sizes: dict, left_edge: float, span_x: float, base: float) -> dict:
    """MBR and the output units in one row in their own ntap ring, centred over span_x from base up."""
    units = mirror_units(sizes)
    devices = {name: _mirror_device(layout, sizes, name) for name in units}
    tallest = max(device.width for device in devices.values())
    ring_bottom = snap(base + WIDE_SPACE + NWELL_NTAP + RING)
    foot = snap(ring_bottom + FOOT_CLEAR)
    edge = snap(foot + tallest)
    ring_top = snap(edge + HEAD_CLEAR)

    widths = [device.columns[-1] + device.columns[0] for device in devices.values()]
    span = sum(widths) + DEVICE_GAP * (len(units) - 1)
    left = snap(left_edge + (span_x - span) / 2)

    placed, x = {}, left
    for name in units:
        device = devices[name]
        placed[name] = Placed(device, snap(x + device.columns[0]), edge, 1)
        insert(block, placed[name])
        x = snap(x + device.columns[-1] + device.columns[0] + DEVICE_GAP)
    right = x - DEVICE_GAP

    ring = guard_ring(layout, "ntap", box(left - SIDE_CLEAR, ring_bottom, right + SIDE_CLEAR, ring_top))
    block.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    well = grow(ring.outer, NWELL_NTAP)
    draw(block, "NWell", well)
    draw(block, "ThickGateOx", well)
    draw(block, "pSD", box(left - PSD_PACTIV, foot - PSD_GATE, right + PSD_PACTIV, edge + PSD_GATE))

    # sources onto the ring, gates onto the IBIAS line, drains up on Metal2
    bottom = ring.side("bottom")
    gate_y = placed[units[0]].head_y
    risers = {"OUT": [], "IBIAS": []}
    for name in units:
        device = placed[name]
        for column in range(len(device.device.columns)):
            x = device.column_x(column)
            if column % 2 == 0:
                draw(block, "Metal1", box(x - COLUMN_METAL / 2, bottom.bottom, x + COLUMN_METAL / 2, device.foot(column)))
                continue
            y = device.column_via_y(column)
            cut(block, "Via1", x, y)
            risers["IBIAS" if name == "MBR" else "OUT"].append((x, y))
        middle = device.device.gates[len(device.device.gates) // 2] - device.device.columns[0] + device.x
        via_stack(block, box(middle - LANDING[1] / 2, gate_y - LANDING[0] / 2, middle + LANDING[1] / 2,
                             gate_y + LANDING[0] / 2), "Metal1", "Metal3")
    return {"ring": ring, "risers": risers, "gate_y": gate_y, "left": left, "right": right,
            "out_y": snap(ring.outer.top + WIDE_SPACE + LINE / 2)}


def _strobes(block, routes: list[StorageRoute], at_row, landing_y: float, width: float) -> dict:
    """WR and SEL of every cell onto Metal4 tracks, the left half out to the left side."""
    shapes = {"Metal2": [], "Metal3": []}
    nets = []
    for slot, route in enumerate(routes):
        for name in ("SEL", "WR"):
            _, area = at_row(name, slot)
            nets.append((area.center().x, f"{name}[{route.cell}]", slot < CELLS // 2, area))

    left = sorted((net for net in nets if net[2]), key=lambda net: net[0])
    right = sorted((net for net in nets if not net[2]), key=lambda net: -net[0])
    for side in (left, right):
        for number, (x, name, to_left, pin) in enumerate(side):
            landing = box(x - LANDING[0] / 2, landing_y - LANDING[1] / 2, x + LANDING[0] / 2, landing_y + LANDING[1] / 2)
            stub = box(x - METAL_WIDTH / 2, pin.bottom, x + METAL_WIDTH / 2, landing.top)
            draw(block, "Metal2", stub)
            via_stack(block, landing, "Metal2", "Metal4")
            shapes["Metal2"] += [stub, landing]
            shapes["Metal3"].append(landing)

            track = snap(landing.top + METAL_SPACE + METAL_WIDTH / 2 + number * TRACK_PITCH)
            draw(block, "Metal4", box(x - METAL_WIDTH / 2, landing.bottom, x + METAL_WIDTH / 2, track + METAL_WIDTH / 2))
            end = 0.0 if to_left else width
            run = box(min(x, end), track - METAL_WIDTH / 2, max(x, end), track + METAL_WIDTH / 2)
            draw(block, "Metal4", run)
            pin_box = box(0, run.bottom, 2 * METAL_WIDTH, run.top) if to_left else \
                box(width - 2 * METAL_WIDTH, run.bottom, width, run.top)
            label(block, "Metal4", name, pin_box)
    return shapes


def _rails(block, at_row, mirror: dict, trunks: dict, x0: float, row_right: float, width: float, ring):
    """VDD, VSS, OUT, VIN and IBIAS to their pins, with the mirror's OUT and VDD down the left trunks."""
    _, vdd = at_row("VDD")
    _, out = at_row("OUT")
    strap_y, bus_y = snap(vdd.center().y), snap(out.center().y)
    mirror_ring = mirror["ring"]

    # VDD: the mirror ring's left side, the trunk, the cells' strap
    side = mirror_ring.side("left")
    x_vdd, y = trunks["VDD"], snap(side.center().y)
    cut(block, "Via1", side.center().x, y)
    draw(block, "Metal2", box(x_vdd - LINE / 2, y - LINE / 2, side.center().x + VIA / 2 + METAL_END, y + LINE / 2))
    draw(block, "Metal2", box(x_vdd - LINE / 2, strap_y - LINE / 2, x_vdd + LINE / 2, y + LINE / 2))
    into = snap(x0 + 0.2)
    draw(block, "Metal2", box(x_vdd - LINE / 2, strap_y - LINE / 2, into + VIA / 2 + METAL_END, strap_y + LINE / 2))
    cut(block, "Via1", into, strap_y)
    label(block, "Metal2", "VDD", box(x_vdd - LINE / 2, y - 2 * LINE, x_vdd + LINE / 2, y))

    # VSS on the ring's left side
    left = ring.side("left")
    label(block, "Metal1", "VSS", box(left.left, left.bottom, left.right, left.bottom + 2 * RING))

    # OUT: mirror drains onto a line over the mirror, down the outer trunk to the cells' bus, out on the right
    out_y, x_out = mirror["out_y"], trunks["OUT"]
    risers = mirror["risers"]["OUT"]
    for x, y in risers:
        draw(block, "Metal2", box(x - METAL_WIDTH / 2, y - VIA / 2 - METAL_END, x + METAL_WIDTH / 2, out_y + LINE / 2))
    draw(block, "Metal2", box(x_out - LINE / 2, out_y - LINE / 2, max(x for x, _ in risers) + METAL_WIDTH / 2,
                              out_y + LINE / 2))
    draw(block, "Metal2", box(x_out - LINE / 2, bus_y - LINE / 2, x_out + LINE / 2, out_y + LINE / 2))
    draw(block, "Metal2", box(x_out - LINE / 2, bus_y - LINE / 2, x0 + 0.5, bus_y + LINE / 2))
    edge = box(row_right - 0.5, bus_y - LINE / 2, width, bus_y + LINE / 2)
    draw(block, "Metal2", edge)
    label(block, "Metal2", "OUT", box(width - 2 * METAL_WIDTH, edge.bottom, width, edge.top))

    # VIN: the cells' Metal3 strap out to the right side
    _, vin = at_row("VIN", CELLS - 1)
    draw(block, "Metal3", box(vin.left, vin.bottom, width, vin.top))
    label(block, "Metal3", "VIN", box(width - 2 * METAL_WIDTH, vin.bottom, width, vin.top))

    # IBIAS: one Metal3 line over the gate landings, the reference's drains, out to the left
    gate_y = mirror["gate_y"]
    line = box(0, gate_y - LANDING[0] / 2, mirror["right"], gate_y + LANDING[0] / 2)
    draw(block, "Metal3", line)
    for x, y in mirror["risers"]["IBIAS"]:
        draw(block, "Metal2", box(x - METAL_WIDTH / 2, y - VIA / 2 - METAL_END, x + METAL_WIDTH / 2, gate_y + LANDING[0] / 2))
        cut(block, "Via2", x, gate_y)
    label(block, "Metal3", "IBIAS", box(0, line.bottom, 2 * METAL_WIDTH, line.top))


def measure(sizes: dict) -> dict:
    """Outline of the block and of its array as drawn, um and um2."""
    layout = db.Layout()
    layout.dbu = DBU
    frame = draw_block(layout, sizes).dbbox()
    storage = layout.cell(array.NAME).dbbox()
    return {"width_um": frame.width(), "height_um": frame.height(), "area_um2": frame.width() * frame.height(),
            "array_width_um": storage.width(), "array_height_um": storage.height(),
            "array_area_um2": storage.width() * storage.height()}
