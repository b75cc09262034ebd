# ==============================================================================
# test_layout.py   layout primitives and the layout stage
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from arasize import design, kit, layout
from arasize.capacitor import capacitance_pf, unit_side_um
from arasize.layout import aram8, array, layers, primitives
from arasize.schematic import PORTS
from arasize.layout.primitives import box

CASES = Path(__file__).parent / "cases"
SIZES = Path(__file__).parents[1] / "design" / "aram8.json"
NM = 1000
DRC_TIMEOUT_S = 600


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
    ("sg13_hv_pmos", 5.0, 0.405, 8),
    ("sg13_hv_nmos", 1.0, 0.455, 3),
])
def test_drawn_gate_equals_requested(model, width, length, fingers):
    drawn = _layout()
    device = primitives.mos(drawn, model, width, length, fingers)
    gates = _region(device.cell, "GatPoly") & _region(device.cell, "Activ") & _region(device.cell, "ThickGateOx")
    assert gates.count() == fingers
    for gate in gates.each():
        assert gate.bbox().width() == round(length * NM)
        assert gate.bbox().height() == round(width * NM)


@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_mos_draws_no_nsd(model):
    drawn = _layout()
    device = primitives.mos(drawn, model, 1.0, 0.45, 2)
    assert _region(device.cell, "nSD").is_empty()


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
    assert _region(ring.cell, "nSD").is_empty()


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

def test_build_writes_every_cell(tmp_path):
    paths = layout.build(SIZES, tmp_path)
    assert sorted(path.name for path in paths) == ["aram8.gds", "aram_array.gds", "aram_capunit.gds", "aram_cell.gds"]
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

    texts = {metal: {shape.text_string for shape in top.shapes(layers.index(drawn, metal, "text")).each()}
             for metal in ("Metal1", "Metal2", "Metal3")}
    assert texts == {"Metal1": {"VDD", "VSS"}, "Metal2": {"WR", "SEL", "ST", "OUT"}, "Metal3": {"VIN"}}


def test_build_missing_sizes_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not found"):
        layout.build(tmp_path / "none.json", tmp_path)


def test_build_garbled_sizes_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not valid JSON"):
        layout.build(CASES / "sizes_garbled.json", tmp_path)


def test_build_nokit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        layout.build(CASES / "sizes_nokit.json", tmp_path)


def _instances(cell, prefix):
    """Each child instance whose cell name starts with prefix, as its Activ region in cell coordinates."""
    found = []
    for instance in cell.each_inst():
        if instance.cell.name.startswith(prefix):
            activ = db.Region(instance.cell.begin_shapes_rec(layers.index(cell.layout(), "Activ")))
            found.append(activ.transformed(instance.cplx_trans))
    return found


def _follower(cell, sizes):
    mf = sizes["devices"]["MF"]
    name = f"sg13_hv_pmos_w{mf['w_um'] / mf['ng']:g}_l{mf['l_um']:g}_ng{mf['ng']}".replace(".", "p")
    [follower] = _instances(cell, name)
    rings = [ring for ring in _instances(cell, "ring_ntap") if (follower - db.Region(ring.bbox())).is_empty()]
    assert len(rings) == 1, "MF must sit inside exactly one ntap ring"
    return follower, rings[0]


def test_follower_well_is_its_ring_and_the_measured_one():
    sizes = design.load(SIZES)
    drawn = _layout()
    cell = layout.aram_cell.draw_cell(drawn, sizes)
    measured = layout.aram_cell.measure(sizes)

    follower, ring = _follower(cell, sizes)

    wells = _region(cell, "NWell").interacting(follower)
    assert wells.count() == 1
    well = next(wells.each())
    expected = ring.bbox().enlarged(round(primitives.NWELL_NTAP * NM))
    assert well.bbox() == expected
    assert well.area() == expected.area()
    assert measured["well_area_um2"] == pytest.approx(well.area() / NM**2, abs=1e-6)
    assert measured["well_perimeter_um"] == pytest.approx(well.perimeter() / NM, abs=1e-6)

    outline = cell.dbbox()
    assert measured["width_um"] * measured["height_um"] == pytest.approx(outline.width() * outline.height(), rel=1e-6)


