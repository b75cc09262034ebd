# ==============================================================================
# primitives.py   own MOS, MIM, via and guard-ring generators
# ==============================================================================

import math
from dataclasses import dataclass

import klayout.db as db

from arasize.design import DesignError
from arasize.layout.layers import shapes

GRID = 0.005
DBU = 0.001


class LayoutError(DesignError):
    pass


# ------------------------------------------------------------------------------
# design rules, um, named as in the kit's rule deck
# ------------------------------------------------------------------------------

CONT            = 0.16    # Cnt.a
CONT_SPACE      = 0.18    # Cnt.b
CONT_SPACE_WIDE = 0.20    # Cnt.b1
CONT_IN_ACTIV   = 0.07    # Cnt.c
CONT_IN_POLY    = 0.07    # Cnt.d
CONT_GATE       = 0.11    # Cnt.f
POLY_END        = 0.18    # Gat.c
METAL1_SPACE    = 0.18    # M1.b
METAL_END       = 0.05    # M1.c1, Mn.c1, Vn.c1
METAL_WIDTH     = 0.20    # Mn.a
METAL_SPACE     = 0.21    # Mn.b
VIA             = 0.19    # V1.a, Vn.a
PSD_PACTIV      = 0.18    # pSD.c
PSD_PTAP        = 0.03    # pSD.c1
PSD_GATE        = 0.40    # pSD.i1, pSD.j1
TGO_GATE        = 0.34    # TGO.c
TGO_ACTIV       = 0.27    # TGO.a
NWELL_PACTIV    = 0.62    # NW.c1
NWELL_NTAP      = 0.62    # NW.e1
NWELL_PTAP      = 0.62    # NW.f1
MIM_IN_METAL5   = 0.60    # MIM.c
VMIM            = 0.42    # TV1.a
VMIM_IN_MIM     = 0.36    # MIM.d
TOPMETAL_ON_VIA = 0.42    # TV1.d

# Spacing of the Vmim array. Magic closes gaps of up to 0.84 um into one contact area.
VMIM_SPACE      = 0.84

# Own choices on top of the rules. The gate contact sits further out than Cnt.e
# asks, so that its pad keeps M1.b from the drain and source metal below it.
HEAD_CONT       = 0.25    # gate contact above the Activ edge, the bar poly starting at Gat.c
HEAD_CLEAR      = 0.75    # Activ edge to a ring past the gate contacts, M1.b from their pad
FOOT_CLEAR      = 0.45    # Activ edge to a ring on the other side, pSD.i1 or pSD.j1 with pSD.d1
SIDE_CLEAR      = 0.25    # Activ end to a ring, pSD.c with pSD.d1 and M1.b
RING            = 0.30    # ring Activ and Metal1 width, not over 0.3 um so that M1.e stays out
RING_PITCH      = 0.52    # ring contact pitch
COLUMN_METAL    = CONT + 2 * METAL_END
STUB_LENGTH     = 0.35    # shortest column metal, for M1.d


# ------------------------------------------------------------------------------
# grid and shapes
# ------------------------------------------------------------------------------

def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def snap_down(value: float) -> float:
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6


def box(left, bottom, right, top) -> db.DBox:
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def grow(area: db.DBox, dx: float, dy: float | None = None) -> db.DBox:
    dy = dx if dy is None else dy
    return box(area.left - dx, area.bottom - dy, area.right + dx, area.top + dy)


def draw(cell, layer: str, area, purpose: str = "drawing"):
    shapes(cell, layer, purpose).insert(area)


def ring_polygon(outer: db.DBox, inner: db.DBox) -> db.DPolygon:
    polygon = db.DPolygon(outer)
    polygon.insert_hole(inner)
    return polygon


def label(cell, layer: str, text: str, area: db.DBox):
    """Pin shape on datatype 2 and its text on datatype 25, as the kit's cells carry them."""
    draw(cell, layer, area, "pin")
    centre = area.center()
    shapes(cell, layer, "text").insert(db.DText(text, db.DTrans(snap(centre.x), snap(centre.y))))


def fit(start: float, stop: float, size: float, space: float) -> list[float]:
    """Lower edges of the most cuts of size that fit between start and stop, centred."""
    count = math.floor((stop - start + space) / (size + space) + 1e-6)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = snap(start + snap_down((stop - start - span) / 2))
    return [snap(first + n * (size + space)) for n in range(count)]


