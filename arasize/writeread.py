# ==============================================================================
# writeread.py   write-and-read bench on the schematic at its corners
# ==============================================================================

import datetime
import math
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from arasize import measure, spice
from arasize.kit import KitError

DECK    = Path("benches/writeread.sp")
NETLIST = Path("build/netlist/aram8.spice")
REPORT  = Path("doc/reports/writeread.rst")
RUNS    = Path("build/writeread")
ROW     = "writeread"


class WriteReadError(KitError):
    pass


@dataclass(frozen=True)
class Result:
    corner: str
    figures: dict
    seconds: float

    @property
    def error_mv(self) -> float:
        return self.figures["error_mv"]

    def where(self) -> str:
        pattern = measure.PATTERNS[int(self.figures["worst_pattern"])]
        return f"{pattern} round {int(self.figures['worst_round'])} cell {int(self.figures['worst_cell'])}"


# ------------------------------------------------------------------------------
# limits row
# ------------------------------------------------------------------------------

def spec_row(limits, name: str, error=WriteReadError) -> tuple[dict, float, list[str]]:
    """A [[spec]] row of the limits file, its positive max and its corners."""
    table = spice.limits_file(limits).get("spec")
    rows = [entry for entry in table or [] if isinstance(entry, dict) and entry.get("name") == name]
    if not rows:
        raise error(f"limits file {limits} has no [[spec]] row {name}")
    limit = rows[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit <= 0:
        raise error(f"limits file {limits}: row {name} has no positive numeric max")
    names = rows[0].get("corners")
    known = spice.corners(limits)
    if names is None:
        names = list(known)
    if not isinstance(names, list) or not names:
        raise error(f"limits file {limits}: row {name} has no list of corners")
    unknown = [corner for corner in names if corner not in known]
    if unknown:
        raise error(f"limits file {limits}: row {name} names corner {unknown[0]}, which is not a [[corner]]")
    return rows[0], float(limit), names


def row(limits=spice.LIMITS) -> tuple[float, list[str]]:
    """Limit and corners of the write-and-read row."""
    _, limit, names = spec_row(limits, ROW)
    return limit, names


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def run_corner(corner: spice.Corner, deck: str, option_text: str, netlist: Path, folder: Path) -> Result:
    head = spice.header(corner, option_text, [netlist])
    start = time.monotonic()
    values = spice.run(spice.render(deck, head), folder)
    seconds = time.monotonic() - start
    try:
        figures = measure.writeread(values)
    except measure.MeasureError as error:
        raise WriteReadError(f"corner {corner.name}: {error}, run kept in {folder}") from None
    return Result(corner.name, figures, seconds)


def run(corners=None, workers=None, deck=DECK, netlist=NETLIST, folder=RUNS,
        limits=spice.LIMITS) -> list[Result]:
    deck, netlist, folder = Path(deck), Path(netlist), Path(folder)
    for path, what in ((deck, "deck"), (netlist, "netlist")):
        if not path.is_file():
            raise WriteReadError(f"{what} {path} not found")

    _, names = row(limits)
    known = spice.corners(limits)
    names = list(corners) if corners else names
    unknown = [name for name in names if name not in known]
    if unknown:
        raise WriteReadError(f"corner {unknown[0]} is not in {limits}")
    if workers is not None and workers < 1:
        raise WriteReadError(f"--workers must be at least 1, not {workers}")

    option_text = spice.options(limits)
    text = deck.read_text()
    with ThreadPoolExecutor(max_workers=workers or len(names)) as pool:
        jobs = [pool.submit(run_corner, known[name], text, option_text, netlist, folder / name) for name in names]
        return [job.result() for job in jobs]


def misses(results, limit: float) -> list[Result]:
    return [result for result in results if not result.error_mv <= limit]


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def revision() -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git work tree"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def _table(header, rows) -> list[str]:
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule]


def report(results, limit: float, when: str, source: str, workers: int) -> str:
    header = ("corner", "error (mV)", "worst read", "background (mV)", "alternating (mV)", "gain", "run (s)")
    rows = [(result.corner, f"{result.error_mv:.3f}", result.where(),
             f"{result.figures['background_error_mv']:.3f}", f"{result.figures['alternating_error_mv']:.3f}",
             f"{result.figures['gain']:.5f}", f"{result.seconds:.0f}") for result in results]
    missed = misses(results, limit)
    verdict = ("Every corner holds the limit." if not missed else
               "The limit is missed at " + ", ".join(result.corner for result in missed) + ".")
    title = "Write and read on the schematic"
    lines = [
        ".. " + "=" * 78,
        ".. writeread.rst   write-and-read errors on the schematic",
        ".. " + "=" * 78,
        "",
        f".. Generated by make writeread-schematic (arasize writeread); do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        "1 Results",
        "---------",
        "",
        "The writeread testbench writes the background pattern (cells 0 to 3 at 0.6 V,",
        "cells 4 to 7 at 1.0 V), reads all eight cells in sixteen rounds, then writes",
        "0.6 V and 2.4 V alternately and reads them in sixteen rounds. Every read is",
        "held against the line through the mean 0.6 V and mean 2.4 V reads of the",
        "alternating pattern's first round. During the reads VIN moves between 0.6 V",
        f"and 2.4 V each round. The limit is {limit:g} mV. The table below gives the worst",
        "error of each corner and the read at which it lies (rounds and cells count",
        "from 0).",
        "",
        *_table(header, rows),
        "",
        verdict,
        "",
        "2 Run",
        "-----",
        "",
        f"The figures come from make writeread-schematic of {when}, on the schematic",
        f"netlist build/netlist/aram8.spice at {source}, with the limits file's",
        f"simulator options and {workers} ngspice runs in parallel, one thread each.",
        "",
    ]
    return "\n".join(lines)


def write_report(results, limit: float, path=REPORT, workers: int = 1) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    path.write_text(report(results, limit, when, revision(), workers))
    return path
