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
    leak = tables.load("tt", "leakage", GOOD)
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
    with pytest.raises(tables.TableError, match="line 14 has 5 fields, expected 6"):
        tables.load("tt", "leakage", BAD)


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
    # the writer leaves v_in empty only in dummy rows
    with pytest.raises(tables.TableError, match="line 4: v_in is empty"):
        tables.load("tt", "leakage", BLANK)


def test_empty_input_of_a_dummy_is_read():
    leak = tables.load("tt", "leakage", GOOD)
    assert any(row["mode"] == "dummy" and row["v_in"] is None for row in leak.rows)
