# ==============================================================================
# coupling.py   ST couplings in an extracted cell, array or block
# ==============================================================================

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from arasize import design
from arasize.kit import KitError

CELL    = "aram_cell"
ARRAY   = "aram_array"
BLOCK   = "aram8"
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

# budgets in ppm of C_ST
PAIR_PPM     = 310      # between two ST nets
VIN_PPM      = 545      # ST to VIN in the block
SPLIT_PPM    = 180      # ST to WRB against ST to WRD of the same cell
WR_PPM       = 90       # ST to the WR net of its own cell, WR_FF at REFERENCE_PF rounded down

# the limits are "at most", so a figure that lands on one after rounding still holds
SLACK = 1e-9

ARRAY_CELLS = 8
CELL_PINS   = ["VIN", "WR", "SEL", "ST", "OUT", "VDD", "VSS"]
SCHEMATIC   = Path("build/netlist/aram8.spice")
ST_NET = re.compile(r"st\[(\d+)\]", re.IGNORECASE)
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
    models: set[str] = field(default_factory=set)
    subcircuits: set[str] = field(default_factory=set)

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


def _nodes(words: list[str]) -> list[str]:
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def _device_nets(words: list[str]) -> list[str]:
    kind = words[0][0].lower()
    if kind == "x":
        return _nodes(words[1:])[:-1]
    if kind == "m":
        return words[1:5]
    if kind in "rd":
        return words[1:3]
    return []


def _text(path: Path, kind: str = "extracted netlist") -> str:
    if not path.is_file():
        raise CouplingError(f"{kind} {path} not found")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise CouplingError(f"{kind} {path} is not text") from None


def detect(path) -> str:
    path = Path(path)
    names = set()
    for _, card in _cards(_text(path), path):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.add(words[1].lower())

    # A hierarchical extraction holds the cells it places as well, and its top
    # level misses the couplings drawn inside them, so only a flat one is read.
    found = [cell for cell in (CELL, ARRAY, BLOCK) if cell in names]
    if not found:
        raise CouplingError(f"{path} holds no .subckt {CELL}, {ARRAY} or {BLOCK}")
    if BLOCK in found and len(found) > 1:
        others = " and ".join(f".subckt {cell}" for cell in found if cell != BLOCK)
        raise CouplingError(f"{path} holds .subckt {BLOCK} and also {others}, so it is hierarchical; "
                            f"extract {BLOCK} flat")
    if len(found) > 1:
        raise CouplingError(f"{path} holds both .subckt {CELL} and .subckt {ARRAY}; "
                            f"extract one of them, flat, into a netlist of its own")
    return found[0]


def _model(words: list[str]) -> str:
    nodes = _nodes(words[1:])
    return nodes[-1].lower() if nodes else ""


