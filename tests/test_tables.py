# ==============================================================================
# test_tables.py   reader and interpolation of the characterisation tables
# ==============================================================================

import math
from pathlib import Path

import pytest

from arasize import tables

CASES = Path(__file__).parent / "cases"
GOOD  = CASES / "tables"
BAD   = CASES / "tables_bad"


def _nmos():
    return tables.load("tt", "nmos", GOOD)


# ------------------------------------------------------------------------------
# interpolation, against the formulas in the synthetic table's header
# ------------------------------------------------------------------------------

def test_grid_point_is_read_as_written():
    assert _nmos().at("gm_id", l_um=2, vsb=0, vds=1, vgs=1) == pytest.approx(10.0)


def test_linear_axis_is_interpolated():
    # vth = 0.5 + 0.1 l, halfway between l = 1 and l = 2
    assert _nmos().at("vth", l_um=1.5, vsb=0, vds=0.1, vgs=1) == pytest.approx(0.65)
    # gm_id = 10 - vgs + vds at a point off the grid on two axes
    assert _nmos().at("gm_id", l_um=1, vsb=0, vds=0.55, vgs=0.25) == pytest.approx(10.3)


def test_current_is_interpolated_in_log():
    # id_w = 1e-9 * 100^vgs / l: 1e-8 at VGS 0.5, not the linear 5.05e-8
    assert _nmos().at("id_w", l_um=1, vsb=0, vds=1, vgs=0.5) == pytest.approx(1e-8, rel=1e-6)


def test_solve_inverts_the_current():
    vgs = _nmos().solve("id_w", 1e-6, "vgs", l_um=1, vsb=0, vds=1)
    assert vgs == pytest.approx(1.5, abs=1e-9)


def test_solve_outside_the_range_fails():
    with pytest.raises(tables.TableError, match="lies outside"):
        _nmos().solve("id_w", 1e-3, "vgs", l_um=1, vsb=0, vds=1)


def test_text_keys_select_rows():
    leak = tables.load("tt", "leakage", GOOD, mode="pre")
    # (v_in - v_held) pA per um at l 1, halved at l 2
    assert leak.at("i_node_a", device="pmos", mode="off", l_um=1, v_held=0.6, v_in=2.4) == pytest.approx(1.8e-12)
    assert leak.at("i_node_a", device="pmos", mode="off", l_um=2, v_held=2.4, v_in=0.6) == pytest.approx(-0.9e-12)
    assert leak.at("i_node_a", device="pmos", mode="dummy", l_um=1.5, v_held=1.5) == pytest.approx(-1e-13)


# ------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------

def test_value_just_outside_the_grid_fails():
    with pytest.raises(tables.TableError, match="l_um = 2.001 is outside the grid 1 .. 2"):
        _nmos().at("vth", l_um=2.001, vsb=0, vds=1, vgs=1)
    with pytest.raises(tables.TableError, match="vgs = -0.001 is outside"):
        _nmos().at("vth", l_um=1, vsb=0, vds=1, vgs=-0.001)


def test_unnamed_axis_fails():
    with pytest.raises(tables.TableError, match="2 rows match"):
        _nmos().at("vth", l_um=1, vsb=0, vgs=1)


def test_unknown_column_fails():
    with pytest.raises(tables.TableError, match="no column 'gmid'"):
        _nmos().at("gmid", l_um=1, vsb=0, vds=1, vgs=1)


def test_missing_column_fails():
    table = tables.load("tt", "nmos", BAD)
    with pytest.raises(tables.TableError, match="no column 'vth'"):
        table.at("vth", l_um=1, vsb=0, vds=1, vgs=1)


def test_garbled_value_fails():
    with pytest.raises(tables.TableError, match="gds_id = '0.1x' is not a number"):
        tables.load("tt", "pmos", BAD)


def test_short_line_fails():
    with pytest.raises(tables.TableError, match="line 15 has 5 fields, expected 6"):
        tables.load("tt", "leakage", BAD, mode="pre")


