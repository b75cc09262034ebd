# ==============================================================================
# test_offset.py   offset closed form against a mismatch run
# ==============================================================================

import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from arasize import cli, offset, size, spice
from arasize.offset import OffsetError

ROOT   = Path(__file__).parents[1]
CASES  = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "aram8.limits.toml"
TABLES = ROOT / "tables"
SIZES  = ROOT / "design" / "aram8.json"
BAND   = 0.3

# the follower of the first sizing, which the length term rules out
SHORT = dict(mf_l=0.4, mf_ng=8)


@pytest.fixture(scope="module")
def chosen():
    return size.from_json(json.loads(SIZES.read_text()))


def _compare(sizes, folder):
    return offset.compare(sizes, "tt", LIMITS, TABLES, offset.PAIRS, offset.SEED, folder)


# ------------------------------------------------------------------------------
# closed form against 40 fixed-seed pairs at tt
# ------------------------------------------------------------------------------

def test_closed_form_matches_pairs_at_the_short_follower(tmp_path, chosen):
    result = _compare(replace(chosen, **SHORT), tmp_path / "run")
    assert result["mf"] == (40.0, 0.4, 8)
    assert result["ratio"] == pytest.approx(1, abs=BAND)

    # the area terms alone, the form before the length and width steps, miss the band
    terms = result["terms_mv"]
    area_only = math.sqrt(2) * math.hypot(terms["offset_vt_mv"], terms["offset_mobility_mv"])
    assert area_only / result["sigma_mv"] < 1 - BAND


def test_closed_form_matches_pairs_at_the_chosen_follower(tmp_path, chosen):
    result = _compare(chosen, tmp_path / "run")
    assert result["ratio"] == pytest.approx(1, abs=BAND)
    assert result["sigma_mv"] < 2


def test_short_follower_misses_the_offset_row(chosen):
    sizer = size.Sizer(LIMITS, TABLES)
    assert sizer.margins(replace(chosen, **SHORT), ["offset"])["offset"] < 1
    assert chosen.mf_l > SHORT["mf_l"]


def test_same_seed_same_pairs_and_another_seed_others(tmp_path):
    corner = spice.corners(LIMITS)["tt"]
    first = offset.sample((10, 0.4, 2), (0.6, 0.45), 8e-6, corner, LIMITS, 3, 7, tmp_path / "a")
    again = offset.sample((10, 0.4, 2), (0.6, 0.45), 8e-6, corner, LIMITS, 3, 7, tmp_path / "b")
    other = offset.sample((10, 0.4, 2), (0.6, 0.45), 8e-6, corner, LIMITS, 3, 8, tmp_path / "c")
    assert first["offsets_mv"] == again["offsets_mv"]
    assert first["offsets_mv"] != other["offsets_mv"]
    assert all(value != 0 for value in first["offsets_mv"])


def test_seed_selects_the_mismatch_section():
    corner = spice.corners(LIMITS)["ff_hot"]
    head = spice.header(corner, "reltol=1e-4", seed=101)
    assert ".lib cornerMOShv.lib mos_ff_mismatch\n" in head
    assert ".option seed=101\n" in head
    assert "mismatch" not in spice.header(corner, "reltol=1e-4")


@pytest.mark.parametrize("seed", [0, -3, 1.5, True, "101"])
def test_bad_seed_fails(seed):
    with pytest.raises(spice.SpiceError, match="positive integer"):
        spice.header(spice.corners(LIMITS)["tt"], "reltol=1e-4", seed=seed)


# ------------------------------------------------------------------------------
# sigma and the printed pairs
# ------------------------------------------------------------------------------

def test_sigma_against_hand_calculation():
    # mean 2, squared deviations 4 + 0 + 4 = 8, over n - 1 = 2: sigma 2 (1.633 over n)
    assert offset.sigma([0.0, 2.0, 4.0]) == pytest.approx(2.0, rel=1e-12)
    assert offset.sigma([4.0, 0.0, 2.0]) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("samples", [[], [1.0], [1.0, math.nan], [1.0, None]])
