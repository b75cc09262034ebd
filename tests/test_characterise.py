# ==============================================================================
# test_characterise.py   characterisation runs and their tables
# ==============================================================================

import math
import threading
from pathlib import Path

import pytest

from arasize import capacitor, characterise, cli, kit, models, spice, tables

ROOT   = Path(__file__).parents[1]
CASES  = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "aram8.limits.toml"
TABLES = ROOT / "tables"


def _run(deck, corner, folder):
    head = spice.header(spice.corners(LIMITS)[corner], spice.options(LIMITS))
    return spice.run(spice.render((CASES / deck).read_text(), head), folder)


# ------------------------------------------------------------------------------
# table points against a second simulation or the model's constants
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("vgs", [0.3, 1.0])
def test_gm_id_is_the_slope_of_ln_id(device, vgs):
    table = tables.load("tt", device, TABLES)
    point = dict(l_um=1.0, vsb=0.0, vds=1.65)
    step = characterise.VGS_STEP
    low = table.at("id_w", **point, vgs=vgs - step)
    high = table.at("id_w", **point, vgs=vgs + step)
    slope = (math.log(high) - math.log(low)) / (2 * step)
    assert table.at("gm_id", **point, vgs=vgs) == pytest.approx(slope, rel=0.05)


def test_leakage_matches_transient_droop(tmp_path):
    # off PMOS, 1 um wide, node at 0.6 V and VIN at 2.4 V, ff and 85 C: I = C dV/dt on 1 pF
    table = tables.load("ff_hot", "leakage", TABLES, mode="pre")
    current = table.at("i_node_a", device="pmos", mode="off", l_um=0.4, v_held=0.6, v_in=2.4)
    droop = _run("leak_transient.sp", "ff_hot", tmp_path / "run")
    assert current > 0
    assert droop["i_pa"] == pytest.approx(current * 1e12, rel=0.2)


@pytest.mark.parametrize("device, length", [("nmos", 0.45), ("nmos", 4.0), ("pmos", 0.4), ("pmos", 4.0)])
@pytest.mark.parametrize("vgs", [0.6, 1.0])
def test_cgg_matches_gate_charge(tmp_path, device, length, vgs):
    # a 10 mV gate step at VDS 1.65 V, tt: cgg = Q / dV, the whole gate within 2 %
    table = tables.load("tt", device, TABLES)
    cgg = table.at("cgg_w", l_um=length, vsb=0.0, vds=1.65, vgs=vgs) * characterise.WIDTH_UM
    sign = 1 if device == "nmos" else -1
    deck = (CASES / "gate_charge.sp").read_text().format(
        model=characterise.MODELS[device], l=f"{length:g}", vds=1.65, vgs=f"{vgs:g}",
        g0=f"{sign * (vgs - 0.005):g}", g1=f"{sign * (vgs + 0.005):g}", d=f"{sign * 1.65:g}")
    head = spice.header(spice.corners(LIMITS)["tt"], spice.options(LIMITS))
    charge = spice.run(spice.render(deck, head), tmp_path / "run")
    assert charge["cgg_ff"] == pytest.approx(cgg * 1e15, rel=0.02)


@pytest.mark.parametrize("device, length, vsb, vds, vgs", [
    ("nmos", 0.45, 0.0, 1.65, 0.6),    # saturated, as the mirror's output units
    ("pmos", 4.0, 0.0, 1.65, 0.6),
    ("nmos", 0.45, 0.6, 0.1, 0.0),     # off with the body at its rail, as a write gate on ST
    ("pmos", 0.4, 0.9, 0.1, 0.0),
])
def test_cgd_matches_a_drain_step(tmp_path, device, length, vsb, vds, vgs):
    # a 10 mV drain step at tt: the charge drawn from the gate over dV, within 2 %
    table = tables.load("tt", device, TABLES)
    cgd = table.at("cgd_w", l_um=length, vsb=vsb, vds=vds, vgs=vgs) * characterise.WIDTH_UM
    sign = 1 if device == "nmos" else -1
    deck = (CASES / "drain_charge.sp").read_text().format(
        model=characterise.MODELS[device], l=f"{length:g}", g=f"{sign * vgs:g}", b=f"{-sign * vsb:g}",
        d0=f"{sign * (vds - 0.005):g}", d1=f"{sign * (vds + 0.005):g}")
    head = spice.header(spice.corners(LIMITS)["tt"], spice.options(LIMITS))
    charge = spice.run(spice.render(deck, head), tmp_path / "run")
    assert charge["cgd_ff"] == pytest.approx(cgd * 1e15, rel=0.02)


