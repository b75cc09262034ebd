# ==============================================================================
# __init__.py   layout stage, sizes file to GDS
# ==============================================================================

from pathlib import Path

import klayout.db as db

from arasize import design
from arasize.layout.aram8 import draw_block
from arasize.layout.aram_cell import draw_cell
from arasize.layout.array import draw_array
from arasize.layout.capunit import draw_capunit
from arasize.layout.primitives import DBU

CELLS = {"aram_cell": draw_cell, "aram_capunit": draw_capunit, "aram_array": draw_array, "aram8": draw_block}


def build(design_path, out_dir) -> list[Path]:
    sizes = design.load(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    written = []
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.dbu = DBU
        draw(layout, sizes)
        path = out_dir / f"{name}.gds"
        layout.write(str(path))
        written.append(path)
    return written

