# ==============================================================================
# test_coupling.py   ST couplings from extracted cells, arrays and aram8
# ==============================================================================

import json
import math
import re
from pathlib import Path

import pytest

from arasize import cli, coupling, design, kit

CASES = Path(__file__).parent / "cases" / "coupling"
SIZES = Path(__file__).parents[1] / "design" / "aram8.json"


def _sizes(tmp_path, **corners):
    data = json.loads(SIZES.read_text())
    data["corners"] = {name: {"c_st_pf": value} for name, value in corners.items()}
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def _items(case, tmp_path, c_st_pf=0.55):
    result = coupling.evaluate(CASES / case, _sizes(tmp_path, tt=c_st_pf))
    return {item.name: item for item in result.items}


# ------------------------------------------------------------------------------
# limits at 0.55 pF
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, name, figure, holds", [
    ("vin_inside.spice",         "ST-VIN",          0.299, True),
    ("vin_outside.spice",        "ST-VIN",          0.301, False),
    ("wr_inside.spice",          "ST-WR",           0.049, True),
    ("wr_outside.spice",         "ST-WR",           0.051, False),
    ("wrb_larger_inside.spice",  "ST-WRB - ST-WRD", 0.099, True),
    ("wrb_larger_outside.spice", "ST-WRB - ST-WRD", 0.101, False),
    ("wrd_larger_inside.spice",  "ST-WRB - ST-WRD", 0.099, True),
    ("wrd_larger_outside.spice", "ST-WRB - ST-WRD", 0.101, False),
])
def test_limit_just_inside_and_outside(tmp_path, case, name, figure, holds):
    items = _items(case, tmp_path)
    assert items[name].figure_ff == pytest.approx(figure, abs=1e-9)
    assert items[name].holds is holds
    assert all(item.holds for other, item in items.items() if other != name)


def test_budgets_at_reference(tmp_path):
    items = _items("clean.spice", tmp_path)
    budgets = [item.budget_ff for item in items.values()]
    assert budgets == pytest.approx([0.3, 0.05, 0.1], rel=1e-12)


def test_error_in_mv_against_hand_calculation(tmp_path, capsys):
    assert cli.main(["--design", str(_sizes(tmp_path, tt=0.55)), "coupling", str(CASES / "vin_inside.spice")]) == 0
    line = capsys.readouterr().out.splitlines()[0]
    assert line.startswith("ST-VIN")

    # 0.299 fF x 1.8 V / 0.55 pF = 0.97855 mV, budget 0.3 fF x 1.8 V / 0.55 pF = 0.98182 mV
    error_mv, budget_mv = (float(value) for value in re.findall(r"([\d.]+) mV", line))
    assert error_mv == pytest.approx(0.979, abs=0.001)
    assert budget_mv == pytest.approx(0.982, abs=0.001)


# ------------------------------------------------------------------------------
# netlist reading
# ------------------------------------------------------------------------------

def test_capacitors_between_the_same_nets_add_up(tmp_path):
    items = _items("vin_summed.spice", tmp_path)
    assert items["ST-VIN"].figure_ff == pytest.approx(0.31, abs=1e-9)
    assert not items["ST-VIN"].holds


def test_names_in_either_order_and_case(tmp_path):
    items = _items("names_order_case.spice", tmp_path)
    assert items["ST-VIN"].figure_ff == pytest.approx(0.25, abs=1e-9)
    assert items["ST-WR"].figure_ff == pytest.approx(0.03, abs=1e-9)
    assert items["ST-WRB - ST-WRD"].figure_ff == pytest.approx(0.05, abs=1e-9)


def test_missing_pair_of_present_nets_is_zero(tmp_path):
    items = _items("no_st_wr.spice", tmp_path)
    assert items["ST-WR"].figure_ff == 0.0
    assert items["ST-WR"].holds


def test_continuation_lines_are_joined(tmp_path):
    extraction = coupling.read(CASES / "continued.spice")
    assert extraction.between("ST", "VIN") == pytest.approx(2.5e-16)
    assert "wrb" in extraction.nets
    assert _items("continued.spice", tmp_path)["ST-VIN"].holds


