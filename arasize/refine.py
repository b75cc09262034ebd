# ==============================================================================
# refine.py   closed forms corrected by the schematic benches
# ==============================================================================

import math
import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import Bounds, NonlinearConstraint, minimize

from arasize import equations, size, spice, tables
from arasize.equations import EquationError, worst
from arasize.size import (HEADROOM, INPUT_V, LEVELS, MARGIN, MF_LENGTHS, MIRROR_L,
                          MIRROR_UNITS, MIRROR_W, MS_DROP_V, MS_W, SETTLE_S, STROBE_S, SWITCH_L,
                          SWITCH_W, UNIT_PF, Sizes, SizingError)

START   = Path("design/aram8.json")
OUT     = Path("design/aram8.refined.json")
REPORT  = Path("doc/reports/agreement.rst")
RUNS    = Path("build/refine")
COMMAND = "arasize refine"

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

ROUNDS       = 4
EVALUATIONS  = 200
BAND         = 0.30
TENTH        = 0.1
OFFSET_HOLD  = 1.5         # mV, below the row's 2 mV so that a fresh 40-sample draw still holds
PAIRS        = 400
SEED         = 101
OFFSET_LEVEL = 1.5
BARE_CORNER  = "tt"

# A round keeps the point it simulated when that point still holds every constraint
# under the new ratios and the optimum would save less than this share of the area,
# so that ratios measured a grid step apart do not walk the sizes for ever.
AREA_STILL   = 0.01

# trust region of COBYQA, relative to the start of each variable
RADIUS_START = 0.25
RADIUS_END   = 1e-3

GRID_UM      = 0.005
SWITCH_GRID  = 0.01        # the dummies are half the write gate, so it steps by two grid steps
UNIT_GRID_PF = 0.001
FINGER_W     = (2.0, 10.0)


class RefineError(ValueError):
    pass


# ------------------------------------------------------------------------------
# grid
# ------------------------------------------------------------------------------

def up(value: float, step: float) -> float:
    """The value rounded up to a whole number of steps; a value on the grid stays."""
    count = math.ceil(value / step - 1e-6)
    return round(count * step, 6)


def mirror_width(value: float) -> float:
    """Mirror unit width rounded up so that each of its fingers lies on the grid."""
    width = value
    for _ in range(4):
        fingers = max(1, round(width / 10))
        width = round(up(width / fingers, GRID_UM) * fingers, 6)
        if max(1, round(width / 10)) == fingers:
            return width
        width += GRID_UM
    raise RefineError(f"mirror width {value:g} um has no finger count on the grid")


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float | None

    def round(self, value: float) -> float:
        value = min(max(value, self.low), self.high)
        if self.step is None:
            return mirror_width(value)
        return up(value, self.step)


VARIABLES = (
    Variable("unit_pf",     UNIT_PF[0],   UNIT_PF[-1],   UNIT_GRID_PF),
    Variable("switch_w",    SWITCH_W[0],  SWITCH_W[-1],  SWITCH_GRID),
    Variable("ms_w",        MS_W[0],      MS_W[-1],      GRID_UM),
    Variable("mf_finger_w", FINGER_W[0],  FINGER_W[1],   GRID_UM),
    Variable("mirror_w",    MIRROR_W[0],  MIRROR_W[-1],  None),
)


def neighbours(sizes: Sizes) -> list[Sizes]:
    """The point and each length or count stepped once either way, within its list."""
    choices = {"mf_l": MF_LENGTHS, "mf_ng": tuple(size.MF_FINGERS), "mirror_l": MIRROR_L,
               "mirror_units": tuple(MIRROR_UNITS)}
    found = [sizes]
    for name, values in choices.items():
        current = getattr(sizes, name)
        if current not in values:
            raise RefineError(f"{name} = {current} is not one of {', '.join(map(str, values))}")
        index = values.index(current)
        for step in (-1, 1):
            if 0 <= index + step < len(values):
                found.append(replace(sizes, **{name: values[index + step]}))
    return found


