# ==============================================================================
# test_droop.py   droop of an extracted netlist in both model modes
# ==============================================================================

import json
from pathlib import Path

import klayout.db as db
import pytest

from arasize import droop, equations, models, spice, tables
from arasize.characterise import hot_name
from arasize.layout import aram_cell, primitives

ROOT     = Path(__file__).parents[1]
CASES    = Path(__file__).parent / "cases" / "droop"
STANDIN  = CASES / "standin.spice"
LIMITS   = ROOT / "signoff" / "aram8.limits.toml"
SIZES    = ROOT / "design" / "aram8.json"
TABLES   = ROOT / "tables"
HOLD_S   = 1e-3
STANDIN_C = 0.5e-12


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The cell drawn from the committed sizes, for its islands on ST."""
    layout = db.Layout()
    layout.dbu = primitives.DBU
    cell = aram_cell.draw_cell(layout, json.loads(SIZES.read_text()))
    path = tmp_path_factory.mktemp("gds") / "aram_cell.gds"
    layout.write(str(path))
    return path


def _lines(path=STANDIN):
    return path.read_text().splitlines()


# ------------------------------------------------------------------------------
# rewrite
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode, value", [("pre", "1"), ("post", "0")])
def test_rewrite_sets_every_mos_and_nothing_else(mode, value):
    lines = _lines()
    devices = droop.cards(lines, STANDIN)
    assert len(devices) == 16
    written = droop.rewrite(lines, devices, mode)
    assert len(written) == len(lines)
    touched = {number for card in devices for number in card.lines}
    for number, (before, after) in enumerate(zip(lines, written)):
        if number not in touched:
            assert after == before
            continue
        assert [word for word in after.split() if not word.startswith("pre_layout=")] == \
               [word for word in before.split() if not word.startswith("pre_layout=")]
    for card in devices:
        words = " ".join(written[number] for number in card.lines).split()
        assert [word for word in words if word.startswith("pre_layout=")] == [f"pre_layout={value}"]


def test_rewrite_adds_the_mode_where_a_card_has_none():
    lines = [".subckt aram8 a b", "XM1 a g b b sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1", "C1 a b 1f",
             "XC1 a b cap_cmim w=1u l=1u", ".ends"]
    written = droop.rewrite(lines, droop.cards(lines, "inline"), "pre")
    assert written[1] == lines[1] + " pre_layout=1"
    assert written[2:] == lines[2:]


def test_a_kpex_card_in_si_units_is_read():
    lines = [".SUBCKT aram8 ST VDD", "X$8 ST \\$11 ST VDD sg13_hv_pmos w=3e-07 l=4e-07 as=1.095e-13 ad=1.095e-13",
             "+ ps=1.33e-06 pd=1.33e-06", ".ENDS aram8"]
    terminals = droop.storage_terminals(droop.cards(lines, "inline"), "inline")
    assert [(item.side, item.width_um) for item in terminals] == [("d", pytest.approx(0.3)),
                                                                   ("s", pytest.approx(0.3))]
    assert terminals[0].area_um2 == pytest.approx(0.1095)
    assert terminals[1].perimeter_um == pytest.approx(1.33)


# ------------------------------------------------------------------------------
# drawn areas
# ------------------------------------------------------------------------------

def test_drawn_areas_replace_only_the_terminals_apart(drawn, tmp_path):
    written, nets, used = droop.prepare(STANDIN, drawn, tmp_path)
    assert used == "drawn" and sorted(nets) == ["st[0]", "st[7]"]
    pre = written["pre"].read_text().splitlines()
    dummy = next(line for line in pre if line.startswith("X6 "))
    assert "as=0.1095p" in dummy and "ps=1.33u" in dummy and "ad=0.1095p" in dummy
    assert "pre_layout=1" in dummy
    nmos = next(number for number, line in enumerate(pre) if line.startswith("X7 "))
    assert "as=0.102p" in " ".join(pre[nmos:nmos + 2]) and "ps=1.28u" in " ".join(pre[nmos:nmos + 2])
    gate = next(line for line in pre if line.startswith("X4 "))
    assert gate == next(line for line in _lines() if line.startswith("X4 ")).replace("pre_layout=0", "pre_layout=1")


def test_a_drawn_drain_beside_a_source_at_zero_fails(drawn, tmp_path):
    # the write gate's drain on ST lumped, its source on VIN written as zero
    text = STANDIN.read_text().replace(
        "X4 st[0] x0_wrb VIN VDD sg13_hv_pmos ad=0.219p pd=1.93u as=0.219p ps=1.93u",
        "X4 st[0] x0_wrb VIN VDD sg13_hv_pmos ad=3.575p pd=28.79u as=0 ps=0")
    path = tmp_path / "standin.spice"
    path.write_text(text)
    with pytest.raises(droop.DroopError, match="X4: its drain on st\\[0\\] takes a drawn area"):
        droop.prepare(path, drawn, tmp_path / "run")


def test_written_areas_stay(drawn, tmp_path):
    written, nets, used = droop.prepare(STANDIN, drawn, tmp_path, areas="written")
    assert used == "written" and nets == {}
    assert written["post"].read_text().splitlines() == _lines()


@pytest.mark.parametrize("area, perimeter, apart", [
    (0.1099, 1.0, False), (0.1101, 1.0, True), (0.0901, 1.0, False), (0.0899, 1.0, True),
    (0.1, 1.099, False), (0.1, 1.101, True), (0.1, 0.899, True),
])
def test_ten_percent_either_way(area, perimeter, apart):
    island = droop.junctions.Junction("pmos", 0.3, 0.1, 1.0)
    terminal = droop.Terminal(None, "s", "st[0]", "pmos", 0.3, area, perimeter, island)
    assert terminal.differs is apart


def test_a_terminal_that_is_not_drawn_fails(drawn, tmp_path):
    lines = _lines()
    extra = "X99 st[0] x0_wrd VIN VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u"
    path = tmp_path / "extra.spice"
    path.write_text("\n".join(lines[:-1] + [extra, lines[-1]]) + "\n")
    with pytest.raises(droop.DroopError, match=r"terminals on st\[0\] .* are not the drawn islands"):
        droop.prepare(path, drawn, tmp_path / "run")


# ------------------------------------------------------------------------------
# bad netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    (b"\xff\xfe\x00garbage", "not text"),
    ("* no block\n.subckt other a b\n.ends\n", "no .subckt aram8"),
    (".subckt aram8 a b\nC1 a b 1f\n.ends\n", "no MOS"),
    ("+ w=1u\n.subckt aram8 a b\n.ends\n", "continuation with no card"),
    (".subckt aram8 st b\nX1 st g b b sg13_hv_pmos w=0.6u l=0.4u ad=abc pd=1u as=1p ps=1u\n.ends\n", "not a number"),
    (".subckt aram8 st b\nX1 st g b b sg13_hv_pmos w=0.6u l=0.4u as=1p ps=1u\n.ends\n", "has no ad"),
    (".subckt aram8 st b\nX1 st g b sg13_hv_pmos w=0.6u l=0.4u ad=1p pd=1u\n.ends\n", "has 3 nodes"),
    (".subckt aram8 st b\nX1 st g b b sg13_hv_pmos w= l=0.4u\n.ends\n", "garbled"),
])
def test_a_missing_or_garbled_netlist_fails(drawn, tmp_path, text, message):
    path = tmp_path / "netlist.spice"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(droop.DroopError, match=message):
        droop.prepare(path, drawn, tmp_path / "run")


# ------------------------------------------------------------------------------
# verdict
# ------------------------------------------------------------------------------

def _study(pre_mv, post_mv, limit=5.0):
    results = []
    for corner, scale in (("tt", 0.3), ("ff_hot", 1.0)):
        for mode, value in (("pre", pre_mv), ("post", post_mv)):
            figures = {"droop_low_mv": value * scale, "droop_high_mv": 0.2, "droop_mv": value * scale}
            results.append(droop.Result(corner, 85.0, mode, figures))
    return droop.Study(Path("netlist.spice"), limit, results, {}, "written")


@pytest.mark.parametrize("pre, post, holds", [(4.999, 1.7, True), (5.001, 1.7, False), (1.7, 5.001, False)])
def test_droop_just_past_the_limit_fails(pre, post, holds):
    study = _study(pre, post)
    assert study.holds is holds
    assert droop.log_lines(study)[-1] == ("DROOP PASS" if holds else "DROOP FAIL")


@pytest.mark.parametrize("pre, post, mode", [(3.8, 1.7, "pre"), (1.7, 3.8, "post")])
def test_design_figure_is_the_larger_mode_in_either_order(pre, post, mode):
    study = _study(pre, post)
    assert study.design.mode == mode and study.design.corner == "ff_hot"
    assert study.design.droop_mv == pytest.approx(max(pre, post))
    assert study.worst("pre").droop_mv == pytest.approx(pre)


@pytest.mark.parametrize("log, holds", [("past_limit.txt", False), ("past_limit_high.txt", False),
                                        ("within_limit.txt", True)])
def test_a_droop_log_just_past_the_limit_fails(tmp_path, log, holds):
    values = spice.figures((CASES / log).read_text())
    pre = droop.result("ff_hot", 85.0, "pre", values, tmp_path)
    post = droop.result("ff_hot", 85.0, "post", {**values, "end_low": 0.6017, "end_high": 2.3999}, tmp_path)
    study = droop.Study(Path("netlist.spice"), 5.0, [pre, post], {}, "written")
    assert study.holds is holds
    assert droop.log_lines(study)[-1] == ("DROOP PASS" if holds else "DROOP FAIL")


def test_a_droop_log_without_its_reads_fails(tmp_path):
    with pytest.raises(droop.DroopError, match="end_low"):
        droop.result("ff_hot", 85.0, "pre", {"start_low": 0.6, "start_high": 2.4, "end_high": 2.4}, tmp_path)


def test_row_gives_every_corner_at_85_c():
    limit, corners = droop.row(LIMITS)
    assert limit == 5
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
    assert {corner.temp for corner in corners} == {85.0}


def test_limits_without_the_row_fail(tmp_path):
    text = LIMITS.read_text().replace('name   = "droop"', 'name   = "hold"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(droop.DroopError, match="no \\[\\[spec\\]\\] row droop"):
        droop.row(path)


# ------------------------------------------------------------------------------
# stand-in against the leakage tables
# ------------------------------------------------------------------------------

def _hand_droop_mv(corner: str, mode: str) -> float:
    """Leakage of the switches on a 0.6 V node with VIN at 2.4 V, over 1 ms on the stand-in's 0.5 pF."""
    table = tables.load(corner, "leakage", TABLES, mode=mode)
    current = 0.0
    for device, length, width, kind in (("pmos", 0.4, 0.6, "off"), ("nmos", 0.45, 0.6, "off"),
                                        ("pmos", 0.4, 0.3, "dummy"), ("nmos", 0.45, 0.3, "dummy")):
        point = dict(device=device, mode=kind, l_um=length, v_held=0.6)
        if kind == "off":
            point["v_in"] = 2.4
        current += width * table.at("i_node_a", **point)
    return current * HOLD_S / STANDIN_C * 1e3