def test_other_net_names(tmp_path):
    result = coupling.evaluate(CASES / "clean.spice", _sizes(tmp_path, tt=0.55), storage="wrb", vin="wrd",
                               wr="WR", wrb="ST", wrd="VDD")
    assert [item.name for item in result.items] == ["wrb-wrd", "wrb-WR", "wrb-ST - wrb-VDD"]
    assert [item.figure_ff for item in result.items] == pytest.approx([0.74798, 0.95416, 1.0])


def test_scale_suffix():
    assert coupling._value("0.915f") == pytest.approx(0.915e-15)
    assert coupling._value("0.915fF") == pytest.approx(0.915e-15)
    assert coupling._value("9.1502e-16") == pytest.approx(0.91502e-15)


# ------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("garbled.spice",       r"line 11: capacitor Cw15 must hold two nets and a value"),
    ("bad_number.spice",    r"line 11: capacitor Cw15 has value '2.0.1e-16', not a number"),
    ("no_wrb.spice",        r"net WRB is not in aram_cell"),
    ("other_cell.spice",    r"holds no \.subckt aram_cell"),
    ("no_capacitors.spice", r"holds no capacitor"),
])
def test_unreadable_netlist_fails(tmp_path, case, message):
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.evaluate(CASES / case, _sizes(tmp_path, tt=0.55))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="not found"):
        coupling.evaluate(tmp_path / "aram_cell.spice", _sizes(tmp_path, tt=0.55))


def test_missing_storage_net_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="net SN is not in aram_cell"):
        coupling.evaluate(CASES / "clean.spice", _sizes(tmp_path, tt=0.55), storage="SN")


def test_continuation_without_card_fails(tmp_path):
    path = tmp_path / "aram_cell.spice"
    path.write_text("+ ST VIN 1e-16\n")
    with pytest.raises(coupling.CouplingError, match="line 1: continuation"):
        coupling.read(path)


def test_unclosed_cell_fails(tmp_path):
    path = tmp_path / "aram_cell.spice"
    path.write_text("".join((CASES / "clean.spice").read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(coupling.CouplingError, match="has no .ends"):
        coupling.read(path)


def test_sizes_file_without_storage_fails(tmp_path):
    path = _sizes(tmp_path, tt=0.55)
    data = json.loads(path.read_text())
    data["corners"]["ss_cold"] = {"cs_pf": 0.55}
    path.write_text(json.dumps(data))
    with pytest.raises(coupling.CouplingError, match="corner ss_cold has no positive c_st_pf"):
        coupling.evaluate(CASES / "clean.spice", path)


def test_sizes_file_of_another_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        coupling.evaluate(CASES / "clean.spice", Path(__file__).parent / "cases" / "sizes_nokit.json")


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not found"):
        coupling.evaluate(CASES / "clean.spice", tmp_path / "none.json")


# ------------------------------------------------------------------------------
# scaling with C_ST
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [
    {"ff_hot": 1.1, "ss_cold": 2.2},
    {"ss_cold": 2.2, "ff_hot": 1.1},
])
def test_budgets_scale_with_smallest_storage(tmp_path, corners):
    result = coupling.evaluate(CASES / "vin_outside.spice", _sizes(tmp_path, **corners))
    assert (result.corner, result.c_st_pf) == ("ff_hot", 1.1)
    assert [item.budget_ff for item in result.items] == pytest.approx([0.6, 0.1, 0.2], rel=1e-12)
    assert result.holds
    assert result.items[0].error_mv == pytest.approx(0.301 * 1.8 / 1.1, rel=1e-9)


def test_smaller_storage_tightens_budget(tmp_path):
    result = coupling.evaluate(CASES / "vin_inside.spice", _sizes(tmp_path, tt=0.5744, sf_hot=0.5247))
    assert result.c_st_pf == 0.5247
    assert result.items[0].budget_ff == pytest.approx(0.3 * 0.5247 / 0.55)
    assert not result.items[0].holds


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, status, summary", [
    ("clean.spice",       0, "COUPLING PASS"),
    ("vin_outside.spice", 1, "COUPLING FAIL  1 of 3"),
])
def test_main_status_and_summary(tmp_path, capsys, case, status, summary):
    assert cli.main(["--design", str(_sizes(tmp_path, tt=0.55)), "coupling", str(CASES / case)]) == status
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[-1].startswith(summary)
    assert "C_ST 0.55 pF at tt" in lines[-1]


