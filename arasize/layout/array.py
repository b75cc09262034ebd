# ==============================================================================
# array.py   aram_array, sixteen storage units in common centroid
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

from arasize.capacitor import unit_side_um
from arasize.layout.capunit import draw_capunit
from arasize.layout.layers import index
from arasize.layout.primitives import (
    CUTS, DBU, MIM_IN_METAL5, TOPMETAL_ON_VIA, VMIM, VMIM_SPACE, LayoutError, box, cap_cmim, cut_array, draw, grow,
    label, snap,
)

NAME  = "aram_array"
CELLS = 8
UNITS = 2

# Rows top to bottom. The two units of a cell sit point-symmetric about the centre.
PATTERN = ((0, 1, 2, 3),
           (4, 5, 6, 7),
           (7, 6, 5, 4),
           (3, 2, 1, 0))

# design rules, um
TOPMETAL_WIDTH  = 1.64    # TM1.a
TOPMETAL_SPACE  = 1.64    # TM1.b
TOPVIA          = 0.42    # TV1.a
TOPVIA_IN_M5    = 0.10    # TV1.c
MIM_SPACE       = 0.60    # MIM.b
ISLAND_SPACE    = 0.24    # Mn.e, Metal5 island to the VSS plate
WIDE_SPACE      = 0.60    # Mn.f, for lines beside the VSS planes
LANDING_SPACE   = 0.30    # Mn.e with some room, round a landing shorter than Mn.f's run

# own choices
ISLAND          = 0.80    # Metal5, Metal3 and Metal2 landing of an ST via stack
LINE            = 0.30    # ST lane, track and stub width
GAP_STRIP       = 2.00    # dummy MIM strip under a shield, one Vmim column wide
LANE_PITCH      = 1.90    # ST lanes under one column, and tracks of the bus
TRACK_MARGIN    = 1.00    # top track under the top edge of the lowest row
VSS_PITCH       = 3.00    # grid of the VSS vias between the planes
NOFILL          = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")


# ------------------------------------------------------------------------------
# plan
# ------------------------------------------------------------------------------

@dataclass
class Plan:
    side:      float                  # MIM side of one unit
    inset:     float                  # unit MIM edge to its TopMetal1 plate
    gap_x:     float                  # MIM to MIM across a vertical shield
    gap_y:     float                  # MIM to MIM across a drop and a horizontal shield
    tab:       float                  # unit MIM edge to the end of its drop's TopMetal1
    strip:     float                  # dummy strip width
    width:     float
    height:    float
    units:     dict                   # (row, column) to the unit's MIM lower left corner
    strips:    dict                   # name to the MIM box of a dummy strip, ring and gaps
    columns:   list                   # x of the vertical shields, left to right
    floors:    list                   # y of the horizontal shields' lower edges, bottom to top
    lanes:     dict                   # (row, column) to the lane's x
    tracks:    dict                   # cell to the track's y
    bottom:    float                  # y of the array's lower edge

    @property
    def area(self) -> float:
        return self.width * self.height


def placement(pattern=PATTERN) -> dict[int, list[tuple[int, int]]]:
    """Each cell's unit positions; any cell without exactly two point-symmetric units is an error."""
    rows = len(pattern)
    if rows == 0 or any(len(row) != rows for row in pattern):
        raise LayoutError(f"the common-centroid pattern must be square, not {[len(row) for row in pattern]}")

    found = {}
    for row, cells in enumerate(pattern):
        for column, cell in enumerate(cells):
            found.setdefault(cell, []).append((row, column))
    if sorted(found) != list(range(CELLS)):
        raise LayoutError(f"the pattern places cells {sorted(found)}, aram_array holds cells 0 to {CELLS - 1}")
    for cell, places in sorted(found.items()):
        if len(places) != UNITS:
            raise LayoutError(f"cell {cell} has {len(places)} units in the pattern, common centroid needs {UNITS}")
        (row, column), (other_row, other_column) = places
        if (row + other_row, column + other_column) != (rows - 1, rows - 1):
            raise LayoutError(f"the units of cell {cell} at {places} are not point-symmetric about the centre")
    return found


def units_per_cell(sizes: dict) -> int:
    count = sizes["storage"]["units_per_cell"]
    if count != UNITS:
        raise LayoutError(f"storage.units_per_cell is {count}, the 4 x 4 common-centroid array places "
                          f"exactly {UNITS} units a cell")
    return count


def _inset(side: float) -> float:
    scratch = db.Layout()
    scratch.dbu = DBU
    cap = cap_cmim(scratch, side, side)
    return min(cap.top.left - cap.mim.left, cap.top.bottom - cap.mim.bottom,
               cap.mim.right - cap.top.right, cap.mim.top - cap.top.top)


