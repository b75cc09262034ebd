# ==============================================================================
# test_models.py   kit model constants
# ==============================================================================

import shutil

import pytest

from arasize import kit, models


# ------------------------------------------------------------------------------
# values, against the numbers in the kit's files
# ------------------------------------------------------------------------------

def test_mismatch_parameters():
    # delvto_mm, factuo_mm, dl_mm and dw_mm of sg13g2_moshv_mismatch.lib, the last two in m
    assert models.mismatch("pmos") == models.Mismatch(0.0045, 0.004, 3e-9 * 1e6, 3e-9 * 1e6)
    assert models.mismatch("nmos") == models.Mismatch(0.007, 0.005, 3e-9 * 1e6, 3e-9 * 1e6)


def test_nwell_junction_at_zero_block_distance():
    # doutcaparea_mod: cj 70.13e-18, and cjsw's first term 471.3008e-18 at xds = 0
    bottom, edge = models.nwell_junction()
    assert bottom.cj == pytest.approx(70.13e-18)
    assert bottom.vj == pytest.approx(0.3357)
    assert edge.cj == pytest.approx(471.3008e-18)
    assert edge.vj == pytest.approx(0.6372219)


def test_drain_junction_takes_the_corner_factor():
    # cjorbot 0.0008095 F/m2, times 1.08 at ss and 0.92 at ff, in F/um2
    bottom_ss = models.drain_junction("pmos", "ss")[0]
    bottom_ff = models.drain_junction("pmos", "ff")[0]
    assert bottom_ss.cj == pytest.approx(0.0008095 * 1.08 * 1e-12)
    assert bottom_ff.cj == pytest.approx(0.0008095 * 0.92 * 1e-12)
    assert bottom_ss.m == pytest.approx(0.33078)


def test_expression():
    card = "'(471.3008-320.939*xds+91.4155*xds*xds)*1e-18'"
    assert models.expression(card, xds=0) == pytest.approx(471.3008e-18)
    assert models.expression("0.6372219-0.6615502*sqrt(xds)", xds=1) == pytest.approx(-0.0243283)


# ------------------------------------------------------------------------------
# missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["(1+2", "exp(xds)", "1 + ydx", "__import__('os')"])
def test_garbled_expression_fails(text):
    with pytest.raises(kit.KitError):
        models.expression(text, xds=0)


def test_unknown_device_and_process_fail():
    with pytest.raises(kit.KitError, match="nokit"):
        models.mismatch("nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        models.mismatch("pmos", kit="nokit")
    with pytest.raises(kit.KitError, match="mos_nokit"):
        models.drain_junction("pmos", "nokit")


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    with pytest.raises(kit.KitError, match="not found"):
        models.mismatch("pmos")


def test_model_file_without_the_value_fails(tmp_path, monkeypatch):
    folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    source = kit.kit_path() / "libs.tech" / "ngspice" / "models"
    shutil.copy(source / "diodes.lib", folder)
    text = (folder / "diodes.lib").read_text().replace("+cj=70.13e-18", "+cx=70.13e-18")
    (folder / "diodes.lib").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="cj of doutcaparea_mod"):
        models.nwell_junction()


def _mismatch_copy(tmp_path, monkeypatch, old, new):
    folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    source = kit.kit_path() / "libs.tech" / "ngspice" / "models" / models.MISMATCH_FILE
    text = source.read_text()
    assert old in text
    (folder / models.MISMATCH_FILE).write_text(text.replace(old, new))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize("old, new, message", [
    (".param sg13g2_hv_pmos_dl_mm      = 3e-9\n", "", "sg13g2_hv_pmos_dl_mm not found"),
    ("sg13g2_hv_pmos_dw_mm      = 3e-9", "sg13g2_hv_pmos_dw_mm      = 3e-9x", "'3e-9x', not a number"),
    ("sg13g2_hv_pmos_delvto_mm  = 0.0045", "sg13g2_hv_pmos_delvto_mm  = ", "delvto_mm not found"),
    ("sg13g2_hv_pmos_factuo_mm  = 0.004", "sg13g2_hv_pmos_factuo_mm  = -0.004", "not a sigma"),
    ("sg13g2_hv_pmos_dl_mm      = 3e-9", "sg13g2_hv_pmos_dl_mm      = nan", "not a sigma"),
])
def test_garbled_mismatch_file_fails(tmp_path, monkeypatch, old, new, message):
    _mismatch_copy(tmp_path, monkeypatch, old, new)
    with pytest.raises(kit.KitError, match=message):
        models.mismatch("pmos")


def test_mismatch_parameter_set_twice_fails(tmp_path, monkeypatch):
    line = ".param sg13g2_hv_pmos_dl_mm      = 3e-9\n"
    _mismatch_copy(tmp_path, monkeypatch, line, line + ".param sg13g2_hv_pmos_dl_mm = 6e-9\n")
    with pytest.raises(kit.KitError, match="set 2 times"):
        models.mismatch("pmos")


def test_missing_mismatch_file_fails(tmp_path, monkeypatch):
    (tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sg13g2_moshv_mismatch.lib not found"):
        models.mismatch("nmos")
