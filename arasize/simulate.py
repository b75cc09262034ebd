# ==============================================================================
# simulate.py   schematic benches of a candidate design
# ==============================================================================

import json
import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

from arasize import measure, offset, schematic, spice
from arasize.design import DesignError
from arasize.kit import KitError
from arasize.measure import MeasureError
from arasize.offset import OffsetError

SCHEMATICS = Path("xschem")
BENCHES    = Path("benches")
SOURCE     = "source"
SIZES      = "aram8.json"
NETLISTS   = "netlist"
RUNS       = "runs"
NETLIST    = "aram8.spice"
BARE       = "aram8_bare.spice"
LOG        = "run.out"

DECKS   = ("readback", "pedestal", "droop", "settle", "noise", "supply")
OFFSET  = "offset"
CELL    = "aram_cell"
DUMMIES = ("XMDN", "XMDP")
NAME    = re.compile(r"[A-Za-z0-9_][\w.-]*")


class SimulateError(KitError):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    bench: str
    corner: str
    temp: float | None = None
    bare: bool = False
    pairs: int = 0
    mf: tuple = ()
    ms: tuple = ()
    current_a: float = 0.0
    seed: int = offset.SEED


@dataclass(frozen=True)
class Result:
    job: Job
    figures: dict
    seconds: float
    folder: Path


# ------------------------------------------------------------------------------
# bare netlist
# ------------------------------------------------------------------------------

def strip_dummies(text: str, source="netlist") -> str:
    """The netlist without the half-size dummies of aram_cell, continuation lines included."""
    kept, removed = [], []
    inside = dropping = False
    for line in text.splitlines(keepends=True):
        tokens = line.split()
        if dropping and tokens and tokens[0].startswith("+"):
            continue
        dropping = False

        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == CELL
        elif keyword == ".ends":
            inside = False
        elif inside and tokens[0].upper() in DUMMIES:
            removed.append(tokens[0].upper())
            dropping = True
            continue
        kept.append(line)

    if sorted(removed) != sorted(DUMMIES):
        found = ", ".join(removed) or "none"
        raise SimulateError(f"{source}: {CELL} must hold {' and '.join(DUMMIES)} once each, found {found}")
    return "".join(kept)


def write_bare(netlist, target) -> Path:
    netlist, target = Path(netlist), Path(target)
    if not netlist.is_file():
        raise SimulateError(f"netlist {netlist} not found")
    target.write_text(strip_dummies(netlist.read_text(), netlist))
    return target


# ------------------------------------------------------------------------------
# run folder
# ------------------------------------------------------------------------------

def prepare(data: dict, folder, schematics=SCHEMATICS, benches=BENCHES) -> Path:
    """A run folder holding copies of the cells and benches, sized from data and netlisted."""
    folder, schematics, benches = Path(folder), Path(schematics), Path(benches)
    for path, what in ((schematics, "schematic folder"), (benches, "bench folder")):
        if not path.is_dir():
            raise SimulateError(f"{what} {path} not found")

    # The folder is emptied first, so one that holds the sources or the
    # current directory is refused rather than deleted.
    target = folder.resolve()
    guarded = (Path.cwd().resolve(), schematics.resolve(), benches.resolve())
    if any(path == target or target in path.parents for path in guarded):
        raise SimulateError(f"run folder {folder} holds the sources or the current directory")
    if folder.exists():
        shutil.rmtree(folder)

    # copies of the sources
    source = folder / SOURCE
    source.mkdir(parents=True)
    shutil.copytree(schematics, source / "xschem")
    shutil.copytree(benches, source / "benches")

    # sizes and netlists
    sizes = folder / SIZES
    sizes.write_text(json.dumps(data, indent=2) + "\n")
    try:
        schematic.netlist(sizes, folder / NETLISTS, source / "xschem", source / "benches")
    except DesignError as error:
        raise SimulateError(f"{sizes}: {error}") from None
    write_bare(folder / NETLISTS / NETLIST, folder / NETLISTS / BARE)
    return folder


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def _failure(job: Job, folder, error) -> SimulateError:
    return SimulateError(f"job {job.name}, bench {job.bench} at {job.corner}: {error} (run folder {folder})")


def _read(job: Job, folder: Path, limits) -> dict[str, float]:
    log = folder / LOG
    if job.bench in measure.BENCHES:
        return measure.measure(job.bench, folder, log=log, limits=limits)

    # supply has no post-processor, its printed values are the figures
    values = measure.read_log(log)
    if not values:
        raise MeasureError(f"log {log} holds no figure")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"log {log} holds {bad[0]} = {values[bad[0]]}")
    return values


