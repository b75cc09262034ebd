# ==============================================================================
# test_lvs.py   the kit's KLayout LVS deck on every drawn cell
# ==============================================================================

import shutil
import time
from pathlib import Path

import pytest

from arasize import cli, layout, lvs, schematic

ROOT     = Path(__file__).parents[1]
CASES    = Path(__file__).parent / "cases"
LOGS     = CASES / "lvs"
SIZES    = ROOT / "design" / "aram8.json"
STAND_IN = LOGS / "run_lvs.py"
CELLS    = list(layout.CELLS)


@pytest.fixture
def inputs(tmp_path):
    """Placeholder GDS and netlists of every drawn cell, which the stand-in deck never reads."""
    gds, netlists = tmp_path / "gds", tmp_path / "netlists"
    gds.mkdir()
    netlists.mkdir()
    for cell in CELLS:
        (gds / f"{cell}.gds").write_text("")
        (netlists / f"{cell}.spice").write_text("")
    return gds, netlists


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """The stand-in deck, each cell's log a passing one unless chosen (None for no log)."""
    folder = tmp_path / "logs"
    folder.mkdir()
    monkeypatch.setattr(lvs, "deck", lambda kit: STAND_IN)
    monkeypatch.setenv("LVS_LOGS", str(folder))

    def logs(**chosen):
        for cell in CELLS:
            name = chosen.get(cell, "pass.txt")
            if name:
                shutil.copy(LOGS / name, folder / f"{cell}.txt")
    return logs


def _step(tmp_path, inputs, design=SIZES) -> int:
    gds, netlists = inputs
    return cli.main(["--design", str(design), "lvs", "--gds", str(gds), "--netlists", str(netlists),
                     "--out", str(tmp_path / "runs")])


# ------------------------------------------------------------------------------
# passing runs
# ------------------------------------------------------------------------------

def test_every_drawn_cell_passes(tmp_path, inputs, stand_in, capsys):
    stand_in()
    assert _step(tmp_path, inputs) == 0

    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == CELLS
    for line in lines:
        assert lvs.PASS in line and line.endswith(" s")
    for cell in CELLS:
        argv = (tmp_path / "runs" / cell / "argv.txt").read_text().splitlines()
        assert f"--topcell={cell}" in argv and "--run_mode=deep" in argv
        assert f"--netlist={(inputs[1] / f'{cell}.spice').resolve()}" in argv


def test_run_folder_is_emptied(tmp_path, inputs, stand_in):
    stand_in()
    stale = tmp_path / "runs" / "aram_cell" / "lvs_run_old.log"
    stale.parent.mkdir(parents=True)
    shutil.copy(LOGS / "fail.txt", stale)
    assert _step(tmp_path, inputs) == 0
    assert not stale.exists()


def test_drawn_cells_are_the_layout_stage_cells():
    assert lvs.drawn_cells() == CELLS


# ------------------------------------------------------------------------------
# missing inputs and tools
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, inputs, stand_in, capsys):
    (inputs[0] / "aram_capunit.gds").unlink()
    assert _step(tmp_path, inputs) == 2
    assert "aram_capunit.gds not found, which arasize layout writes" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_missing_netlist_fails(tmp_path, inputs, stand_in, capsys):
    (inputs[1] / "aram_cell.spice").unlink()
    assert _step(tmp_path, inputs) == 2
    assert "aram_cell.spice not found, which arasize netlist writes" in capsys.readouterr().err


def test_nokit_fails(tmp_path, inputs, capsys):
    assert _step(tmp_path, inputs, CASES / "sizes_nokit.json") == 2
    assert "names kit 'nokit', arasize supports ihp-sg13g2 only" in capsys.readouterr().err


def test_missing_deck_fails(tmp_path, inputs, monkeypatch, capsys):
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert _step(tmp_path, inputs) == 2
    assert "KLayout LVS deck of ihp-sg13g2 not found" in capsys.readouterr().err