# ------------------------------------------------------------------------------
# quantities compared with simulation
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Quantity:
    name: str
    row: str
    job: str
    figure: str
    unit: str
    limit: float
    corrects: bool
    about: str


QUANTITIES = (
    Quantity("rise_time",      "settle_rise", "settle_rise",  "rise_us",        "us", 1.0,   True,
             "time to 1 mV of a read from 0.6 V to 2.4 V"),
    Quantity("fall_time",      "settle_fall", "settle_fall",  "fall_us",        "us", 1.0,   True,
             "time to 1 mV of a read from 2.4 V to 0.6 V"),
    Quantity("pedestal_06",    "pedestal",    "pedestal",     "pedestal_06_mv", "mV", 3.0,   True,
             "signed pedestal at 0.6 V"),
    Quantity("pedestal_24",    "pedestal",    "pedestal",     "pedestal_24_mv", "mV", 3.0,   True,
             "signed pedestal at 2.4 V"),
    Quantity("droop_06",       "droop",       "droop",        "droop_low_mv",   "mV", 5.0,   True,
             "droop of a 0.6 V sample over 1 ms at 85 C, VIN at 2.4 V"),
    Quantity("droop_24",       "droop",       "droop",        "droop_high_mv",  "mV", 5.0,   True,
             "droop of a 2.4 V sample over 1 ms at 85 C, VIN at 0.6 V"),
    Quantity("gain",           "gain",        "readback",     "gain",           "V/V", 1.0,  True,
             "follower gain, endpoint slope"),
    Quantity("offset",         "offset",      "offset",       "sigma_mv",       "mV", 2.0,   True,
             f"offset sigma of follower pairs at {OFFSET_LEVEL:g} V, {PAIRS} pairs"),
    Quantity("noise",          "noise",       "noise",        "sampled_uv",     "uV", 300.0, True,
             "sampled noise at OUT"),
    Quantity("bare_06",        "",            "pedestal_bare", "pedestal_06_mv", "mV", 3.0,  False,
             "signed pedestal at 0.6 V without dummies"),
    Quantity("bare_24",        "",            "pedestal_bare", "pedestal_24_mv", "mV", 3.0,  False,
             "signed pedestal at 2.4 V without dummies"),
)
BY_NAME = {quantity.name: quantity for quantity in QUANTITIES}


