# ==============================================================================
# test_physics.py   per-corner closed forms, their lookups and drawable sizes
# ==============================================================================

import json
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from arasize import models, physics, size, spice, tables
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


# ------------------------------------------------------------------------------
# droop in both model modes, with the drawn junctions on ST
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(committed):
    from arasize.layout.aram_cell import measure
    return measure(size.to_json(committed, {}, {}))


@pytest.fixture(scope="module")
def hot():
    return physics.Corner(spice.corners(LIMITS)["ff_hot"], TABLES)


def _at_default(measured):
    """The measured cell with every terminal on ST drawn at the kit's default size."""
    terminals = []
    for entry in measured["st_junctions"]:
        area, perimeter = models.default_junction(entry["device"], entry["width_um"])
        terminals.append(dict(entry, area_um2=area, perimeter_um=perimeter))
    return dict(measured, st_junctions=terminals)


def _grown(measured, device, area=0.0, perimeter=0.0):
    """The first terminal of a device kind grown by area um2 and perimeter um over its default."""
    cell = _at_default(measured)
    terminals = [dict(entry) for entry in cell["st_junctions"]]
    first = next(entry for entry in terminals if entry["device"] == device)
    first["area_um2"] += area
    first["perimeter_um"] += perimeter
    return dict(cell, st_junctions=terminals)


def test_measured_cell_gives_a_terminal_on_st_for_each_gate_and_two_for_each_dummy(measured, committed):
    widths = sorted((entry["device"], entry["width_um"]) for entry in measured["st_junctions"])
    gate, dummy = committed.switch_w, committed.dummy_w
    assert widths == sorted([("nmos", gate), ("pmos", gate)] + [("nmos", dummy), ("pmos", dummy)] * 2)


def test_junctions_at_the_default_add_nothing(hot, measured):
    cell = _at_default(measured)
    assert all(area == 0 and perimeter == 0 for _, area, perimeter in physics.excess_junctions(cell))
    for held in physics.INPUT_V:
        assert hot.junction_current(hot.hot["pre"], cell, held) == 0


def test_junctions_drawn_under_the_default_are_not_credited(hot, measured):
    cell = _grown(measured, "pmos", area=-0.05, perimeter=-0.2)
    assert hot.junction_current(hot.hot["pre"], cell, 0.6) == 0


@pytest.mark.parametrize("device, sign", [("pmos", 1), ("nmos", -1)])
@pytest.mark.parametrize("held", physics.INPUT_V)
def test_junction_beyond_the_default_adds_its_rows(hot, measured, device, sign, held):
    # 1 um2 and 10 um more on one terminal: the table's rows at the held level, p+ up, n+ down
    table = hot.hot["pre"]
    point = dict(device=device, l_um=physics.SWITCH_L[device], v_held=held)
    per_area = table.at("i_node_a", mode="junction_area", **point)
    per_length = table.at("i_node_a", mode="junction_perimeter", **point)
    assert sign * per_area > 0 and sign * per_length > 0
    area = hot.junction_current(table, _grown(measured, device, area=1.0), held)
    length = hot.junction_current(table, _grown(measured, device, perimeter=10.0), held)
    assert area == pytest.approx(per_area, rel=1e-9)
    assert length == pytest.approx(10 * per_length, rel=1e-9)


def test_grown_p_junction_raises_the_droop_of_a_low_sample(hot, measured, committed):
    # ST at 0.6 V rises; the p+ junction in the n-well at VDD adds to that rise in both modes
    _, plain = hot.evaluate(committed, _at_default(measured))
    _, grown = hot.evaluate(committed, _grown(measured, "pmos", area=20.0, perimeter=40.0))
    cs = plain["cs_pf"] * 1e-12
    for mode in ("pre", "post"):
        added = grown[f"droop_{mode}_06_mv"] - plain[f"droop_{mode}_06_mv"]
        assert added == pytest.approx(grown["junction_06_pa"] * 1e-12 * physics.HOLD_S / cs * 1e3, rel=1e-6)
        assert added > 0
    assert grown["droop_schematic_06_mv"] == plain["droop_schematic_06_mv"]


