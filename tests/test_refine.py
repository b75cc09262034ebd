# ==============================================================================
# test_refine.py   ratios, band, grid, optimiser and rounds of refine
# ==============================================================================

import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from arasize import refine, size
from arasize.refine import Comparison, Problem, RefineError

ROOT   = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "aram8.limits.toml"
TABLES = ROOT / "tables"
SIZES  = ROOT / "design" / "aram8.json"

UNIT = next(variable for variable in refine.VARIABLES if variable.name == "unit_pf")


def _one_corner(tmp_path) -> Path:
    """The locked limits with the tt corner only, so that a design evaluates fast."""
    text = LIMITS.read_text()
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    kept = [block for block in blocks
            if not block.startswith("[[corner]]") or re.search(r'name\s*=\s*"tt"', block)]
    path = tmp_path / "limits.toml"
    path.write_text("".join(kept))
    return path


@pytest.fixture(scope="module")
def sizer(tmp_path_factory):
    return size.Sizer(_one_corner(tmp_path_factory.mktemp("limits")), TABLES)


@pytest.fixture(scope="module")
def start():
    from arasize import design
    return size.from_json(design.load(SIZES))


# ------------------------------------------------------------------------------
# band and ratios
# ------------------------------------------------------------------------------

def test_band_edges():
    assert not refine.in_band(1.0, 1.31)
    assert refine.in_band(1.0, 1.29)
    assert refine.in_band(2.0, 1.42)
    assert not refine.in_band(2.0, 1.38)


def test_swapped_sign_fails_the_band():
    assert not refine.in_band(-2.3, 2.3)
    assert not refine.in_band(2.3, -2.3)
    assert refine.in_band(-2.3, -2.6)


def test_ratio_above_and_below_the_prediction():
    above = Comparison("droop_06", "ff_hot", 2.0, 2.5)
    below = Comparison("droop_24", "ff_hot", 2.0, 1.6)
    assert above.ratio == pytest.approx(1.25)
    assert below.ratio == pytest.approx(0.8)
    assert refine.ratios([above, below]) == pytest.approx({"droop_06": 1.25, "droop_24": 0.8})


def test_ratio_applies_only_above_a_tenth_of_the_limit():
    # the droop row's limit is 5 mV
    assert not Comparison("droop_24", "ff_hot", 0.49, 0.9).applied
    assert Comparison("droop_24", "ff_hot", 0.51, 0.9).applied
    assert not Comparison("bare_06", "tt", -2.3, -3.0).applied
    assert refine.ratios([Comparison("droop_24", "ff_hot", 0.49, 0.9)]) == {}


def test_ratio_that_moves_past_the_band_is_a_missing_term():
    before = [Comparison("rise_time", "ff_hot", 0.8, 0.8), Comparison("offset", "tt", 1.0, 1.0)]
    after = [Comparison("rise_time", "ff_hot", 0.8, 1.05), Comparison("offset", "tt", 1.0, 1.25)]
    assert refine.moved(before, after) == ["rise_time"]
    assert refine.moved(after, before) == ["rise_time"]


def _detail(**changes):
    detail = {"rise_us": 0.8, "fall_us": 0.25, "droop_06_mv": 3.0, "droop_24_mv": -0.5,
              "sigma_pedestal_mv": 0.0, "pedestal_fast_mv": [0.2] * 8 + [-0.4],
              "pedestal_slow_mv": [0.1] * 9}
    detail.update(changes)
    return detail


FIGURES = {"gain": 0.998, "offset": 1.4, "noise": 100.0, "pedestal": 0.6, "droop": 3.0}


def test_corrected_figures_scale_their_forms():
    factors = {"rise_time": 1.1, "droop_06": 1.2, "droop_24": 3.0, "offset": 1.1, "noise": 0.9,
               "pedestal_24": 2.0}
    figures, times = refine.corrected(FIGURES, _detail(), factors)
    assert times["rise_us"] == pytest.approx(0.88)
    assert times["fall_us"] == pytest.approx(0.25)
    assert figures["droop"] == pytest.approx(3.6)
    assert figures["offset"] == pytest.approx(1.54)
    assert figures["noise"] == pytest.approx(90.0)
    # the factor runs from 1 at 0.6 V to 2 at 2.4 V: -0.8 mV at the top against
    # 0.2 mV times 1.875 one level below it
    assert figures["pedestal"] == pytest.approx(1.175)


def test_droop_ratio_picks_the_greater_end_in_either_order():
    first, _ = refine.corrected(FIGURES, _detail(droop_06_mv=3.0, droop_24_mv=-4.0), {})
    second, _ = refine.corrected(FIGURES, _detail(droop_06_mv=-4.0, droop_24_mv=3.0), {})
    assert first["droop"] == second["droop"] == pytest.approx(4.0)