def plan(sizes: dict) -> Plan:
    units_per_cell(sizes)
    cells = placement()
    side = unit_side_um(sizes["storage"]["unit_pf"])
    inset = _inset(side)
    if inset < 0:
        raise LayoutError(f"the TopMetal1 plate of a {side} um unit covers the MIM edge")

    # Across a vertical gap: plate, TM1.b, shield, TM1.b, plate. Across a horizontal
    # gap the lower unit's drop comes first: the Metal5 island starts Mn.e outside
    # the bottom plate, and the drop's TopMetal1 tab ends TV1.d above its via.
    gap_x = snap(2 * TOPMETAL_SPACE + TOPMETAL_WIDTH - 2 * inset)
    tab = snap(MIM_IN_METAL5 + ISLAND_SPACE + ISLAND / 2 + TOPVIA / 2 + TOPMETAL_ON_VIA)
    gap_y = snap(tab + 2 * TOPMETAL_SPACE + TOPMETAL_WIDTH - inset)

    # Two Vmim columns with the unit's own plate inset, about 3 um wide, so that
    # a unit's top plate keeps the same distance to every shield around it.
    strip = snap(2 * VMIM + VMIM_SPACE + 2 * (inset + TOPMETAL_ON_VIA))

    rows = len(PATTERN)
    pitch_x, pitch_y = side + gap_x, side + gap_y
    edge = MIM_IN_METAL5 + strip
    width = snap(2 * edge + rows * side + (rows + 1) * gap_x)

    # lanes, offset by row so that every cell's track spans nest inside one another
    offsets = [snap((row - (rows - 1) / 2) * LANE_PITCH) for row in range(rows)]
    if offsets[-1] + TOPMETAL_WIDTH / 2 > side / 2 - inset:
        raise LayoutError(f"a {side} um unit is too narrow for {rows} drops a column")

    top = snap(2 * edge + rows * side + (rows + 1) * gap_y)
    units, lanes = {}, {}
    for row in range(rows):
        for column in range(rows):
            x = snap(edge + gap_x + column * pitch_x)
            y = snap(top - edge - gap_y - side - row * pitch_y)
            units[(row, column)] = (x, y)
            lanes[(row, column)] = snap(x + side / 2 + offsets[row])

    # tracks under the lowest row, innermost span first
    spans = {cell: sorted(lanes[place] for place in places) for cell, places in cells.items()}
    order = sorted(spans, key=lambda cell: spans[cell][1] - spans[cell][0])
    for inner, outer in zip(order, order[1:]):
        (left, right), (outer_left, outer_right) = spans[inner], spans[outer]
        if not (outer_left < left and right < outer_right):
            raise LayoutError(f"the lanes of cells {inner} and {outer} cross, so their tracks cannot nest")
    first = snap(units[(rows - 1, 0)][1] + side - TRACK_MARGIN)
    tracks = {cell: snap(first - number * LANE_PITCH) for number, cell in enumerate(order)}
    lowest = min(tracks.values()) - LINE / 2 - WIDE_SPACE - ISLAND
    bottom = snap(min(0.0, lowest))

    # ring of strips round the array
    strips = {
        "bottom": box(MIM_IN_METAL5, MIM_IN_METAL5, width - MIM_IN_METAL5, edge),
        "top":    box(MIM_IN_METAL5, top - edge, width - MIM_IN_METAL5, top - MIM_IN_METAL5),
        "left":   box(MIM_IN_METAL5, edge + gap_x, edge, top - edge - gap_x),
        "right":  box(width - edge, edge + gap_x, width - MIM_IN_METAL5, top - edge - gap_x),
    }

    # Shields: one in every vertical gap, and in every horizontal gap above the
    # drops of the row under it. The lowest gap keeps the same place above the
    # bottom strip, so that every unit sees the same shields.
    xs = sorted({x for x, _ in units.values()})
    ys = sorted({y for _, y in units.values()})
    columns = [snap(xs[0] - gap_x / 2)] + [snap(x + side + gap_x / 2) for x in xs]
    floors = [snap(floor + tab + TOPMETAL_SPACE) for floor in [edge] + [y + side for y in ys]]

    # A strip of MIM on VSS under each shield, so that no unit's MIM faces
    # another cell's across a gap.
    across = snap(min(GAP_STRIP, gap_x - 2 * MIM_SPACE))
    for number, x in enumerate(columns):
        for row, y in enumerate(ys):
            strips[f"v{number}{row}"] = box(x - across / 2, y, x + across / 2, y + side)
    for number, floor in enumerate(floors):
        centre = floor + TOPMETAL_WIDTH / 2
        for column, x in enumerate(xs):
            strips[f"h{number}{column}"] = box(x, centre - across / 2, x + side, centre + across / 2)

    return Plan(side, inset, gap_x, gap_y, tab, strip, width, snap(top - bottom), units, strips, columns, floors,
                lanes, tracks, bottom)