def test_missing_klayout_fails(tmp_path, inputs, stand_in, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert _step(tmp_path, inputs) == 2
    assert "klayout is not on PATH" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# outcomes that must fail
# ------------------------------------------------------------------------------

def test_fail_outcome_fails(tmp_path, inputs, stand_in, capsys):
    stand_in(aram_cell="fail.txt")
    assert _step(tmp_path, inputs) == 2

    output = capsys.readouterr()
    lines = dict(line.split(maxsplit=1) for line in output.out.splitlines())
    assert lines["aram_cell"].startswith("Comparison mode: FAIL (netlists do not match).  ")
    assert lines["aram_capunit"].startswith(lvs.PASS)
    message = f"KLayout LVS fails on aram_cell, run folders in {tmp_path / 'runs'}"
    assert output.err.strip() == f"arasize: error: {message}"


@pytest.mark.parametrize("log, says", [
    ("cut_short.txt", "holds 0 outcome lines, expected one"),
    ("unknown.txt",   "Comparison mode: completed (no explicit PASS/FAIL signature found)."),
    (None,            "holds 0 deck logs lvs_run_*.log, expected one"),
])
def test_log_without_pass_line_fails(tmp_path, inputs, stand_in, capsys, log, says):
    stand_in(aram_cell=log)
    assert _step(tmp_path, inputs) == 2

    output = capsys.readouterr()
    lines = dict(line.split(maxsplit=1) for line in output.out.splitlines())
    assert says in lines["aram_cell"] and lvs.PASS not in lines["aram_cell"]
    assert "KLayout LVS fails on aram_cell," in output.err


def test_deck_exit_code_fails(tmp_path, inputs, stand_in, monkeypatch, capsys):
    stand_in()
    monkeypatch.setenv("LVS_EXIT", "1")
    assert _step(tmp_path, inputs) == 2
    assert "(deck exit code 1)" in capsys.readouterr().out


def test_time_out_fails(tmp_path, inputs, stand_in, monkeypatch, capsys):
    stand_in()
    monkeypatch.setattr(lvs, "TIMEOUT_S", 1)
    monkeypatch.setenv("LVS_SLEEP", "60")
    start = time.monotonic()
    assert _step(tmp_path, inputs) == 2
    assert time.monotonic() - start < 20
    assert capsys.readouterr().out.count("time-out after 1 s") == len(CELLS)


# ------------------------------------------------------------------------------
# the kit's deck
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """aram_capunit drawn and netlisted for LVS from the committed sizes."""
    folder = tmp_path_factory.mktemp("drawn")
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    shutil.copytree(ROOT / "benches", folder / "benches", ignore=shutil.ignore_patterns("studies"))
    layout.build(SIZES, folder / "gds")
    schematic.netlist(SIZES, folder / "netlist", folder / "xschem", folder / "benches")
    return folder


def test_kit_deck_passes_capunit(drawn, tmp_path):
    result, = lvs.run(SIZES, drawn / "gds", drawn / "netlist" / "lvs", tmp_path / "runs", ["aram_capunit"])
    assert result.outcome == lvs.PASS and result.passed
    assert (tmp_path / "runs" / "aram_capunit" / "aram_capunit.lvsdb").is_file()


def test_kit_deck_fails_capunit_of_other_size(drawn, tmp_path):
    netlist = tmp_path / "netlist" / "aram_capunit.spice"
    netlist.parent.mkdir()
    text = (drawn / "netlist" / "lvs" / "aram_capunit.spice").read_text()
    netlist.write_text(text.replace("CC1 TOP BOT cap_cmim w=12.855e-6", "CC1 TOP BOT cap_cmim w=12e-6"))
    assert netlist.read_text() != text

    result, = lvs.run(SIZES, drawn / "gds", netlist.parent, tmp_path / "runs", ["aram_capunit"])
    assert result.outcome == lvs.FAIL and not result.passed
    with pytest.raises(lvs.LvsError, match="KLayout LVS fails on aram_capunit"):
        lvs.require_pass([result])