def test_main_error_fails(tmp_path, capsys):
    assert cli.main(["--design", str(_sizes(tmp_path, tt=0.55)), "coupling", str(CASES / "garbled.spice")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "arasize: error:" in captured.err


# ------------------------------------------------------------------------------
# pairs of ST nets in aram_array
# ------------------------------------------------------------------------------

def _array(case, tmp_path, c_st_pf=0.55):
    return coupling.evaluate_array(CASES / case, _sizes(tmp_path, tt=c_st_pf))


def _main(tmp_path, capsys, netlist, c_st_pf=0.55):
    status = cli.main(["--design", str(_sizes(tmp_path, tt=c_st_pf)), "coupling", str(netlist)])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


@pytest.mark.parametrize("case, c_st_pf, figure, holds", [
    ("array_0p16.spice", 0.55, 0.16, True),
    ("array_0p18.spice", 0.55, 0.18, False),
    ("array_0p09.spice", 0.3,  0.09, True),
    ("array_0p10.spice", 0.3,  0.1,  False),
])
def test_largest_pair_just_inside_and_outside(tmp_path, capsys, case, c_st_pf, figure, holds):
    result = _array(case, tmp_path, c_st_pf)
    assert result.largest.name == "ST[2]-ST[5]"
    assert result.largest.figure_ff == pytest.approx(figure, abs=1e-9)
    assert result.largest.holds is holds
    assert result.holds is holds

    status, lines, _ = _main(tmp_path, capsys, CASES / case, c_st_pf)
    assert status == (0 if holds else 1)
    assert lines[-1].startswith("COUPLING PASS  all 28 pairs" if holds else "COUPLING FAIL  1 of 28 pairs")
    assert f"C_ST {c_st_pf:g} pF at tt" in lines[-1]


def test_every_pair_is_printed_once(tmp_path, capsys):
    status, lines, _ = _main(tmp_path, capsys, CASES / "array_0p16.spice")
    assert status == 0
    assert len(lines) == 30

    names = [line.split()[0] for line in lines[:28]]
    assert names == [f"ST[{i}]-ST[{j}]" for i in range(8) for j in range(i + 1, 8)]
    assert lines[28].startswith("largest ST[2]-ST[5]  0.1600 fF  budget 0.1705 fF")


def test_budget_follows_storage(tmp_path):
    assert _array("array_0p16.spice", tmp_path, 0.55).largest.budget_ff == pytest.approx(0.1705, rel=1e-12)
    assert _array("array_0p16.spice", tmp_path, 0.3).largest.budget_ff == pytest.approx(0.093, rel=1e-12)

    result = coupling.evaluate_array(CASES / "array_0p16.spice", _sizes(tmp_path, tt=0.5744, sf_hot=0.5247))
    assert (result.corner, result.c_st_pf) == ("sf_hot", 0.5247)
    assert result.largest.budget_ff == pytest.approx(310e-6 * 524.7)


def test_pair_error_in_mv_against_hand_calculation(tmp_path, capsys):
    status, lines, _ = _main(tmp_path, capsys, CASES / "array_0p10.spice")
    assert status == 0

    # 0.1 fF x 1.8 V / 0.55 pF = 0.32727 mV, budget 0.1705 fF x 1.8 V / 0.55 pF = 0.558 mV
    pair = next(line for line in lines if line.startswith("ST[2]-ST[5]"))
    assert float(re.search(r"([\d.]+) mV", pair).group(1)) == pytest.approx(0.327, abs=0.001)

    largest = lines[-2]
    assert float(re.search(r"budget ([\d.]+) fF", largest).group(1)) == pytest.approx(0.1705, abs=1e-4)
    error_mv, budget_mv = (float(value) for value in re.findall(r"([\d.]+) mV", largest))
    assert error_mv == pytest.approx(0.327, abs=0.001)
    assert budget_mv == pytest.approx(0.558, abs=0.001)


@pytest.mark.parametrize("case", ["array_larger_first.spice", "array_larger_last.spice"])
def test_largest_pair_whichever_comes_first(tmp_path, case):
    result = _array(case, tmp_path)
    figures = {item.name: item.figure_ff for item in result.items}
    assert result.largest.name == "ST[6]-ST[7]"
    assert result.largest.figure_ff == pytest.approx(0.12, abs=1e-9)
    assert figures["ST[0]-ST[1]"] == pytest.approx(0.07, abs=1e-9)


def test_pair_over_several_cards_adds_up(tmp_path):
    figures = {item.name: item.figure_ff for item in _array("array_split.spice", tmp_path).items}
    assert figures["ST[1]-ST[2]"] == pytest.approx(0.13, abs=1e-9)
    assert figures["ST[1]-ST[3]"] == pytest.approx(0.04, abs=1e-9)


def test_couplings_to_other_nets_are_not_pairs(tmp_path, capsys):
    result = _array("array_0p16.spice", tmp_path)
    assert len(result.items) == 28
    assert result.nets == [f"ST[{i}]" for i in range(8)]
    assert result.holds

    status, lines, _ = _main(tmp_path, capsys, CASES / "array_0p16.spice")
    assert status == 0
    assert not any("VSS" in line for line in lines)


def test_ports_without_capacitors_are_zero_pairs(tmp_path):
    figures = {item.name: item.figure_ff for item in _array("array_larger_first.spice", tmp_path).items}
    assert figures["ST[2]-ST[3]"] == 0.0


# ------------------------------------------------------------------------------
# choice of cell and array failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, cell", [
    ("clean.spice",      "aram_cell"),
    ("array_0p16.spice", "aram_array"),
])
def test_cell_taken_from_subckt(tmp_path, case, cell):
    assert coupling.detect(CASES / case) == cell
    result = coupling.run(CASES / case, _sizes(tmp_path, tt=0.55))
    assert isinstance(result, coupling.ArrayResult) is (cell == "aram_array")