def test_follower_ring_meets_out_only_through_its_tie_vias():
    sizes = design.load(SIZES)
    drawn = _layout()
    cell = layout.aram_cell.draw_cell(drawn, sizes)
    follower, ring = _follower(cell, sizes)
    metal1, metal2, vias = _region(cell, "Metal1"), _region(cell, "Metal2"), _region(cell, "Via1")
    sources_and_drains = _region(cell, "Cont") & follower

    # the ring's Metal1 holds no contact of MF
    ring_metal = metal1.interacting(ring)
    assert ring_metal.count() == 1
    assert ring_metal.interacting(sources_and_drains).is_empty()

    # its Via1 land on the Metal2 that carries the OUT pin, as do those of MF's OUT columns
    ties = vias.interacting(ring_metal)
    assert ties.count() > 1
    [out] = [shape.text for shape in cell.shapes(layers.index(drawn, "Metal2", "text")).each()
             if shape.text_string == "OUT"]
    bus = metal2.interacting(db.Region(db.Box(out.x - 1, out.y - 1, out.x + 1, out.y + 1)))
    assert (ties - bus).is_empty()
    columns = metal1.interacting(sources_and_drains) - ring_metal
    assert not (vias.interacting(columns) & bus).is_empty()


def test_st_columns_with_another_net_between_fail(tmp_path):
    sizes = design.load(SIZES)
    sizes["devices"]["MWN"].update(w_um=1.2, ng=2)
    with pytest.raises(design.DesignError, match="another net lies between the ST columns"):
        layout.aram_cell.draw_cell(_layout(), sizes)


# ------------------------------------------------------------------------------
# stacked cells on the kit's DRC deck
# ------------------------------------------------------------------------------

def _stack(path: Path, overlap: float = 0.0):
    """aram_cell in a column of four and a row of three, at every seam a block can make.

    Up the column: a cell, one above it the same way up, one mirrored top to
    top, and one bottom to bottom. Along the row: two cells side by side and a
    third mirrored right to right. overlap pulls every seam in by that much.
    """
    drawn = _layout()
    cell = layout.aram_cell.draw_cell(drawn, design.load(SIZES))
    width, height = cell.dbbox().width(), cell.dbbox().height()
    pitch_y, pitch_x = height - overlap, width - overlap
    top = drawn.create_cell("stack")
    placements = [
        db.DTrans(0, 0), db.DTrans(0, pitch_y),
        db.DTrans(db.DTrans.M0, db.DVector(0, 3 * pitch_y)), db.DTrans(0, 3 * pitch_y),
        db.DTrans(pitch_x, 0), db.DTrans(db.DTrans.M90, db.DVector(3 * pitch_x, 0)),
    ]
    for trans in placements:
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
    drawn.write(str(path))


def _kit_drc(gds: Path, run: Path, *options) -> dict[str, int]:
    """Violations of the kit's deck on gds, by rule, from every report that the run wrote."""
    deck = kit.klayout_tech() / "drc" / "run_drc.py"
    assert deck.is_file(), f"kit DRC deck {deck} not found"
    command = [sys.executable, str(deck), f"--path={gds}", "--topcell=stack", f"--run_dir={run}", *options]
    result = subprocess.run(command, capture_output=True, text=True, timeout=DRC_TIMEOUT_S, cwd=run.parent)
    reports = sorted(run.glob("*.lyrdb"))
    assert reports, f"the kit's DRC wrote no report: {(result.stdout + result.stderr)[-500:]}"

    counts = {}
    for path in reports:
        report = rdb.ReportDatabase("")
        report.load(str(path))
        for item in report.each_item():
            rule = report.category_by_id(item.category_id()).name()
            counts[rule] = counts.get(rule, 0) + 1
    # A run that stops half way leaves clean partial reports, so a clean
    # report counts only with a clean exit.
    assert (result.returncode != 0) == bool(counts), f"exit {result.returncode} with {counts}"
    return counts


def test_stacked_cells_are_clean_on_the_kit_deck(tmp_path):
    gds = tmp_path / "stack.gds"
    _stack(gds)
    assert _kit_drc(gds, tmp_path / "run", "--no_density") == {}


def test_stacked_cells_pulled_in_fail_nwell_spacing(tmp_path):
    gds = tmp_path / "stack.gds"
    _stack(gds, overlap=0.01)
    counts = _kit_drc(gds, tmp_path / "run", "--table=nwell")
    assert counts.get("NW.b1", 0) > 0, counts


# ------------------------------------------------------------------------------
# capacitor array
# ------------------------------------------------------------------------------

REFINED = Path(__file__).parents[1] / "design" / "aram8.refined.json"


def _halved(sizes: dict) -> dict:
    sizes["storage"]["unit_pf"] /= 2
    sizes["storage"]["cs_pf"] /= 2
    return sizes


def _array(sizes: dict):
    drawn = _layout()
    return drawn, array.draw_array(drawn, sizes)


def test_units_of_a_cell_are_point_symmetric_about_the_centre():
    places = array.placement()
    assert sorted(places) == list(range(8))
    for cell, ((row, column), (other_row, other_column)) in places.items():
        assert (row + other_row, column + other_column) == (3, 3), cell