def test_current_and_gds_match_a_second_run(tmp_path):
    # op runs at VDS 1.64, 1.65 and 1.66 V, VGS 1 V, L 1 um, tt: gds = dI / dV
    table = tables.load("tt", "nmos", TABLES)
    point = dict(l_um=1.0, vsb=0.0, vds=1.65, vgs=1.0)
    second = _run("output_conductance.sp", "tt", tmp_path / "run")
    assert table.at("id_w", **point) * 1.0 == pytest.approx(second["id_a"], rel=0.01)
    assert table.at("gds_id", **point) == pytest.approx(second["gds_s"] / second["id_a"], rel=0.05)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_vth_matches_linear_extrapolation(device):
    # at VDS 0.05 V, the tangent at the greatest gm meets zero current at vth + VDS/2
    table = tables.load("tt", device, TABLES)
    rows = [row for row in table.rows if row["l_um"] == 1.0 and row["vsb"] == 0 and row["vds"] == 0.05]
    top = max(rows, key=lambda row: row["gm_id"] * row["id_w"])
    extrapolated = top["vgs"] - 1 / top["gm_id"] - 0.05 / 2
    assert top["vth"] == pytest.approx(extrapolated, abs=0.05)


def test_length_and_width_sensitivity_match_a_second_run(tmp_path):
    # op runs 10 nm either side of L 0.4 um and W 1 um, against the tables' 3 nm steps
    table = tables.load("tt", "pmos", TABLES)
    point = dict(l_um=0.4, vsb=0.0, vds=1.65, vgs=0.6)
    second = _run("length_step.sp", "tt", tmp_path / "run")
    assert table.at("dlnid_dl", **point) < 0
    assert table.at("dlnid_dl", **point) == pytest.approx(second["dlnid_dl"], rel=0.05)
    assert table.at("dlnid_dw", **point) == pytest.approx(second["dlnid_dw"], rel=0.05)


def test_length_sensitivity_falls_with_length():
    table = tables.load("tt", "pmos", TABLES)
    steps = [abs(table.at("dlnid_dl", l_um=length, vsb=0.0, vds=1.65, vgs=0.8))
             for length in characterise.LENGTHS["pmos"]]
    assert steps == sorted(steps, reverse=True)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_cap_density_matches_model_constants(corner):
    # each corner's cap section as the limits file names it, not as the table names it
    section = spice.corners(LIMITS)[corner].cap
    table = tables.load(corner, "cap", TABLES)
    capacitor.check_table(table.rows, section)
    area, perimeter = capacitor.mim_density(section)
    assert table.rows[0]["area_f_um2"] == pytest.approx(area, rel=capacitor.AREA_REL)


def test_typical_cap_table_at_the_slow_corner_fails():
    # tables/tt/cap.csv copied over tables/ss_cold/cap.csv: typical density, 10 % low
    table = tables.Table.read(CASES / "cap_tt_over_ss_cold.csv")
    with pytest.raises(kit.KitError, match="holds cap section 'typ', the corner uses 'wcs'"):
        capacitor.check_table(table.rows, spice.corners(LIMITS)["ss_cold"].cap)


def test_typical_density_under_the_slow_name_fails():
    table = tables.Table.read(CASES / "cap_tt_over_ss_cold.csv")
    rows = [dict(table.rows[0], cap="wcs")]
    with pytest.raises(kit.KitError, match="area_f_um2"):
        capacitor.check_table(rows, "wcs")