def in_band(predicted: float, simulated: float, band: float = BAND) -> bool:
    """Same sign, and the simulation within the band of the prediction."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or predicted == 0:
        return False
    ratio = simulated / predicted
    return ratio > 0 and abs(ratio - 1) <= band


@dataclass(frozen=True)
class Comparison:
    quantity: str
    corner: str
    predicted: float
    simulated: float

    @property
    def ratio(self) -> float:
        if self.predicted == 0:
            return math.nan
        return self.simulated / self.predicted

    @property
    def in_band(self) -> bool:
        return in_band(self.predicted, self.simulated)

    @property
    def applied(self) -> bool:
        """A ratio corrects its form only for a quantity well away from zero."""
        quantity = BY_NAME[self.quantity]
        return (quantity.corrects and abs(self.predicted) > TENTH * quantity.limit
                and math.isfinite(self.ratio) and self.ratio > 0)


def ratios(comparisons) -> dict:
    return {item.quantity: item.ratio for item in comparisons if item.applied}


def moved(before, after, band: float = BAND) -> list[str]:
    """Quantities whose ratio moved by more than the band between two rounds."""
    old = {item.quantity: item.ratio for item in before}
    found = []
    for item in after:
        previous = old.get(item.quantity)
        if previous is None or not (math.isfinite(previous) and math.isfinite(item.ratio)) or previous == 0:
            continue
        # either way round, so that a fall back counts as a rise would
        change = item.ratio / previous
        if change <= 0 or max(change, 1 / change) - 1 > band:
            found.append(item.quantity)
    return found


# ------------------------------------------------------------------------------
# predictions and corrected figures
# ------------------------------------------------------------------------------

def follower_offset(figure_mv: float, detail: dict) -> float:
    """The offset form without its pedestal term, as the follower pairs measure it, mV."""
    rest = figure_mv ** 2 - 2 * detail["sigma_pedestal_mv"] ** 2
    return math.sqrt(max(rest, 0.0))


def predict(name: str, figures: dict, detail: dict) -> float:
    """The closed form's value of a compared quantity at one corner."""
    if name == "rise_time":
        return detail["rise_us"]
    if name == "fall_time":
        return detail["fall_us"]
    # with half-size dummies the fast-edge share leaves no channel charge, so the
    # signed step is taken at the slow-edge share, where the form puts its worst
    if name == "pedestal_06":
        return detail["pedestal_slow_mv"][0]
    if name == "pedestal_24":
        return detail["pedestal_slow_mv"][-1]
    # The schematic benches run the pre-layout mode at the kit's default areas, so the droop is
    # compared in that view. Its ratio then scales the design figure (corrected, below).
    if name == "droop_06":
        return detail["droop_schematic_06_mv"]
    if name == "droop_24":
        return detail["droop_schematic_24_mv"]
    if name == "gain":
        return figures["gain"]
    if name == "offset":
        return follower_offset(figures["offset"], detail)
    if name == "noise":
        return figures["noise"]
    if name == "bare_06":
        return detail["pedestal_bare_06_mv"]
    if name == "bare_24":
        return detail["pedestal_bare_24_mv"]
    raise RefineError(f"no prediction for quantity {name!r}")


def corrected(figures: dict, detail: dict, factors: dict) -> tuple[dict, dict]:
    """Row figures and settling times of one corner with the ratios applied to their forms."""
    factor = {name: factors.get(name, 1.0) for name in BY_NAME}
    found = dict(figures)
    times = {"rise_us": detail["rise_us"] * factor["rise_time"],
             "fall_us": detail["fall_us"] * factor["fall_time"]}

    # pedestal, the two end ratios spread linearly over the range
    span = INPUT_V[1] - INPUT_V[0]
    scale = [factor["pedestal_06"] + (factor["pedestal_24"] - factor["pedestal_06"]) * (level - INPUT_V[0]) / span
             for level in LEVELS]
    found["pedestal"] = max(equations.variation([step * k for step, k in zip(steps, scale)])
                            for steps in (detail["pedestal_fast_mv"], detail["pedestal_slow_mv"]))

    found["droop"] = max(abs(detail["droop_06_mv"] * factor["droop_06"]),
                         abs(detail["droop_24_mv"] * factor["droop_24"]))
    found["gain"] = figures["gain"] * factor["gain"]
    follower = follower_offset(figures["offset"], detail)
    found["offset"] = math.sqrt(max(figures["offset"] ** 2 + (factor["offset"] ** 2 - 1) * follower ** 2, 0.0))
    if figures.get("noise") is not None:
        found["noise"] = figures["noise"] * factor["noise"]
    return found, times


# ------------------------------------------------------------------------------
# constraints of one design
# ------------------------------------------------------------------------------

EXTRAS = ("settle_rise", "settle_fall", "write", "select", "headroom", "offset_hold")