def read(path, cell: str = CELL) -> Extraction:
    path = Path(path)
    text = _text(path)

    extraction = None
    inside = False
    capacitors = 0
    subcircuits = set()
    for number, card in _cards(text, path):
        words = card.split()
        keyword = words[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if inside:
                raise CouplingError(f"{path} line {number}: a subcircuit inside {cell} is not supported")
            if len(words) > 1:
                subcircuits.add(words[1].lower())
            if len(words) > 1 and words[1].lower() == cell.lower():
                if extraction is not None:
                    raise CouplingError(f"{path} line {number}: a second .subckt {cell}")
                ports = _nodes(words[2:])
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
            if keyword.startswith("x"):
                extraction.models.add(_model(words))

    if extraction is None:
        raise CouplingError(f"{path} holds no .subckt {cell}")
    if inside:
        raise CouplingError(f"{path}: .subckt {cell} has no .ends")
    if capacitors == 0:
        raise CouplingError(f"{cell} in {path} holds no capacitor, so it was extracted without parasitics")
    extraction.subcircuits = subcircuits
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


# ------------------------------------------------------------------------------
# pairs of ST nets in the array
# ------------------------------------------------------------------------------

@dataclass
class ArrayResult:
    path: Path
    corner: str
    c_st_pf: float
    nets: list[str]
    items: list[Item]

    @property
    def largest(self) -> Item:
        return max(self.items, key=lambda item: item.figure_ff)

    @property
    def holds(self) -> bool:
        return all(item.holds for item in self.items)


def storage_nets(extraction: Extraction) -> list[str]:
    found = {}
    for net in extraction.nets:
        match = ST_NET.fullmatch(net)
        if match:
            found[net] = int(match.group(1))
    return sorted(found, key=found.get)


def _ppm_of(c_st_pf: float, ppm: float) -> float:
    return c_st_pf * 1e3 * ppm * 1e-6


def _require_flat(extraction: Extraction):
    placed = sorted(extraction.models & extraction.subcircuits)
    if placed:
        raise CouplingError(f"{extraction.cell} in {extraction.path} places {', '.join(placed)} of the same "
                            f"netlist; only a flat extraction holds every coupling between ST nets")


def check_pairs(extraction: Extraction, c_st_pf: float) -> list[Item]:
    if not c_st_pf > 0:
        raise CouplingError(f"C_ST must be positive, not {c_st_pf}")
    _require_flat(extraction)

    nets = storage_nets(extraction)
    if not nets:
        raise CouplingError(f"{extraction.cell} in {extraction.path} names no ST net (ST[0] to ST[7]), "
                            f"so it has no pair of ST nets to check")
    missing = [f"ST[{k}]" for k in range(ARRAY_CELLS) if f"st[{k}]" not in nets]
    if missing:
        raise CouplingError(f"{extraction.cell} in {extraction.path} has no net {', '.join(missing)}, "
                            f"so some pairs of ST nets cannot be checked")

    budget_ff = _ppm_of(c_st_pf, PAIR_PPM)
    return [Item(f"{first.upper()}-{second.upper()}", extraction.between(first, second) * 1e15,
                 budget_ff, c_st_pf)
            for first, second in itertools.combinations(nets, 2)]


def evaluate_array(netlist, sizes=design.DEFAULT) -> ArrayResult:
    corner, c_st_pf = smallest_storage(sizes)
    extraction = read(netlist, ARRAY)
    items = check_pairs(extraction, c_st_pf)
    nets = [net.upper() for net in storage_nets(extraction)]
    return ArrayResult(Path(netlist), corner, c_st_pf, nets, items)


# ------------------------------------------------------------------------------
# the block aram8
# ------------------------------------------------------------------------------

# signoff's flat extraction names net n of instance x1 as x1_n
def flat_net(instance: str, net: str) -> str:
    return f"{instance}_{net}"


def schematic_cells(schematic=SCHEMATIC) -> dict[int, tuple[str, str]]:
    path = Path(schematic)
    cells = {}
    inside = found = False
    for number, card in _cards(_text(path, "schematic netlist"), path):
        words = card.split()
        keyword = words[0].lower()

        # subcircuit bounds
        if keyword == ".subckt" and len(words) > 1:
            ports = [port.upper() for port in _nodes(words[2:])]
            if words[1].lower() == CELL and ports != CELL_PINS:
                raise CouplingError(f"{path} line {number}: .subckt {CELL} has pins {' '.join(ports)}, "
                                    f"not {' '.join(CELL_PINS)}")
            inside = words[1].lower() == BLOCK
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue

        # cells and their ST nets
        if not inside or not keyword.startswith("x") or _model(words) != CELL:
            continue
        pins = _nodes(words[1:])[:-1]
        if len(pins) != len(CELL_PINS):
            raise CouplingError(f"{path} line {number}: {CELL} instance {words[0]} has {len(pins)} pins, "
                                f"not {len(CELL_PINS)}")
        net = pins[CELL_PINS.index(STORAGE)]
        match = ST_NET.fullmatch(net)
        if match is None or int(match.group(1)) >= ARRAY_CELLS:
            raise CouplingError(f"{path} line {number}: {CELL} instance {words[0]} has its ST pin on {net}, "
                                f"not on one of ST[0] to ST[{ARRAY_CELLS - 1}]")
        index = int(match.group(1))
        if index in cells:
            raise CouplingError(f"{path} line {number}: {CELL} instances {cells[index][0]} and {words[0]} "
                                f"both sit on ST[{index}]")
        cells[index] = (words[0], pins[CELL_PINS.index(WR)])

    if not found:
        raise CouplingError(f"schematic netlist {path} holds no .subckt {BLOCK}")
    missing = [f"ST[{index}]" for index in range(ARRAY_CELLS) if index not in cells]
    if missing:
        raise CouplingError(f"{BLOCK} in schematic netlist {path} places no {CELL} on {', '.join(missing)}")
    return dict(sorted(cells.items()))


def storage_cells(schematic=SCHEMATIC) -> dict[int, str]:
    return {index: instance for index, (instance, _) in schematic_cells(schematic).items()}


@dataclass
class BlockResult:
    path: Path
    schematic: Path
    corner: str
    c_st_pf: float
    cells: dict[int, str]
    pairs: list[Item]
    inputs: list[Item]
    splits: list[Item]
    writes: list[Item]

    @property
    def items(self) -> list[Item]:
        return self.pairs + self.inputs + self.splits + self.writes

    @property
    def kinds(self) -> list[tuple[str, int, list[Item]]]:
        return [("ST to ST",             PAIR_PPM,  self.pairs),
                ("ST to VIN",            VIN_PPM,   self.inputs),
                (f"{WRB} against {WRD}", SPLIT_PPM, self.splits),
                (f"ST to own {WR}",      WR_PPM,    self.writes)]

    @property
    def holds(self) -> bool:
        return all(item.holds for item in self.items)


def check_block(extraction: Extraction, c_st_pf: float, cells: dict[int, str],
                write_nets: dict[int, str]) -> tuple[list[Item], list[Item], list[Item], list[Item]]:
    if not c_st_pf > 0:
        raise CouplingError(f"C_ST must be positive, not {c_st_pf}")
    _require_flat(extraction)

    # every net named before any figure
    storage = {index: f"ST[{index}]" for index in range(ARRAY_CELLS)}
    absent = [net for index, net in storage.items() if index not in cells]
    if absent:
        raise CouplingError(f"no {CELL} instance is given for {', '.join(absent)}")
    absent = [net for index, net in storage.items() if index not in write_nets]
    if absent:
        raise CouplingError(f"no {WR} net is given for the {CELL} on {', '.join(absent)}")
    gates = {index: (flat_net(cells[index], WRB), flat_net(cells[index], WRD)) for index in storage}
    wanted = [*storage.values(), VIN, *(net for pair in gates.values() for net in pair),
              *(write_nets[index] for index in storage)]
    missing = [net for net in wanted if net.lower() not in extraction.nets]
    if missing:
        raise CouplingError(f"{extraction.cell} in {extraction.path} has no net {', '.join(missing)}, "
                            f"so it is not the flat extraction of the {BLOCK} in the schematic netlist")

    def figure(first: str, second: str) -> float:
        return extraction.between(first, second) * 1e15

    pairs = [Item(f"{first}-{second}", figure(first, second), _ppm_of(c_st_pf, PAIR_PPM), c_st_pf)
             for first, second in itertools.combinations(storage.values(), 2)]
    inputs = [Item(f"{net}-{VIN}", figure(net, VIN), _ppm_of(c_st_pf, VIN_PPM), c_st_pf)
              for net in storage.values()]
    splits = []
    for index, net in storage.items():
        wrb, wrd = gates[index]
        to_wrb, to_wrd = figure(net, wrb), figure(net, wrd)
        splits.append(Item(f"{net}-{wrb} - {net}-{wrd}", abs(to_wrb - to_wrd), _ppm_of(c_st_pf, SPLIT_PPM),
                           c_st_pf, f"{wrb} {to_wrb:.4f} fF, {wrd} {to_wrd:.4f} fF"))
    writes = [Item(f"{net}-{write_nets[index]}", figure(net, write_nets[index]), _ppm_of(c_st_pf, WR_PPM),
                   c_st_pf)
              for index, net in storage.items()]
    return pairs, inputs, splits, writes


def evaluate_block(netlist, sizes=design.DEFAULT, schematic=SCHEMATIC) -> BlockResult:
    corner, c_st_pf = smallest_storage(sizes)
    extraction = read(netlist, BLOCK)
    found = schematic_cells(schematic)
    cells = {index: instance for index, (instance, _) in found.items()}
    write_nets = {index: write for index, (_, write) in found.items()}
    pairs, inputs, splits, writes = check_block(extraction, c_st_pf, cells, write_nets)
    return BlockResult(Path(netlist), Path(schematic), corner, c_st_pf, cells, pairs, inputs, splits, writes)


# ------------------------------------------------------------------------------
# whichever cell
# ------------------------------------------------------------------------------

def run(netlist, sizes=design.DEFAULT, schematic=SCHEMATIC):
    cell = detect(netlist)
    if cell == BLOCK:
        return evaluate_block(netlist, sizes, schematic)
    if cell == ARRAY:
        return evaluate_array(netlist, sizes)
    return evaluate(netlist, sizes)


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def _flag(item: Item) -> str:
    return "pass" if item.holds else "FAIL"


def _where(result) -> str:
    return f"C_ST {result.c_st_pf:.4g} pF at {result.corner}, {STEP_V:g} V step"


def _largest(items: list[Item], ppm: int, kind: str = "") -> str:
    largest = max(items, key=lambda item: item.figure_ff)
    name = largest.name if largest.figure_ff > 0 else "none"
    return (f"largest {name}  {largest.figure_ff:.4f} fF  budget {largest.budget_ff:.4f} fF "
            f"({ppm} ppm of C_ST{kind})  {largest.error_mv:.3f} mV  budget {largest.budget_mv:.3f} mV  "
            f"{_flag(largest)}")


def _array_report(result: ArrayResult) -> list[str]:
    lines = [f"{item.name:<16} {item.figure_ff:8.4f} fF  {item.error_mv:7.3f} mV  {_flag(item)}"
             for item in result.items]
    lines.append(_largest(result.items, PAIR_PPM))

    over = [item for item in result.items if not item.holds]
    if over:
        lines.append(f"COUPLING FAIL  {len(over)} of {len(result.items)} pairs of ST nets over "
                     f"{PAIR_PPM} ppm of C_ST in {result.path}, {_where(result)}")
    else:
        lines.append(f"COUPLING PASS  all {len(result.items)} pairs of the {len(result.nets)} ST nets within "
                     f"{PAIR_PPM} ppm of C_ST in {result.path}, {_where(result)}")
    return lines


def _block_report(result: BlockResult) -> list[str]:
    width = max(16, *(len(item.name) for item in result.items))
    lines = []
    for item in result.items:
        line = f"{item.name:<{width}} {item.figure_ff:8.4f} fF  {item.error_mv:7.3f} mV  {_flag(item)}"
        if item.note:
            line += f"  ({item.note})"
        lines.append(line)

    for kind, ppm, items in result.kinds:
        lines.append(_largest(items, ppm, f", {kind}"))

    where = _where(result)
    over = {kind: sum(not item.holds for item in items) for kind, _, items in result.kinds}
    count = len(result.items)
    if any(over.values()):
        kinds = ", ".join(f"{number} {name}" for name, number in over.items())
        lines.append(f"COUPLING FAIL  {sum(over.values())} of {count} couplings of the ST nets over budget "
                     f"({kinds}) in {result.path}, {where}")
    else:
        lines.append(f"COUPLING PASS  all {count} couplings of the {len(result.cells)} ST nets within budget "
                     f"in {result.path}, {where}")
    return lines


def report(result) -> list[str]:
    if isinstance(result, BlockResult):
        return _block_report(result)
    if isinstance(result, ArrayResult):
        return _array_report(result)

    lines = []
    for item in result.items:
        line = (f"{item.name:<16} {item.figure_ff:8.4f} fF  budget {item.budget_ff:6.4f} fF  "
                f"{item.error_mv:7.3f} mV  budget {item.budget_mv:5.3f} mV  {_flag(item)}")
        if item.note:
            line += f"  ({item.note})"
        lines.append(line)

    where = _where(result)
    over = [item for item in result.items if not item.holds]
    if over:
        lines.append(f"COUPLING FAIL  {len(over)} of {len(result.items)} couplings of {result.storage} "
                     f"over budget in {result.path}, {where}")
    else:
        lines.append(f"COUPLING PASS  every coupling of {result.storage} within budget in {result.path}, {where}")
    return lines