@pytest.mark.parametrize("name, rel", [("area_f_um2", capacitor.AREA_REL),
                                       ("perimeter_f_um", capacitor.PERIMETER_REL)])
@pytest.mark.parametrize("sense", [1, -1])
def test_cap_density_just_past_its_tolerance_fails(name, rel, sense):
    area, perimeter = capacitor.mim_density("wcs")
    row = {"cap": "wcs", "area_f_um2": area, "perimeter_f_um": perimeter}
    capacitor.check_table([dict(row, **{name: row[name] * (1 + sense * 0.9 * rel)})], "wcs")
    with pytest.raises(kit.KitError, match=name):
        capacitor.check_table([dict(row, **{name: row[name] * (1 + sense * 1.1 * rel)})], "wcs")


def test_cap_table_of_two_rows_or_none_fails():
    area, perimeter = capacitor.mim_density("typ")
    row = {"cap": "typ", "area_f_um2": area, "perimeter_f_um": perimeter}
    for rows in ([], [row, row]):
        with pytest.raises(kit.KitError, match="expected one"):
            capacitor.check_table(rows, "typ")


def test_cap_table_without_a_density_fails():
    with pytest.raises(kit.KitError, match="perimeter_f_um None"):
        capacitor.check_table([{"cap": "typ", "area_f_um2": 1.5e-15}], "typ")


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_body_bias_raises_vth(device):
    # the switches' body at its rail holds vth above the follower's, body on source
    table = tables.load("tt", device, TABLES)
    tied = table.at("vth", l_um=1.0, vsb=0.0, vds=0.1, vgs=1.5)
    biased = max(characterise._mos_biases(device, 3.3))[0]
    assert table.at("vth", l_um=1.0, vsb=biased, vds=0.1, vgs=1.5) > tied + 0.1


def test_off_switches_leak_towards_their_bodies():
    # at 85 C the off PMOS, well at VDD, charges the node up, most with a 0.6 V sample under
    # VIN at 2.4 V; the off NMOS, body at VSS, pulls it down, most at 2.4 V
    table = tables.load("tt_85", "leakage", TABLES, mode="pre")
    pmos = dict(device="pmos", mode="off", l_um=0.4)
    nmos = dict(device="nmos", mode="off", l_um=0.45)
    low = table.at("i_node_a", **pmos, v_held=0.6, v_in=2.4)
    high = table.at("i_node_a", **pmos, v_held=2.4, v_in=0.6)
    assert low > high > 0
    low = table.at("i_node_a", **nmos, v_held=0.6, v_in=2.4)
    high = table.at("i_node_a", **nmos, v_held=2.4, v_in=0.6)
    assert high < low < 0


# ------------------------------------------------------------------------------
# model modes and junctions
# ------------------------------------------------------------------------------

# one write gate of the cell, PMOS 0.6/0.4 um off, ST at 0.6 V and VIN at 2.4 V, ff at 85 C
GATE_W = 0.6
GATE   = dict(device="pmos", mode="off", l_um=0.4, v_held=0.6, v_in=2.4)
# the same gate in either mode (design review, S7)
GATE_PA = {"pre": 1.51, "post": 0.57}


@pytest.mark.parametrize("mode", ["pre", "post"])
def test_write_gate_leaks_its_review_figure_in_each_mode(mode):
    table = tables.load("ff_hot", "leakage", TABLES, mode=mode)
    current = GATE_W * table.at("i_node_a", **GATE)
    assert current * 1e12 == pytest.approx(GATE_PA[mode], rel=0.05)


def test_write_gate_in_each_mode_matches_a_second_run(tmp_path):
    # op of one 0.6/0.4 um gate in each mode, with no areas written, against the 1 um table rows scaled
    second = _run("leak_modes.sp", "ff_hot", tmp_path / "run")
    for mode in ("pre", "post"):
        table = tables.load("ff_hot", "leakage", TABLES, mode=mode)
        assert second[f"i_{mode}_pa"] == pytest.approx(GATE_W * table.at("i_node_a", **GATE) * 1e12, rel=0.03)
    assert second["i_pre_pa"] > 2 * second["i_post_pa"]


