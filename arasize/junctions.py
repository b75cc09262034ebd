# ==============================================================================
# junctions.py   drawn source and drain junctions on a net
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from arasize.kit import KitError
from arasize.layout.layers import index, table

# conductors from diffusion up, each joined to the next by the cut between them
STACK = ["sd", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1"]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class JunctionError(KitError):
    pass


@dataclass(frozen=True)
class Junction:
    device: str          # nmos for n+, pmos for p+
    width_um: float      # edge shared with the gate
    area_um2: float
    perimeter_um: float

    def as_dict(self) -> dict:
        return {"device": self.device, "width_um": self.width_um, "area_um2": self.area_um2,
                "perimeter_um": self.perimeter_um}


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------

def on_net(cell, net: str) -> list[Junction]:
    """Every source or drain island of the cell that the labelled net reaches, left to right."""
    layout = cell.layout()
    for name in ("Activ", "GatPoly", "pSD", *STACK[1:]):
        if f"{name}.drawing" not in table():
            raise JunctionError(f"the kit's layer table has no {name}")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = l2n.make_layer(index(layout, "Activ"), "Activ")
    poly = l2n.make_layer(index(layout, "GatPoly"), "GatPoly")
    psd = l2n.make_layer(index(layout, "pSD"), "pSD")
    if activ.is_empty():
        raise JunctionError(f"{cell.name} holds no Activ")
    gates = activ & poly
    layers = {"sd": activ - poly}
    l2n.register(layers["sd"], "sd")
    for name in STACK[1:]:
        layers[name] = l2n.make_layer(index(layout, name), name)

    # connectivity, labels naming the nets
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[STACK[-1]])
    l2n.connect(poly)
    l2n.connect(poly, layers["Cont"])
    for metal in LABELLED:
        if f"{metal}.text" in table():
            text = l2n.make_text_layer(index(layout, metal, "text"), f"{metal}.text")
            l2n.connect(layers[metal], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    named = [item for item in circuit.each_net() if item.name == net] if circuit else []
    if not named:
        raise JunctionError(f"{cell.name} has no net labelled {net}")
    if len(named) > 1:
        raise JunctionError(f"{cell.name}: the label {net} names {len(named)} nets that are not joined")
    found = named[0]
    reached = l2n.shapes_of_net(found, layers["sd"], True)
    return _islands(layout, reached, gates, psd, cell.name, net)


def _islands(layout, reached, gates, psd, cell, net) -> list[Junction]:
    dbu = layout.dbu
    edges = gates.edges()
    found = []
    for polygon in reached.merged().each():
        island = db.Region(polygon)
        shared = island.edges() & edges
        width = shared.length() * dbu
        if width == 0:
            continue
        sides = len(list(shared.merged().each()))
        if sides != 1:
            raise JunctionError(f"{cell}: an island on {net} at {polygon.bbox().to_dtype(dbu)} borders "
                                f"{sides} gate edges; shared diffusion on {net} is not measured")
        device = "pmos" if not (island & psd).is_empty() else "nmos"
        found.append((polygon.bbox().left, Junction(device, round(width, 4), round(polygon.area() * dbu**2, 6),
                                                    round(polygon.perimeter() * dbu, 4))))
    if not found:
        raise JunctionError(f"{cell}: no source or drain island is on {net}")
    return [junction for _, junction in sorted(found, key=lambda item: item[0])]


def of_gds(path, net: str, cell_name: str | None = None) -> list[Junction]:
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise JunctionError(f"{path} is not a readable layout: {error}") from None
    if cell_name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise JunctionError(f"{path} holds {len(tops)} top cells; name one")
        cell = layout.cell(tops[0])
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise JunctionError(f"{path} holds no cell {cell_name}")
    return on_net(cell, net)