def test_missing_file_fails():
    with pytest.raises(tables.TableError, match="cap.csv not found"):
        tables.load("tt", "cap", GOOD)


def test_corner_not_held_fails():
    with pytest.raises(tables.TableError, match="hold no corner 'ss_cold'"):
        tables.load("ss_cold", "nmos", GOOD)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(tables.TableError, match="not found"):
        tables.load("tt", "nmos", tmp_path / "none")


def test_unknown_kind_fails():
    with pytest.raises(tables.TableError, match="kind 'nmoss'"):
        tables.load("tt", "nmoss", GOOD)


def test_value_that_is_not_finite_fails(tmp_path):
    text = (GOOD / "tt" / "nmos.csv").read_text().replace("1e-09", "nan", 1)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nmos.csv").write_text(text)
    with pytest.raises(tables.TableError, match="id_w = nan is not finite"):
        tables.load("tt", "nmos", tmp_path)


BLANK = CASES / "tables_blank"


def test_empty_axis_field_fails():
    with pytest.raises(tables.TableError, match="line 4: vgs is empty"):
        tables.load("tt", "nmos", BLANK)


def test_empty_value_field_fails():
    with pytest.raises(tables.TableError, match="line 4: gm_id is empty"):
        tables.load("tt", "pmos", BLANK)


def test_empty_input_of_an_off_switch_fails():
    # the writer leaves v_in empty only in dummy and junction rows
    with pytest.raises(tables.TableError, match="line 5: v_in is empty"):
        tables.load("tt", "leakage", BLANK, mode="pre")


def test_empty_input_of_a_dummy_is_read():
    leak = tables.load("tt", "leakage", GOOD, mode="pre")
    assert any(row["mode"] == "dummy" and row["v_in"] is None for row in leak.rows)


def test_empty_input_of_a_junction_row_is_read():
    leak = tables.load("tt", "leakage", GOOD, mode="pre")
    assert leak.at("i_node_a", device="pmos", mode="junction_area", l_um=1, v_held=0.6) == pytest.approx(3e-15)
    assert leak.at("i_node_a", device="pmos", mode="junction_perimeter", l_um=1, v_held=2.4) == \
        pytest.approx(4e-15)


# ------------------------------------------------------------------------------
# model modes of the leakage tables
# ------------------------------------------------------------------------------

def test_each_mode_reads_its_own_file():
    point = dict(device="pmos", mode="off", l_um=1, v_held=0.6, v_in=2.4)
    pre = tables.load("tt", "leakage", GOOD, mode="pre")
    post = tables.load("tt", "leakage", GOOD, mode="post")
    assert pre.path.name == "leakage.csv" and post.path.name == "leakage_post.csv"
    assert pre.at("i_node_a", **point) == pytest.approx(1.8e-12)
    assert post.at("i_node_a", **point) == pytest.approx(0.9e-12)


def _copy(tmp_path, source, name, change):
    (tmp_path / "tt").mkdir(exist_ok=True)
    text = (GOOD / "tt" / source).read_text()
    (tmp_path / "tt" / name).write_text(change(text))