def test_dummy_leaks_alike_in_both_modes():
    point = dict(device="pmos", mode="dummy", l_um=0.4, v_held=0.6)
    pre, post = (tables.load("ff_hot", "leakage", TABLES, mode=mode).at("i_node_a", **point)
                 for mode in ("pre", "post"))
    assert GATE_W / 2 * pre * 1e12 == pytest.approx(0.16, rel=0.05)
    assert post == pytest.approx(pre, rel=0.01)


def test_explicit_default_areas_match_the_kit_formula(tmp_path):
    # the base instance of the junction rows against one with no areas written
    second = _run("leak_modes.sp", "ff_hot", tmp_path / "run")
    assert second["i_explicit_pa"] == pytest.approx(second["i_default_pa"], rel=1e-6)


@pytest.mark.parametrize("corner", ["ff_hot", "tt_85", "ss_cold"])
@pytest.mark.parametrize("mode", ["pre", "post"])
def test_junctions_leak_towards_their_bodies(corner, mode):
    # p+ in the n-well at VDD raises the node, n+ in the substrate lowers it, more at 85 C
    table = tables.load(corner, "leakage", TABLES, mode=mode)
    for held in characterise.LEVELS:
        for kind in ("junction_area", "junction_perimeter"):
            pmos = table.at("i_node_a", device="pmos", mode=kind, l_um=0.4, v_held=held)
            nmos = table.at("i_node_a", device="nmos", mode=kind, l_um=0.45, v_held=held)
            assert pmos > 0 > nmos, (held, kind)


def test_junction_rows_do_not_depend_on_length():
    table = tables.load("ff_hot", "leakage", TABLES, mode="pre")
    for device in ("nmos", "pmos"):
        for kind in ("junction_area", "junction_perimeter"):
            values = [table.at("i_node_a", device=device, mode=kind, l_um=length, v_held=0.6)
                      for length in characterise.LENGTHS[device]]
            assert max(values) == pytest.approx(min(values), rel=1e-3), (device, kind)


def test_junction_rows_are_differences_of_their_instances(tmp_path):
    # instances of 0, 1 and 2 fA; with +1 um2 and +10 um the rows are 1 fA/um2 and 0.2 fA/um
    job = characterise.Job(spice.corners(LIMITS)["tt"], "leakage", "pmos", 0.4, "pre")
    per_level = [0.0] * len(characterise.LEVELS) + [0.0, 0.0, 1e-15, 2e-15]
    rows = characterise._leakage_rows(job, [[0.0] + per_level * len(characterise.LEVELS)], tmp_path)
    junctions = {row[1]: row[5] for row in rows if row[1].startswith("junction") and row[3] == 0.6}
    assert junctions["junction_area"] == pytest.approx(1e-15)
    assert junctions["junction_perimeter"] == pytest.approx(0.2e-15)


def test_default_junction_is_the_kit_formula():
    # z1 = 0.34 um: as = W z1, ps = 2 (W + z1), the width held at wmin 0.15 um
    assert models.default_junction("pmos", 0.6) == pytest.approx((0.204, 1.88))
    assert models.default_junction("nmos", 0.3) == pytest.approx((0.102, 1.28))
    assert models.default_junction("nmos", 0.1) == pytest.approx((0.051, 0.98))
    with pytest.raises(kit.KitError, match="device 'pfet'"):
        models.default_junction("pfet", 0.6)


def test_default_junction_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        models.default_junction("pmos", 0.6)


# ------------------------------------------------------------------------------
# corners and folders
# ------------------------------------------------------------------------------

def test_hot_corner_names():
    corners = spice.corners(LIMITS)
    assert characterise.hot_name(corners["tt"]) == "tt_85"
    assert characterise.hot_name(corners["ss_cold"]) == "ss_85"
    assert characterise.hot_name(corners["ff_hot"]) == "ff_hot"


