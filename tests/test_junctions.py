# ==============================================================================
# test_junctions.py   drawn junctions on a labelled net
# ==============================================================================

import json
from pathlib import Path

import klayout.db as db
import pytest

from arasize import junctions
from arasize.layout import aram_cell, primitives
from arasize.layout.primitives import box, draw, label

SIZES = Path(__file__).parents[1] / "design" / "aram8.json"


# the layouts stay referenced, because a cell outlives no layout of its own
LAYOUTS = []


def _cell():
    LAYOUTS.append(db.Layout())
    LAYOUTS[-1].dbu = primitives.DBU
    return LAYOUTS[-1].create_cell("top")


def _device(cell, left, p_type=False, net="ST", sd=0.4, width=0.6):
    """One gate across an Activ strip, its left island contacted to a labelled Metal2 strip."""
    activ = box(left, 0, left + 2 * sd + 0.4, width)
    draw(cell, "Activ", activ)
    draw(cell, "GatPoly", box(left + sd, -0.2, left + sd + 0.4, width + 0.2))
    if p_type:
        draw(cell, "pSD", box(left - 0.2, -0.3, left + 2 * sd + 0.6, width + 0.3))
    draw(cell, "Cont", box(left + 0.12, 0.2, left + 0.28, 0.36))
    draw(cell, "Metal1", box(left + 0.05, 0.1, left + 0.35, 0.5))
    draw(cell, "Via1", box(left + 0.105, 0.205, left + 0.295, 0.395))
    strip = box(left + 0.05, 0.1, left + 0.35, 2.0)
    draw(cell, "Metal2", strip)
    label(cell, "Metal2", net, box(left + 0.05, 1.5, left + 0.35, 2.0))


def test_islands_on_a_net_by_kind_and_size():
    cell = _cell()
    _device(cell, 0.0, p_type=False, sd=0.4, width=0.6)
    _device(cell, 3.0, p_type=True, sd=0.5, width=0.8)
    draw(cell, "Metal2", box(0.05, 1.7, 3.35, 2.0))
    found = junctions.on_net(cell, "ST")
    assert [junction.device for junction in found] == ["nmos", "pmos"]
    assert found[0].width_um == pytest.approx(0.6)
    assert found[0].area_um2 == pytest.approx(0.4 * 0.6)
    assert found[0].perimeter_um == pytest.approx(2 * (0.4 + 0.6))
    assert found[1].area_um2 == pytest.approx(0.5 * 0.8)
    assert found[1].perimeter_um == pytest.approx(2 * (0.5 + 0.8))


def test_an_island_on_another_net_is_left_out():
    cell = _cell()
    _device(cell, 0.0, net="ST")
    _device(cell, 3.0, net="VIN", sd=0.7)
    found = junctions.on_net(cell, "ST")
    assert len(found) == 1 and found[0].area_um2 == pytest.approx(0.24)


def test_a_label_on_two_pieces_fails():
    cell = _cell()
    _device(cell, 0.0)
    _device(cell, 3.0, p_type=True)
    with pytest.raises(junctions.JunctionError, match="names 2 nets"):
        junctions.on_net(cell, "ST")


def test_a_net_without_a_label_fails():
    cell = _cell()
    _device(cell, 0.0, net="VIN")
    with pytest.raises(junctions.JunctionError, match="no net labelled ST"):
        junctions.on_net(cell, "ST")


def test_a_net_without_diffusion_fails():
    cell = _cell()
    _device(cell, 0.0, net="VIN")
    label(cell, "Metal2", "ST", box(5, 5, 5.3, 5.5))
    draw(cell, "Metal2", box(5, 5, 5.3, 5.5))
    with pytest.raises(junctions.JunctionError, match="no source or drain island"):
        junctions.on_net(cell, "ST")


def test_diffusion_shared_by_two_gates_fails():
    cell = _cell()
    _device(cell, 0.0)
    draw(cell, "GatPoly", box(-0.4, -0.2, 0.0, 0.8))
    draw(cell, "Activ", box(-0.8, 0, 0.0, 0.6))
    with pytest.raises(junctions.JunctionError, match="borders 2 gate edges"):
        junctions.on_net(cell, "ST")


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(junctions.JunctionError, match="not found"):
        junctions.of_gds(tmp_path / "none.gds", "ST")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 4)
    with pytest.raises(junctions.JunctionError, match="not a readable layout"):
        junctions.of_gds(garbled, "ST")


def test_drawn_cell_holds_its_switches_on_st():
    sizes = json.loads(SIZES.read_text())
    found = aram_cell.measure(sizes)["st_junctions"]
    devices = sizes["devices"]

    # write gates give one island each, dummies two, each as wide as its gate
    wanted = sorted([("nmos", devices["MWN"]["w_um"]), ("pmos", devices["MWP"]["w_um"])]
                    + 2 * [("nmos", devices["MDN"]["w_um"]), ("pmos", devices["MDP"]["w_um"])])
    assert sorted((item["device"], item["width_um"]) for item in found) == wanted

    # each island a gate width by its own extent, 0.34 um (n+) or 0.365 um (p+) as drawn
    for item in found:
        extent = item["area_um2"] / item["width_um"]
        assert item["perimeter_um"] == pytest.approx(2 * (item["width_um"] + extent))
        assert 0.3 <= extent <= 0.4