@dataclass
class Problem:
    sizer: object
    factors: dict
    names: tuple | None = None
    variables: tuple = VARIABLES

    def constrained(self) -> tuple:
        if self.names is not None:
            return self.names
        rows = tuple(name for name, row in self.sizer.rows.items()
                     if not row.stretch and name not in ("crosstalk", "settle_rise", "settle_fall"))
        return rows + EXTRAS

    def constraints(self, sizes: Sizes) -> dict:
        """Each constraint's slack, zero on its bound and negative where it fails."""
        figures, details = self.sizer.evaluate(sizes)
        fixed = {corner: corrected(figures[corner], details[corner], self.factors) for corner in figures}
        found = {}
        for name in self.constrained():
            if name in ("settle_rise", "settle_fall"):
                key = "rise_us" if name == "settle_rise" else "fall_us"
                found[name] = SETTLE_S * 1e6 / max(times[key] for _, times in fixed.values()) - MARGIN
            elif name == "write":
                found[name] = min(STROBE_S * 1e6 / detail["write_us"] for detail in details.values()) - MARGIN
            elif name == "select":
                found[name] = 1 - max(detail["select_drop_mv"] for detail in details.values()) / (MS_DROP_V * 1e3)
            elif name == "headroom":
                drops = self.sizer.headroom(sizes)
                found[name] = 1 - max(point["drop"] for point in drops.values()) / HEADROOM
            elif name == "offset_hold":
                found[name] = 1 - max(row["offset"] for row, _ in fixed.values()) / OFFSET_HOLD
            elif name in self.sizer.rows:
                values = {corner: fixed[corner][0][name] for corner in fixed}
                found[name] = size.judge(self.sizer.rows[name], values)["margin"] - MARGIN
            else:
                raise RefineError(f"no constraint {name!r}")
        return found

    def area(self, sizes: Sizes) -> float:
        return size.area_um2(sizes, self.sizer.measured(sizes))


# ------------------------------------------------------------------------------
# optimiser
# ------------------------------------------------------------------------------

@dataclass
class Trial:
    start: Sizes
    sizes: Sizes | None
    area: float
    slack: dict
    evaluations: int
    status: int
    message: str
    points: list = field(default_factory=list)

    @property
    def holds(self) -> bool:
        return self.sizes is not None and bool(self.slack) and min(self.slack.values()) >= 0


def optimise(problem: Problem, start: Sizes, evaluations: int | None = None) -> Trial:
    """COBYQA over the continuous sizes from one combination of lengths and counts."""
    variables = problem.variables
    evaluations = EVALUATIONS if evaluations is None else evaluations
    scale = np.array([getattr(start, variable.name) for variable in variables], dtype=float)
    names = list(problem.constrained())
    cache = {}
    points = []

    def design(x):
        values = {variable.name: variable.round(value * unit)
                  for variable, value, unit in zip(variables, x, scale)}
        return replace(start, **values)

    def evaluate(x):
        sizes = design(x)
        points.append((tuple(float(value * unit) for value, unit in zip(x, scale)), sizes))
        if sizes not in cache:
            try:
                slack = problem.constraints(sizes)
            except (SizingError, EquationError):
                slack = None
            cache[sizes] = (problem.area(sizes), slack)
        return cache[sizes]

    def objective(x):
        return evaluate(x)[0] / area_start

    def slack_vector(x):
        _, slack = evaluate(x)
        if slack is None:
            # the follower or the mirror leaves the tables' grid: no room to work there
            return -np.ones(len(names))
        return np.array([slack[name] for name in names])

    area_start = problem.area(start)
    lower = np.array([variable.low for variable in variables]) / scale
    upper = np.array([variable.high for variable in variables]) / scale
    result = minimize(objective, np.ones(len(variables)), method="COBYQA",
                      bounds=Bounds(lower, upper),
                      constraints=[NonlinearConstraint(slack_vector, 0.0, np.inf)],
                      options={"maxfev": evaluations, "initial_tr_radius": RADIUS_START,
                               "final_tr_radius": RADIUS_END})
    if result.status in (5, 6) or result.nfev >= evaluations:
        raise RefineError(f"COBYQA stopped at its limit of {evaluations} evaluations from "
                          f"{describe(start)} ({result.message})")

    # the least area of every point evaluated that holds, else the point nearest to holding
    evaluated = [(sizes, area, slack) for sizes, (area, slack) in cache.items() if slack is not None]
    if not evaluated:
        return Trial(start, None, math.inf, {"operating point": -1.0}, int(result.nfev), int(result.status),
                     str(result.message), points)
    holding = [entry for entry in evaluated if min(entry[2].values()) >= 0]
    if holding:
        best = min(holding, key=lambda entry: (entry[1], describe(entry[0])))
    else:
        best = max(evaluated, key=lambda entry: min(entry[2].values()))
    return Trial(start, best[0], best[1], best[2], int(result.nfev), int(result.status), str(result.message),
                 points)