def test_committed_tables_hold_every_corner():
    expected = characterise.table_corners(LIMITS)
    assert sorted(expected) == tables.corners(TABLES)
    assert len(expected) == 8
    for name, (corner, kinds) in expected.items():
        files = sorted(path.name for path in (TABLES / name).iterdir())
        wanted = ["leakage.csv", "leakage_post.csv"] + (["cap.csv", "nmos.csv", "pmos.csv"] if "mos" in kinds else [])
        assert files == sorted(wanted)
        if "mos" not in kinds:
            assert corner.temp == characterise.HOT_C


def test_a_line_is_printed_before_the_last_run_ends(tmp_path, monkeypatch):
    # the last run waits for the first progress line; a progress loop that prints only
    # once every run has ended leaves it to time out
    todo = characterise.jobs(LIMITS, ["tt_85"])
    printed = threading.Event()
    seen = []

    def run_job(job, option_text, runs, decks):
        if job == todo[-1]:
            seen.append(printed.wait(timeout=60))
        return []

    def echo(line):
        printed.set()

    monkeypatch.setattr(characterise, "run_job", run_job)
    characterise.characterise(tmp_path / "t", tmp_path / "r", 2, LIMITS, ["tt_85"], echo)
    assert seen == [True]


def test_one_corner_prints_a_line_per_run(tmp_path):
    lines = []
    written = characterise.characterise(tmp_path / "tables", tmp_path / "runs", 2, LIMITS,
                                        ["tt_85"], lines.append)
    assert [path.name for path in written] == ["leakage.csv", "leakage_post.csv"]
    assert len(lines) == 20
    assert lines[-1].startswith("[20/20] tt_85 leakage_")
    for path, mode in zip(written, ("pre", "post")):
        head = path.read_text().splitlines()
        assert head[0].startswith("# generated by `arasize characterise`")
        assert head[2] == tables.MODES[mode][1]
        tables.load("tt_85", "leakage", tmp_path / "tables", mode=mode)


# ------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------

def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        characterise.characterise(tmp_path / "t", tmp_path / "r", 1, LIMITS, ["tt_85"], print)


def test_nokit_limits_fail(tmp_path):
    with pytest.raises(kit.KitError, match="names kit 'nokit'"):
        characterise.characterise(tmp_path / "t", tmp_path / "r", 1, CASES / "limits_nokit.toml")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="ngspice is not on PATH"):
        characterise.characterise(tmp_path / "t", tmp_path / "r", 1, LIMITS, ["tt_85"], print)


def test_garbled_deck_fails_and_keeps_folder(tmp_path):
    garbled = (CASES / "deck_garbled.sp").read_text()
    decks = dict(characterise.DECKS, leakage=lambda job: (garbled, ["x"]))
    with pytest.raises(spice.SpiceError, match="run kept in") as error:
        characterise.characterise(tmp_path / "t", tmp_path / "r", 1, LIMITS, ["tt_85"], print, decks)
    folder = Path(str(error.value).rsplit("run kept in ", 1)[1])
    assert (folder / "deck.sp").is_file() and (folder / "run.out").is_file()
    assert not (tmp_path / "t").exists()


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="corner nokit_85 is not a table corner"):
        characterise.characterise(tmp_path / "t", tmp_path / "r", 1, LIMITS, ["nokit_85"])


def test_zero_workers_fails(tmp_path, capsys):
    assert cli.main(["characterise", "--workers", "0", "--out", str(tmp_path)]) == 2
    assert "workers must be at least 1" in capsys.readouterr().err


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice wrote no data.txt"):
        characterise.read_data(tmp_path / "data.txt", ["a"])


def test_data_file_with_other_columns_fails(tmp_path):
    (tmp_path / "data.txt").write_text(" v-sweep b\n 0 1\n")
    with pytest.raises(spice.SpiceError, match=r"has columns \['b'\], expected \['a'\]"):
        characterise.read_data(tmp_path / "data.txt", ["a"])