def strip_sizes(sizes: dict) -> dict[str, tuple[float, float]]:
    """Width and length of each dummy strip, as the array's schematic carries them."""
    found = plan(sizes)
    return {name: (round(area.width(), 3), round(area.height(), 3)) for name, area in found.strips.items()}


# ------------------------------------------------------------------------------
# regions
# ------------------------------------------------------------------------------

def _region(*areas) -> db.Region:
    found = db.Region()
    for area in areas:
        found.insert(area.to_itype(DBU) if isinstance(area, db.DBox) else area)
    found.merge()
    return found


def _grown(region: db.Region, by: float) -> db.Region:
    return region.sized(round(by / DBU))


def _slots(shapes: list) -> db.Region:
    """Room cut out of a VSS plane round ST: Mn.f beside long lines, less round the short landings."""
    lines = [area for area in shapes if max(area.width(), area.height()) > ISLAND + 1e-6]
    landings = [area for area in shapes if max(area.width(), area.height()) <= ISLAND + 1e-6]
    return _grown(_region(*lines), WIDE_SPACE) + _grown(_region(*landings), LANDING_SPACE)


def _draw_region(cell, layer: str, region: db.Region):
    cell.shapes(index(cell.layout(), layer)).insert(region)


def _stitch(cell, kind, lower: db.Region, upper: db.Region, enclosure_lower: float, enclosure_upper: float,
            pitch: float = VSS_PITCH) -> int:
    """Cuts of kind on a pitch grid wherever both plates enclose them."""
    room = _grown(lower, -enclosure_lower) & _grown(upper, -enclosure_upper)
    centres = _grown(room, -kind.size / 2)
    if centres.is_empty():
        return 0
    frame = centres.bbox().to_dtype(DBU)
    step = round(pitch / DBU)
    candidates = db.Region()
    x = round(frame.left / DBU)
    while x <= round(frame.right / DBU):
        y = round(frame.bottom / DBU)
        while y <= round(frame.top / DBU):
            candidates.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
            y += step
        x += step
    count = 0
    for point in candidates.inside(centres).each():
        centre = point.bbox().center().to_dtype(DBU)
        half = kind.size / 2
        draw(cell, kind.layer, box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
        count += 1
    return count


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------

def _square(x: float, y: float, size: float) -> db.DBox:
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_array(layout, sizes: dict) -> db.Cell:
    found = plan(sizes)
    cells = placement()
    unit = draw_capunit(layout, sizes)
    cell = layout.create_cell(NAME)
    side, inset = found.side, found.inset
    frame = box(0, found.bottom, found.width, found.bottom + found.height)

    # storage units
    for x, y in found.units.values():
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))

    # dummy strips, both plates on VSS
    for area in found.strips.values():
        strip = cap_cmim(layout, round(area.width(), 3), round(area.height(), 3))
        cell.insert(db.DCellInstArray(strip.cell.cell_index(), db.DTrans(area.left, area.bottom)))

    # drops: TopMetal1 tab, TopVia1 onto a Metal5 island, Via4 down to the lane
    islands, st_metal4 = [], []
    for place, (x, y) in found.units.items():
        lane = found.lanes[place]
        mim_top = y + side
        centre_y = snap(mim_top + MIM_IN_METAL5 + ISLAND_SPACE + ISLAND / 2)
        island = _square(lane, centre_y, ISLAND)
        islands.append(island)
        draw(cell, "Metal5", island)
        draw(cell, "TopVia1", _square(lane, centre_y, TOPVIA))
        draw(cell, "TopMetal1", box(lane - TOPMETAL_WIDTH / 2, mim_top - inset - TOPMETAL_WIDTH,
                                    lane + TOPMETAL_WIDTH / 2, centre_y + TOPVIA / 2 + TOPMETAL_ON_VIA))
        cut_array(cell, CUTS["Metal5"], island)
        draw(cell, "Metal4", island)
        st_metal4.append(island)

    # lanes and tracks on Metal4, stubs down to the pins on Metal2
    st_metal2, st_metal3 = [], []
    for cell_number, places in sorted(cells.items()):
        track = found.tracks[cell_number]
        xs = sorted(found.lanes[place] for place in places)
        for place in places:
            lane = found.lanes[place]
            drop_y = found.units[place][1] + side + MIM_IN_METAL5 + ISLAND_SPACE + ISLAND / 2
            st_metal4.append(box(lane - LINE / 2, track - LINE / 2, lane + LINE / 2, drop_y))
        st_metal4.append(box(xs[0] - LINE / 2, track - LINE / 2, xs[1] + LINE / 2, track + LINE / 2))

        corner = _square(xs[0], track, ISLAND)
        st_metal4.append(corner)
        st_metal3.append(corner)
        cut_array(cell, CUTS["Metal4"], corner)
        cut_array(cell, CUTS["Metal3"], corner)
        st_metal2 += [corner, box(xs[0] - LINE / 2, frame.bottom, xs[0] + LINE / 2, track)]
        label(cell, "Metal2", f"ST[{cell_number}]",
              box(xs[0] - LINE / 2, frame.bottom, xs[0] + LINE / 2, frame.bottom + ISLAND))
    for layer, shapes in (("Metal4", st_metal4), ("Metal3", st_metal3), ("Metal2", st_metal2)):
        _draw_region(cell, layer, _region(*shapes))

    # VSS planes: Metal5 over everything, Metal4 round the lanes, Metal3 and Metal2 under the bus
    bus = box(frame.left, frame.bottom, frame.right, max(found.tracks.values()) + LINE / 2 + WIDE_SPACE + ISLAND)
    metal5 = _region(frame) - _grown(_region(*islands), ISLAND_SPACE)
    metal4 = _region(frame) - _slots(st_metal4)
    metal3 = _region(bus) - _slots(st_metal3)
    metal2 = _region(bus) - _slots(st_metal2)
    for layer, region in (("Metal5", metal5), ("Metal4", metal4), ("Metal3", metal3), ("Metal2", metal2)):
        _draw_region(cell, layer, region)
    _stitch(cell, CUTS["Metal5"], metal4, metal5, CUTS["Metal5"].enclosure, CUTS["Metal5"].enclosure)
    _stitch(cell, CUTS["Metal4"], metal3, metal4, CUTS["Metal4"].enclosure, CUTS["Metal4"].enclosure)
    _stitch(cell, CUTS["Metal3"], metal2, metal3, CUTS["Metal3"].enclosure, CUTS["Metal3"].enclosure)

    # TopMetal1 shields in every gap, tied into the strips' top plates
    shield = _shields(found)
    _draw_region(cell, "TopMetal1", shield)
    mims = list(found.strips.values()) + [box(x, y, x + side, y + side) for x, y in found.units.values()]
    clear = _region(*(grow(area, MIM_IN_METAL5) for area in mims))
    _stitch(cell, CUTS["TopMetal1"], metal5 - clear, shield - clear, TOPVIA_IN_M5, TOPMETAL_ON_VIA)

    # pins, no fill and outline
    label(cell, "Metal2", "VSS", box(frame.left, frame.bottom, frame.left + ISLAND, frame.bottom + ISLAND))
    for layer in NOFILL:
        draw(cell, layer, frame, "nofill")
    draw(cell, "prBoundary", frame)
    return cell