@pytest.mark.parametrize("count", [1, 3])
def test_unit_count_other_than_two_fails(count):
    sizes = design.load(REFINED)
    sizes["storage"]["units_per_cell"] = count
    sizes["storage"]["cs_pf"] = count * sizes["storage"]["unit_pf"]
    with pytest.raises(primitives.LayoutError, match=f"units_per_cell is {count}, .* exactly 2 units a cell"):
        array.draw_array(_layout(), sizes)


@pytest.mark.parametrize("pattern, message", [
    (((0, 1, 2, 3), (4, 5, 6, 7), (7, 6, 5, 4)), "must be square"),
    (((0, 1, 2, 3), (4, 5, 6, 7), (7, 6, 5, 4), (3, 2, 1, 1)), r"cell 0 has 1 units in the pattern"),
    (((0, 1, 2, 3), (4, 5, 6, 7), (7, 6, 5, 4), (3, 2, 0, 1)), "cell 0 .* not point-symmetric"),
    (((0, 1, 2, 3), (4, 5, 6, 7), (7, 6, 5, 4), (3, 2, 1, 8)), "places cells"),
])
def test_pattern_that_common_centroid_cannot_place_fails(pattern, message):
    with pytest.raises(primitives.LayoutError, match=message):
        array.placement(pattern)


def test_halved_unit_reaches_the_array():
    full = design.load(REFINED)
    half = _halved(design.load(REFINED))
    areas = {}
    for name, sizes in (("full", full), ("half", half)):
        drawn, cell = _array(sizes)
        units = [instance for instance in cell.each_inst() if instance.cell.name == "aram_capunit"]
        assert len(units) == 16
        mim = _region(units[0].cell, "MIM")
        side = mim.bbox().width() / NM
        assert capacitance_pf(side, side) == pytest.approx(sizes["storage"]["unit_pf"], rel=0.01)
        areas[name] = side * side
    assert areas["half"] / areas["full"] == pytest.approx(0.5, rel=0.03)
    assert array.plan(half).area < array.plan(full).area


def test_array_pins_and_no_fill_cover():
    drawn, cell = _array(design.load(REFINED))
    texts = {shape.text_string for shape in cell.shapes(layers.index(drawn, "Metal2", "text")).each()}
    assert texts == {f"ST[{k}]" for k in range(8)} | {"VSS"}
    outline = cell.bbox()
    for layer in array.NOFILL:
        cover = db.Region(cell.shapes(layers.index(drawn, layer, "nofill")))
        assert cover.bbox() == outline, layer
        assert cover.area() == outline.area(), layer


def _gaps(found) -> list[tuple[db.DBox, str]]:
    """The gap between every two units side by side, with the axis across it."""
    side = found.side
    gaps = []
    for (row, column), (x, y) in found.units.items():
        if (row, column + 1) in found.units:
            right = found.units[(row, column + 1)][0]
            gaps.append((box(x + side, y, right, y + side), "x"))
        if (row + 1, column) in found.units:
            low = found.units[(row + 1, column)][1]
            gaps.append((box(x, low + side, x + side, y), "y"))
    return gaps


def test_every_gap_between_cells_is_shielded():
    sizes = design.load(REFINED)
    found = array.plan(sizes)
    drawn, cell = _array(sizes)
    top_metal = _region(cell, "TopMetal1")
    plates = top_metal.interacting(db.Region([db.DBox(x + 1, y + 1, x + found.side - 1, y + found.side - 1)
                                              .to_itype(primitives.DBU) for x, y in found.units.values()]))
    shields = top_metal - plates
    strips = _region(cell, "MIM")

    gaps = _gaps(found)
    assert len(gaps) == 24
    for gap, across in gaps:
        # every line across the gap meets a shield on TopMetal1 and a dummy strip of MIM
        length = gap.height() if across == "x" else gap.width()
        for step in range(1, int(length / 0.5)):
            if across == "x":
                line = box(gap.left, gap.bottom + step * 0.5, gap.right, gap.bottom + step * 0.5 + 0.01)
            else:
                line = box(gap.left + step * 0.5, gap.bottom, gap.left + step * 0.5 + 0.01, gap.top)
            probe = db.Region(line.to_itype(primitives.DBU))
            assert not (probe & shields).is_empty(), f"no TopMetal1 shield across {gap}"
            assert not (probe & strips).is_empty(), f"no MIM strip across {gap}"


def test_halved_array_is_clean_on_the_kit_deck(tmp_path):
    drawn, cell = _array(_halved(design.load(REFINED)))
    stack = drawn.create_cell("stack")
    stack.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    gds = tmp_path / "stack.gds"
    drawn.write(str(gds))
    assert _kit_drc(gds, tmp_path / "run", "--no_density") == {}


# ------------------------------------------------------------------------------
# block
# ------------------------------------------------------------------------------

