# ==============================================================================
# test_physics.py   per-corner closed forms, their lookups and drawable sizes
# ==============================================================================

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from arasize import physics, size, spice, tables
from arasize.physics import Sizes, SizingError

ROOT   = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "aram8.limits.toml"
TABLES = ROOT / "tables"
SIZES  = ROOT / "design" / "aram8.json"


@pytest.fixture(scope="module")
def corner():
    return physics.Corner(spice.corners(LIMITS)["tt"], TABLES)


@pytest.fixture(scope="module")
def committed():
    return size.from_json(json.loads(SIZES.read_text()))


def _pmos(corner, length=0.7):
    return corner.device("pmos", length)


# ------------------------------------------------------------------------------
# drawable sizes
# ------------------------------------------------------------------------------

def test_committed_sizes_are_drawable(committed):
    committed.drawable()


def test_follower_length_off_the_characterised_set_fails(committed):
    with pytest.raises(SizingError, match="MF has no length 0.73 um"):
        replace(committed, mf_l=0.73).drawable()
    replace(committed, mf_l=0.7 + 5e-10).drawable()
    with pytest.raises(SizingError, match="MF has no length"):
        replace(committed, mf_l=0.7 + 2e-9).drawable()


def test_mirror_length_off_the_characterised_set_fails(committed):
    with pytest.raises(SizingError, match="the mirror has no length 3 um"):
        replace(committed, mirror_l=3.0).drawable()


def test_fractional_or_float_finger_count_fails(committed):
    with pytest.raises(SizingError, match="MF finger count 7.38 is not a whole number"):
        replace(committed, mf_ng=7.38).drawable()
    with pytest.raises(SizingError, match="MF finger count 7.0 is not a whole number"):
        replace(committed, mf_ng=7.0).drawable()
    replace(committed, mf_ng=np.int64(7)).drawable()


def test_unit_count_under_one_fails(committed):
    with pytest.raises(SizingError, match="mirror unit count 0"):
        replace(committed, mirror_units=0).drawable()
    with pytest.raises(SizingError, match="mirror unit count True"):
        replace(committed, mirror_units=True).drawable()


def test_width_off_the_grid_fails(committed):
    with pytest.raises(SizingError, match="MWN width 0.6012 um is not a positive multiple of the 5 nm grid"):
        replace(committed, switch_w=0.6012).drawable()
    with pytest.raises(SizingError, match="MS width"):
        replace(committed, ms_w=0.6 + 2e-9).drawable()
    replace(committed, ms_w=0.6 + 5e-10).drawable()


def test_dummy_width_off_the_grid_fails(committed):
    # 0.61 is on the grid, its half-size dummy of 0.305 as well; 0.615 gives a dummy of 0.307 or 0.308
    replace(committed, switch_w=0.61).drawable()
    with pytest.raises(SizingError, match="MDN width 0.30[78] um"):
        replace(committed, switch_w=0.615).drawable()


def test_finger_width_off_the_grid_fails(committed):
    drawn = replace(committed, mf_ng=7, mf_finger_w=5.005)
    assert drawn.mf_w == 35.035
    drawn.drawable()
    with pytest.raises(SizingError, match="MF finger width 5.0025 um"):
        replace(committed, mf_ng=2, mf_finger_w=5.0025).drawable()
    # a mirror of 125 um takes 12 fingers of 10.4167 um
    with pytest.raises(SizingError, match="MBR finger width 10.4167 um"):
        replace(committed, mirror_w=125.0).drawable()


def test_capacitor_unit_that_is_not_positive_fails(committed):
    for unit in (0.0, -0.25, float("nan")):
        with pytest.raises(SizingError, match="capacitor unit"):
            replace(committed, unit_pf=unit).drawable()


def test_corner_evaluate_refuses_undrawable_sizes(corner, committed):
    with pytest.raises(SizingError, match="MF finger count 7.38"):
        corner.evaluate(replace(committed, mf_ng=7.38), {})


def test_finger_width_sets_the_follower_width():
    assert Sizes(mf_ng=7).mf_w == 35.0
    assert Sizes(mf_ng=7, mf_finger_w=4.0).mf_w == 28.0
    assert Sizes(mf_ng=3, mf_finger_w=1.1).mf_w == 3.3


# ------------------------------------------------------------------------------
# lanes of the bisection
# ------------------------------------------------------------------------------

def test_bisection_of_lanes_matches_one_lane_at_a_time():
    roots = np.array([0.1, 0.35, 1.7, 2.95, 5.0, -1.0])

    def function(x, lanes):
        return x ** 3 - roots[lanes] ** 3

    together = physics._bisect(function, np.zeros(len(roots)), 3.0)
    for lane, root in enumerate(roots):
        alone = physics._bisect(lambda x, lanes: x ** 3 - root ** 3, 0.0, 3.0)
        assert together[lane] == alone
    # lanes without a sign change stop at their ends
    assert together[4] == 3.0 and together[5] == 0.0
    assert together[1] == pytest.approx(0.35, abs=1e-11)