# ------------------------------------------------------------------------------
# contacts and vias
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cut:
    layer: str
    size: float
    space: float
    crowded_space: float
    crowd: int
    enclosure: float


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {
    "Metal1":    Cut("Cont",    CONT, CONT_SPACE, CONT_SPACE_WIDE, 4, CONT_IN_ACTIV),
    "Metal2":    Cut("Via1",    VIA,  0.22,       0.29,            3, METAL_END),
    "Metal3":    Cut("Via2",    VIA,  0.22,       0.29,            3, METAL_END),
    "Metal4":    Cut("Via3",    VIA,  0.22,       0.29,            3, METAL_END),
    "Metal5":    Cut("Via4",    VIA,  0.22,       0.29,            3, METAL_END),
    "TopMetal1": Cut("TopVia1", 0.42, 0.42,       0.42,            0, TOPMETAL_ON_VIA),
}


def cut(cell, layer: str, x: float, y: float, size: float = VIA):
    draw(cell, layer, box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def cut_array(cell, kind: Cut, area: db.DBox) -> int:
    """Fill area, less the cut's enclosure, with an array of cuts. Returns the count."""
    inner = grow(area, -kind.enclosure)
    columns = fit(inner.left, inner.right, kind.size, kind.space)
    rows = fit(inner.bottom, inner.top, kind.size, kind.space)
    if kind.crowd and len(columns) > kind.crowd and len(rows) > kind.crowd:
        columns = fit(inner.left, inner.right, kind.size, kind.crowded_space)
        rows = fit(inner.bottom, inner.top, kind.size, kind.crowded_space)
    for x in columns:
        for y in rows:
            draw(cell, kind.layer, box(x, y, x + kind.size, y + kind.size))
    return len(columns) * len(rows)


def via_stack(cell, area: db.DBox, bottom: str, top: str) -> int:
    """Cuts from bottom (Activ, GatPoly or a metal) up to the metal top, landed on area.

    The metals of the stack are drawn as area. Activ and GatPoly under a contact
    are the caller's and must hold area.
    """
    if top not in METALS:
        raise LayoutError(f"via stack must end on a metal, not {top}")
    if bottom in ("Activ", "GatPoly"):
        levels = METALS[: METALS.index(top) + 1]
    elif bottom in METALS and METALS.index(bottom) < METALS.index(top):
        levels = METALS[METALS.index(bottom) + 1: METALS.index(top) + 1]
        draw(cell, bottom, area)
    else:
        raise LayoutError(f"no via stack from {bottom} to {top}")

    count = 0
    for metal in levels:
        placed = cut_array(cell, CUTS[metal], area)
        if placed == 0:
            raise LayoutError(f"{area} is too small for one {CUTS[metal].layer}")
        count += placed
        draw(cell, metal, area)
    return count


# ------------------------------------------------------------------------------
# sg13_hv MOS
# ------------------------------------------------------------------------------

@dataclass
class Mos:
    cell: db.Cell
    model: str
    width: float          # drawn width of one finger
    length: float
    fingers: int
    pitch: float          # contact column to contact column across a gate
    columns: list         # x of the source and drain contact columns
    gates: list           # x of the gate centres
    column_metal: list    # Metal1 box of each column
    head_metal: db.DBox   # Metal1 over the gate contacts
    head_y: float         # y of the via on the gate contact metal
    body: str             # net that the caller ties the body to

    @property
    def channel(self) -> str:
        return "p" if self.model.endswith("pmos") else "n"

    def column_via_y(self, column: int, near_head: bool = True) -> float:
        metal = self.column_metal[column]
        return snap(metal.top - VIA / 2 - METAL_END) if near_head else snap(metal.bottom + VIA / 2 + METAL_END)


def mos(layout, model: str, width: float, length: float, fingers: int = 1, pitch: float | None = None,
        body: str | None = None) -> Mos:
    """A thick-oxide MOS of fingers gates, each width wide and length long, in local coordinates.

    The Activ spans y 0..width, the gate contacts lie above it on one bar. A PMOS
    gets its own NWell on the net body, which the caller ties with an ntap. An
    NMOS body is the substrate. N+ Activ carries no nSD, because the kit's
    KLayout LVS drops every gate under drawn nSD.
    """
    if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
        raise LayoutError(f"no primitive for {model}")
    for value, what in ((width, "finger width"), (length, "length")):
        if not on_grid(value):
            raise LayoutError(f"{model} {what} {value} um is not on the {GRID} um grid")
    if width < CONT + 2 * CONT_IN_ACTIV - 1e-9:
        raise LayoutError(f"{model} finger width {width} um holds no contact")
    if length < CONT + 2 * CONT_IN_POLY - 1e-9:
        raise LayoutError(f"{model} length {length} um holds no gate contact")
    if fingers < 1:
        raise LayoutError(f"{model} needs at least one finger")

    least = snap(length + 2 * CONT_GATE + CONT)
    pitch = least if pitch is None else snap(pitch)
    if pitch < least - 1e-9:
        raise LayoutError(f"pitch {pitch} um is below {least} um for a {length} um gate")

    end = CONT / 2 + CONT_IN_ACTIV
    name = f"{model}_w{width:g}_l{length:g}_ng{fingers}" + ("" if pitch == least else f"_p{pitch:g}")
    name = name.replace(".", "p")
    existing = layout.cell(name)
    columns = [snap(end + n * pitch) for n in range(fingers + 1)]
    gates = [snap(end + (n + 0.5) * pitch) for n in range(fingers)]
    # Each gate is placed by its left edge, so that a length on an odd 5 nm step
    # is not snapped to one step more or less at either edge.
    lefts = [snap_down(x + (pitch - length) / 2) for x in columns[:-1]]
    activ = box(0, 0, columns[-1] + end, width)

    contacts = fit(CONT_IN_ACTIV, width - CONT_IN_ACTIV, CONT, CONT_SPACE)
    top = contacts[-1] + CONT + METAL_END
    bottom = min(contacts[0] - METAL_END, top - STUB_LENGTH)
    column_metal = [box(x - COLUMN_METAL / 2, bottom, x + COLUMN_METAL / 2, top) for x in columns]
    # A bar over several gates stays at 0.30 um, so that M1.e does not apply to it.
    head = snap(width + HEAD_CONT)
    reach = STUB_LENGTH + 0.01 if fingers == 1 else RING
    head_metal = box(gates[0] - COLUMN_METAL / 2, head - METAL_END,
                     gates[-1] + COLUMN_METAL / 2, head - METAL_END + reach)
    if body is None:
        body = "VDD" if model.endswith("pmos") else "VSS"
    device = Mos(existing or layout.create_cell(name), model, width, length, fingers, pitch,
                 columns, gates, column_metal, head_metal, snap(head_metal.center().y), body)
    if existing:
        return device
    cell = device.cell

    # diffusion and contacts
    draw(cell, "Activ", activ)
    for x, metal in zip(columns, column_metal):
        for y in contacts:
            draw(cell, "Cont", box(x - CONT / 2, y, x + CONT / 2, y + CONT))
        draw(cell, "Metal1", metal)

    # gates and their contact bar
    for x, left in zip(gates, lefts):
        draw(cell, "GatPoly", box(left, -POLY_END, left + length, head + CONT + CONT_IN_POLY))
        draw(cell, "Cont", box(x - CONT / 2, head, x + CONT / 2, head + CONT))
    if fingers > 1:
        draw(cell, "GatPoly", box(lefts[0], width + POLY_END, lefts[-1] + length, head + CONT + CONT_IN_POLY))
    draw(cell, "Metal1", head_metal)

    # implants, oxide and well
    draw(cell, "ThickGateOx", grow(activ, TGO_GATE))
    if device.channel == "p":
        draw(cell, "pSD", grow(activ, PSD_PACTIV, PSD_GATE))
        draw(cell, "NWell", grow(activ, NWELL_PACTIV))
    return device


@dataclass
class Placed:
    device: Mos
    x: float        # global x of the first contact column
    edge: float     # global y of the Activ edge on the gate-contact side
    facing: int     # +1 with the gate contacts above the Activ, -1 below

    def column_x(self, column: int) -> float:
        return snap(self.x + self.device.columns[column] - self.device.columns[0])

    def y(self, local: float) -> float:
        return snap(self.edge + self.facing * (local - self.device.width))

    def local_box(self, area: db.DBox) -> db.DBox:
        dx = self.x - self.device.columns[0]
        a, b = self.y(area.bottom), self.y(area.top)
        return box(area.left + dx, min(a, b), area.right + dx, max(a, b))

    @property
    def activ(self) -> db.DBox:
        return self.local_box(box(0, 0, self.device.columns[-1] + self.device.columns[0], self.device.width))

    @property
    def head_y(self) -> float:
        return self.y(self.device.head_y)

    def column_metal(self, column: int) -> db.DBox:
        return self.local_box(self.device.column_metal[column])

    def column_via_y(self, column: int, near_head: bool = True) -> float:
        return self.y(self.device.column_via_y(column, near_head))

    def foot(self, column: int) -> float:
        """y where a column's metal ends on the side away from the gate contacts."""
        metal = self.column_metal(column)
        return metal.bottom if self.facing > 0 else metal.top


def insert(parent, placed: Placed):
    device, mirror = placed.device, placed.facing < 0
    dy = placed.edge + device.width if mirror else placed.edge - device.width
    trans = db.DCplxTrans(1, 0, mirror, snap(placed.x - device.columns[0]), snap(dy))
    parent.insert(db.DCellInstArray(device.cell.cell_index(), trans))


# ------------------------------------------------------------------------------
# guard rings
# ------------------------------------------------------------------------------

@dataclass
class Ring:
    cell: db.Cell
    kind: str
    inner: db.DBox
    outer: db.DBox

    def side(self, which: str) -> db.DBox:
        """One straight side of the ring, its corners left out."""
        o, i = self.outer, self.inner
        return {"bottom": box(i.left, o.bottom, i.right, i.bottom),
                "top":    box(i.left, i.top, i.right, o.top),
                "left":   box(o.left, i.bottom, i.left, i.top),
                "right":  box(i.right, i.bottom, o.right, i.top)}[which]


def guard_ring(layout, kind: str, inner: db.DBox, thick: bool = True) -> Ring:
    """Closed ptap or ntap ring around inner, drawn in the coordinates of its parent.

    A ptap ring is P+ Activ in pSD on the substrate, an ntap ring N+ Activ
    with its own NWell and no nSD, as the kit's ntap1 draws it. Every side is
    contacted and covered by Metal1.
    """
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"ring kind must be ptap or ntap, not {kind}")
    inner = box(inner.left, inner.bottom, inner.right, inner.top)
    outer = grow(inner, RING)
    name = f"ring_{kind}_{inner.width():g}x{inner.height():g}_at_{inner.left:g}_{inner.bottom:g}"
    cell = layout.create_cell(name.replace(".", "p").replace("-", "m"))
    ring = Ring(cell, kind, inner, outer)

    band = ring_polygon(outer, inner)
    draw(cell, "Activ", band)
    draw(cell, "Metal1", band)

    # contacts, top and bottom sides over the corners, left and right between them
    middle = RING / 2 - CONT / 2
    for y in (outer.bottom + middle, inner.top + middle):
        for x in fit(outer.left + CONT_IN_ACTIV, outer.right - CONT_IN_ACTIV, CONT, RING_PITCH - CONT):
            draw(cell, "Cont", box(x, y, x + CONT, y + CONT))
    clear = CONT_SPACE - CONT_IN_ACTIV
    for x in (outer.left + middle, inner.right + middle):
        for y in fit(inner.bottom + clear, inner.top - clear, CONT, RING_PITCH - CONT):
            draw(cell, "Cont", box(x, y, x + CONT, y + CONT))

    if kind == "ptap":
        draw(cell, "pSD", ring_polygon(grow(outer, PSD_PTAP), grow(inner, -PSD_PTAP)))
    else:
        draw(cell, "NWell", grow(outer, NWELL_NTAP))
    if thick:
        draw(cell, "ThickGateOx", grow(outer, TGO_ACTIV))
    return ring