@pytest.mark.parametrize("case, message", [
    ("array_garbled.spice",      r"line 6: capacitor C2 must hold two nets and a value"),
    ("array_no_st.spice",        r"aram_array in .* names no ST net"),
    ("array_one_st.spice",       r"aram_array in .* has no net ST\[0\], ST\[1\], ST\[2\], ST\[4\]"),
    ("array_seven_st.spice",     r"aram_array in .* has no net ST\[7\], so"),
    ("array_hierarchical.spice", r"aram_array in .* places aram_capunit of the same netlist"),
    ("both_cells.spice",         r"holds both \.subckt aram_cell and \.subckt aram_array"),
    ("other_cell.spice",         r"holds no \.subckt aram_cell, aram_array or aram8"),
])
def test_unreadable_array_fails(tmp_path, capsys, case, message):
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.run(CASES / case, _sizes(tmp_path, tt=0.55))

    status, lines, error = _main(tmp_path, capsys, CASES / case)
    assert status == 2
    assert lines == []
    assert len(error.splitlines()) == 1
    assert error.startswith("arasize: error:")
    assert re.search(message, error)


def test_missing_array_netlist_fails(tmp_path, capsys):
    status, lines, error = _main(tmp_path, capsys, tmp_path / "aram_array.spice")
    assert status == 2
    assert lines == []
    assert "aram_array.spice not found" in error


