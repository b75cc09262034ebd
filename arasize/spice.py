# ==============================================================================
# spice.py   batch ngspice runs on the kit's corners
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from arasize.kit import KIT, KitError, pdk_root, spiceinit, tool

LIMITS    = Path("signoff/aram8.limits.toml")
TIMEOUT_S = 1800
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAPS      = ("typ", "bcs", "wcs")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?nan|[-+]?inf)"
                    r"(\s+(targ|trig|at|from|to)=\s*\S+)*", re.I)
FAILED = re.compile(r"^\s*(error\b|.*\berror:|.*\bfatal\b|.*\btimestep too small\b"
                    r"|.*\bfailed!|.*\bno such vector\b|.*\bcan't find\b|.*\bunknown subckt\b)",
                    re.I)


class SpiceError(KitError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    cap: str
    temp: float
    vdd: float


# ------------------------------------------------------------------------------
# limits file
# ------------------------------------------------------------------------------

def limits_file(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"limits file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"limits file {path} is not valid TOML: {error}") from None
    if data.get("kit", KIT) != KIT:
        raise KitError(f"limits file {path} names kit {data['kit']!r}, arasize simulates {KIT} only")
    return data


def options(limits=LIMITS) -> str:
    section = limits_file(limits).get("spice")
    if not isinstance(section, dict):
        raise SpiceError(f"limits file {limits} has no [spice] section")
    text = section.get("options")
    if not isinstance(text, str) or not text.split():
        raise SpiceError(f"limits file {limits} has no [spice] options")
    for item in text.split():
        if not re.fullmatch(r"[a-z_]+=[-+0-9.eE]+", item):
            raise SpiceError(f"limits file {limits}: spice option {item!r} is not name=number")
    return text


def replace_options(text: str, changes: dict) -> str:
    items = dict(item.split("=", 1) for item in text.split())
    for key, value in changes.items():
        if key not in items:
            raise SpiceError(f"option {key} is not set in the limits file, so it cannot be replaced")
        items[key] = value
    return " ".join(f"{key}={value}" for key, value in items.items())


def corners(limits=LIMITS) -> dict[str, Corner]:
    table = limits_file(limits).get("corner")
    if not isinstance(table, list) or not table:
        raise SpiceError(f"limits file {limits} has no [[corner]]")
    found = {}
    for entry in table:
        name = entry.get("name")
        process = entry.get("process")
        cap = entry.get("cap", "typ")
        if process not in PROCESSES:
            raise SpiceError(f"corner {name}: process {process!r} is not one of {', '.join(PROCESSES)}")
        if cap not in CAPS:
            raise SpiceError(f"corner {name}: cap {cap!r} is not one of {', '.join(CAPS)}")
        for key in ("temp", "vdd"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"corner {name}: {key} must be a number, not {value!r}")
        found[name] = Corner(name, process, cap, float(entry["temp"]), float(entry["vdd"]))
    return found


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

def header(corner: Corner, option_text: str, includes=(), temp: float | None = None,
           seed: int | None = None) -> str:
    """Models, temperature and options of a corner; a seed selects the kit's mismatch section."""
    section = f"mos_{corner.process}"
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise SpiceError(f"mismatch seed must be a positive integer, not {seed!r}")
        section += "_mismatch"
    lines = [
        f".lib cornerMOShv.lib {section}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp if temp is None else temp:g}",
        f".option {option_text}",
    ]
    # ngspice seeds agauss from the process id unless the netlist names a seed
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".param vdd={corner.vdd:g}")
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n"


def render(deck: str, head: str) -> str:
    lines = deck.splitlines()
    if not lines or lines[0].startswith("."):
        raise SpiceError("deck has no title line")
    for line in lines:
        if re.match(r"\s*\.(lib|temp|option|options)\b", line, re.I):
            raise SpiceError(f"deck sets '{line.strip()}' itself, the runner supplies models, temperature and options")
    return "\n".join([lines[0], head.rstrip("\n")] + lines[1:]) + "\n"


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def figures(text: str) -> dict[str, float]:
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        number = NUMBER.fullmatch(match[2])
        if not number:
            raise SpiceError(f"figure line '{line.strip()}' holds no number")
        values[match[1]] = float(number[1])
    return values


def ngspice(deck: str, folder, timeout_s: int = TIMEOUT_S) -> str:
    """Run one deck in an emptied folder and return its log; any failure is an error."""
    binary = tool("ngspice")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # one thread a run, so that a count of workers sets the load
    init = spiceinit().read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice took more than {timeout_s} s, run kept in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with code {result.returncode}, run kept in {folder}")
    bad = [line.strip() for line in log.splitlines() if FAILED.match(line)]
    if bad:
        raise SpiceError(f"ngspice reported '{bad[0]}', run kept in {folder}")
    return log


def run(deck: str, folder, timeout_s: int = TIMEOUT_S) -> dict[str, float]:
    log = ngspice(deck, folder, timeout_s)
    values = figures(log)
    if not values:
        raise SpiceError(f"ngspice printed no figure, run kept in {folder}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise SpiceError(f"ngspice printed {bad[0]} = {values[bad[0]]}, run kept in {folder}")
    return values