def _routes(*ends):
    return [aram8.StorageRoute(cell, pin, target) for cell, (pin, target) in enumerate(ends)]


def test_routes_that_would_cross_fail():
    with pytest.raises(primitives.LayoutError, match="cross"):
        aram8.levels(_routes((0.0, 10.0), (5.0, 2.0)))


@pytest.mark.parametrize("ends, heights", [
    (((0.0, 10.0), (5.0, 20.0)), [1, 2]),
    (((5.0, 20.0), (0.0, 10.0)), [2, 1]),
    (((10.0, 0.0), (12.0, 30.0)), [1, 1]),
    (((0.0, 3.0), (10.0, 14.0)), [1, 1]),
    (((0.0, 10.0), (11.65, 20.0)), [1, 2]),
    (((0.0, 10.0), (11.75, 20.0)), [1, 1]),
])
def test_route_turns_above_the_run_its_upper_leg_meets(ends, heights):
    routes = _routes(*ends)
    assert aram8.levels(routes) == max(heights)
    assert [route.height for route in routes] == heights


def test_refined_routes_take_six_levels_within_the_row():
    sizes = design.load(REFINED)
    width = layout.aram_cell.measure(sizes)["width_um"]
    drawn = _layout()
    st_x = aram8.pins(layout.aram_cell.draw_cell(drawn, sizes))["ST"][1].center().x
    offset, count = aram8.array_offset(sizes, width, st_x)
    assert count == 6
    assert 0 <= offset <= aram8.CELLS * width - array.plan(sizes).width


def _block(sizes):
    drawn = _layout()
    return drawn, aram8.draw_block(drawn, sizes)


def _texts(cell, metals=("Metal1", "Metal2", "Metal3", "Metal4")):
    found = set()
    for metal in metals:
        found |= {shape.text_string for shape in cell.shapes(layers.index(cell.layout(), metal, "text")).each()}
    return found


def test_block_labels_every_port_and_storage_net():
    _, block = _block(design.load(REFINED))
    texts = _texts(block)
    assert set(PORTS["aram8"].split()) <= texts
    assert {f"ST[{k}]" for k in range(aram8.CELLS)} <= texts


def test_block_ring_holds_every_cell_and_the_mirror_sits_outside_it():
    drawn, block = _block(design.load(REFINED))
    rings, cells = [], []
    for instance in block.each_inst():
        name = instance.cell.name
        if name.startswith("ring_ptap"):
            rings.append(instance.dbbox())
        elif name == "aram_cell":
            cells.append(instance.dbbox())
    assert len(rings) == 1 and len(cells) == aram8.CELLS
    inner = rings[0].enlarged(-primitives.RING, -primitives.RING)
    assert all(inner.contains(cell.p1) and inner.contains(cell.p2) for cell in cells)

    mirror = [instance.dbbox() for instance in block.each_inst() if instance.cell.name.startswith("sg13_hv_pmos")]
    assert len(mirror) == 1 + design.load(REFINED)["devices"]["MBO"]["units"]
    assert all(not box.overlaps(rings[0]) for box in mirror)

    # under the array, above its bus band
    storage = next(instance.dbbox() for instance in block.each_inst() if instance.cell.name == "aram_array")
    above = storage.bottom + aram8.bus_top(design.load(REFINED))
    assert all(storage.left <= box.left and box.right <= storage.right and box.bottom > above for box in mirror)


def test_follower_well_has_no_tie_drawn_at_block_level():
    drawn, block = _block(design.load(REFINED))
    cell = drawn.cell("aram_cell")
    well = layout.aram_cell.follower_well(layout.aram_cell.Floorplan(_layout(), design.load(REFINED)),
                                          cell.dbbox().width())
    wells = db.Region()
    for instance in block.each_inst():
        if instance.cell.name == "aram_cell":
            wells.insert(well.transformed(instance.dcplx_trans).to_itype(primitives.DBU))

    own = db.Region()
    for instance in block.each_inst():
        if instance.cell.name != "aram_cell":
            own += db.Region(instance.cell.begin_shapes_rec(layers.index(drawn, "Activ"))).transformed(instance.trans)
    own += db.Region(block.shapes(layers.index(drawn, "Activ")))
    assert not wells.is_empty()
    assert (own & wells).is_empty()


def test_block_outline_is_measured():
    sizes = design.load(REFINED)
    _, block = _block(sizes)
    found = aram8.measure(sizes)
    frame = block.dbbox()
    assert found["width_um"] == pytest.approx(frame.width())
    assert found["height_um"] == pytest.approx(frame.height())
    assert found["area_um2"] == pytest.approx(frame.width() * frame.height())
    assert found["array_area_um2"] == pytest.approx(array.plan(sizes).area)
