# ==============================================================================
# schematic.py   device sizes into the xschem cells, then netlists
# ==============================================================================

import os
import re
import subprocess
import tempfile
from pathlib import Path

from arasize import capacitor, design
from arasize.design import MODELS, DesignError
from arasize.kit import KIT, KitError, pdk_root, tool, xschemrc

SCHEMATICS = Path("xschem")
BENCHES    = Path("benches")
TIMEOUT_S  = 120
CELLS      = 8

PORTS = {
    "aram_cell":    "VIN WR SEL ST OUT VDD VSS",
    "aram_capunit": "TOP BOT",
    "aram_array":   " ".join(f"ST[{k}]" for k in reversed(range(CELLS))) + " VSS",
    "aram8":        "VIN OUT " + " ".join(f"WR[{k}]" for k in reversed(range(CELLS))) + " "
                    + " ".join(f"SEL[{k}]" for k in reversed(range(CELLS))) + " IBIAS VDD VSS",
}
CELL_DEVICES = ("MWN", "MWP", "MDN", "MDP", "MIN1", "MIP1", "MIN2", "MIP2", "MF", "MS")
UNIT_CAP     = "C1"
MIRROR       = {"MBR": "IBIAS IBIAS VDD VDD", "MBO": "OUT IBIAS VDD VDD"}
BENCH_VALUES = ("IBIAS", "CL", "CWELL")

DEVICE_MODELS = MODELS + ("cap_cmim",)
LVS_FOLDER    = "lvs"

INSTANCE = re.compile(r"^C \{(?P<symbol>[^{}]+)\} (?P<place>[^{}\n]+) \{(?P<attributes>[^{}]*)\}", re.M)


# Raised as a KitError so that the command line reports it the way it reports a
# missing tool, instead of with a traceback.
class SchematicError(KitError):
    pass


# ------------------------------------------------------------------------------
# values
# ------------------------------------------------------------------------------