def describe(sizes: Sizes) -> str:
    return (f"MF {sizes.mf_ng} x {sizes.mf_finger_w:g}/{sizes.mf_l:g} um, mirror {sizes.mirror_units} units of "
            f"{sizes.mirror_w:g}/{sizes.mirror_l:g} um")


# the optimisations of one round run in forked workers, which inherit this problem
_PROBLEM = None


def _optimise_one(start: Sizes) -> Trial:
    trial = optimise(_PROBLEM, start)
    trial.points = []
    return trial


def best_of(problem: Problem, current: Sizes, workers: int = 1, starts=None) -> tuple[Sizes, list]:
    """The least area over the neighbourhood that holds every constraint."""
    global _PROBLEM
    starts = neighbours(current) if starts is None else starts
    _PROBLEM = problem
    if workers > 1 and len(starts) > 1:
        context = multiprocessing.get_context("fork")
        with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
            trials = list(pool.map(_optimise_one, starts))
    else:
        trials = [_optimise_one(start) for start in starts]
    holding = [trial for trial in trials if trial.holds]
    if not holding:
        closest = max(trials, key=lambda trial: min(trial.slack.values()))
        row = worst(closest.slack, "min")
        raise RefineError(f"{row}: no combination of lengths and counts near {describe(current)} holds it "
                          f"with a margin of {MARGIN:g}; the closest, {describe(closest.start)}, is "
                          f"{closest.slack[row]:+.3f} from its bound")
    best = min(holding, key=lambda trial: (trial.area, describe(trial.sizes)))

    # keep the simulated point when it still holds and the optimum saves little
    try:
        slack = problem.constraints(current)
    except (SizingError, EquationError):
        slack = {}
    if slack and min(slack.values()) >= 0 and best.area >= (1 - AREA_STILL) * problem.area(current):
        return current, trials
    return best.sizes, trials


# ------------------------------------------------------------------------------
# benches of one round
# ------------------------------------------------------------------------------

def worst_corners(sizer, sizes: Sizes) -> dict:
    """The corner that the closed form calls worst for each simulated row."""
    figures, details = sizer.evaluate(sizes)
    found = {}
    for name in ("inl", "gain", "pedestal", "droop", "offset", "current", "noise"):
        if name in sizer.rows:
            found[name] = size.judge(sizer.rows[name], {corner: figures[corner][name] for corner in figures})["worst"]
    found["settle_rise"] = worst({corner: detail["rise_us"] for corner, detail in details.items()}, "max")
    found["settle_fall"] = worst({corner: detail["fall_us"] for corner, detail in details.items()}, "max")
    return found


