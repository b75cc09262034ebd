# ==============================================================================
# capunit.py   aram_capunit, one cap_cmim storage unit
# ==============================================================================

import klayout.db as db

from arasize.capacitor import unit_side_um
from arasize.layout.primitives import box, cap_cmim, draw, label

NAME = "aram_capunit"


def draw_capunit(layout, sizes: dict) -> db.Cell:
    side = unit_side_um(sizes["storage"]["unit_pf"])
    cell = layout.create_cell(NAME)
    cap = cap_cmim(layout, side, side)
    cell.insert(db.DCellInstArray(cap.cell.cell_index(), db.DTrans()))

    # ports, BOT on the Metal5 rim outside the MIM so that it never lies on the top plate
    centre = cap.top.center()
    label(cell, "TopMetal1", "TOP", box(centre.x - 0.5, centre.y - 0.5, centre.x + 0.5, centre.y + 0.5))
    label(cell, "Metal5", "BOT", box(cap.bottom.left, centre.y - 0.25, cap.mim.left - 0.1, centre.y + 0.25))

    draw(cell, "prBoundary", cap.bottom)
    return cell