def _number(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _mos(entry: dict) -> tuple:
    return (entry["model"], {
        "w":  _number(entry["w_um"]) + "u",
        "l":  _number(entry["l_um"]) + "u",
        "ng": str(entry["ng"]),
    })


def _cell_values(devices: dict) -> dict:
    values = {}
    for name in CELL_DEVICES:
        if name not in devices:
            raise DesignError(f"sizes file has no device {name}, which aram_cell needs")
        entry = devices[name]
        if entry.get("units", 1) != 1:
            raise DesignError(f"{name}.units must be 1, aram_cell holds one {name}")
        values[name] = _mos(entry)
    return values


def _block_values(devices: dict) -> dict:
    """The mirror, its reference and each output unit as its own instance."""
    for name in MIRROR:
        if name not in devices:
            raise DesignError(f"sizes file has no device {name}, which aram8 needs")
    if devices["MBR"].get("units", 1) != 1:
        raise DesignError("MBR.units must be 1, aram8 holds one mirror reference")
    values = {"MBR": _mos(devices["MBR"])}
    for unit in range(devices["MBO"].get("units", 1)):
        values[f"MBO{unit + 1}"] = _mos(devices["MBO"])
    return values


def _bench_values(sizes: dict) -> dict:
    """Bias, load and the follower wells on OUT; the wells at the corner where they are largest."""
    block = sizes["block"]
    wells = [corner.get("c_well_ff") for corner in sizes.get("corners", {}).values()]
    if not wells or not all(isinstance(well, (int, float)) and well > 0 for well in wells):
        raise DesignError("sizes file has no c_well_ff at every corner, which the benches load OUT with")
    return {
        "IBIAS": _number(block["ibias_ua"]) + "u",
        "CL":    _number(block["load_pf"]) + "p",
        "CWELL": _number(max(wells)) + "f",
    }


def _unit_values(storage: dict) -> dict:
    # cap_cmim sizes are kept in metres because the kit symbol evaluates its
    # capacitance label from them
    side = _number(capacitor.unit_side_um(storage["unit_pf"])) + "e-6"
    return {UNIT_CAP: ("cap_cmim", {"w": side, "l": side})}


def _array_values(sizes: dict) -> dict:
    """The dummy strips of the array's ring and gaps, at the sizes that the layout draws them."""
    from arasize.layout import array
    strips = array.strip_sizes(sizes)
    return {"CD" + name.upper(): ("cap_cmim", {"w": _number(width) + "e-6", "l": _number(length) + "e-6"})
            for name, (width, length) in strips.items()}


# ------------------------------------------------------------------------------
# schematic edit
# ------------------------------------------------------------------------------

def _instance_name(attributes: str) -> str | None:
    found = re.search(r"(?<!\S)name=(\S+)", attributes)
    return found.group(1) if found else None


def _write_values(path: Path, values: dict):
    text = path.read_text()
    seen = set()

    def rewrite(match):
        name = _instance_name(match["attributes"])
        if name not in values:
            return match[0]
        if name in seen:
            raise SchematicError(f"{path} holds instance {name} twice")
        seen.add(name)

        model, settings = values[name]
        if Path(match["symbol"]).name != f"{model}.sym":
            raise SchematicError(f"{path}: {name} is drawn with {match['symbol']}, the sizes file says {model}")
        attributes = match["attributes"]
        for key, value in settings.items():
            attributes, count = re.subn(rf"(?<!\S){key}=\S+", lambda _: f"{key}={value}", attributes)
            if count != 1:
                raise SchematicError(f"{path}: instance {name} has {count} '{key}=' attributes, expected one")
        return f"C {{{match['symbol']}}} {match['place']} {{{attributes}}}"

    updated = INSTANCE.sub(rewrite, text)
    missing = sorted(set(values) - seen)
    if missing:
        raise SchematicError(f"{path} has no instance {', '.join(missing)}")
    if updated != text:
        path.write_text(updated)


def _pins_of(x: int, y: int) -> set:
    """Places of the four pins drawn at a mirror unit: source, gate, drain and body."""
    return {(x + 20, y - 30), (x - 20, y), (x + 20, y + 30), (x + 20, y)}


def _mirror_units(path: Path, count: int):
    """Output units MBO1 to MBOcount of the bias mirror, each with its pins.

    Units beyond the count are removed with their pins; new ones are copies of the
    last drawn unit at the pitch of the first two, with pins of their own names.
    """
    text = path.read_text()
    entries = list(INSTANCE.finditer(text))
    units = {}
    for match in entries:
        name = _instance_name(match["attributes"] or "")
        if name and re.fullmatch(r"MBO\d+", name):
            x, y = (int(float(value)) for value in match["place"].split()[:2])
            units[int(name[3:])] = (x, y, match)
    if sorted(units) != list(range(1, len(units) + 1)) or len(units) < 2:
        raise SchematicError(f"{path}: the mirror's output units must be MBO1 to MBOn, n at least 2, "
                             f"found {', '.join(f'MBO{k}' for k in sorted(units)) or 'none'}")
    if count == len(units):
        return

    # pins of each unit, found by place
    pins = {}
    for match in entries:
        if Path(match["symbol"]).name != "lab_pin.sym":
            continue
        x, y = (int(float(value)) for value in match["place"].split()[:2])
        for number, (ux, uy, _) in units.items():
            if (x, y) in _pins_of(ux, uy):
                pins.setdefault(number, []).append(match)
    for number in units:
        if len(pins.get(number, [])) != 4:
            raise SchematicError(f"{path}: MBO{number} has {len(pins.get(number, []))} pins, expected 4")

    # removed units
    cut = []
    for number in range(count + 1, len(units) + 1):
        cut += [units[number][2]] + pins[number]
    kept = []
    last = 0
    for match in sorted(cut, key=lambda match: match.start()):
        end = match.end() + 1 if text[match.end():match.end() + 1] == "\n" else match.end()
        kept.append(text[last:match.start()])
        last = end
    kept.append(text[last:])
    updated = "".join(kept)

    # added units, after the last drawn one
    drawn = len(units)
    if count > drawn:
        x, y, template = units[drawn]
        pitch = units[2][0] - units[1][0]
        unit_text = template[0]
        pin_texts = [match[0] for match in sorted(pins[drawn], key=lambda match: match.start())]
        block = []
        for number in range(drawn + 1, count + 1):
            shift = pitch * (number - drawn)
            block.append(_moved(unit_text, shift).replace(f"name=MBO{drawn}", f"name=MBO{number}"))
            for index, pin in enumerate(pin_texts):
                pin = re.sub(r"\{name=\S+", f"{{name=lmbo{number}_{index}", _moved(pin, shift), count=1)
                block.append(pin)
        anchor = max([units[drawn][2]] + pins[drawn], key=lambda match: match.end()).end()
        updated = text[:anchor] + "\n" + "\n".join(block) + text[anchor:]
    path.write_text(updated)


def _moved(entry: str, shift: int) -> str:
    """An xschem C line moved right by shift."""
    return re.sub(r"^(C \{[^{}]+\} )(-?\d+)", lambda match: f"{match[1]}{int(match[2]) + shift}", entry)


def _write_bench(path: Path, values: dict):
    lines = path.read_text().splitlines(keepends=True)
    found = dict.fromkeys(values, 0)
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0] in values:
            if len(tokens) != 4:
                raise SchematicError(f"{path}: {tokens[0]} must read 'NAME NODE NODE VALUE'")
            found[tokens[0]] += 1
            lines[index] = re.sub(r"\S+(\s*)$", lambda match: values[tokens[0]] + match[1], line, count=1)
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise SchematicError(f"{path} must hold {wrong[0]} once, found {found[wrong[0]]}")
    text = "".join(lines)
    if text != path.read_text():
        path.write_text(text)


