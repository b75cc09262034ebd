# ==============================================================================
# test_design.py   sizes file, kit lookup and MIM unit size
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from arasize import capacitor, design, kit

CASES = Path(__file__).parent / "cases"
SIZES = Path(__file__).parents[1] / "design" / "aram8.json"


def _write(tmp_path, data):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


# ------------------------------------------------------------------------------
# sizes file
# ------------------------------------------------------------------------------

def test_plan_sizes_load():
    data = design.load(SIZES)
    assert data == json.loads(SIZES.read_text())
    assert data["devices"]["MF"]["model"] == "sg13_hv_pmos"
    assert data["storage"]["cs_pf"] == 0.5


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="not found"):
        design.load(tmp_path / "none.json")


def test_garbled_sizes_file_fails():
    with pytest.raises(design.DesignError, match="not valid JSON"):
        design.load(CASES / "sizes_garbled.json")


def test_nokit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        design.load(CASES / "sizes_nokit.json")


def test_length_just_under_minimum_fails(tmp_path):
    data = json.loads(SIZES.read_text())
    data["devices"]["MWN"]["l_um"] = 0.449
    with pytest.raises(design.DesignError, match="MWN.l_um"):
        design.load(_write(tmp_path, data))


def test_finger_just_under_minimum_fails(tmp_path):
    data = json.loads(SIZES.read_text())
    data["devices"]["MF"]["ng"] = 134
    with pytest.raises(design.DesignError, match="finger width"):
        design.load(_write(tmp_path, data))


def test_missing_width_fails(tmp_path):
    data = json.loads(SIZES.read_text())
    del data["devices"]["MS"]["w_um"]
    with pytest.raises(design.DesignError, match="MS has no w_um"):
        design.load(_write(tmp_path, data))


def test_units_must_add_up(tmp_path):
    data = json.loads(SIZES.read_text())
    data["storage"]["unit_pf"] = 0.3
    with pytest.raises(design.DesignError, match="units_per_cell"):
        design.load(_write(tmp_path, data))


# ------------------------------------------------------------------------------
# kit
# ------------------------------------------------------------------------------

def test_kit_nokit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_path("nokit")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_path()


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(kit.KitError, match="xschem"):
        kit.tool("xschem")


# ------------------------------------------------------------------------------
# MIM unit, against 1.5 fF/um2 and 0.04 fF/um worked out for a square side
# ------------------------------------------------------------------------------

def test_unit_side_against_hand_calculation():
    # 1.5 s^2 + 0.16 s = 250 fF gives s = 12.857 um
    assert capacitor.unit_side_um(0.25) == pytest.approx(12.857, abs=0.005)
    assert capacitor.capacitance_pf(10.0, 10.0) == pytest.approx(0.1516, rel=1e-6)


def test_best_case_density_is_lower():
    typical, _ = capacitor.mim_density("typ")
    best, _ = capacitor.mim_density("bcs")
    assert best == pytest.approx(0.9 * typical)


def test_unknown_cap_corner_fails():
    with pytest.raises(kit.KitError, match="cap corner"):
        capacitor.mim_density("nokit")


def test_non_positive_capacitance_fails():
    with pytest.raises(ValueError):
        capacitor.unit_side_um(0.0)


def test_kit_files_found():
    assert kit.xschemrc().name == "xschemrc"
    assert kit.spiceinit().name == ".spiceinit"
    assert kit.klayout_tech().is_dir()


def test_kit_without_spiceinit_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=".spiceinit"):
        kit.spiceinit()