def test_standin_droop_against_the_tables_in_both_modes(drawn, tmp_path):
    study = droop.run(STANDIN, drawn, ROOT / "benches" / "droop.sp", tmp_path, 2, LIMITS)
    by = {(result.corner, result.mode): result for result in study.results}
    # each corner's process at 85 C, as the row runs it
    known = spice.corners(LIMITS)
    for corner in droop.row(LIMITS)[1]:
        for mode in ("pre", "post"):
            simulated = by[(corner.name, mode)].figures["droop_low_mv"]
            assert simulated == pytest.approx(_hand_droop_mv(hot_name(known[corner.name]), mode), rel=0.1)
    assert by[("ff_hot", "pre")].droop_mv > 1.5 * by[("ff_hot", "post")].droop_mv
    assert study.areas == "drawn"

    written = droop.write(study, tmp_path / "droop.rst", tmp_path / "droop.csv")
    rows = [line.split(",") for line in written[1].read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == ["corner", "temp_c", "mode", "droop_mv", "droop_low_mv", "droop_high_mv"]
    assert len(rows) == 11


@pytest.mark.parametrize("device", ["pmos", "nmos"])
def test_standin_junction_against_the_tables(drawn, tmp_path, device):
    # Magic's lumped junction on a dummy of cell 0, simulated as written and with the drawn
    # islands: the junction rows times the excess area and perimeter give its current, and
    # its own capacitance, from the kit's junction parameters, slows the rest of the droop
    text = STANDIN.read_text()
    if device == "nmos":
        text = text.replace("as=3.575p ps=28.79u w=0.3u l=0.4u", "as=0.1095p ps=1.33u w=0.3u l=0.4u", 1)
        text = text.replace("as=0 ps=0 w=0.3u", "as=3.575p ps=28.79u w=0.3u", 1)
    path = tmp_path / "standin.spice"
    path.write_text(text)
    deck = ROOT / "benches" / "droop.sp"
    written = droop.run(path, drawn, deck, tmp_path / "written", 2, LIMITS, areas="written")
    paired = droop.run(path, drawn, deck, tmp_path / "drawn", 2, LIMITS)

    area, perimeter = {"pmos": (3.575 - 0.1095, 28.79 - 1.33), "nmos": (3.575 - 0.102, 28.79 - 1.28)}[device]
    length = {"pmos": 0.4, "nmos": 0.45}[device]
    reverse = {"pmos": 3.3 - 0.6, "nmos": 0.6}[device]
    bottom, edge, _ = models.drain_junction(device, "ff")
    capacitance = (area * equations.junction_cap(bottom.cj, bottom.vj, bottom.m, reverse)
                   + perimeter * equations.junction_cap(edge.cj, edge.vj, edge.m, reverse))
    for mode in ("pre", "post"):
        table = tables.load("ff_hot", "leakage", TABLES, mode=mode)
        per_area, per_length = (table.at("i_node_a", device=device, mode=kind, l_um=length, v_held=0.6)
                                for kind in ("junction_area", "junction_perimeter"))
        current = area * per_area + perimeter * per_length
        simulated = [next(result.figures["droop_low_mv"] for result in study.results
                          if result.corner == "ff_hot" and result.mode == mode) for study in (written, paired)]
        hand_mv = (current * HOLD_S * 1e3 - simulated[1] * capacitance) / (STANDIN_C + capacitance)
        assert simulated[0] - simulated[1] == pytest.approx(hand_mv, rel=0.05)