def test_garbled_data_line_fails(tmp_path):
    (tmp_path / "data.txt").write_text(" v-sweep a\n 0 1\n 0.1 x\n")
    with pytest.raises(spice.SpiceError, match="line 3 is not numeric"):
        characterise.read_data(tmp_path / "data.txt", ["a"])


def test_truncated_data_line_fails(tmp_path):
    (tmp_path / "data.txt").write_text(" v-sweep a\n 0 1\n 0.1\n")
    with pytest.raises(spice.SpiceError, match="line 3 has 1 fields, expected 2"):
        characterise.read_data(tmp_path / "data.txt", ["a"])


def test_nonpositive_drain_current_fails(tmp_path):
    job = characterise.Job(spice.corners(LIMITS)["tt"], "mos", "nmos", 1.0)
    width = len(characterise.OP_VARS) + len(characterise.SHIFTS)
    count = len(characterise._mos_biases("nmos", 3.3))
    record = [0.0] + [0.0, 1e-6, 1e-7, 0.6, 1e-15, 0, 0, 0, 0, 1e-9, 1e-9, 1e-9, 1e-9] * count
    assert len(record) == 1 + width * count
    with pytest.raises(spice.SpiceError, match="drain current 0 A at VGS 0 V is not positive"):
        characterise._mos_rows(job, [record], tmp_path)


def test_nonpositive_shifted_current_fails(tmp_path):
    job = characterise.Job(spice.corners(LIMITS)["tt"], "mos", "nmos", 1.0)
    count = len(characterise._mos_biases("nmos", 3.3))
    record = [0.0] + [1e-9, 1e-6, 1e-7, 0.6, 1e-15, 0, 0, 0, 0, 1e-9, -1e-12, 1e-9, 1e-9] * count
    with pytest.raises(spice.SpiceError, match="drain current -1e-12 A"):
        characterise._mos_rows(job, [record], tmp_path)


def test_gate_capacitances_sum_each_part_once(tmp_path):
    # op values cgg 1, cgsol 2, cgdol 3, lp_cgbov 4, cgd 5 fF: the whole gate is 1 + 2 + 3 + 4,
    # gate to drain 5 + 3; a fringe counted twice or a missing gate-bulk overlap moves either
    job = characterise.Job(spice.corners(LIMITS)["tt"], "mos", "nmos", 1.0)
    count = len(characterise._mos_biases("nmos", 3.3))
    record = [0.0] + [1e-9, 1e-8, 1e-10, 0.6, 1e-15, 2e-15, 3e-15, 4e-15, 5e-15,
                      1e-9, 1e-9, 1e-9, 1e-9] * count
    row = characterise._mos_rows(job, [record], tmp_path)[0]
    assert row[characterise.MOS_COLUMNS.index("cgg_w")] == pytest.approx(10e-15, rel=1e-9)
    assert row[characterise.MOS_COLUMNS.index("cgd_w")] == pytest.approx(8e-15, rel=1e-9)


def test_sensitivity_is_the_central_difference(tmp_path):
    # currents 0.99 and 1.01 nA at L -+ 3 nm: ln(1.01 / 0.99) / 6 nm = 3.3335 /um;
    # width: 1.02 and 0.98 nA, ln(0.98 / 1.02) / 6 nm = -6.6676 /um
    job = characterise.Job(spice.corners(LIMITS)["tt"], "mos", "nmos", 1.0)
    count = len(characterise._mos_biases("nmos", 3.3))
    record = [0.0] + [1e-9, 1e-8, 1e-10, 0.6, 1e-15, 0, 0, 0, 0, 0.99e-9, 1.01e-9, 1.02e-9, 0.98e-9] * count
    row = characterise._mos_rows(job, [record], tmp_path)[0]
    assert row[characterise.MOS_COLUMNS.index("dlnid_dl")] == pytest.approx(3.3335, rel=1e-4)
    assert row[characterise.MOS_COLUMNS.index("dlnid_dw")] == pytest.approx(-6.6676, rel=1e-4)