def test_measured_cell_without_junctions_fails(hot, measured, committed):
    cell = {key: value for key, value in measured.items() if key != "st_junctions"}
    with pytest.raises(SizingError, match="no st_junctions"):
        hot.evaluate(committed, cell)


@pytest.mark.parametrize("change, message", [
    (lambda entry: dict(entry, device="pfet"), "not a terminal of nmos or pmos"),
    (lambda entry: dict(entry, area_um2="0.2"), "area_um2 is '0.2'"),
    (lambda entry: dict(entry, perimeter_um=float("nan")), "perimeter_um is nan"),
    (lambda entry: {key: value for key, value in entry.items() if key != "width_um"}, "width_um is None"),
])
def test_garbled_junction_entry_fails(hot, measured, committed, change, message):
    terminals = [change(measured["st_junctions"][0])] + measured["st_junctions"][1:]
    with pytest.raises(SizingError, match=message):
        hot.evaluate(committed, dict(measured, st_junctions=terminals))


def test_empty_junction_list_fails(hot, measured, committed):
    with pytest.raises(SizingError, match="not a list of terminals"):
        hot.evaluate(committed, dict(measured, st_junctions=[]))


def _mode_pair(tmp_path, post_scale):
    """ff_hot tables whose post-layout file is the pre-layout one scaled by post_scale."""
    folder = tmp_path / "tables" / "ff_hot"
    shutil.copytree(TABLES / "ff_hot", folder)
    pre_mark, post_mark = (tables.MODES[mode][1] for mode in ("pre", "post"))
    lines = []
    for line in (folder / "leakage.csv").read_text().splitlines():
        fields = line.split(",")
        if line.startswith("#") or fields[-1] == "i_node_a":
            lines.append(post_mark if line == pre_mark else line)
        else:
            lines.append(",".join(fields[:-1] + [f"{float(fields[-1]) * post_scale:.6g}"]))
    (folder / "leakage_post.csv").write_text("\n".join(lines) + "\n")
    return physics.Corner(spice.corners(LIMITS)["ff_hot"], tmp_path / "tables")


@pytest.mark.parametrize("post_scale, larger", [(0.5, "pre"), (2.0, "post")])
def test_droop_takes_the_larger_mode(tmp_path, measured, committed, post_scale, larger):
    corner = _mode_pair(tmp_path, post_scale)
    figures, detail = corner.evaluate(committed, measured)
    pre, post = abs(detail["droop_pre_mv"]), abs(detail["droop_post_mv"])
    assert figures["droop"] == pytest.approx(max(pre, post), rel=1e-12)
    assert figures["droop"] == pytest.approx(abs(detail[f"droop_{larger}_mv"]), rel=1e-12)
    assert (post > pre) == (larger == "post")
    # the junctions come from the pre-layout rows in both modes, so the ratio is that of the scale
    junction = detail["junction_06_pa"] * 1e-12 * physics.HOLD_S / (detail["cs_pf"] * 1e-12) * 1e3
    assert (detail["droop_post_06_mv"] - junction) == pytest.approx(
        post_scale * (detail["droop_pre_06_mv"] - junction), rel=1e-4)
    assert detail["droop_06_mv"] == detail[f"droop_{larger}_06_mv"]


def test_writeread_takes_the_larger_mode(tmp_path, measured, committed, hot):
    figures, _ = hot.evaluate(committed, measured)
    lower, _ = _mode_pair(tmp_path / "lower", 0.5).evaluate(committed, measured)
    higher, _ = _mode_pair(tmp_path / "higher", 3.0).evaluate(committed, measured)
    assert lower["writeread"] == pytest.approx(figures["writeread"], rel=1e-9)
    assert higher["writeread"] > figures["writeread"]
    assert higher["droop"] > 2.9 * figures["droop"]
