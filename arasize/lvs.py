# ==============================================================================
# lvs.py   the kit's KLayout LVS deck on every drawn cell
# ==============================================================================

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from arasize import design
from arasize.kit import KitError, klayout_tech, tool

GDS_DIR     = Path("build/gds")
NETLIST_DIR = Path("build/netlist/lvs")
RUN_DIR     = Path("build/lvs-klayout")
TIMEOUT_S   = 600
WORKERS     = 2

PASS = "Comparison mode: PASS (netlists match)."
FAIL = "Comparison mode: FAIL (netlists do not match)."

# the Outcome row of the summary table in the deck's own log
OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$")


class LvsError(KitError):
    pass


@dataclass
class Result:
    cell:    str
    outcome: str
    seconds: float
    passed:  bool

    def line(self) -> str:
        return f"{self.cell:<14}{self.outcome}  {self.seconds:.1f} s"


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------

def deck(kit: str) -> Path:
    path = klayout_tech(kit) / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise LvsError(f"KLayout LVS deck of {kit} not found at {path}")
    return path


def drawn_cells() -> list[str]:
    try:
        from arasize.layout import CELLS
    except ImportError as error:
        raise LvsError(f"the layout stage cannot be loaded, so the drawn cells are unknown: {error}") from None
    return list(CELLS)


# ------------------------------------------------------------------------------
# one cell
# ------------------------------------------------------------------------------

def outcome(folder: Path) -> str:
    """The deck's outcome line from the one main log in its run folder."""
    logs = sorted(folder.glob("lvs_run_*.log"))
    if len(logs) != 1:
        raise LvsError(f"{folder} holds {len(logs)} deck logs lvs_run_*.log, expected one")
    rows = [match[1] for match in map(OUTCOME.search, logs[0].read_text(errors="replace").splitlines()) if match]
    if len(rows) != 1:
        raise LvsError(f"{logs[0]} holds {len(rows)} outcome lines, expected one")
    return rows[0]


def _run(script: Path, cell: str, layout: Path, netlist: Path, folder: Path) -> Result:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [
        sys.executable, str(script),
        f"--layout={layout.resolve()}",
        f"--netlist={netlist.resolve()}",
        f"--run_dir={folder.resolve()}",
        f"--topcell={cell}",
        "--run_mode=deep",
    ]

    # The deck starts klayout through a shell, so the run gets its own process
    # group and a time-out ends the whole group, not just the Python process.
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, errors="replace", start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return Result(cell, f"time-out after {TIMEOUT_S} s, no outcome", time.monotonic() - start, False)
    seconds = time.monotonic() - start
    (folder / "run.out").write_text(output)

    try:
        line = outcome(folder)
    except LvsError as error:
        return Result(cell, f"no outcome: {error}", seconds, False)
    if process.returncode != 0:
        return Result(cell, f"{line} (deck exit code {process.returncode})", seconds, False)
    return Result(cell, line, seconds, line == PASS)


# ------------------------------------------------------------------------------
# entry point
# ------------------------------------------------------------------------------

def run(design_path=design.DEFAULT, gds_dir=GDS_DIR, netlist_dir=NETLIST_DIR, out_dir=RUN_DIR,
        cells=None) -> list[Result]:
    sizes = design.load(design_path)
    script = deck(sizes["kit"])
    tool("klayout")
    gds_dir, netlist_dir, out_dir = Path(gds_dir), Path(netlist_dir), Path(out_dir)

    cells = drawn_cells() if cells is None else list(cells)
    if not cells:
        raise LvsError("no drawn cell to compare")
    for cell in cells:
        for path, stage in ((gds_dir / f"{cell}.gds", "layout"), (netlist_dir / f"{cell}.spice", "netlist")):
            if not path.is_file():
                raise LvsError(f"{path} not found, which arasize {stage} writes")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(_run, script, cell, gds_dir / f"{cell}.gds", netlist_dir / f"{cell}.spice",
                            out_dir / cell) for cell in cells]
        return [job.result() for job in jobs]


def require_pass(results: list[Result], out_dir=RUN_DIR):
    failed = [result.cell for result in results if not result.passed]
    if failed:
        raise LvsError(f"KLayout LVS fails on {', '.join(failed)}, run folders in {Path(out_dir)}")
