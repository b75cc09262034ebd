# ==============================================================================
# models.py   mismatch and junction constants from the kit's model files
# ==============================================================================

import ast
import math
import operator
import re
from dataclasses import dataclass

from arasize.kit import KIT, KitError, kit_path

DEVICES = ("nmos", "pmos")


@dataclass(frozen=True)
class Junction:
    """Zero-bias capacitance and its grading, per um2 (bottom) or per um (edges)."""
    cj: float
    vj: float
    m: float


def _models():
    return kit_path() / "libs.tech" / "ngspice" / "models"


def _read(name: str) -> str:
    path = _models() / name
    if not path.is_file():
        raise KitError(f"kit model file {path} not found")
    return path.read_text()


def _number(text: str, name: str, where: str) -> float:
    found = re.search(rf"(?<![\w.]){re.escape(name)}\s*=\s*'?([-+0-9.eE]+)", text)
    if found is None:
        raise KitError(f"{name} not found in {where}")
    try:
        return float(found.group(1))
    except ValueError:
        raise KitError(f"{name} in {where} is {found.group(1)!r}, not a number") from None


# ------------------------------------------------------------------------------
# expressions
# ------------------------------------------------------------------------------

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg}


def expression(text: str, **names) -> float:
    """Value of a model-card expression of numbers, + - * / ** and named values."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "sqrt" \
                and len(node.args) == 1:
            return walk(node.args[0]) ** 0.5
        raise KitError(f"model expression {text!r} holds {ast.dump(node)[:40]}, which is not read")
    try:
        tree = ast.parse(text.strip().strip("'"), mode="eval")
    except SyntaxError:
        raise KitError(f"model expression {text!r} is garbled") from None
    return walk(tree)


# ------------------------------------------------------------------------------
# mismatch
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mismatch:
    """Per-instance mismatch of an sg13_hv device, as the kit's mismatch section applies it.

    delvto (V um) and factuo (relative, um) shrink with the root of the gate area;
    dl and dw (um) are the sigma of the drawn length and width of every instance.
    """
    delvto: float
    factuo: float
    dl: float
    dw: float


MISMATCH_FILE = "sg13g2_moshv_mismatch.lib"

# parameter, scale into the units of Mismatch
MISMATCH_PARAMETERS = {"delvto": 1.0, "factuo": 1.0, "dl": 1e6, "dw": 1e6}


def mismatch(device: str, kit: str = KIT) -> Mismatch:
    """Every mismatch parameter of an sg13_hv device from the kit's mismatch file."""
    if device not in DEVICES:
        raise KitError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    path = kit_path(kit) / "libs.tech" / "ngspice" / "models" / MISMATCH_FILE
    if not path.is_file():
        raise KitError(f"kit model file {path} not found")
    text = path.read_text()
    values = {}
    for name, scale in MISMATCH_PARAMETERS.items():
        key = f"sg13g2_hv_{device}_{name}_mm"
        found = re.findall(rf"^\.param\s+{key}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not found:
            raise KitError(f"{key} not found in {MISMATCH_FILE}")
        if len(found) > 1:
            raise KitError(f"{key} is set {len(found)} times in {MISMATCH_FILE}")
        try:
            value = float(found[0].strip("'"))
        except ValueError:
            raise KitError(f"{key} in {MISMATCH_FILE} is {found[0]!r}, not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise KitError(f"{key} in {MISMATCH_FILE} is {found[0]}, not a sigma")
        values[name] = value * scale
    return Mismatch(**values)


# ------------------------------------------------------------------------------
# junctions
# ------------------------------------------------------------------------------

def nwell_junction() -> tuple[Junction, Junction]:
    """NWell to substrate, bottom (F/um2) and edge (F/um), from the isolation box's area diode.

    The kit gives a plain NWell no diode of its own; the isolation box's outer
    junction is the same NWell to p-substrate junction. Its edge terms depend on
    the pWell block distance xd, which is 0 for a plain well.
    """
    where = "diodes.lib"
    text = _read(where)
    card = re.search(r"^\.model\s+doutcaparea_mod\b(.*?)(?=^\.model|^\.ends|\Z)", text, re.M | re.S | re.I)
    if card is None:
        raise KitError(f"doutcaparea_mod not found in {where}")
    body = card.group(1)
    values = {}
    for name in ("cj", "mj", "vj", "cjsw", "mjsw", "php"):
        found = re.search(rf"\+\s*{name}\s*=\s*('[^']*'|[-+0-9.eE]+)", body, re.I)
        if found is None:
            raise KitError(f"{name} of doutcaparea_mod not found in {where}")
        values[name] = expression(found.group(1), xds=0.0)
    # the diode's area and perimeter are given in um2 and um (scaling 1e-6)
    return (Junction(values["cj"], values["vj"], values["mj"]),
            Junction(values["cjsw"], values["php"], values["mjsw"]))


def drain_junction(device: str, process: str) -> tuple[Junction, Junction, Junction]:
    """PSP source and drain junction of an sg13_hv device at a process corner.

    Bottom per um2, STI edge per um and gate edge per um, zero bias.
    """
    if device not in DEVICES:
        raise KitError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    parm = _read("sg13g2_moshv_parm.lib")
    card = re.search(rf"^\.model\s+sg13g2_hv_{device}_psp\s(.*?)(?=^\.model|\Z)", parm, re.M | re.S)
    if card is None:
        raise KitError(f"model sg13g2_hv_{device}_psp not found in sg13g2_moshv_parm.lib")
    corners = _read("cornerMOShv.lib")
    section = re.search(rf"^\.LIB\s+mos_{process}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    if section is None:
        raise KitError(f"corner mos_{process} not found in cornerMOShv.lib")

    parts = []
    for part, scale in (("bot", 1e-12), ("sti", 1e-6), ("gat", 1e-6)):
        where = f"sg13g2_hv_{device}_psp"
        found = re.search(rf"\bcjor{part}\s*=\s*'([-+0-9.eE]+)\s*\*\s*(\w+)'", card.group(1))
        if found is None:
            raise KitError(f"cjor{part} of {where} not found")
        factor = _number(section.group(1), found.group(2), f"mos_{process}")
        parts.append(Junction(float(found.group(1)) * factor * scale,
                              _number(card.group(1), f"vbir{part}", where),
                              _number(card.group(1), f"p{part}", where)))
    return tuple(parts)


# ------------------------------------------------------------------------------
# default junction of one terminal
# ------------------------------------------------------------------------------

SUBCIRCUIT_FILE = "sg13g2_moshv_mod.lib"


def default_junction(device: str, width_um: float) -> tuple[float, float]:
    """Area (um2) and perimeter (um) that the kit's sg13_hv subcircuit gives one terminal of
    an ng = 1 device when no as is written: as = max(w, wmin) * z1, ps = 2 * (max(w, wmin) + z1)."""
    if device not in DEVICES:
        raise KitError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    text = _read(SUBCIRCUIT_FILE)
    found = re.search(rf"^\.subckt\s+sg13_hv_{device}\b[^\n]*\n((?:\+[^\n]*\n)+)", text, re.M | re.I)
    if found is None:
        raise KitError(f"subcircuit sg13_hv_{device} not found in {SUBCIRCUIT_FILE}")
    where = f"the parameters of sg13_hv_{device}"
    z1 = _number(found.group(1), "z1", where) * 1e6
    wmin = _number(found.group(1), "wmin", where) * 1e6
    if not (z1 > 0 and wmin > 0):
        raise KitError(f"{where} give z1 {z1:g} um and wmin {wmin:g} um, not positive lengths")
    width = max(width_um, wmin)
    return width * z1, 2 * (width + z1)