@pytest.mark.parametrize("mode, name", [("pre", "leakage.csv"), ("post", "leakage_post.csv")])
def test_table_without_its_mode_line_fails(tmp_path, mode, name):
    lines = [line for line in (GOOD / "tt" / name).read_text().splitlines() if "model mode" not in line]
    _copy(tmp_path, name, name, lambda text: "\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match=f"{name} has no model mode line"):
        tables.load("tt", "leakage", tmp_path, mode=mode)


def test_pre_layout_table_under_the_post_layout_name_fails(tmp_path):
    _copy(tmp_path, "leakage.csv", "leakage_post.csv", lambda text: text)
    with pytest.raises(tables.TableError, match=r"leakage_post.csv holds '# model mode: pre-layout \(pre_layout=1\)', "
                                                r"expected '# model mode: post-layout"):
        tables.load("tt", "leakage", tmp_path, mode="post")


def test_post_layout_table_under_the_pre_layout_name_fails(tmp_path):
    _copy(tmp_path, "leakage_post.csv", "leakage.csv", lambda text: text)
    with pytest.raises(tables.TableError, match=r"leakage.csv holds '# model mode: post-layout"):
        tables.load("tt", "leakage", tmp_path, mode="pre")


def test_garbled_mode_line_fails(tmp_path):
    _copy(tmp_path, "leakage.csv", "leakage.csv", lambda text: text.replace("pre_layout=1", "pre_layout=0.5"))
    with pytest.raises(tables.TableError, match="leakage.csv holds .*pre_layout=0.5"):
        tables.load("tt", "leakage", tmp_path, mode="pre")


def test_two_mode_lines_fail(tmp_path):
    post = "# model mode: post-layout (pre_layout=0)\n"
    _copy(tmp_path, "leakage.csv", "leakage.csv", lambda text: post + text)
    with pytest.raises(tables.TableError, match="leakage.csv holds .* / "):
        tables.load("tt", "leakage", tmp_path, mode="pre")


def test_missing_post_layout_table_fails(tmp_path):
    _copy(tmp_path, "leakage.csv", "leakage.csv", lambda text: text)
    with pytest.raises(tables.TableError, match="leakage_post.csv not found"):
        tables.load("tt", "leakage", tmp_path, mode="post")


@pytest.mark.parametrize("mode", [None, "physical", ""])
def test_leakage_without_a_known_mode_fails(mode):
    with pytest.raises(tables.TableError, match="model mode pre or post"):
        tables.load("tt", "leakage", GOOD, mode=mode)


def test_mode_of_a_device_table_fails():
    with pytest.raises(tables.TableError, match="a nmos table has no model mode"):
        tables.load("tt", "nmos", GOOD, mode="pre")


# ------------------------------------------------------------------------------
# the committed tables, against their own lines
# ------------------------------------------------------------------------------

COMMITTED = Path(__file__).parents[1] / "tables" / "tt"


def _written(kind):
    """Rows of a committed table as written, split apart from the reader under test."""
    lines = [line for line in (COMMITTED / f"{kind}.csv").read_text().splitlines() if not line.startswith("#")]
    header = lines[0].split(",")
    return [dict(zip(header, line.split(","))) for line in lines[1:]]


def _line(rows, **point):
    found = [row for row in rows
             if all(row[name] == value if isinstance(value, str) else float(row[name]) == value
                    for name, value in point.items())]
    assert len(found) == 1, point
    return found[0]


@pytest.mark.parametrize("kind, point", [
    ("nmos", dict(l_um=0.7, vsb=0.0, vds=1.0, vgs=1.2)),
    ("pmos", dict(l_um=0.7, vsb=0.0, vds=1.0, vgs=1.2)),
    ("nmos", dict(l_um=4.0, vsb=1.5, vds=0.1, vgs=0.3)),
    ("pmos", dict(l_um=4.0, vsb=1.8, vds=0.1, vgs=0.3)),
])
def test_committed_grid_point_is_read_exactly(kind, point):
    table = tables.load("tt", kind, COMMITTED.parent)
    row = _line(_written(kind), **point)
    for column in ("id_w", "gm_id", "gds_id", "vth", "cgg_w", "cgd_w", "dlnid_dl", "dlnid_dw"):
        assert table.at(column, **point) == float(row[column]), column


@pytest.mark.parametrize("axis, low, high, point", [
    ("vgs", 1.2, 1.3, dict(l_um=0.7, vsb=0.0, vds=1.0)),
    ("vds", 0.4, 1.0, dict(l_um=1.0, vsb=0.0, vgs=2.0)),
    ("l_um", 0.7, 1.0, dict(vsb=0.0, vds=1.65, vgs=0.8)),
    ("vsb", 0.9, 1.8, dict(l_um=2.0, vds=0.1, vgs=1.5)),
])
def test_committed_half_way_is_the_mean_of_its_neighbours(axis, low, high, point):
    # linear between neighbours, and geometric for the current, which is interpolated in log
    table = tables.load("tt", "pmos", COMMITTED.parent)
    rows = _written("pmos")
    below, above = _line(rows, **point, **{axis: low}), _line(rows, **point, **{axis: high})
    middle = {**point, axis: (low + high) / 2}
    for column in ("gm_id", "vth", "cgg_w"):
        expected = (float(below[column]) + float(above[column])) / 2
        assert table.at(column, **middle) == pytest.approx(expected, rel=1e-12, abs=1e-30), column
    expected = math.sqrt(float(below["id_w"]) * float(above["id_w"]))
    assert table.at("id_w", **middle) == pytest.approx(expected, rel=1e-12)


def test_committed_leakage_is_read_by_its_text_keys():
    table = tables.load("tt", "leakage", COMMITTED.parent, mode="pre")
    rows = _written("leakage")
    keys = dict(device="nmos", mode="off", l_um=0.45, v_held=2.4)
    below, above = _line(rows, **keys, v_in=1.0), _line(rows, **keys, v_in=1.5)
    assert table.at("i_node_a", **keys, v_in=1.0) == float(below["i_node_a"])
    expected = (float(below["i_node_a"]) + float(above["i_node_a"])) / 2
    assert table.at("i_node_a", **keys, v_in=1.25) == pytest.approx(expected, rel=1e-12)
    dummy = _line(rows, device="pmos", mode="dummy", l_um=0.4, v_held=1.5)
    assert table.at("i_node_a", device="pmos", mode="dummy", l_um=0.4, v_held=1.5) == float(dummy["i_node_a"])


def test_committed_point_just_past_the_grid_fails():
    table = tables.load("tt", "nmos", COMMITTED.parent)
    point = dict(l_um=1.0, vsb=0.0, vds=1.0)
    assert table.at("gm_id", **point, vgs=3.3 + 5e-10) == table.at("gm_id", **point, vgs=3.3)
    with pytest.raises(tables.TableError, match="vgs = 3.3 is outside the grid 0 .. 3.3"):
        table.at("gm_id", **point, vgs=3.3 + 2e-9)


def test_body_point_off_its_low_vds_fails():
    # the body points are held at one VDS only
    table = tables.load("tt", "nmos", COMMITTED.parent)
    with pytest.raises(tables.TableError, match="vds = 0.2 is outside the grid 0.1 .. 0.1"):
        table.at("vth", l_um=1.0, vsb=0.6, vds=0.2, vgs=1.0)


def test_text_column_is_not_interpolated():
    leak = tables.load("tt", "leakage", GOOD, mode="pre")
    with pytest.raises(tables.TableError, match="mode is text"):
        leak.at("mode", device="pmos", l_um=1, v_held=0.6, v_in=2.4)


def test_line_far_too_long_fails(tmp_path):
    text = (GOOD / "tt" / "nmos.csv").read_text().splitlines()
    text[4] += ",0" * 40
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nmos.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(tables.TableError, match="line 5 has 49 fields, expected 9"):
        tables.load("tt", "nmos", tmp_path)


def test_line_one_field_too_long_fails(tmp_path):
    text = (GOOD / "tt" / "nmos.csv").read_text().splitlines()
    text[4] += ",0"
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nmos.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(tables.TableError, match="line 5 has 10 fields, expected 9"):
        tables.load("tt", "nmos", tmp_path)


def test_header_without_rows_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nmos.csv").write_text("# header only\nl_um,vsb,vds,vgs,id_w\n")
    with pytest.raises(tables.TableError, match="has no data rows"):
        tables.load("tt", "nmos", tmp_path)


def test_header_with_a_repeated_name_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nmos.csv").write_text("l_um,vsb,vsb\n1,0,0\n")
    with pytest.raises(tables.TableError, match="line 1 is a garbled header"):
        tables.load("tt", "nmos", tmp_path)