def figures(job: Job, folder, limits=spice.LIMITS) -> dict[str, float]:
    """Figures of a deck bench from its run folder's log and waveform."""
    if job.bench not in DECKS:
        raise SimulateError(f"job {job.name}: bench {job.bench!r} has no log to read, expected one of "
                            f"{', '.join(DECKS)}")
    folder = Path(folder)
    try:
        return _read(job, folder, limits)
    except KitError as error:
        raise _failure(job, folder, error) from None



# ------------------------------------------------------------------------------
# jobs
# ------------------------------------------------------------------------------

def netlist_path(prepared, bare: bool = False) -> Path:
    return Path(prepared) / NETLISTS / (BARE if bare else NETLIST)


def deck_path(prepared, bench: str) -> Path:
    return Path(prepared) / SOURCE / "benches" / f"{bench}.sp"


def _check(jobs: list, prepared: Path, known: dict, workers: int):
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SimulateError(f"workers must be a whole number of at least 1, not {workers!r}")
    if not jobs:
        raise SimulateError("no job to run")

    seen = set()
    for job in jobs:
        if not isinstance(job, Job):
            raise SimulateError(f"{job!r} is not a Job")
        if not isinstance(job.name, str) or not NAME.fullmatch(job.name):
            raise SimulateError(f"job name {job.name!r} is not a plain folder name")
        if job.name in seen:
            raise SimulateError(f"job name {job.name} is given twice")
        seen.add(job.name)

        if job.bench not in DECKS + (OFFSET,):
            raise SimulateError(f"job {job.name}: unknown bench {job.bench!r}, expected one of "
                                f"{', '.join(DECKS + (OFFSET,))}")
        if job.corner not in known:
            raise SimulateError(f"job {job.name}: unknown corner {job.corner!r}, expected one of {', '.join(known)}")
        if job.temp is not None and not (isinstance(job.temp, (int, float)) and math.isfinite(job.temp)):
            raise SimulateError(f"job {job.name}: temp {job.temp!r} is not a number")

        if job.bench == OFFSET:
            if job.bare:
                raise SimulateError(f"job {job.name}: the offset pairs use no netlist, so bare has no meaning")
            if len(job.mf) != 3 or len(job.ms) != 2:
                raise SimulateError(f"job {job.name}: mf must be (w_um, l_um, ng) and ms (w_um, l_um)")
            continue
        for path in (deck_path(prepared, job.bench), netlist_path(prepared, job.bare)):
            if not path.is_file():
                raise SimulateError(f"job {job.name}: {path} not found, the folder is not prepared")


def run_job(job: Job, prepared, corner: spice.Corner, option_text: str, limits=spice.LIMITS) -> Result:
    prepared = Path(prepared)
    folder = prepared / RUNS / job.name
    start = time.monotonic()
    try:
        if job.bench == OFFSET:
            point = corner if job.temp is None else replace(corner, temp=float(job.temp))
            sample = offset.sample(job.mf, job.ms, job.current_a, point, limits, job.pairs, job.seed, folder)
            found = {"sigma_mv": sample["sigma_mv"], "mean_mv": sample["mean_mv"]}
        else:
            deck = deck_path(prepared, job.bench).read_text()
            head = spice.header(corner, option_text, [netlist_path(prepared, job.bare)], job.temp)
            spice.run(spice.render(deck, head), folder)
            found = _read(job, folder, limits)
    except (KitError, OffsetError, OSError) as error:
        raise _failure(job, folder, error) from None
    return Result(job, found, time.monotonic() - start, folder)


def run(jobs, prepared, workers: int = 1, limits=spice.LIMITS) -> dict[str, Result]:
    """Each job as one ngspice run in prepared/runs/<name>, up to workers at a time."""
    jobs, prepared = list(jobs), Path(prepared)
    known = spice.corners(limits)
    _check(jobs, prepared, known, workers)
    option_text = spice.options(limits)

    # On the first failure the jobs not yet started are dropped; the running
    # ones finish, since an ngspice run cannot be stopped from its thread.
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, prepared, known[job.corner], option_text, limits) for job in jobs]
        try:
            for future in as_completed(futures):
                result = future.result()
                results[result.job.name] = result
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return {job.name: results[job.name] for job in jobs}


def count(results) -> int:
    """ngspice runs behind the results, one a job."""
    return len(results)
