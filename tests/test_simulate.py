# ==============================================================================
# test_simulate.py   candidate run folders, jobs and their figures
# ==============================================================================

import hashlib
import json
import shutil
from pathlib import Path

import pytest

from arasize import simulate, spice
from arasize.simulate import Job, SimulateError

ROOT   = Path(__file__).parents[1]
CASES  = Path(__file__).parent / "cases" / "simulate"
LIMITS = ROOT / "signoff" / "aram8.limits.toml"
SIZES  = ROOT / "design" / "aram8.json"

DUMMY_LINES = {
    "XMDP ST WRD ST VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1",
    "XMDN ST WRB ST VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1",
}


def _folder(tmp_path, log=None, name="run"):
    folder = tmp_path / name
    folder.mkdir()
    if log is not None:
        shutil.copy(CASES / log, folder / simulate.LOG)
    return folder


@pytest.fixture
def prepared(tmp_path):
    """A run folder as prepare leaves it, with the fixture netlist in place of xschem's."""
    folder = tmp_path / "candidate"
    (folder / simulate.NETLISTS).mkdir(parents=True)
    shutil.copytree(ROOT / "benches", folder / simulate.SOURCE / "benches")
    shutil.copy(CASES / "aram8.spice", simulate.netlist_path(folder))
    simulate.write_bare(simulate.netlist_path(folder), simulate.netlist_path(folder, bare=True))
    return folder


@pytest.fixture
def fake_ngspice(monkeypatch):
    """ngspice replaced by a log per job folder; returns the table of logs to fill."""
    logs, decks = {}, {}

    def ngspice(deck, folder, timeout_s=spice.TIMEOUT_S):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        decks[folder.name] = deck
        text = logs[folder.name]
        (folder / simulate.LOG).write_text(text)
        return text

    monkeypatch.setattr(spice, "ngspice", ngspice)
    return logs, decks


def _tree(*folders):
    return {path: hashlib.sha256(path.read_bytes()).hexdigest()
            for folder in folders for path in sorted(folder.rglob("*")) if path.is_file()}


# ------------------------------------------------------------------------------
# bare netlist
# ------------------------------------------------------------------------------

def test_bare_netlist_loses_the_two_dummies_only(tmp_path):
    source = CASES / "aram8.spice"
    target = simulate.write_bare(source, tmp_path / "aram8_bare.spice")

    before = source.read_text().splitlines()
    after = target.read_text().splitlines()
    assert len(before) - len(after) == 2
    assert {line for line in before if line not in after} == DUMMY_LINES
    assert [line for line in before if line not in DUMMY_LINES] == after


def test_bare_netlist_drops_a_dummy_continuation():
    text = (CASES / "aram8.spice").read_text().replace(
        "XMDN ST WRB ST VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1",
        "XMDN ST WRB ST VSS sg13_hv_nmos\n+ w=0.3u l=0.45u ng=1 m=1")
    bare = simulate.strip_dummies(text)
    assert "XMDN" not in bare and "\n+ w=0.3u" not in bare
    assert len(text.splitlines()) - len(bare.splitlines()) == 3
    assert "XMF DF ST OUT OUT" in bare


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("XMDP ST WRD ST VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1\n", ""),
    lambda text: "".join(line for line in text.splitlines(keepends=True) if not line.startswith("XMD")),
    lambda text: text.replace("XMDN ST WRB", "XMDX ST WRB"),
    lambda text: text.replace("XMF DF", "XMDN ST WRB ST VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1\nXMF DF"),
])
def test_bare_netlist_without_exactly_two_dummies_fails(tmp_path, edit):
    source = tmp_path / "aram8.spice"
    source.write_text(edit((CASES / "aram8.spice").read_text()))
    with pytest.raises(SimulateError, match="XMDN and XMDP once each"):
        simulate.write_bare(source, tmp_path / "aram8_bare.spice")


def test_bare_netlist_leaves_other_cells_alone():
    text = (CASES / "aram8.spice").read_text().replace(
        "XMBR IBIAS", "XMDP IBIAS IBIAS VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1\nXMBR IBIAS")
    assert "XMDP IBIAS" in simulate.strip_dummies(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulateError, match="not found"):
        simulate.write_bare(tmp_path / "aram8.spice", tmp_path / "aram8_bare.spice")


# ------------------------------------------------------------------------------
# run folder
# ------------------------------------------------------------------------------