# ------------------------------------------------------------------------------
# cap_cmim
# ------------------------------------------------------------------------------

@dataclass
class Cap:
    cell: db.Cell
    mim: db.DBox
    top: db.DBox       # TopMetal1 of the top plate, the first terminal
    bottom: db.DBox    # Metal5 of the bottom plate


def cap_cmim(layout, width: float, length: float) -> Cap:
    """MIM capacitor with MIM width x length at the origin, Vmim array up to TopMetal1."""
    for value in (width, length):
        if not on_grid(value):
            raise LayoutError(f"cap_cmim side {value} um is not on the {GRID} um grid")
    mim = box(0, 0, width, length)
    name = f"cap_cmim_{width:g}x{length:g}".replace(".", "p")
    existing = layout.cell(name)
    inner = grow(mim, -VMIM_IN_MIM)
    columns = fit(inner.left, inner.right, VMIM, VMIM_SPACE)
    rows = fit(inner.bottom, inner.top, VMIM, VMIM_SPACE)
    if not columns or not rows:
        raise LayoutError(f"cap_cmim {width} x {length} um holds no Vmim")
    vias = box(columns[0], rows[0], columns[-1] + VMIM, rows[-1] + VMIM)

    # TopMetal1 stays clear of the MIM edge: either inside it or around it, never on it.
    margin = min(vias.left - mim.left, vias.bottom - mim.bottom, mim.right - vias.right, mim.top - vias.top)
    if margin > TOPMETAL_ON_VIA + GRID / 2:
        top = grow(vias, TOPMETAL_ON_VIA)
    else:
        top = grow(mim, TOPMETAL_ON_VIA - margin + GRID)
    cap = Cap(existing or layout.create_cell(name), mim, top, grow(mim, MIM_IN_METAL5))
    if existing:
        return cap

    cell = cap.cell
    draw(cell, "MIM", mim)
    draw(cell, "Metal5", cap.bottom)
    for x in columns:
        for y in rows:
            draw(cell, "Vmim", box(x, y, x + VMIM, y + VMIM))
    draw(cell, "TopMetal1", top)
    return cap