# ------------------------------------------------------------------------------
# netlist check
# ------------------------------------------------------------------------------

# The kit's KLayout LVS deck reads MOSFETs only as M cards and the MIM cap as a
# C card, so the LVS netlist uses the symbols' lvs_format instead of X calls.
def _prefix(model: str, lvs: bool) -> str:
    if not lvs:
        return "X"
    return "C" if model == "cap_cmim" else "M"


def _check_netlist(path: Path, cell: str, values: dict, lvs: bool = False):
    header = f".subckt {cell} {PORTS[cell]}"
    lines = [line.strip() for line in path.read_text().splitlines()]

    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if subckts != [header]:
        raise SchematicError(f"{path} must define '{header}', found {subckts or 'no .subckt'}")
    if lines.count(".ends") != 1:
        raise SchematicError(f"{path} must close {cell} with one .ends")

    cards = {_prefix(model, lvs) + name: name for name, (model, _) in values.items()}
    devices = {}
    for line in lines:
        if not line or line.startswith("*") or line in (header, ".ends"):
            continue
        if line[0] not in {card[0] for card in cards}:
            raise SchematicError(f"{path}: unexpected line '{line}'")
        devices[line.split()[0]] = line.split()

    if set(devices) != set(cards):
        raise SchematicError(f"{path} holds devices {sorted(devices)}, expected {sorted(cards)}")
    for card, name in cards.items():
        model, settings = values[name]
        tokens = devices[card]
        wanted = [model] + [f"{key}={value}" for key, value in settings.items()]
        absent = [token for token in wanted if token not in tokens]
        if absent:
            raise SchematicError(f"{path}: {card} lacks {' '.join(absent)}")