def jobs(sizer, sizes: Sizes, corners: dict, simulate) -> tuple[list, dict]:
    """Bench runs of a round, one for each bench and corner, and the run that each quantity reads."""
    from arasize.characterise import HOT_C
    wanted = {
        "readback_inl":  ("readback", corners["inl"], None),
        "readback":      ("readback", corners["gain"], None),
        "pedestal":      ("pedestal", corners["pedestal"], None),
        "pedestal_bare": ("pedestal", BARE_CORNER, None),
        "droop":         ("droop", corners["droop"], HOT_C),
        "settle_rise":   ("settle", corners["settle_rise"], None),
        "settle_fall":   ("settle", corners["settle_fall"], None),
        "supply":        ("supply", corners["current"], None),
        "noise":         ("noise", corners["noise"], None),
    }
    found, names, seen = [], {}, {}
    for name, (bench, corner, temp) in wanted.items():
        key = (bench, corner, temp, name == "pedestal_bare")
        if key in seen:
            names[name] = seen[key]
            continue
        seen[key] = names[name] = name
        found.append(simulate.Job(name=name, bench=bench, corner=corner, temp=temp, bare=key[3]))

    # follower pairs at the offset row's corner, fed the read current at mid-range
    corner = sizer.corners[corners["offset"]]
    point = corner.follower(sizes, OFFSET_LEVEL)
    found.append(simulate.Job(name="offset", bench="offset", corner=corners["offset"], pairs=PAIRS,
                              mf=(sizes.mf_w, corner.mf_length(sizes), sizes.mf_ng),
                              ms=(sizes.ms_w, SWITCH_L["nmos"]), current_a=point["current"], seed=SEED))
    names["offset"] = "offset"
    return found, names


@dataclass
class Round:
    number: int
    sizes: Sizes
    corners: dict
    comparisons: list
    margins: dict
    runs: int
    seconds: float
    moved: list = field(default_factory=list)


def compare(sizer, sizes: Sizes, corners: dict, names: dict, results: dict) -> list[Comparison]:
    figures, details = sizer.evaluate(sizes)
    found = []
    for quantity in QUANTITIES:
        job = names[quantity.job]
        corner = BARE_CORNER if quantity.job == "pedestal_bare" else corners[quantity.row]
        simulated = results[job].figures.get(quantity.figure)
        if simulated is None or not math.isfinite(simulated):
            raise RefineError(f"{quantity.name}: run {job} printed no {quantity.figure}")
        found.append(Comparison(quantity.name, corner, predict(quantity.name, figures[corner], details[corner]),
                                float(simulated)))
    return found


def simulated_margins(sizer, sizes: Sizes, corners: dict, names: dict, results: dict) -> dict:
    """Each simulated row's margin as the bench measures it at the row's worst corner."""
    _, details = sizer.evaluate(sizes)
    sigma = results[names["offset"]].figures["sigma_mv"]
    pedestal = details[corners["offset"]]["sigma_pedestal_mv"]
    values = {
        "inl":       results[names["readback_inl"]].figures["inl_mv"],
        "gain":      results[names["readback"]].figures["gain"],
        "pedestal":  results[names["pedestal"]].figures["variation_mv"],
        "droop":     results[names["droop"]].figures["droop_mv"],
        "offset":    math.sqrt(sigma ** 2 + 2 * pedestal ** 2),
        "current":   results[names["supply"]].figures["follower_ua"],
        "noise":     results[names["noise"]].figures["sampled_uv"],
    }
    found = {name: (corners[name], value, size.margin(sizer.rows[name], value))
             for name, value in values.items() if name in sizer.rows}
    for name, key in (("settle_rise", "rise_us"), ("settle_fall", "fall_us")):
        value = results[names[name]].figures[key]
        found[name] = (corners[name], value, SETTLE_S * 1e6 / value)
    return found


def bench_runner(sizer, folder, workers: int, limits=spice.LIMITS):
    """Runs of one round on the schematic benches, in a folder of the round's own."""
    from arasize import simulate

    def run(sizes: Sizes, number: int) -> tuple:
        corners = worst_corners(sizer, sizes)
        planned, names = jobs(sizer, sizes, corners, simulate)
        start = time.monotonic()
        try:
            prepared = simulate.prepare(size.to_json(sizes, size.report(sizer, sizes), {}),
                                        Path(folder) / f"round{number}")
            results = simulate.run(planned, prepared, workers, limits)
        except simulate.SimulateError as error:
            raise RefineError(f"round {number}: {error}") from None
        return corners, names, results, simulate.count(results), time.monotonic() - start
    return run


# ------------------------------------------------------------------------------
# rounds
# ------------------------------------------------------------------------------