def test_prepare_sizes_copies_and_leaves_the_tree_alone(tmp_path):
    schematics, benches = ROOT / "xschem", ROOT / "benches"
    before = _tree(schematics, benches)
    data = json.loads(SIZES.read_text())
    data["devices"]["MF"]["w_um"] = 30.0
    data["block"]["load_pf"] = 3.0

    stale = tmp_path / "candidate" / "runs" / "old"
    stale.mkdir(parents=True)
    folder = simulate.prepare(data, tmp_path / "candidate", schematics, benches)

    assert _tree(schematics, benches) == before
    assert not stale.exists()
    assert json.loads((folder / simulate.SIZES).read_text()) == data
    netlist = simulate.netlist_path(folder).read_text()
    bare = simulate.netlist_path(folder, bare=True).read_text()
    assert "XMF DF ST OUT OUT sg13_hv_pmos w=30u" in netlist
    assert "XMDN" in netlist and "XMDN" not in bare and "XMDP" not in bare
    assert len(netlist.splitlines()) - len(bare.splitlines()) == 2
    assert "CL    out   0 3p" in simulate.deck_path(folder, "pedestal").read_text()


def test_prepare_refuses_a_folder_holding_the_sources(tmp_path, monkeypatch):
    (tmp_path / "xschem").mkdir()
    (tmp_path / "benches").mkdir()
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SimulateError, match="holds the sources"):
        simulate.prepare({}, ".")
    assert (tmp_path / "xschem").is_dir()


# ------------------------------------------------------------------------------
# figures from a run folder
# ------------------------------------------------------------------------------

def test_pedestal_log_gives_its_figures(tmp_path):
    folder = _folder(tmp_path, "pedestal_ff_hot.out")
    figures = simulate.figures(Job("pedestal_ff_hot", "pedestal", "ff_hot"), folder, LIMITS)
    assert figures["variation_mv"] == pytest.approx(0.54, abs=1e-6)
    assert figures["pedestal_06_mv"] == pytest.approx(-0.26, abs=1e-6)


def test_supply_values_are_taken_as_printed(tmp_path):
    folder = _folder(tmp_path, "supply_ff_hot.out")
    figures = simulate.figures(Job("supply_ff_hot", "supply", "ff_hot"), folder, LIMITS)
    assert figures == {"supply": pytest.approx(-1.007878e-05), "follower_ua": pytest.approx(10.0788)}


def test_garbled_log_names_the_job(tmp_path):
    folder = _folder(tmp_path, "pedestal_garbled.out")
    with pytest.raises(SimulateError) as error:
        simulate.figures(Job("pedestal_tt", "pedestal", "tt"), folder, LIMITS)
    message = str(error.value)
    assert "job pedestal_tt" in message and "bench pedestal at tt" in message
    assert "held_4" in message and str(folder) in message


@pytest.mark.parametrize("bench", ["readback", "pedestal", "droop", "settle", "noise", "supply"])
def test_missing_log_fails(tmp_path, bench):
    folder = _folder(tmp_path)
    with pytest.raises(SimulateError, match=rf"job {bench}_tt, bench {bench} at tt: log .*run.out not found"):
        simulate.figures(Job(f"{bench}_tt", bench, "tt"), folder, LIMITS)


def test_missing_waveform_fails(tmp_path):
    folder = _folder(tmp_path, "settle_ff_hot.out")
    with pytest.raises(SimulateError, match=r"job settle_ff_hot, bench settle at ff_hot: waveform .*settle.txt not found"):
        simulate.figures(Job("settle_ff_hot", "settle", "ff_hot"), folder, LIMITS)


def test_empty_supply_log_fails(tmp_path):
    folder = _folder(tmp_path)
    (folder / simulate.LOG).write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(SimulateError, match="holds no figure"):
        simulate.figures(Job("supply_tt", "supply", "tt"), folder, LIMITS)


# ------------------------------------------------------------------------------
# jobs checked before any run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("jobs, says", [
    ([Job("a", "crosstalk", "tt")],                     "unknown bench 'crosstalk'"),
    ([Job("a", "pedestal", "nominal")],                 "unknown corner 'nominal'"),
    ([Job("a", "pedestal", "tt"), Job("a", "droop", "tt")], "job name a is given twice"),
    ([Job("../a", "pedestal", "tt")],                   "not a plain folder name"),
    ([Job("a", "offset", "tt", pairs=40, mf=(35.0, 0.7), ms=(0.6, 0.45), current_a=2e-6)], "mf must be"),
    ([Job("a", "offset", "tt", bare=True)],             "bare has no meaning"),
    ([],                                                "no job"),
])
def test_bad_jobs_fail(prepared, fake_ngspice, jobs, says):
    with pytest.raises(SimulateError, match=says):
        simulate.run(jobs, prepared, 1, LIMITS)
    assert not (prepared / simulate.RUNS).exists()


@pytest.mark.parametrize("workers", [0, -1, 1.5, True])
def test_workers_below_one_fail(prepared, fake_ngspice, workers):
    with pytest.raises(SimulateError, match="workers must be"):
        simulate.run([Job("a", "pedestal", "tt")], prepared, workers, LIMITS)