# ------------------------------------------------------------------------------
# grid
# ------------------------------------------------------------------------------

def test_rounding_up_to_the_grid():
    assert refine.up(0.6, 0.005) == 0.6
    assert refine.up(0.6012, 0.005) == 0.605
    assert refine.up(0.61, 0.01) == 0.61
    assert refine.up(0.611, 0.01) == 0.62


def test_mirror_width_keeps_every_finger_on_the_grid():
    for value in (20.0, 47.333, 54.999, 55.0, 133.71):
        width = refine.mirror_width(value)
        fingers = max(1, round(width / 10))
        assert width >= value
        assert abs(width / fingers / 0.005 - round(width / fingers / 0.005)) < 1e-6


def test_neighbourhood_steps_one_choice_at_a_time(start):
    found = refine.neighbours(start)
    assert found[0] == start
    assert len(found) == len(set(found)) == 9
    for candidate in found[1:]:
        changed = [name for name in ("mf_l", "mf_ng", "mirror_l", "mirror_units")
                   if getattr(candidate, name) != getattr(start, name)]
        assert len(changed) == 1


def test_neighbourhood_refuses_an_uncharacterised_length(start):
    with pytest.raises(RefineError, match="mf_l"):
        refine.neighbours(replace(start, mf_l=0.73))


# ------------------------------------------------------------------------------
# optimiser
# ------------------------------------------------------------------------------

def test_trial_steps_off_the_grid_are_evaluated_on_it(sizer, start):
    # a start of 0.2493 pF puts the first trial step of 10 % at 0.2742 pF, between grid points
    problem = Problem(sizer, {}, ("droop",), (UNIT,))
    trial = refine.optimise(problem, replace(start, unit_pf=0.2493))
    raw = [point[0][0] for point in trial.points]
    assert any(abs(value / 0.001 - round(value / 0.001)) > 1e-6 for value in raw)
    for _, sizes in trial.points:
        assert abs(sizes.unit_pf / 0.001 - round(sizes.unit_pf / 0.001)) < 1e-6
    assert trial.holds


def test_optimiser_at_its_evaluation_limit_is_an_error(sizer, start):
    problem = Problem(sizer, {}, ("droop",), (UNIT,))
    with pytest.raises(RefineError, match="limit of 3 evaluations"):
        refine.optimise(problem, start, evaluations=3)


def test_start_that_no_size_meets_names_the_row(sizer, start):
    problem = Problem(sizer, {"droop_06": 40.0, "droop_24": 40.0}, ("droop",), (UNIT,))
    with pytest.raises(RefineError, match=r"^droop: no combination"):
        refine.best_of(problem, start, 1, [start])


# ------------------------------------------------------------------------------
# rounds
# ------------------------------------------------------------------------------

def _runner(sizer, factor):
    """Bench results that put every quantity at factor times its prediction, with two runs a round."""
    calls = []

    def run(sizes, number):
        calls.append(sizes)
        figures, details = sizer.evaluate(sizes)
        corner = next(iter(figures))
        names = {quantity.job: quantity.job for quantity in refine.QUANTITIES}
        results = {}
        for quantity in refine.QUANTITIES:
            value = refine.predict(quantity.name, figures[corner], details[corner]) * factor.get(quantity.name, 1.0)
            results.setdefault(quantity.job, SimpleNamespace(figures={})).figures[quantity.figure] = value
        corners = {quantity.row: corner for quantity in refine.QUANTITIES if quantity.row}
        return corners, names, results, 2, 0.0
    return run, calls


def test_two_rounds_on_one_row(sizer, start):
    # the droop at tt reads six times its form: round 1 grows the capacitor until the
    # corrected droop holds its margin, round 2 finds the ratio unchanged and keeps the point
    runner, calls = _runner(sizer, {"droop_06": 6.0, "droop_24": 6.0})
    lines = []
    outcome = refine.refine(sizer, start, runner, names=("droop",), variables=(UNIT,), steps=False,
                            echo=lines.append)
    assert len(outcome.rounds) == 2
    assert outcome.runs == 4
    assert outcome.sizes.unit_pf > start.unit_pf
    figures, details = sizer.evaluate(outcome.sizes)
    droop = max(abs(details["tt"]["droop_06_mv"]), abs(details["tt"]["droop_24_mv"])) * 6.0
    assert size.MARGIN <= 5.0 / droop < 1.05 * size.MARGIN
    assert calls == [start, outcome.sizes]
    assert any("no size moved" in line for line in lines)