def _subckts(path: Path) -> dict[str, list[list[str]]]:
    """Each .subckt of a netlist as its header tokens then its cards, continuations joined."""
    if not path.is_file():
        raise SchematicError(f"netlist {path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SchematicError(f"{path} is not a text netlist") from None
    cards = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += line[1:].split()
        else:
            cards.append(line.split())

    blocks, current = {}, None
    for card in cards:
        keyword = card[0].lower()
        if keyword == ".subckt":
            if current is not None or len(card) < 2 or card[1] in blocks:
                raise SchematicError(f"{path}: .subckt {card[1:2]} is nested, nameless or repeated")
            current = card[1]
            blocks[current] = [card[2:]]
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{path}: .ends without .subckt")
            current = None
        elif current is None:
            raise SchematicError(f"{path}: '{' '.join(card)}' lies outside every .subckt")
        else:
            blocks[current].append(card)
    if current is not None:
        raise SchematicError(f"{path}: .subckt {current} has no .ends")
    return blocks


def _check_block(path: Path, values: dict, strips: dict, lvs: bool = False):
    """aram8: the mirror as sized, eight cells on their own WR, SEL and ST, the array XA on every ST."""
    blocks = _subckts(path)
    if set(blocks) != {"aram8", "aram_cell", "aram_array", "aram_capunit"}:
        raise SchematicError(f"{path} defines {sorted(blocks)}, expected aram8, aram_cell, aram_array "
                             "and aram_capunit")
    ports, *cards = blocks["aram8"]
    if " ".join(ports) != PORTS["aram8"]:
        raise SchematicError(f"{path}: aram8 has ports '{' '.join(ports)}', expected '{PORTS['aram8']}'")

    # cells carried inside the block file
    for cell, (_, *inner) in blocks.items():
        for card in inner:
            model = next((token for token in card if token in DEVICE_MODELS), None)
            prefix = _prefix(model, lvs) if model else card[0][0]
            if card[0][0] != prefix:
                raise SchematicError(f"{path}: '{' '.join(card)}' in {cell} must start with {prefix}")

    mirror_prefix = _prefix("sg13_hv_pmos", lvs) + "MB"
    mirror, cells, arrays = {}, {}, {}
    for card in cards:
        name = card[0]
        if name.startswith(mirror_prefix):
            mirror[name[1:]] = card
        elif card[-1] == "aram_cell" and len(card) == 9:
            cells[name] = card[1:8]
        elif card[-1] == "aram_array":
            arrays[name] = card[1:-1]
        else:
            raise SchematicError(f"{path}: unexpected card '{' '.join(card)}' in aram8")

    if set(mirror) != set(values):
        raise SchematicError(f"{path} holds mirror devices {sorted(mirror)}, expected {sorted(values)}")
    for name, (model, settings) in values.items():
        card = mirror[name]
        unit = "MBR" if name == "MBR" else "MBO"
        if " ".join(card[1:5]) != MIRROR[unit]:
            raise SchematicError(f"{path}: {card[0]} is on {' '.join(card[1:5])}, expected {MIRROR[unit]}")
        absent = [token for token in [model] + [f"{key}={value}" for key, value in settings.items()]
                  if token not in card]
        if absent:
            raise SchematicError(f"{path}: {card[0]} lacks {' '.join(absent)}")

    wanted = {f"X{k}": ["VIN", f"WR[{k}]", f"SEL[{k}]", f"ST[{k}]", "OUT", "VDD", "VSS"] for k in range(CELLS)}
    if cells != wanted:
        wrong = sorted(set(cells) ^ set(wanted)) or [name for name in wanted if cells[name] != wanted[name]]
        raise SchematicError(f"{path}: aram_cell instances differ from eight cells X0 to X7 at {wrong[0]}")

    # capacitor array
    if arrays != {"XA": PORTS["aram_array"].split()}:
        found = "; ".join(f"{name} on {' '.join(nets)}" for name, nets in arrays.items()) or "none"
        raise SchematicError(f"{path}: aram8 must hold one aram_array XA on {PORTS['aram_array']}, found {found}")
    _check_array_cards(path, blocks["aram_array"], strips, lvs)


def _check_array(path: Path, values: dict, lvs: bool = False):
    """aram_array on its own, with the unit it places."""
    blocks = _subckts(path)
    if set(blocks) != {"aram_array", "aram_capunit"}:
        raise SchematicError(f"{path} defines {sorted(blocks)}, expected aram_array and aram_capunit")
    _check_array_cards(path, blocks["aram_array"], values, lvs)


def _check_array_cards(path: Path, block: list, values: dict, lvs: bool):
    """Two storage units on each ST, the dummy strips with both plates on VSS."""
    ports, *cards = block
    if " ".join(ports) != PORTS["aram_array"]:
        raise SchematicError(f"{path}: aram_array has ports '{' '.join(ports)}', expected '{PORTS['aram_array']}'")

    strip_prefix = _prefix("cap_cmim", lvs)
    units, strips = {}, {}
    for card in cards:
        if card[-1] == "aram_capunit" and len(card) == 4 and card[0].startswith("X"):
            units[card[0]] = card[1:3]
        elif card[0].startswith(strip_prefix) and card[0][1:] in values:
            strips[card[0][1:]] = card
        else:
            raise SchematicError(f"{path}: unexpected card '{' '.join(card)}' in aram_array")

    for k in range(CELLS):
        held = [name for name, nets in units.items() if nets == [f"ST[{k}]", "VSS"]]
        if len(held) != 2:
            raise SchematicError(f"{path}: ST[{k}] holds {len(held)} storage units, expected 2")
    if len(units) != 2 * CELLS:
        raise SchematicError(f"{path} holds {len(units)} storage units, expected {2 * CELLS}")

    if set(strips) != set(values):
        raise SchematicError(f"{path} holds dummy strips {sorted(strips)}, expected {sorted(values)}")
    for name, (model, settings) in values.items():
        card = strips[name]
        if card[1:3] != ["VSS", "VSS"]:
            raise SchematicError(f"{path}: dummy strip {name} is on {' '.join(card[1:3])}, expected VSS VSS")
        absent = [token for token in [model] + [f"{key}={value}" for key, value in settings.items()]
                  if token not in card]
        if absent:
            raise SchematicError(f"{path}: {card[0]} lacks {' '.join(absent)}")


# ------------------------------------------------------------------------------
# xschem batch run
# ------------------------------------------------------------------------------

def _run_xschem(xschem: str, rcfile: Path, schematic: Path, out_dir: Path, lvs: bool = False) -> Path:
    target = out_dir / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)
    mode = "set lvs_netlist 1; " if lvs else ""

    # xschem reads ~/.xschem and its rc file builds paths from PWD, so both
    # point at a scratch folder to keep the run independent of the caller
    with tempfile.TemporaryDirectory(prefix="arasize-xschem-") as home:
        (Path(home) / ".xschem").mkdir()
        environment = dict(os.environ, HOME=home, PWD=home, PDK_ROOT=str(pdk_root()), PDK=KIT)
        command = [
            xschem, "-n", "-s", "-q", "-x",
            "--rcfile", str(rcfile),
            "--tcl", f"set top_is_subckt 1; set undo_type memory; {mode}"
                     f"append XSCHEM_LIBRARY_PATH :{schematic.parent.resolve()}",
            "-o", str(out_dir.resolve()),
            "-N", target.name,
            str(schematic.resolve()),
        ]
        try:
            result = subprocess.run(command, cwd=home, env=environment, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SchematicError(f"xschem took more than {TIMEOUT_S} s on {schematic}") from None

    if result.returncode != 0:
        output = (result.stderr + result.stdout).strip().splitlines()[-5:]
        raise SchematicError(f"xschem failed on {schematic} with exit code {result.returncode}: "
                             + " | ".join(output))
    if not target.is_file():
        raise SchematicError(f"xschem wrote no {target} for {schematic}")
    return target


# ------------------------------------------------------------------------------
# entry point
# ------------------------------------------------------------------------------

def netlist(design_path=design.DEFAULT, out_dir="build/netlist", schematic_dir=SCHEMATICS,
            bench_dir=BENCHES) -> list[Path]:
    sizes = design.load(design_path)
    out_dir, schematic_dir, bench_dir = Path(out_dir), Path(schematic_dir), Path(bench_dir)
    xschem = tool("xschem")
    rcfile = xschemrc()

    jobs = {
        "aram_cell":    _cell_values(sizes["devices"]),
        "aram_capunit": _unit_values(sizes["storage"]),
        "aram_array":   _array_values(sizes),
        "aram8":        _block_values(sizes["devices"]),
    }
    for cell in jobs:
        if not (schematic_dir / f"{cell}.sch").is_file():
            raise SchematicError(f"schematic {schematic_dir / cell}.sch not found")
    benches = sorted(bench_dir.glob("*.sp"))
    if not benches:
        raise SchematicError(f"no bench decks in {bench_dir}")
    bench_values = _bench_values(sizes)

    lvs_dir = out_dir / LVS_FOLDER
    lvs_dir.mkdir(parents=True, exist_ok=True)
    written, lvs_written = [], []
    for cell, values in jobs.items():
        schematic = schematic_dir / f"{cell}.sch"
        if cell == "aram8":
            _mirror_units(schematic, sizes["devices"]["MBO"].get("units", 1))
        _write_values(schematic, values)
        for lvs, folder, paths in ((False, out_dir, written), (True, lvs_dir, lvs_written)):
            path = _run_xschem(xschem, rcfile, schematic, folder, lvs)
            if cell == "aram8":
                _check_block(path, values, jobs["aram_array"], lvs)
            elif cell == "aram_array":
                _check_array(path, values, lvs)
            else:
                _check_netlist(path, cell, values, lvs)
            paths.append(path)
    written += lvs_written
    for bench in benches:
        _write_bench(bench, bench_values)
        written.append(bench)
    return written