def test_sigma_of_too_few_or_garbled_samples_fails(samples):
    with pytest.raises(OffsetError):
        offset.sigma(samples)


def test_pairs_are_read_in_order():
    values = {"pair1_mv": -0.5, "pair0_mv": 1.5, "other": 3.0}
    assert offset.offsets(values, 2) == [1.5, -0.5]


@pytest.mark.parametrize("values, message", [
    ({"pair0_mv": 1.0}, "no pair1_mv"),
    ({"pair0_mv": 1.0, "pair1_mv": 2.0, "pair2_mv": 3.0}, "pair2_mv, beyond its 2 pairs"),
    ({"pair0_mv": 1.0, "pair1_mv": math.inf}, "not a finite number"),
])
def test_missing_extra_or_garbled_pair_fails(values, message):
    with pytest.raises(OffsetError, match=message):
        offset.offsets(values, 2)


def test_truncated_run_fails(tmp_path, monkeypatch):
    # a run whose deck prints fewer pairs than asked
    short = offset.pair_deck((10, 0.4, 2), (0.6, 0.45), 8e-6, 2)
    monkeypatch.setattr(offset, "pair_deck", lambda *args: short)
    with pytest.raises(OffsetError, match="no pair2_mv"):
        offset.sample((10, 0.4, 2), (0.6, 0.45), 8e-6, spice.corners(LIMITS)["tt"], LIMITS, 3, 7,
                      tmp_path / "run")


def test_garbled_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(offset, "pair_deck", lambda *args: (CASES / "deck_garbled.sp").read_text())
    with pytest.raises(spice.SpiceError, match="run kept in"):
        offset.sample((10, 0.4, 2), (0.6, 0.45), 8e-6, spice.corners(LIMITS)["tt"], LIMITS, 3, 7,
                      tmp_path / "run")


@pytest.mark.parametrize("pairs, current", [(1, 8e-6), (40, 0.0), (40, math.nan), (True, 8e-6)])
def test_bad_deck_request_fails(pairs, current):
    with pytest.raises(OffsetError):
        offset.pair_deck((40, 0.7, 8), (0.6, 0.45), current, pairs)


# ------------------------------------------------------------------------------
# sizes file and command
# ------------------------------------------------------------------------------

def test_sizes_file_round_trip(chosen):
    data = json.loads(SIZES.read_text())
    assert chosen.devices() == data["devices"]


def test_edited_sizes_file_fails():
    data = json.loads(SIZES.read_text())
    data["devices"]["MF"]["w_um"] += 5
    with pytest.raises(size.SizingError, match="not those of arasize size"):
        size.from_json(data)
    del data["devices"]["MBO"]
    with pytest.raises(size.SizingError, match="no 'MBO'"):
        size.from_json(data)


def test_unknown_corner_and_nmos_follower_fail(chosen):
    with pytest.raises(OffsetError, match="corner nokit_hot is not in"):
        offset.compare(chosen, "nokit_hot", LIMITS, TABLES)
    with pytest.raises(OffsetError, match="PMOS followers, not nmos"):
        offset.compare(replace(chosen, follower="nmos"), "tt", LIMITS, TABLES)


def test_command_prints_both_sigmas(tmp_path, capsys):
    arguments = ["offset", "--pairs", "4", "--folder", str(tmp_path / "run"), "--tables", str(TABLES),
                 "--limits", str(LIMITS)]
    assert cli.main(["--design", str(SIZES)] + arguments) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert printed["ratio"] == pytest.approx(printed["predicted_sigma_mv"] / printed["sampled_sigma_mv"],
                                             rel=1e-3)


def test_command_fails_on_a_missing_sizes_file(tmp_path, capsys):
    assert cli.main(["--design", str(tmp_path / "none.json"), "offset"]) == 2
    assert "not found" in capsys.readouterr().err