def test_fifth_round_is_an_error(sizer, start):
    # a ratio that grows every round walks the capacitor past any fixed count of rounds
    steps = iter([1.3, 1.6, 1.9, 2.2, 2.5])

    def runner(sizes, number):
        factor = next(steps)
        run, _ = _runner(sizer, {"droop_06": factor, "droop_24": factor})
        return run(sizes, number)
    with pytest.raises(RefineError, match="after 2 rounds"):
        refine.refine(sizer, start, runner, rounds=2, names=("droop",), variables=(UNIT,), steps=False,
                      echo=lambda line: None)


def test_bench_result_without_its_figure_is_an_error(sizer, start):
    run, _ = _runner(sizer, {})

    def runner(sizes, number):
        corners, names, results, runs, seconds = run(sizes, number)
        del results["droop"].figures["droop_low_mv"]
        return corners, names, results, runs, seconds
    with pytest.raises(RefineError, match="droop_06: run droop printed no droop_low_mv"):
        refine.refine(sizer, start, runner, names=("droop",), variables=(UNIT,), steps=False,
                      echo=lambda line: None)


def test_agreement_table_lists_every_quantity():
    comparisons = [Comparison(quantity.name, "tt", 1.0, 1.1) for quantity in refine.QUANTITIES]
    lines = refine.agreement_lines(comparisons)
    assert lines[0].split()[:3] == ["quantity", "unit", "corner"]
    assert len(lines) == 1 + len(refine.QUANTITIES)
    assert all("1.100" in line for line in lines[1:])


# ------------------------------------------------------------------------------
# constraints at their bounds
# ------------------------------------------------------------------------------

class _Sizer:
    """Two corners of fixed figures, for the constraints alone."""

    def __init__(self, first: dict, second: dict):
        self.rows = {}
        self.corners_figures = {"tt": first, "ff_hot": second}

    def evaluate(self, sizes):
        figures, details = {}, {}
        for corner, changes in self.corners_figures.items():
            figures[corner] = dict(FIGURES, **{key: value for key, value in changes.items() if key in FIGURES})
            details[corner] = _detail(**{key: value for key, value in changes.items() if key not in FIGURES})
        return figures, details


def _pair(worse: dict, better: dict, reverse: bool) -> _Sizer:
    pair = [worse, better]
    if reverse:
        pair.reverse()
    return _Sizer(*pair)


@pytest.mark.parametrize("reverse", [False, True])
def test_rise_time_just_past_its_margin_fails_in_either_corner(reverse):
    # 1 us over 1.25 is 0.8 us
    slow = Problem(_pair({"rise_us": 0.801}, {"rise_us": 0.5}, reverse), {}, ("settle_rise",))
    fast = Problem(_pair({"rise_us": 0.799}, {"rise_us": 0.5}, reverse), {}, ("settle_rise",))
    assert slow.constraints(None)["settle_rise"] < 0 < fast.constraints(None)["settle_rise"]


@pytest.mark.parametrize("reverse", [False, True])
def test_offset_just_past_its_hold_fails_in_either_corner(reverse):
    high = Problem(_pair({"offset": 1.51}, {"offset": 1.2}, reverse), {}, ("offset_hold",))
    low = Problem(_pair({"offset": 1.49}, {"offset": 1.2}, reverse), {}, ("offset_hold",))
    assert high.constraints(None)["offset_hold"] < 0 < low.constraints(None)["offset_hold"]


def test_unknown_constraint_is_an_error():
    with pytest.raises(RefineError, match="no constraint 'speed'"):
        Problem(_Sizer({}, {}), {}, ("speed",)).constraints(None)


# ------------------------------------------------------------------------------
# committed refined sizes
# ------------------------------------------------------------------------------

def test_committed_corrected_margins_are_the_benches_margins():
    # the last round simulated the refined sizes, so each corrected form must read what
    # its bench read there
    import json
    data = json.loads((ROOT / "design" / "aram8.refined.json").read_text())
    last = data["refine"]["rounds"][-1]["simulated_margins"]
    corrected = data["refine"]["corrected_margins"]
    for row in ("settle_rise", "droop"):
        assert corrected[row] == pytest.approx(last[row]["margin"], rel=0.02), row
    assert data["refine"]["rounds"][-1]["sizes"] == data["refine"]["sizes"]
    for row, entry in last.items():
        assert entry["margin"] >= size.MARGIN, row


def test_droop_is_compared_in_the_schematic_view():
    # the benches run the schematic, pre-layout at the kit's default areas; the design figure
    # with the larger mode and the drawn junctions is what the ratio then scales
    detail = {"droop_06_mv": 3.7, "droop_24_mv": 0.3, "droop_schematic_06_mv": 3.6, "droop_schematic_24_mv": 0.2}
    assert refine.predict("droop_06", {}, detail) == 3.6
    assert refine.predict("droop_24", {}, detail) == 0.2