def _shields(found: Plan) -> db.Region:
    """TopMetal1 on VSS centred in every gap between top plates, as one grid."""
    half = TOPMETAL_WIDTH / 2
    strips, columns, rows = found.strips, found.columns, found.floors
    left, right = columns[0] - half, columns[-1] + half
    low, high = rows[0], rows[-1] + TOPMETAL_WIDTH

    # ring round the units
    lines = [box(left, low, left + TOPMETAL_WIDTH, high), box(right - TOPMETAL_WIDTH, low, right, high),
             box(left, low, right, low + TOPMETAL_WIDTH), box(left, high - TOPMETAL_WIDTH, right, high)]

    # ties from the ring into the strips' top plates
    for x in columns[1:-1]:
        lines.append(box(x - half, strips["bottom"].center().y, x + half, low + TOPMETAL_WIDTH))
        lines.append(box(x - half, high - TOPMETAL_WIDTH, x + half, strips["top"].center().y))
    for y in rows[1:-1]:
        lines.append(box(strips["left"].center().x, y, left + TOPMETAL_WIDTH, y + TOPMETAL_WIDTH))
        lines.append(box(right - TOPMETAL_WIDTH, y, strips["right"].center().x, y + TOPMETAL_WIDTH))

    # between the units of different cells
    for x in columns[1:-1]:
        lines.append(box(x - half, low, x + half, high))
    for y in rows[1:-1]:
        lines.append(box(left, y, right, y + TOPMETAL_WIDTH))
    return _region(*lines)