def test_default_netlist_is_the_cell(tmp_path, capsys, monkeypatch):
    sizes = _sizes(tmp_path, tt=0.55)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["--design", str(sizes), "coupling"]) == 2
    assert "build/extracted/aram_cell.spice not found" in capsys.readouterr().err

    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "aram_cell.spice").write_text((CASES / "clean.spice").read_text())
    assert cli.main(["--design", str(sizes), "coupling"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("COUPLING PASS  every coupling of ST")


def test_array_without_st_pairs_names_no_largest_pair(tmp_path, capsys):
    status, lines, error = _main(tmp_path, capsys, CASES / "array_none.spice")
    assert status == 0 and error == ""
    assert len([line for line in lines if line.startswith("ST[")]) == 28
    assert lines[-2].startswith("largest none  0.0000 fF")
    assert lines[-1].startswith("COUPLING PASS")


# ------------------------------------------------------------------------------
# the block aram8
# ------------------------------------------------------------------------------

# The test schematic places each aram_cell one ST net along, X0 on ST[1] to X7 on
# ST[0], so an index taken from the instance name finds no cell nets.
SCHEMATIC = CASES / "block_schematic.spice"
SHIFTED   = {index: f"X{(index - 1) % 8}" for index in range(8)}
WRITES    = {index: f"WR[{(index - 1) % 8}]" for index in range(8)}


def _block(case, tmp_path, c_st_pf=0.55, schematic=SCHEMATIC):
    return coupling.evaluate_block(CASES / case, _sizes(tmp_path, tt=c_st_pf), schematic)


def _block_main(tmp_path, capsys, case, c_st_pf=0.55, schematic=SCHEMATIC):
    status = cli.main(["--design", str(_sizes(tmp_path, tt=c_st_pf)), "coupling", str(CASES / case),
                       "--schematic", str(schematic)])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def test_cells_read_from_schematic():
    assert coupling.storage_cells(SCHEMATIC) == SHIFTED
    assert coupling.schematic_cells(SCHEMATIC) == {index: (SHIFTED[index], WRITES[index]) for index in range(8)}


def test_cells_of_the_drawn_schematic(tmp_path):
    import shutil

    from arasize import schematic
    root = Path(__file__).parents[1]
    shutil.copytree(root / "xschem", tmp_path / "xschem")
    shutil.copytree(root / "benches", tmp_path / "benches", ignore=shutil.ignore_patterns("studies"))
    schematic.netlist(SIZES, tmp_path / "netlist", tmp_path / "xschem", tmp_path / "benches")
    for path in (tmp_path / "netlist" / "aram8.spice", tmp_path / "netlist" / "lvs" / "aram8.spice"):
        assert coupling.schematic_cells(path) == {index: (f"X{index}", f"WR[{index}]") for index in range(8)}


def test_flat_net_name():
    assert coupling.flat_net("X3", "WRB") == "X3_WRB"


def test_good_block_passes(tmp_path, capsys):
    result = _block("block_clean.spice", tmp_path)
    assert result.holds
    assert result.cells == SHIFTED
    assert [len(items) for items in (result.pairs, result.inputs, result.splits, result.writes)] == [28, 8, 8, 8]
    assert [item.name for item in result.inputs] == [f"ST[{index}]-VIN" for index in range(8)]
    assert result.splits[0].name == "ST[0]-X7_WRB - ST[0]-X7_WRD"
    assert result.splits[0].figure_ff == pytest.approx(0.01, abs=1e-9)
    assert result.splits[5].figure_ff == pytest.approx(0.03, abs=1e-9)
    assert [item.name for item in result.writes] == [f"ST[{index}]-{WRITES[index]}" for index in range(8)]
    assert result.writes[6].figure_ff == pytest.approx(0.035, abs=1e-9)

    status, lines, error = _block_main(tmp_path, capsys, "block_clean.spice")
    assert (status, error) == (0, "")
    assert len(lines) == 57
    assert [line.split()[0] for line in lines[:28]] == [f"ST[{i}]-ST[{j}]" for i in range(8) for j in range(i + 1, 8)]
    assert [line.split()[0] for line in lines[28:36]] == [f"ST[{index}]-VIN" for index in range(8)]
    assert lines[36].startswith("ST[0]-X7_WRB - ST[0]-X7_WRD")
    assert "(X7_WRB 0.4200 fF, X7_WRD 0.4100 fF)" in lines[36]
    assert [line.split()[0] for line in lines[44:52]] == [f"ST[{index}]-{WRITES[index]}" for index in range(8)]
    assert lines[52].startswith("largest ST[3]-ST[4]  0.0800 fF  budget 0.1705 fF (310 ppm of C_ST")
    assert lines[53].startswith("largest ST[6]-VIN  0.1800 fF  budget 0.2997 fF (545 ppm of C_ST")
    assert lines[54].startswith("largest ST[5]-X4_WRB - ST[5]-X4_WRD  0.0300 fF  budget 0.0990 fF (180 ppm of C_ST")
    assert lines[55].startswith("largest ST[6]-WR[5]  0.0350 fF  budget 0.0495 fF (90 ppm of C_ST, ST to own WR)")
    assert lines[56].startswith("COUPLING PASS  all 52 couplings of the 8 ST nets")
    assert "C_ST 0.55 pF at tt" in lines[56]


def test_block_budgets_follow_storage(tmp_path):
    result = _block("block_clean.spice", tmp_path, 0.55)
    budgets = [items[0].budget_ff for items in (result.pairs, result.inputs, result.splits, result.writes)]
    assert budgets == pytest.approx([0.1705, 0.29975, 0.099, 0.0495], rel=1e-12)

    result = coupling.evaluate_block(CASES / "block_clean.spice", _sizes(tmp_path, tt=0.5744, sf_hot=0.5247),
                                     SCHEMATIC)
    assert (result.corner, result.c_st_pf) == ("sf_hot", 0.5247)
    budgets = [items[0].budget_ff for items in (result.pairs, result.inputs, result.splits, result.writes)]
    assert budgets == pytest.approx([310e-6 * 524.7, 545e-6 * 524.7, 180e-6 * 524.7, 90e-6 * 524.7], rel=1e-12)


def test_write_budget_is_the_cell_budget():
    cell_ppm = coupling.WR_FF / coupling.REFERENCE_PF * 1e3
    assert coupling.WR_PPM == math.floor(cell_ppm)


@pytest.mark.parametrize("case, kind, name, figure, holds", [
    ("block_pair_inside.spice",  "pairs",  "ST[2]-ST[5]",                 0.170,  True),
    ("block_pair_outside.spice", "pairs",  "ST[2]-ST[5]",                 0.171,  False),
    ("block_vin_inside.spice",   "inputs", "ST[4]-VIN",                   0.2995, True),
    ("block_vin_outside.spice",  "inputs", "ST[4]-VIN",                   0.3,    False),
    ("block_wrb_inside.spice",   "splits", "ST[3]-X2_WRB - ST[3]-X2_WRD", 0.0985, True),
    ("block_wrb_outside.spice",  "splits", "ST[3]-X2_WRB - ST[3]-X2_WRD", 0.0995, False),
    ("block_wrd_inside.spice",   "splits", "ST[6]-X5_WRB - ST[6]-X5_WRD", 0.0985, True),
    ("block_wrd_outside.spice",  "splits", "ST[6]-X5_WRB - ST[6]-X5_WRD", 0.0995, False),
    ("block_write_inside.spice",  "writes", "ST[4]-WR[3]",                0.0495, True),
    ("block_write_outside.spice", "writes", "ST[4]-WR[3]",                0.0496, False),
])
def test_block_limit_just_inside_and_outside(tmp_path, capsys, case, kind, name, figure, holds):
    result = _block(case, tmp_path)
    items = getattr(result, kind)
    largest = max(items, key=lambda item: item.figure_ff)
    assert largest.name == name
    assert largest.figure_ff == pytest.approx(figure, abs=1e-9)
    assert largest.holds is holds
    assert all(item.holds for item in result.items if item is not largest)
    assert result.holds is holds

    status, lines, _ = _block_main(tmp_path, capsys, case)
    assert status == (0 if holds else 1)
    assert lines[-1].startswith("COUPLING PASS  all 52" if holds else "COUPLING FAIL  1 of 52")
    largest_lines = [line for line in lines if line.startswith(f"largest {name}  ")]
    assert len(largest_lines) == 1
    assert largest_lines[0].endswith("pass" if holds else "FAIL")


def test_block_error_in_mv_against_hand_calculation(tmp_path, capsys):
    status, lines, _ = _block_main(tmp_path, capsys, "block_vin_outside.spice")
    assert status == 1
    assert "(0 ST to ST, 1 ST to VIN, 0 WRB against WRD, 0 ST to own WR)" in lines[-1]

    # 0.3 fF x 1.8 V / 0.55 pF = 0.982 mV, budget 545 ppm x 1.8 V = 0.981 mV
    largest = next(line for line in lines if line.startswith("largest ST[4]-VIN"))
    error_mv, budget_mv = (float(value) for value in re.findall(r"([\d.]+) mV", largest))
    assert error_mv == pytest.approx(0.982, abs=0.001)
    assert budget_mv == pytest.approx(0.981, abs=0.001)


def test_block_write_error_in_mv_against_hand_calculation(tmp_path, capsys):
    status, lines, _ = _block_main(tmp_path, capsys, "block_write_outside.spice")
    assert status == 1
    assert "(0 ST to ST, 0 ST to VIN, 0 WRB against WRD, 1 ST to own WR)" in lines[-1]

    # 0.0496 fF x 1.8 V / 0.55 pF = 0.16233 mV, budget 90 ppm x 1.8 V = 0.162 mV
    result = _block("block_write_outside.spice", tmp_path)
    largest = max(result.writes, key=lambda item: item.figure_ff)
    assert largest.error_mv == pytest.approx(0.16233, abs=1e-5)
    assert largest.budget_mv == pytest.approx(0.162, abs=1e-5)
    line = next(line for line in lines if line.startswith("largest ST[4]-WR[3]"))
    assert re.findall(r"([\d.]+) mV", line) == ["0.162", "0.162"]
    assert line.endswith("FAIL")


@pytest.mark.parametrize("case, index", [("block_larger_first.spice", 0), ("block_larger_last.spice", 7)])
def test_block_largest_whichever_comes_first(tmp_path, capsys, case, index):
    result = _block(case, tmp_path)
    figures = {item.name: item.figure_ff for item in result.items}
    other = 7 - index
    pair, small_pair = ("ST[0]-ST[1]", "ST[6]-ST[7]") if index == 0 else ("ST[6]-ST[7]", "ST[0]-ST[1]")
    assert (figures[pair], figures[small_pair]) == pytest.approx((0.12, 0.07), abs=1e-9)
    assert (figures[f"ST[{index}]-VIN"], figures[f"ST[{other}]-VIN"]) == pytest.approx((0.25, 0.15), abs=1e-9)
    own, other_own = f"ST[{index}]-{WRITES[index]}", f"ST[{other}]-{WRITES[other]}"
    assert (figures[own], figures[other_own]) == pytest.approx((0.045, 0.03), abs=1e-9)
    assert result.holds

    status, lines, _ = _block_main(tmp_path, capsys, case)
    assert status == 0
    cell = SHIFTED[index]
    assert lines[52].startswith(f"largest {pair}  0.1200 fF")
    assert lines[53].startswith(f"largest ST[{index}]-VIN  0.2500 fF")
    assert lines[54].startswith(f"largest ST[{index}]-{cell}_WRB - ST[{index}]-{cell}_WRD  0.0500 fF")
    assert lines[55].startswith(f"largest {own}  0.0450 fF")


def test_block_without_couplings_names_no_largest(tmp_path, capsys):
    status, lines, error = _block_main(tmp_path, capsys, "block_none.spice")
    assert (status, error) == (0, "")
    assert [line.split()[:3] for line in lines[52:56]] == [["largest", "none", "0.0000"]] * 4
    assert "ST to ST" in lines[52] and "ST to VIN" in lines[53] and "WRB against WRD" in lines[54]
    assert "ST to own WR" in lines[55]
    assert lines[-1].startswith("COUPLING PASS")


def test_block_taken_from_subckt(tmp_path):
    assert coupling.detect(CASES / "block_clean.spice") == "aram8"
    result = coupling.run(CASES / "block_clean.spice", _sizes(tmp_path, tt=0.55), SCHEMATIC)
    assert isinstance(result, coupling.BlockResult)


def test_cell_and_array_need_no_schematic(tmp_path):
    missing = tmp_path / "aram8.spice"
    for case in ("clean.spice", "array_0p16.spice"):
        assert coupling.run(CASES / case, _sizes(tmp_path, tt=0.55), missing).holds


@pytest.mark.parametrize("case, schematic, message", [
    ("block_no_st5.spice",       "block_schematic.spice",       r"aram8 in .* has no net ST\[5\], so it is not"),
    ("block_no_wrb.spice",       "block_schematic.spice",       r"aram8 in .* has no net X2_WRB, so"),
    ("block_no_wr3.spice",       "block_schematic.spice",       r"aram8 in .* has no net WR\[3\], so"),
    ("block_clean.spice",        "block_schematic_write.spice", r"aram8 in .* has no net WR_3, so"),
    ("block_bad_number.spice",   "block_schematic.spice",       r"line 32: capacitor C12 has value '0.4.3f', not a"),
    ("block_hierarchical.spice", "block_schematic.spice",       r"aram8 and also \.subckt aram_cell, so"),
    ("block_places_unit.spice",  "block_schematic.spice",       r"aram8 in .* places aram_capunit of the same netlist"),
    ("block_clean.spice",        "block_schematic_seven.spice", r"places no aram_cell on ST\[5\]$"),
    ("block_clean.spice",        "block_schematic_twice.spice", r"line 13: aram_cell instances X2 and X3 both sit on"),
    ("block_clean.spice",        "block_schematic_pins.spice",  r"\.subckt aram_cell has pins VIN WR SEL OUT ST VDD"),
    ("block_clean.spice",        "clean.spice",                 r"schematic netlist .* holds no \.subckt aram8"),
    ("block_clean.spice",        "none.spice",                  r"schematic netlist .*none\.spice not found"),
])
def test_unreadable_block_fails(tmp_path, capsys, case, schematic, message):
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.run(CASES / case, _sizes(tmp_path, tt=0.55), CASES / schematic)

    status, lines, error = _block_main(tmp_path, capsys, case, schematic=CASES / schematic)
    assert status == 2
    assert lines == []
    assert len(error.splitlines()) == 1
    assert error.startswith("arasize: error:")
    assert re.search(message, error.strip())


def test_block_without_a_cell_fails():
    extraction = coupling.read(CASES / "block_clean.spice", "aram8")
    cells = {index: name for index, name in SHIFTED.items() if index != 4}
    with pytest.raises(coupling.CouplingError, match=r"no aram_cell instance is given for ST\[4\]$"):
        coupling.check_block(extraction, 0.55, cells, WRITES)


def test_block_without_a_write_net_fails():
    extraction = coupling.read(CASES / "block_clean.spice", "aram8")
    write_nets = {index: net for index, net in WRITES.items() if index != 6}
    with pytest.raises(coupling.CouplingError, match=r"no WR net is given for the aram_cell on ST\[6\]$"):
        coupling.check_block(extraction, 0.55, SHIFTED, write_nets)


def test_write_net_taken_from_the_cell_on_each_st(tmp_path, capsys):
    result = _block("block_write_shifted.spice", tmp_path)
    figures = {item.name: item.figure_ff for item in result.writes}
    assert figures["ST[4]-WR[3]"] == pytest.approx(0.025, abs=1e-9)
    assert figures["ST[5]-WR[4]"] == pytest.approx(0.01, abs=1e-9)
    assert "ST[4]-WR[4]" not in figures and "ST[5]-WR[5]" not in figures
    assert result.holds

    status, lines, _ = _block_main(tmp_path, capsys, "block_write_shifted.spice")
    assert status == 0
    assert lines[55].startswith("largest ST[6]-WR[5]  0.0350 fF")


def test_block_with_both_cells_is_hierarchical(tmp_path):
    path = tmp_path / "aram8.spice"
    path.write_text((CASES / "array_0p16.spice").read_text() + (CASES / "block_clean.spice").read_text())
    with pytest.raises(coupling.CouplingError, match=r"aram8 and also \.subckt aram_array, so"):
        coupling.detect(path)


def test_default_schematic_is_built_netlist(tmp_path, capsys, monkeypatch):
    sizes = _sizes(tmp_path, tt=0.55)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["--design", str(sizes), "coupling", str(CASES / "block_clean.spice")]) == 2
    assert "schematic netlist build/netlist/aram8.spice not found" in capsys.readouterr().err

    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "aram8.spice").write_text(SCHEMATIC.read_text())
    assert cli.main(["--design", str(sizes), "coupling", str(CASES / "block_clean.spice")]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("COUPLING PASS  all 52")


# ------------------------------------------------------------------------------
# klayout-pex environment
# ------------------------------------------------------------------------------

def test_kpex_environment_without_a_new_enough_python_fails(tmp_path):
    import subprocess
    venv = tmp_path / "venv"
    result = subprocess.run(["make", "-s", f"{venv}/bin/kpex", f"KPEX_VENV={venv}", "KPEX_PYTHONS=nopython3"],
                            cwd=Path(__file__).parents[1], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "klayout-pex needs Python 3.12 or later, and none of nopython3 is" in result.stderr
    assert not venv.exists()