@dataclass
class Outcome:
    start: Sizes
    sizes: Sizes
    rounds: list

    @property
    def runs(self) -> int:
        return sum(item.runs for item in self.rounds)


def refine(sizer, start: Sizes, runner, workers: int = 1, rounds: int = ROUNDS, names=None,
           variables=VARIABLES, steps: bool = True, echo=print) -> Outcome:
    """Simulate, correct the forms, optimise, until a round leaves every size where it was."""
    sizes = start
    history = []
    for number in range(1, rounds + 1):
        corners, jobs_of, results, runs, seconds = runner(sizes, number)
        comparisons = compare(sizer, sizes, corners, jobs_of, results)
        margins = simulated_margins(sizer, sizes, corners, jobs_of, results) if names is None else {}
        item = Round(number, sizes, corners, comparisons, margins, runs, seconds,
                     moved(history[-1].comparisons, comparisons) if history else [])
        history.append(item)
        for line in agreement_lines(comparisons):
            echo(line)
        for name in item.moved:
            echo(f"round {number}: the ratio of {name} moved by more than {BAND:.0%}, a term missing from its form")

        problem = Problem(sizer, ratios(comparisons), names, variables)
        new, trials = best_of(problem, sizes, workers, neighbours(sizes) if steps else [sizes])
        evaluations = sum(trial.evaluations for trial in trials)
        echo(f"round {number}: {runs} ngspice runs in {seconds:.0f} s, {len(trials)} combinations, "
             f"{evaluations} evaluations; {'no size moved' if new == sizes else 'next ' + describe(new)}")
        if new == sizes:
            return Outcome(start, sizes, history)
        sizes = new
    raise RefineError(f"the sizes still moved after {rounds} rounds")


# ------------------------------------------------------------------------------
# agreement table
# ------------------------------------------------------------------------------

def _figure(value: float) -> str:
    return f"{value:.4g}"


def agreement_rows(comparisons) -> list[tuple]:
    found = []
    for item in comparisons:
        quantity = BY_NAME[item.quantity]
        found.append((item.quantity, quantity.unit, item.corner, _figure(item.predicted), _figure(item.simulated),
                      f"{item.ratio:.3f}", "yes" if item.in_band else "no", "yes" if item.applied else "no"))
    return found


HEADER = ("quantity", "unit", "corner", "predicted", "simulated", "ratio", "in band", "applied")


def agreement_lines(comparisons) -> list[str]:
    rows = [HEADER] + agreement_rows(comparisons)
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADER))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def _table(rows) -> list[str]:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def report_text(outcome: Outcome, limits=spice.LIMITS) -> str:
    last = outcome.rounds[-1]
    lines = [".. generated by `arasize refine` (arasize/refine.py); do not edit",
             "",
             "Agreement of the closed forms with the schematic benches",
             "=========================================================",
             "",
             f"`{COMMAND}` started from the closed-form sizes and stopped after {len(outcome.rounds)} rounds, "
             f"when no size moved, with {outcome.runs} ngspice runs in all. Each quantity is simulated at the "
             "corner that the closed form calls worst for its row, and the pedestal without dummies at "
             f"{BARE_CORNER}. A quantity is in band when the simulation lies within {BAND:.0%} of the "
             "prediction with the same sign. Its ratio corrects the form only when the prediction exceeds "
             f"a tenth of the row's limit.",
             "",
             f"The table below holds the last round, at the refined sizes ({describe(outcome.sizes)}).",
             ""]
    rows = [HEADER] + agreement_rows(last.comparisons)
    lines += _table(rows)
    misses = [item for item in last.comparisons if not item.in_band]
    lines += ["", "Quantities outside the band:", ""]
    lines += [f"* {item.quantity}: {BY_NAME[item.quantity].about}, ratio {item.ratio:.3f} at {item.corner}"
              for item in misses] or ["* none"]
    moved_any = [(item.number, name) for item in outcome.rounds for name in item.moved]
    lines += ["", f"Ratios that moved by more than {BAND:.0%} from one round to the next:", ""]
    lines += [f"* {name} in round {number}" for number, name in moved_any] or ["* none"]
    if last.margins:
        lines += ["", "The next table gives each simulated row at its worst corner, at the refined sizes.", ""]
        rows = [("row", "corner", "simulated", "margin")]
        rows += [(name, corner, _figure(value), f"{margin:.2f}") for name, (corner, value, margin) in last.margins.items()]
        lines += _table(rows)
    lines += ["", "The ratio of every quantity in each round:", ""]
    rows = [("quantity",) + tuple(f"round {item.number}" for item in outcome.rounds)]
    for index, quantity in enumerate(QUANTITIES):
        rows.append((quantity.name,) + tuple(f"{item.comparisons[index].ratio:.3f}" for item in outcome.rounds))
    lines += _table(rows)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# refined sizes file
