# ==============================================================================
# test_layout.py   layout primitives and the layout stage
# ==============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from arasize import design, kit, layout
from arasize.capacitor import unit_side_um
from arasize.layout import layers, primitives
from arasize.layout.primitives import box

CASES = Path(__file__).parent / "cases"
SIZES = Path(__file__).parents[1] / "design" / "aram8.json"
NM = 1000


def _layout():
    drawn = db.Layout()
    drawn.dbu = primitives.DBU
    return drawn


def _region(cell, name):
    found = db.Region(cell.begin_shapes_rec(layers.index(cell.layout(), name)))
    found.merge()
    return found


# ------------------------------------------------------------------------------
# MOS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model, width, length, fingers", [
    ("sg13_hv_nmos", 0.6, 0.45, 1),
    ("sg13_hv_pmos", 5.0, 0.7, 8),
])
def test_drawn_gate_equals_requested(model, width, length, fingers):
    drawn = _layout()
    device = primitives.mos(drawn, model, width, length, fingers)
    gates = _region(device.cell, "GatPoly") & _region(device.cell, "Activ") & _region(device.cell, "ThickGateOx")
    assert gates.count() == fingers
    for gate in gates.each():
        assert gate.bbox().width() == round(length * NM)
        assert gate.bbox().height() == round(width * NM)


def test_finger_just_under_a_contact_fails():
    with pytest.raises(design.DesignError, match="holds no contact"):
        primitives.mos(_layout(), "sg13_hv_nmos", 0.295, 0.45)


def test_finger_off_grid_fails():
    with pytest.raises(design.DesignError, match="grid"):
        primitives.mos(_layout(), "sg13_hv_pmos", 0.3025, 0.4)


# ------------------------------------------------------------------------------
# guard rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed_and_contacted_on_every_side(kind):
    drawn = _layout()
    ring = primitives.guard_ring(drawn, kind, box(0, 0, 4, 2.5))
    activ = _region(ring.cell, "Activ")
    assert activ.count() == 1
    assert next(activ.each()).holes() == 1
    assert (activ - _region(ring.cell, "Metal1")).is_empty()

    contacts = _region(ring.cell, "Cont")
    for side in ("bottom", "top", "left", "right"):
        band = db.Region(ring.side(side).to_itype(primitives.DBU))
        assert not (contacts & band).is_empty(), f"{side} side has no contact"


# ------------------------------------------------------------------------------
# via stacks
# ------------------------------------------------------------------------------

def test_via_stack_reaches_every_level():
    drawn = _layout()
    cell = drawn.create_cell("stack")
    primitives.via_stack(cell, box(0, 0, 2, 2), "Metal1", "TopMetal1")
    for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopMetal1"):
        assert not _region(cell, name).is_empty(), name


def test_via_stack_too_small_fails():
    drawn = _layout()
    cell = drawn.create_cell("stack")
    with pytest.raises(design.DesignError, match="too small"):
        primitives.via_stack(cell, box(0, 0, 1.2, 1.2), "Metal5", "TopMetal1")


# ------------------------------------------------------------------------------
# layout stage
# ------------------------------------------------------------------------------

def test_build_writes_both_cells(tmp_path):
    paths = layout.build(SIZES, tmp_path)
    assert sorted(path.name for path in paths) == ["aram_capunit.gds", "aram_cell.gds"]
    for path in paths:
        drawn = db.Layout()
        drawn.read(str(path))
        assert [cell.name for cell in drawn.top_cells()] == [path.stem]

    drawn = db.Layout()
    drawn.read(str(tmp_path / "aram_capunit.gds"))
    side = round(unit_side_um(0.25) * NM)
    assert _region(drawn.top_cell(), "MIM").bbox().width() == side


def test_cell_rings_and_port_labels(tmp_path):
    layout.build(SIZES, tmp_path)
    drawn = db.Layout()
    drawn.read(str(tmp_path / "aram_cell.gds"))
    top = drawn.top_cell()
    assert sum(drawn.cell(index).name.startswith("ring_ptap") for index in top.each_child_cell()) == 1
    assert sum(drawn.cell(index).name.startswith("ring_ntap") for index in top.each_child_cell()) == 2

    texts = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        texts |= {shape.text_string for shape in top.shapes(layers.index(drawn, metal, "text")).each()}
    assert texts == {"VIN", "WR", "SEL", "ST", "OUT", "VDD", "VSS"}


def test_build_missing_sizes_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not found"):
        layout.build(tmp_path / "none.json", tmp_path)


def test_build_garbled_sizes_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not valid JSON"):
        layout.build(CASES / "sizes_garbled.json", tmp_path)


def test_build_nokit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        layout.build(CASES / "sizes_nokit.json", tmp_path)


def test_measured_follower_well_is_the_drawn_one():
    sizes = design.load(SIZES)
    drawn = _layout()
    cell = layout.aram_cell.draw_cell(drawn, sizes)
    measured = layout.aram_cell.measure(sizes)
    wells = [polygon.area() / NM**2 for polygon in _region(cell, "NWell").each()]
    assert any(area == pytest.approx(measured["well_area_um2"], abs=1e-6) for area in wells)
    outline = cell.dbbox()
    assert measured["width_um"] * measured["height_um"] == pytest.approx(outline.width() * outline.height(), rel=1e-6)
