# ==============================================================================
# capacitor.py   cap_cmim unit size from the kit's model
# ==============================================================================

import math
import re

from arasize.kit import KitError, kit_path

GRID_UM = 0.005
# a characterised cap table against the kit's constants: the area term is fitted from two
# squares and lands within a part in a thousand, the perimeter term is a small difference
AREA_REL      = 0.005
PERIMETER_REL = 0.05


# ------------------------------------------------------------------------------
# model constants
# ------------------------------------------------------------------------------

def mim_density(corner: str = "typ") -> tuple[float, float]:
    """Area (F/um2) and perimeter (F/um) capacitance of cap_cmim at a cap corner."""
    models = kit_path() / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerCAP.lib").read_text()
    core = (models / "capacitors_mod.lib").read_text()

    section = re.search(rf"^\.LIB cap_{corner}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    if section is None:
        raise KitError(f"cap corner {corner!r} not found in cornerCAP.lib")
    area = re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)(?:\s*\*\s*([0-9.eE+-]+))?", section.group(1))
    if area is None:
        raise KitError(f"cap_carea not found in corner cap_{corner}")
    density = float(area.group(1)) * (float(area.group(2)) if area.group(2) else 1.0)

    sidewall = re.search(r"\.model\s+cmim_core\s+C\s*\(.*CJSW\s*=\s*([0-9.eE+-]+)", core, re.I)
    if sidewall is None:
        raise KitError("CJSW of cmim_core not found in capacitors_mod.lib")
    return density, float(sidewall.group(1))


def check_table(rows: list[dict], section: str):
    """A corner's cap table holds one row of the corner's own cap section, at the kit's densities.

    rows are the table's rows (cap, area_f_um2, perimeter_f_um); section is the cornerCAP
    section that the limits file names for the corner. A wrong name, a density off the
    kit's constants or a table of more or fewer rows is an error.
    """
    if len(rows) != 1:
        raise KitError(f"the cap table holds {len(rows)} rows, expected one of cap section {section}")
    row = rows[0]
    if row.get("cap") != section:
        raise KitError(f"the cap table holds cap section {row.get('cap')!r}, the corner uses {section!r}")
    area, perimeter = mim_density(section)
    for name, want, rel in (("area_f_um2", area, AREA_REL), ("perimeter_f_um", perimeter, PERIMETER_REL)):
        value = row.get(name)
        if value is None or not abs(value - want) <= rel * want:
            raise KitError(f"the cap table's {name} {value} is more than {rel:.1%} from the kit's "
                           f"{want:.6g} at cap section {section}")


def capacitance_pf(width_um: float, length_um: float, corner: str = "typ") -> float:
    area, perimeter = mim_density(corner)
    return (area * width_um * length_um + perimeter * 2 * (width_um + length_um)) * 1e12


def unit_side_um(c_pf: float, corner: str = "typ") -> float:
    """Side of a square cap_cmim of c_pf, rounded to the nearest grid step."""
    if not c_pf > 0:
        raise ValueError(f"capacitance must be positive, not {c_pf}")
    area, perimeter = mim_density(corner)
    farad = c_pf * 1e-12
    side = (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * farad)) / (2 * area)
    return round(round(side / GRID_UM) * GRID_UM, 3)