# ------------------------------------------------------------------------------

def _sizes_entry(sizes: Sizes) -> dict:
    return {"unit_pf": sizes.unit_pf, "switch_w": sizes.switch_w, "ms_w": sizes.ms_w, "mf_l": sizes.mf_l,
            "mf_ng": sizes.mf_ng, "mf_finger_w": sizes.mf_finger_w, "mirror_w": sizes.mirror_w,
            "mirror_l": sizes.mirror_l, "mirror_units": sizes.mirror_units}


def to_data(sizer, outcome: Outcome) -> dict:
    sizes = outcome.sizes
    choice = sizer.choice(sizes)
    data = size.to_json(sizes, size.report(sizer, sizes), choice)
    data["source"] = (f"generated by `{COMMAND}` (arasize/refine.py) from the closed-form sizes, tables/, "
                      "the schematic benches and signoff/aram8.limits.toml; do not edit")
    rounds = []
    for item in outcome.rounds:
        rounds.append({
            "sizes": _sizes_entry(item.sizes),
            "corners": item.corners,
            "runs": item.runs,
            "agreement": [{"quantity": c.quantity, "corner": c.corner, "predicted": size._round(c.predicted),
                           "simulated": size._round(c.simulated), "ratio": size._round(c.ratio),
                           "in_band": c.in_band, "applied": c.applied} for c in item.comparisons],
            "simulated_margins": {name: {"corner": corner, "value": size._round(value),
                                         "margin": size._round(margin, 3)}
                                  for name, (corner, value, margin) in item.margins.items()},
            "moved": item.moved,
        })
    factors = ratios(outcome.rounds[-1].comparisons)
    slack = Problem(sizer, factors).constraints(sizes)
    data["refine"] = {"start": _sizes_entry(outcome.start), "sizes": _sizes_entry(sizes),
                      "runs": outcome.runs, "ratios": {name: size._round(value) for name, value in factors.items()},
                      "corrected_margins": {name: size._round(value + MARGIN, 3) for name, value in slack.items()
                                            if name not in ("select", "headroom", "offset_hold")},
                      "rounds": rounds}
    return data


def run(start=START, out=OUT, report=REPORT, folder=RUNS, workers: int = 1, limits=spice.LIMITS,
        root=tables.ROOT, echo=print) -> Outcome:
    from arasize import design
    if workers < 1:
        raise RefineError(f"--workers must be at least 1, not {workers}")
    began = time.monotonic()
    sizer = size.Sizer(limits, root)
    first = size.from_json(design.load(start))
    outcome = refine(sizer, first, bench_runner(sizer, folder, workers, limits), workers, echo=echo)
    out = size.write(to_data(sizer, outcome), out)
    echo(f"sizes {out}")
    if report:
        path = Path(report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report_text(outcome, limits))
        echo(f"report {path}")
    echo(f"refine: {outcome.runs} ngspice runs, {time.monotonic() - began:.0f} s with {workers} workers")
    return outcome
