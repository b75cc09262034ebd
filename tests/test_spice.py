# ==============================================================================
# test_spice.py   ngspice runner, options and corners
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from arasize import cli, kit, spice

CASES  = Path(__file__).parent / "cases"
LIMITS = Path(__file__).parents[1] / "signoff" / "aram8.limits.toml"


def _tt_header():
    return spice.header(spice.corners(LIMITS)["tt"], spice.options(LIMITS))


def _deck(name):
    return spice.render((CASES / name).read_text(), _tt_header())


# ------------------------------------------------------------------------------
# options
# ------------------------------------------------------------------------------

def test_options_are_the_limits_files():
    locked = tomllib.loads(LIMITS.read_text())["spice"]["options"]
    assert spice.options(LIMITS) == locked
    assert "gmin=1e-15" in locked.split()
    assert f".option {locked}\n" in _tt_header()


def test_rendered_deck_carries_the_options_once():
    deck = _deck("divider.sp")
    assert deck.count(".option ") == 1
    assert deck.splitlines()[0].startswith("* divider.sp")


def test_limits_without_spice_section_fails():
    with pytest.raises(spice.SpiceError, match=r"no \[spice\] section"):
        spice.options(CASES / "limits_no_spice.toml")


def test_garbled_limits_fail():
    with pytest.raises(spice.SpiceError, match="not valid TOML"):
        spice.options(CASES / "limits_garbled.toml")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.options(tmp_path / "none.toml")


def test_option_without_value_fails():
    with pytest.raises(spice.SpiceError, match="'gmin' is not name=number"):
        spice.options(CASES / "limits_bad_option.toml")


def test_replaced_option_keeps_the_others():
    locked = spice.options(LIMITS).split()
    text = spice.replace_options(" ".join(locked), {"gmin": "1e-12"})
    assert text.split() == [("gmin=1e-12" if item.startswith("gmin=") else item) for item in locked]
    assert text != " ".join(locked)


def test_replacing_an_unset_option_fails():
    with pytest.raises(spice.SpiceError, match="method is not set"):
        spice.replace_options(spice.options(LIMITS), {"method": "gear"})


# ------------------------------------------------------------------------------
# corners and decks
# ------------------------------------------------------------------------------

def test_corners_map_to_kit_sections():
    corners = spice.corners(LIMITS)
    assert list(corners) == ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
    head = spice.header(corners["ss_cold"], "reltol=1e-4")
    assert ".lib cornerMOShv.lib mos_ss\n.lib cornerCAP.lib cap_wcs\n.temp -20\n" in head
    assert ".lib cornerCAP.lib cap_typ" in spice.header(corners["tt"], "reltol=1e-4")


def test_temperature_override():
    head = spice.header(spice.corners(LIMITS)["tt"], "reltol=1e-4", temp=85)
    assert ".temp 85\n" in head and ".temp 27" not in head


def test_nokit_limits_fail():
    with pytest.raises(kit.KitError, match="'nokit'"):
        spice.options(CASES / "limits_nokit.toml")


def test_nokit_process_fails():
    with pytest.raises(spice.SpiceError, match="'nokit'"):
        spice.corners(CASES / "limits_nokit_corner.toml")


def test_deck_with_own_options_fails():
    deck = "* title\n.option gmin=1e-12\n.end\n"
    with pytest.raises(spice.SpiceError, match="supplies models, temperature and options"):
        spice.render(deck, _tt_header())


def test_deck_without_title_fails():
    with pytest.raises(spice.SpiceError, match="no title line"):
        spice.render(".control\nop\n.endc\n.end\n", _tt_header())


def test_figure_lines():
    text = "Doing analysis at TEMP = 85.0 and TNOM = 27.0\ndroop_mv = -0.197\nrise = 1e-06 targ= 2e-06 trig= 1e-06\n"
    assert spice.figures(text) == {"droop_mv": -0.197, "rise": 1e-06}


