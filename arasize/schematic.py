# ==============================================================================
# schematic.py   device sizes into the xschem cells, then netlists
# ==============================================================================

import os
import re
import subprocess
import tempfile
from pathlib import Path

from arasize import capacitor, design
from arasize.design import DesignError
from arasize.kit import KIT, KitError, pdk_root, tool, xschemrc

SCHEMATICS = Path("xschem")
TIMEOUT_S  = 120

PORTS = {
    "aram_cell":    "VIN WR SEL ST OUT VDD VSS",
    "aram_capunit": "TOP BOT",
}
CELL_DEVICES = ("MWN", "MWP", "MDN", "MDP", "MIN1", "MIP1", "MIN2", "MIP2", "MF", "MS")
UNIT_CAP     = "C1"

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


def _cell_values(devices: dict) -> dict:
    values = {}
    for name in CELL_DEVICES:
        if name not in devices:
            raise DesignError(f"sizes file has no device {name}, which aram_cell needs")
        entry = devices[name]
        if entry.get("units", 1) != 1:
            raise DesignError(f"{name}.units must be 1, aram_cell holds one {name}")
        values[name] = (entry["model"], {
            "w":  _number(entry["w_um"]) + "u",
            "l":  _number(entry["l_um"]) + "u",
            "ng": str(entry["ng"]),
        })
    return values


def _unit_values(storage: dict) -> dict:
    # cap_cmim sizes are kept in metres because the kit symbol evaluates its
    # capacitance label from them
    side = _number(capacitor.unit_side_um(storage["unit_pf"])) + "e-6"
    return {UNIT_CAP: ("cap_cmim", {"w": side, "l": side})}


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


# ------------------------------------------------------------------------------
# netlist check
# ------------------------------------------------------------------------------

def _check_netlist(path: Path, cell: str, values: dict):
    header = f".subckt {cell} {PORTS[cell]}"
    lines = [line.strip() for line in path.read_text().splitlines()]

    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if subckts != [header]:
        raise SchematicError(f"{path} must define '{header}', found {subckts or 'no .subckt'}")
    if lines.count(".ends") != 1:
        raise SchematicError(f"{path} must close {cell} with one .ends")

    devices = {}
    for line in lines:
        if not line or line.startswith("*") or line in (header, ".ends"):
            continue
        if not line.startswith("X"):
            raise SchematicError(f"{path}: unexpected line '{line}'")
        devices[line.split()[0][1:]] = line.split()

    if set(devices) != set(values):
        raise SchematicError(f"{path} holds devices {sorted(devices)}, expected {sorted(values)}")
    for name, (model, settings) in values.items():
        tokens = devices[name]
        wanted = [model] + [f"{key}={value}" for key, value in settings.items()]
        absent = [token for token in wanted if token not in tokens]
        if absent:
            raise SchematicError(f"{path}: X{name} lacks {' '.join(absent)}")


# ------------------------------------------------------------------------------
# xschem batch run
# ------------------------------------------------------------------------------

def _run_xschem(xschem: str, rcfile: Path, schematic: Path, out_dir: Path) -> Path:
    target = out_dir / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)

    # xschem reads ~/.xschem and its rc file builds paths from PWD, so both
    # point at a scratch folder to keep the run independent of the caller
    with tempfile.TemporaryDirectory(prefix="arasize-xschem-") as home:
        (Path(home) / ".xschem").mkdir()
        environment = dict(os.environ, HOME=home, PWD=home, PDK_ROOT=str(pdk_root()), PDK=KIT)
        command = [
            xschem, "-n", "-s", "-q", "-x",
            "--rcfile", str(rcfile),
            "--tcl", "set top_is_subckt 1; set undo_type memory",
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

def netlist(design_path=design.DEFAULT, out_dir="build/netlist", schematic_dir=SCHEMATICS) -> list[Path]:
    sizes = design.load(design_path)
    out_dir, schematic_dir = Path(out_dir), Path(schematic_dir)
    xschem = tool("xschem")
    rcfile = xschemrc()

    jobs = {
        "aram_cell":    _cell_values(sizes["devices"]),
        "aram_capunit": _unit_values(sizes["storage"]),
    }
    for cell in jobs:
        if not (schematic_dir / f"{cell}.sch").is_file():
            raise SchematicError(f"schematic {schematic_dir / cell}.sch not found")

    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, values in jobs.items():
        schematic = schematic_dir / f"{cell}.sch"
        _write_values(schematic, values)
        path = _run_xschem(xschem, rcfile, schematic, out_dir)
        _check_netlist(path, cell, values)
        written.append(path)
    return written
