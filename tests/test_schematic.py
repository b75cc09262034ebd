# ==============================================================================
# test_schematic.py   sizes into the xschem cells and their netlists
# ==============================================================================

import json
import re
import shutil
from pathlib import Path

import pytest

from arasize import design, kit, schematic

ROOT       = Path(__file__).parents[1]
CASES      = Path(__file__).parent / "cases"
SIZES      = ROOT / "design" / "aram8.json"
SCHEMATICS = ROOT / "xschem"

# drain gate source bulk of every aram_cell device
TERMINALS = {
    "MWN":  "VIN WRD ST VSS",
    "MWP":  "VIN WRB ST VDD",
    "MDN":  "ST WRB ST VSS",
    "MDP":  "ST WRD ST VDD",
    "MIN1": "WRB WR VSS VSS",
    "MIP1": "WRB WR VDD VDD",
    "MIN2": "WRD WRB VSS VSS",
    "MIP2": "WRD WRB VDD VDD",
    "MF":   "DF ST OUT OUT",
    "MS":   "DF SEL VSS VSS",
}

FAILING_XSCHEM = "#!/bin/sh\necho 'no such symbol' >&2\nexit 3\n"

EMPTY_XSCHEM = """#!/bin/sh
while [ $# -gt 0 ]; do
  case "$1" in -o) folder=$2; shift ;; -N) name=$2; shift ;; esac
  shift
done
echo '** nothing here' > "$folder/$name"
"""


@pytest.fixture
def schematics(tmp_path):
    folder = tmp_path / "xschem"
    shutil.copytree(SCHEMATICS, folder)
    return folder


def _sizes(tmp_path, change):
    data = json.loads(SIZES.read_text())
    change(data)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def _fake_xschem(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "xschem").write_text(script)
    (folder / "xschem").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


# ------------------------------------------------------------------------------
# netlists from the plan sizes
# ------------------------------------------------------------------------------

def test_plan_netlist_connectivity(tmp_path, schematics):
    cell, unit = schematic.netlist(SIZES, tmp_path / "netlist", schematics)
    lines = cell.read_text().splitlines()
    assert ".subckt aram_cell VIN WR SEL ST OUT VDD VSS" in lines
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert sorted(devices) == sorted(f"X{name}" for name in TERMINALS)
    for name, nets in TERMINALS.items():
        assert " ".join(devices[f"X{name}"][1:5]) == nets, name

    lines = unit.read_text().splitlines()
    assert ".subckt aram_capunit TOP BOT" in lines
    assert "XC1 TOP BOT cap_cmim w=12.855e-6 l=12.855e-6 m=1" in lines


def test_one_changed_width_changes_one_device(tmp_path, schematics):
    committed = {path.name: path.read_bytes() for path in SCHEMATICS.iterdir()}
    plan = schematic.netlist(SIZES, tmp_path / "plan", schematics)

    width = json.loads(SIZES.read_text())["devices"]["MF"]["w_um"]

    def widen(data):
        data["devices"]["MF"]["w_um"] = width + 4
    wider = schematic.netlist(_sizes(tmp_path, widen), tmp_path / "wider", schematics)

    before = plan[0].read_text().splitlines()
    after = wider[0].read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert len(changed) == 1
    assert changed[0][0].startswith("XMF ") and f" w={width:g}u " in changed[0][0]
    assert changed[0][1].startswith("XMF ") and f" w={width + 4:g}u " in changed[0][1]
    assert plan[1].read_text() == wider[1].read_text()

    assert re.search(rf"name=MF\n(.*\n)*?w={width + 4:g}u\n", (schematics / "aram_cell.sch").read_text())
    assert committed == {path.name: path.read_bytes() for path in SCHEMATICS.iterdir()}


# ------------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_sizes_file_fails(tmp_path, schematics):
    with pytest.raises(design.DesignError, match="not found"):
        schematic.netlist(tmp_path / "none.json", tmp_path / "netlist", schematics)


def test_garbled_sizes_file_fails(tmp_path, schematics):
    with pytest.raises(design.DesignError, match="not valid JSON"):
        schematic.netlist(CASES / "sizes_garbled.json", tmp_path / "netlist", schematics)


def test_nokit_fails(tmp_path, schematics):
    with pytest.raises(kit.KitError, match="nokit"):
        schematic.netlist(CASES / "sizes_nokit.json", tmp_path / "netlist", schematics)


def test_repeated_cell_device_fails(tmp_path, schematics):
    def repeat(data):
        data["devices"]["MS"]["units"] = 2
    with pytest.raises(design.DesignError, match="MS.units"):
        schematic.netlist(_sizes(tmp_path, repeat), tmp_path / "netlist", schematics)


def test_missing_instance_fails(tmp_path, schematics):
    path = schematics / "aram_cell.sch"
    path.write_text(path.read_text().replace("name=MS\n", "name=MS2\n"))
    with pytest.raises(schematic.SchematicError, match="no instance MS"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics)


# ------------------------------------------------------------------------------
# xschem missing or failing
# ------------------------------------------------------------------------------

def test_xschem_missing_fails(tmp_path, schematics, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="xschem is not on PATH"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics)


def test_failing_xschem_fails(tmp_path, schematics, monkeypatch):
    _fake_xschem(tmp_path, monkeypatch, FAILING_XSCHEM)
    with pytest.raises(schematic.SchematicError, match="exit code 3.*no such symbol"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics)


def test_netlist_without_subckt_fails(tmp_path, schematics, monkeypatch):
    _fake_xschem(tmp_path, monkeypatch, EMPTY_XSCHEM)
    with pytest.raises(schematic.SchematicError, match="no .subckt"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics)
