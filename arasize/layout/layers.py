# ==============================================================================
# layers.py   GDS layer numbers from the kit's layer properties
# ==============================================================================

import functools
import re
import xml.etree.ElementTree as ElementTree

from arasize.kit import KitError, klayout_tech

LAYER_FILE = "sg13g2.lyp"


# ------------------------------------------------------------------------------
# kit table
# ------------------------------------------------------------------------------

@functools.cache
def table() -> dict[str, tuple[int, int]]:
    """{"Metal1.pin": (8, 2), ...} as the kit's sg13g2.lyp names them."""
    path = klayout_tech() / LAYER_FILE
    if not path.is_file():
        raise KitError(f"layer properties {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"{path} is not readable XML: {error}") from None

    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(?:@\d+)?\s*", source or "")
        if name and match:
            found[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not found:
        raise KitError(f"{path} holds no layer entries")
    return found


def number(name: str, purpose: str = "drawing") -> tuple[int, int]:
    key = f"{name}.{purpose}"
    try:
        return table()[key]
    except KeyError:
        raise KitError(f"layer {key} is not in the kit's {LAYER_FILE}") from None


# ------------------------------------------------------------------------------
# layout helpers
# ------------------------------------------------------------------------------

def index(layout, name: str, purpose: str = "drawing") -> int:
    layer, datatype = number(name, purpose)
    return layout.layer(layer, datatype)


def shapes(cell, name: str, purpose: str = "drawing"):
    return cell.shapes(index(cell.layout(), name, purpose))