def test_bisection_evaluates_only_open_lanes():
    seen = []

    def function(x, lanes):
        seen.append(lanes.copy())
        return x - np.array([-1.0, 0.5, 4.0])[lanes]

    physics._bisect(function, 0.0, np.array([1.0, 1.0, 1.0]), steps=3)
    assert list(seen[0]) == [0, 1, 2]
    assert list(seen[1]) == [1, 2]
    assert all(list(lanes) == [1] for lanes in seen[2:])


# ------------------------------------------------------------------------------
# device lookups
# ------------------------------------------------------------------------------

def test_device_takes_arrays_and_numbers_alike(corner):
    mf = _pmos(corner)
    vds = np.array([0.05, 0.33, 1.0, 1.234, 3.3])
    vgs = np.array([0.0, 0.77, 1.5, 2.05, 3.3])
    for column in physics.Device.COLUMNS:
        together = mf.at(column, vds, vgs)
        assert list(together) == [mf.at(column, x, y) for x, y in zip(vds, vgs)]
    currents = mf.current(10.0, np.array([-0.1, 0.0, 0.02, 0.5]), 1.2)
    assert currents[0] == 0.0 and currents[1] == 0.0
    assert currents[2] == pytest.approx(10.0 * mf.at("id_w", 0.05, 1.2) * 0.02 / 0.05, rel=1e-12)
    assert currents[3] == mf.current(10.0, 0.5, 1.2)


def test_device_matches_the_table_reader(corner):
    mf = _pmos(corner)
    table = corner.tables["pmos"]
    for column in ("id_w", "gm_id", "cgg_w"):
        for vds, vgs in ((0.33, 0.77), (1.0, 1.55), (2.2, 2.95)):
            expected = table.at(column, l_um=0.7, vsb=0, vds=vds, vgs=vgs)
            assert mf.at(column, vds, vgs) == pytest.approx(expected, rel=1e-12)
        expected = table.at(column, l_um=0.7, vsb=1.1, vds=physics.VSB_VDS, vgs=1.3)
        assert mf.at_rail(column, 1.1, 1.3) == pytest.approx(expected, rel=1e-12)


def test_device_lookup_just_past_the_grid_fails(corner):
    mf = _pmos(corner)
    top = float(mf.vgs[-1])
    assert mf.at("gm_id", 1.0, top + 5e-10) == mf.at("gm_id", 1.0, top)
    assert list(mf.at("gm_id", [1.0, 1.0], [1.0, top + 5e-10]))[1] == mf.at("gm_id", 1.0, top)
    with pytest.raises(SizingError, match="VGS 3.3 V is outside"):
        mf.at("gm_id", 1.0, top + 2e-9)
    with pytest.raises(SizingError, match="VGS 3.3 V is outside"):
        mf.at("gm_id", [1.0, 1.0], [1.0, top + 2e-9])
    with pytest.raises(SizingError, match="VDS 0.0499 V is outside"):
        mf.at("gm_id", np.array([1.0, 0.0499]), 1.0)
    with pytest.raises(SizingError, match="source-body -0.01 V is outside"):
        mf.at_rail("vth", -0.01, 1.0)


def test_no_current_reads_no_table(corner):
    # a lane at or under zero VDS carries nothing and is not range-checked
    mf = _pmos(corner)
    assert mf.current(5.0, 0.0, 9.0) == 0.0
    assert list(mf.current(5.0, np.array([0.0, -1.0]), np.array([9.0, -9.0]))) == [0.0, 0.0]
    with pytest.raises(SizingError, match="VGS 9 V is outside"):
        mf.current(5.0, np.array([0.0, 0.1]), np.array([1.0, 9.0]))


def test_length_the_table_lacks_fails(corner):
    with pytest.raises(SizingError, match="no length 0.73 um"):
        physics.Device(corner.tables["pmos"], 0.73)


def test_table_with_a_gap_in_the_vgs_grid_fails(tmp_path):
    lines = (TABLES / "tt" / "pmos.csv").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if not line.startswith("#")) + 1
    (tmp_path / "pmos.csv").write_text("\n".join(lines[:start + 40] + lines[start + 41:]) + "\n")
    table = tables.Table.read(tmp_path / "pmos.csv")
    with pytest.raises(SizingError, match="VGS grid"):
        physics.Device(table, 0.4)


# ------------------------------------------------------------------------------
# the follower's levels together
# ------------------------------------------------------------------------------

def test_levels_solved_together_match_one_at_a_time(corner, committed):
    together = corner.followers(committed, physics.LEVELS)
    for level, point in zip(physics.LEVELS, together):
        assert point == corner.follower(committed, level)
    assert [point["out"] for point in together] == sorted(point["out"] for point in together)


def test_channel_charge_scales_with_width(corner):
    one = corner.channel("nmos", 1.0, physics.SWITCH_L["nmos"], 1.5, 1.8)
    two = corner.channel("nmos", 2.0, physics.SWITCH_L["nmos"], 1.5, 1.8)
    assert two == (2.0 * one[0], 2.0 * one[1])
    assert one[0] > 0 and one[1] > 0