def test_unprepared_folder_fails(tmp_path, fake_ngspice):
    with pytest.raises(SimulateError, match="not prepared"):
        simulate.run([Job("a", "pedestal", "tt")], tmp_path, 1, LIMITS)


# ------------------------------------------------------------------------------
# runs on a stand-in ngspice
# ------------------------------------------------------------------------------

def test_jobs_run_in_their_own_folders(prepared, fake_ngspice):
    logs, decks = fake_ngspice
    logs["pedestal_ff_hot"] = (CASES / "pedestal_ff_hot.out").read_text()
    logs["pedestal_bare_tt"] = (CASES / "pedestal_ff_hot.out").read_text()
    logs["supply_ff_hot"] = (CASES / "supply_ff_hot.out").read_text()
    jobs = [Job("pedestal_ff_hot", "pedestal", "ff_hot"),
            Job("pedestal_bare_tt", "pedestal", "tt", temp=85, bare=True),
            Job("supply_ff_hot", "supply", "ff_hot")]

    results = simulate.run(jobs, prepared, 2, LIMITS)

    assert list(results) == [job.name for job in jobs]
    assert simulate.count(results) == 3
    for job in jobs:
        result = results[job.name]
        assert result.job == job and result.seconds >= 0
        assert result.folder == prepared / simulate.RUNS / job.name
        assert (result.folder / simulate.LOG).is_file()
    assert results["pedestal_ff_hot"].figures["variation_mv"] == pytest.approx(0.54, abs=1e-6)
    assert results["supply_ff_hot"].figures["follower_ua"] == pytest.approx(10.0788)

    # header of each deck
    assert "mos_ff" in decks["pedestal_ff_hot"] and ".temp 85" in decks["pedestal_ff_hot"]
    assert str(simulate.netlist_path(prepared).resolve()) in decks["pedestal_ff_hot"]
    assert "mos_tt" in decks["pedestal_bare_tt"] and ".temp 85" in decks["pedestal_bare_tt"]
    assert str(simulate.netlist_path(prepared, bare=True).resolve()) in decks["pedestal_bare_tt"]


def test_garbled_run_names_the_job(prepared, fake_ngspice):
    logs, _ = fake_ngspice
    logs["pedestal_tt"] = (CASES / "pedestal_garbled.out").read_text()
    with pytest.raises(SimulateError) as error:
        simulate.run([Job("pedestal_tt", "pedestal", "tt")], prepared, 1, LIMITS)
    message = str(error.value)
    assert "job pedestal_tt, bench pedestal at tt" in message and "held_4" in message
    assert str(prepared / simulate.RUNS / "pedestal_tt") in message


def test_failed_ngspice_names_the_job(prepared, monkeypatch):
    def ngspice(deck, folder, timeout_s=spice.TIMEOUT_S):
        raise spice.SpiceError(f"ngspice exited with code 1, run kept in {folder}")

    monkeypatch.setattr(spice, "ngspice", ngspice)
    with pytest.raises(SimulateError, match="job droop_ff_hot, bench droop at ff_hot: ngspice exited"):
        simulate.run([Job("droop_ff_hot", "droop", "ff_hot", temp=85)], prepared, 1, LIMITS)


def test_run_without_waveform_fails(prepared, fake_ngspice):
    logs, _ = fake_ngspice
    logs["settle_ff_hot"] = (CASES / "settle_ff_hot.out").read_text()
    with pytest.raises(SimulateError, match="settle.txt not found"):
        simulate.run([Job("settle_ff_hot", "settle", "ff_hot")], prepared, 1, LIMITS)


def test_offset_job_gives_sigma_and_mean(prepared, fake_ngspice):
    logs, decks = fake_ngspice
    logs["offset_tt"] = "pair0_mv = 1.0\npair1_mv = -1.0\npair2_mv = 3.0\n"
    job = Job("offset_tt", "offset", "tt", pairs=3, mf=(35.0, 0.7, 7), ms=(0.6, 0.45), current_a=8e-6, seed=7)

    results = simulate.run([job], prepared, 1, LIMITS)

    assert results["offset_tt"].figures == {"sigma_mv": pytest.approx(2.0), "mean_mv": pytest.approx(1.0)}
    assert "mos_tt_mismatch" in decks["offset_tt"] and ".option seed=7" in decks["offset_tt"]


def test_offset_job_short_of_pairs_fails(prepared, fake_ngspice):
    logs, _ = fake_ngspice
    logs["offset_tt"] = "pair0_mv = 1.0\n"
    job = Job("offset_tt", "offset", "tt", pairs=2, mf=(35.0, 0.7, 7), ms=(0.6, 0.45), current_a=8e-6)
    with pytest.raises(SimulateError, match="job offset_tt, bench offset at tt: the run printed no pair1_mv"):
        simulate.run([job], prepared, 1, LIMITS)