def test_figure_without_number_fails():
    with pytest.raises(spice.SpiceError, match="holds no number"):
        spice.figures("late = \n")


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def test_divider_reads_one_third(tmp_path):
    values = spice.run(_deck("divider.sp"), tmp_path / "run")
    assert values == {"mid_v": pytest.approx(1.1, abs=1e-9)}
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "psp103.osdi" in init and init.rstrip().endswith("set num_threads=1")


def test_garbled_deck_fails_and_keeps_folder(tmp_path):
    with pytest.raises(spice.SpiceError, match="kept in"):
        spice.run(_deck("deck_garbled.sp"), tmp_path / "run")
    assert (tmp_path / "run" / "run.out").is_file()


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure"):
        spice.run(_deck("deck_bad_measure.sp"), tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="ngspice is not on PATH"):
        spice.run(_deck("divider.sp"), tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    deck = _deck("divider.sp")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        spice.run(deck, tmp_path / "run")


def test_sim_command_replaces_one_option(tmp_path, capsys):
    folder = tmp_path / "run"
    status = cli.main(["sim", str(CASES / "divider.sp"), "--limits", str(LIMITS), "--corner", "ff_hot",
                       "--option", "gmin=1e-12", "--folder", str(folder)])
    assert status == 0
    assert capsys.readouterr().out == "mid_v = 1.1\n"
    deck = (folder / "deck.sp").read_text()
    assert ".option reltol=1e-4 abstol=1e-14 chgtol=1e-17 gmin=1e-12\n" in deck
    assert ".temp 85\n" in deck and "mos_ff" in deck and "cap_bcs" in deck


def test_sim_command_crosses_process_and_cap(tmp_path, capsys):
    folder = tmp_path / "run"
    status = cli.main(["sim", str(CASES / "divider.sp"), "--limits", str(LIMITS), "--corner", "ss_cold",
                       "--process", "ff", "--cap", "bcs", "--temp", "85", "--folder", str(folder)])
    assert status == 0
    assert capsys.readouterr().out == "mid_v = 1.1\n"
    deck = (folder / "deck.sp").read_text()
    assert ".lib cornerMOShv.lib mos_ff\n.lib cornerCAP.lib cap_bcs\n.temp 85\n" in deck
    assert "mos_ss" not in deck and "cap_wcs" not in deck


def test_sim_command_replaces_the_cap_alone(tmp_path):
    folder = tmp_path / "run"
    status = cli.main(["sim", str(CASES / "divider.sp"), "--limits", str(LIMITS), "--corner", "sf_hot",
                       "--cap", "wcs", "--folder", str(folder)])
    assert status == 0
    deck = (folder / "deck.sp").read_text()
    assert ".lib cornerMOShv.lib mos_sf\n.lib cornerCAP.lib cap_wcs\n.temp 85\n" in deck


def test_sim_command_unknown_process_fails(tmp_path, capsys):
    status = cli.main(["sim", str(CASES / "divider.sp"), "--limits", str(LIMITS), "--process", "nokit",
                       "--folder", str(tmp_path / "run")])
    assert status == 2
    assert "process 'nokit' is not one of tt, ss, ff, sf, fs" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_sim_command_unknown_cap_fails(tmp_path, capsys):
    status = cli.main(["sim", str(CASES / "divider.sp"), "--limits", str(LIMITS), "--cap", "nokit",
                       "--folder", str(tmp_path / "run")])
    assert status == 2
    assert "cap 'nokit' is not one of typ, bcs, wcs" in capsys.readouterr().err


def test_sim_command_unknown_corner_fails(tmp_path, capsys):
    status = cli.main(["sim", str(CASES / "divider.sp"), "--limits", str(LIMITS), "--corner", "nokit",
                       "--folder", str(tmp_path / "run")])
    assert status == 2
    assert "corner nokit is not in" in capsys.readouterr().err
