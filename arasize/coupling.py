# ==============================================================================
# coupling.py   coupling onto the storage node from an extracted cell
# ==============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from arasize import design
from arasize.kit import KitError

CELL    = "aram_cell"
STORAGE = "ST"
VIN     = "VIN"
WR      = "WR"
WRB     = "WRB"
WRD     = "WRD"

# budgets in fF for REFERENCE_PF on ST, scaled with the smallest C_ST of the sizes file
REFERENCE_PF = 0.55
VIN_FF       = 0.3
WR_FF        = 0.05
SPLIT_FF     = 0.1
STEP_V       = 1.8

# the limits are "at most", so a figure that lands on one after rounding still holds
SLACK = 1e-9

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?f?", re.IGNORECASE)
SCALE  = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CouplingError(KitError):
    pass


# ------------------------------------------------------------------------------
# extracted netlist
# ------------------------------------------------------------------------------

@dataclass
class Extraction:
    path: Path
    cell: str
    ports: list[str]
    nets: set[str] = field(default_factory=set)
    couplings: dict[frozenset, float] = field(default_factory=dict)

    def between(self, first: str, second: str) -> float:
        for name in (first, second):
            if name.lower() not in self.nets:
                raise CouplingError(f"net {name} is not in {self.cell} of {self.path}, "
                                    f"so this is not the extraction of that cell")
        return self.couplings.get(frozenset((first.lower(), second.lower())), 0.0)


def _cards(text: str, path: Path) -> list[list]:
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise CouplingError(f"{path} line {number}: continuation with no card before it")
            cards[-1][1] += " " + stripped[1:]
            continue
        cards.append([number, stripped])
    return cards


def _value(text: str):
    match = NUMBER.fullmatch(text)
    if match is None:
        return None
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[scale]


def _capacitor(words: list[str], path: Path, number: int) -> tuple[str, str, float]:
    if len(words) != 4:
        raise CouplingError(f"{path} line {number}: capacitor {words[0]} must hold two nets and a value, "
                            f"not {' '.join(words[1:])!r}")
    farads = _value(words[3])
    if farads is None:
        raise CouplingError(f"{path} line {number}: capacitor {words[0]} has value {words[3]!r}, not a number")
    return words[1].lower(), words[2].lower(), farads


def _device_nets(words: list[str]) -> list[str]:
    kind = words[0][0].lower()
    if kind == "x":
        nodes = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
        return nodes[:-1]
    if kind == "m":
        return words[1:5]
    if kind in "rd":
        return words[1:3]
    return []


def read(path, cell: str = CELL) -> Extraction:
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"extracted netlist {path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CouplingError(f"extracted netlist {path} is not text") from None

    extraction = None
    inside = False
    capacitors = 0
    for number, card in _cards(text, path):
        words = card.split()
        keyword = words[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if inside:
                raise CouplingError(f"{path} line {number}: a subcircuit inside {cell} is not supported")
            if len(words) > 1 and words[1].lower() == cell.lower():
                if extraction is not None:
                    raise CouplingError(f"{path} line {number}: a second .subckt {cell}")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                extraction = Extraction(path, cell, ports, {port.lower() for port in ports})
                inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue

        # capacitors and device nets
        if keyword.startswith("c"):
            first, second, farads = _capacitor(words, path, number)
            if inside:
                pair = frozenset((first, second))
                extraction.couplings[pair] = extraction.couplings.get(pair, 0.0) + farads
                extraction.nets.update((first, second))
                capacitors += 1
        elif inside:
            extraction.nets.update(net.lower() for net in _device_nets(words))

    if extraction is None:
        raise CouplingError(f"{path} holds no .subckt {cell}")
    if inside:
        raise CouplingError(f"{path}: .subckt {cell} has no .ends")
    if capacitors == 0:
        raise CouplingError(f"{cell} in {path} holds no capacitor, so it was extracted without parasitics")
    return extraction


# ------------------------------------------------------------------------------
# storage capacitance
# ------------------------------------------------------------------------------

def smallest_storage(path=design.DEFAULT) -> tuple[str, float]:
    data = design.load(path)
    corners = data.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise CouplingError(f"sizes file {path} has no corners")

    values = {}
    for name, entry in corners.items():
        value = entry.get("c_st_pf") if isinstance(entry, dict) else None
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            raise CouplingError(f"sizes file {path}: corner {name} has no positive c_st_pf")
        values[name] = float(value)
    corner = min(values, key=values.get)
    return corner, values[corner]


# ------------------------------------------------------------------------------
# check
# ------------------------------------------------------------------------------

@dataclass
class Item:
    name: str
    figure_ff: float
    budget_ff: float
    c_st_pf: float
    note: str = ""

    # fF times V over pF is mV
    @property
    def error_mv(self) -> float:
        return self.figure_ff * STEP_V / self.c_st_pf

    @property
    def budget_mv(self) -> float:
        return self.budget_ff * STEP_V / self.c_st_pf

    @property
    def holds(self) -> bool:
        return self.figure_ff <= self.budget_ff * (1 + SLACK)


@dataclass
class Result:
    path: Path
    storage: str
    corner: str
    c_st_pf: float
    items: list[Item]

    @property
    def holds(self) -> bool:
        return all(item.holds for item in self.items)


def check(extraction: Extraction, c_st_pf: float, storage: str = STORAGE, vin: str = VIN,
          wr: str = WR, wrb: str = WRB, wrd: str = WRD) -> list[Item]:
    if not c_st_pf > 0:
        raise CouplingError(f"C_ST must be positive, not {c_st_pf}")
    scale = c_st_pf / REFERENCE_PF
    to_vin, to_wr, to_wrb, to_wrd = (extraction.between(storage, net) * 1e15 for net in (vin, wr, wrb, wrd))
    split = f"{wrb} {to_wrb:.4f} fF, {wrd} {to_wrd:.4f} fF"
    return [
        Item(f"{storage}-{vin}",               to_vin,                 VIN_FF * scale,   c_st_pf),
        Item(f"{storage}-{wr}",                to_wr,                  WR_FF * scale,    c_st_pf),
        Item(f"{storage}-{wrb} - {storage}-{wrd}", abs(to_wrb - to_wrd), SPLIT_FF * scale, c_st_pf, split),
    ]


def evaluate(netlist, sizes=design.DEFAULT, cell: str = CELL, storage: str = STORAGE, vin: str = VIN,
             wr: str = WR, wrb: str = WRB, wrd: str = WRD) -> Result:
    corner, c_st_pf = smallest_storage(sizes)
    extraction = read(netlist, cell)
    items = check(extraction, c_st_pf, storage, vin, wr, wrb, wrd)
    return Result(Path(netlist), storage, corner, c_st_pf, items)


def report(result: Result) -> list[str]:
    lines = []
    for item in result.items:
        line = (f"{item.name:<16} {item.figure_ff:8.4f} fF  budget {item.budget_ff:6.4f} fF  "
                f"{item.error_mv:7.3f} mV  budget {item.budget_mv:5.3f} mV  {'pass' if item.holds else 'FAIL'}")
        if item.note:
            line += f"  ({item.note})"
        lines.append(line)

    where = f"C_ST {result.c_st_pf:.4g} pF at {result.corner}, {STEP_V:g} V step"
    over = [item for item in result.items if not item.holds]
    if over:
        lines.append(f"COUPLING FAIL  {len(over)} of {len(result.items)} couplings of {result.storage} "
                     f"over budget in {result.path}, {where}")
    else:
        lines.append(f"COUPLING PASS  every coupling of {result.storage} within budget in {result.path}, {where}")
    return lines
