# ==============================================================================
# test_schematic.py   sizes into the xschem cells and their netlists
# ==============================================================================

import json
import re
import shutil
from pathlib import Path

import pytest

from arasize import capacitor, design, kit, schematic

ROOT       = Path(__file__).parents[1]
CASES      = Path(__file__).parent / "cases"
SIZES      = ROOT / "design" / "aram8.refined.json"
SCHEMATICS = ROOT / "xschem"
BENCHES    = ROOT / "benches"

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


@pytest.fixture
def benches(tmp_path):
    folder = tmp_path / "benches"
    folder.mkdir()
    for deck in BENCHES.glob("*.sp"):
        shutil.copy(deck, folder)
    return folder


def _netlist(sizes, out, schematics, benches) -> dict:
    """Written files by name, the LVS netlists as lvs/NAME."""
    written = schematic.netlist(sizes, out, schematics, benches)
    return {str(path.relative_to(out)) if path.is_relative_to(out) else path.name: path for path in written}


def _cards(path: Path) -> dict:
    """Cards of a netlist by instance name, continuations joined."""
    cards = {}
    for line in re.sub(r"\n\+\s*", " ", path.read_text()).splitlines():
        if line[:1] in ("X", "M", "C", "I", "V"):
            cards[line.split()[0]] = line
    return cards


def _sizes(tmp_path, change):
    data = json.loads(SIZES.read_text())
    change(data)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def _block_checks() -> tuple:
    """Mirror and dummy strip values that the block check takes."""
    sizes = design.load(SIZES)
    return schematic._block_values(sizes["devices"]), schematic._array_values(sizes)


def _fake_xschem(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "xschem").write_text(script)
    (folder / "xschem").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


# ------------------------------------------------------------------------------
# netlists from the plan sizes
# ------------------------------------------------------------------------------

def _side() -> str:
    """Side of the storage unit as the netlist writes it, um."""
    unit = json.loads(SIZES.read_text())["storage"]["unit_pf"]
    return schematic._number(capacitor.unit_side_um(unit))


def test_plan_netlist_connectivity(tmp_path, schematics, benches):
    written = _netlist(SIZES, tmp_path / "netlist", schematics, benches)
    cell, unit = written["aram_cell.spice"], written["aram_capunit.spice"]
    lines = cell.read_text().splitlines()
    assert ".subckt aram_cell VIN WR SEL ST OUT VDD VSS" in lines
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert sorted(devices) == sorted(f"X{name}" for name in TERMINALS)
    for name, nets in TERMINALS.items():
        assert " ".join(devices[f"X{name}"][1:5]) == nets, name

    lines = unit.read_text().splitlines()
    side = _side()
    assert ".subckt aram_capunit TOP BOT" in lines
    assert f"XC1 TOP BOT cap_cmim w={side}e-6 l={side}e-6 m=1" in lines


def test_one_changed_width_changes_one_device(tmp_path, schematics, benches):
    committed = {path.name: path.read_bytes() for path in SCHEMATICS.iterdir()}
    plan = schematic.netlist(SIZES, tmp_path / "plan", schematics, benches)

    width = json.loads(SIZES.read_text())["devices"]["MF"]["w_um"]

    def widen(data):
        data["devices"]["MF"]["w_um"] = width + 4
    wider = schematic.netlist(_sizes(tmp_path, widen), tmp_path / "wider", schematics, benches)

    before = plan[0].read_text().splitlines()
    after = wider[0].read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert len(changed) == 1
    assert changed[0][0].startswith("XMF ") and f" w={width:g}u " in changed[0][0]
    assert changed[0][1].startswith("XMF ") and f" w={width + 4:g}u " in changed[0][1]
    assert [path.name for path in plan[:4]] == ["aram_cell.spice", "aram_capunit.spice", "aram_array.spice",
                                                "aram8.spice"]
    assert plan[1].read_text() == wider[1].read_text()
    assert plan[2].read_text() == wider[2].read_text()
    # the block netlist carries its own copy of aram_cell, and only its MF moves
    block = [(old, new) for old, new in zip(plan[3].read_text().splitlines(), wider[3].read_text().splitlines())
             if old != new]
    assert [old.split()[0] for old, _ in block] == ["XMF"] and block[0][1] == changed[0][1]

    assert re.search(rf"name=MF\n(.*\n)*?w={width + 4:g}u\n", (schematics / "aram_cell.sch").read_text())
    assert committed == {path.name: path.read_bytes() for path in SCHEMATICS.iterdir()}


# ------------------------------------------------------------------------------
# LVS netlists
# ------------------------------------------------------------------------------

def test_lvs_netlists_are_the_ngspice_ones_as_m_cards(tmp_path, schematics, benches):
    data = json.loads(SIZES.read_text())
    written = _netlist(SIZES, tmp_path / "netlist", schematics, benches)
    assert sorted(path.name for path in (tmp_path / "netlist" / "lvs").iterdir()) == \
        ["aram8.spice", "aram_array.spice", "aram_capunit.spice", "aram_cell.spice"]

    cell = written["lvs/aram_cell.spice"].read_text().splitlines()
    assert ".subckt aram_cell VIN WR SEL ST OUT VDD VSS" in cell
    devices = {line.split()[0]: line for line in cell if line[:1] in ("M", "X")}
    assert sorted(devices) == sorted(f"M{name}" for name in TERMINALS)
    for name, nets in TERMINALS.items():
        entry = data["devices"][name]
        assert devices[f"M{name}"] == (f"M{name} {nets} {entry['model']} w={entry['w_um']:g}u "
                                       f"l={entry['l_um']:g}u ng={entry['ng']} m=1"), name

    unit = written["lvs/aram_capunit.spice"].read_text().splitlines()
    assert ".subckt aram_capunit TOP BOT" in unit
    assert f"CC1 TOP BOT cap_cmim w={_side()}e-6 l={_side()}e-6 m=1" in unit

    # every card as in the ngspice netlist, with M or C in place of the X
    for name in ("aram_cell.spice", "aram_capunit.spice", "aram_array.spice", "aram8.spice"):
        ngspice, lvs = _cards(written[name]), _cards(written[f"lvs/{name}"])
        for card in lvs.values():
            if card[0] in ("M", "C"):
                assert ngspice["X" + card.split()[0][1:]][1:] == card[1:], card
            else:
                assert ngspice[card.split()[0]] == card
        assert len(lvs) == len(ngspice)

    block = _cards(written["lvs/aram8.spice"])
    for k in range(8):
        assert block[f"X{k}"] == f"X{k} VIN WR[{k}] SEL[{k}] ST[{k}] OUT VDD VSS aram_cell"
    assert not [card for card in block.values() if card[0] == "X" and " sg13_hv_" in card]


def test_lvs_netlist_of_x_calls_fails(tmp_path, schematics, benches, monkeypatch):
    xschem = schematic._run_xschem
    monkeypatch.setattr(schematic, "_run_xschem", lambda *args: xschem(*args[:4]))
    with pytest.raises(schematic.SchematicError, match=r"lvs/aram_cell.spice: unexpected line 'XMIP1 "):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


def test_block_lvs_netlist_of_x_calls_fails(tmp_path, schematics, benches):
    written = _netlist(SIZES, tmp_path / "netlist", schematics, benches)
    values, strips = _block_checks()
    with pytest.raises(schematic.SchematicError, match=r"'XMBR IBIAS .*' in aram8 must start with M"):
        schematic._check_block(written["aram8.spice"], values, strips, lvs=True)
    with pytest.raises(schematic.SchematicError, match=r"'MMBR IBIAS .*' in aram8 must start with X"):
        schematic._check_block(written["lvs/aram8.spice"], values, strips)


def test_ngspice_netlist_of_m_cards_fails(tmp_path, schematics, benches):
    written = _netlist(SIZES, tmp_path / "netlist", schematics, benches)
    values = schematic._unit_values(json.loads(SIZES.read_text())["storage"])
    with pytest.raises(schematic.SchematicError, match="unexpected line 'CC1 TOP BOT cap_cmim"):
        schematic._check_netlist(written["lvs/aram_capunit.spice"], "aram_capunit", values)


# ------------------------------------------------------------------------------
# block and benches
# ------------------------------------------------------------------------------

def test_block_netlist_connectivity(tmp_path, schematics, benches):
    data = json.loads(SIZES.read_text())
    block = _netlist(SIZES, tmp_path / "netlist", schematics, benches)["aram8.spice"]
    text = re.sub(r"\n\+\s*", " ", block.read_text())
    ports = "VIN OUT " + " ".join(f"WR[{k}]" for k in range(7, -1, -1)) + " " \
            + " ".join(f"SEL[{k}]" for k in range(7, -1, -1)) + " IBIAS VDD VSS"
    assert f".subckt aram8 {ports}\n" in text

    cards = _cards(block)
    for k in range(8):
        assert cards[f"X{k}"] == f"X{k} VIN WR[{k}] SEL[{k}] ST[{k}] OUT VDD VSS aram_cell"
    assert cards["XA"] == "XA " + " ".join(f"ST[{k}]" for k in range(7, -1, -1)) + " VSS aram_array"
    blocks = schematic._subckts(block)
    assert not [card for card in blocks["aram8"][1:] if card[-1] == "aram_capunit"]
    units = [card[1:] for card in blocks["aram_array"][1:] if card[-1] == "aram_capunit"]
    for k in range(8):
        assert units.count([f"ST[{k}]", "VSS", "aram_capunit"]) == data["storage"]["units_per_cell"]
    assert len(units) == 8 * data["storage"]["units_per_cell"]

    mirror = data["devices"]["MBO"]
    size = f"w={mirror['w_um']:g}u l={mirror['l_um']:g}u ng={mirror['ng']} m=1"
    assert cards["XMBR"] == f"XMBR IBIAS IBIAS VDD VDD sg13_hv_pmos {size}"
    outputs = sorted(name for name in cards if name.startswith("XMBO"))
    assert outputs == [f"XMBO{unit + 1}" for unit in range(mirror["units"])]
    for name in outputs:
        assert cards[name] == f"{name} OUT IBIAS VDD VDD sg13_hv_pmos {size}"


def test_one_changed_mirror_width_changes_one_device(tmp_path, schematics, benches):
    plan = _netlist(SIZES, tmp_path / "plan", schematics, benches)["aram8.spice"]
    width = json.loads(SIZES.read_text())["devices"]["MBR"]["w_um"]

    def widen(data):
        data["devices"]["MBR"]["w_um"] = width + 10
    wider = _netlist(_sizes(tmp_path, widen), tmp_path / "wider", schematics, benches)["aram8.spice"]

    before, after = _cards(plan), _cards(wider)
    changed = sorted(name for name in before if before[name] != after.get(name))
    assert changed == ["XMBR"]
    assert f" w={width + 10:g}u " in after["XMBR"]
    assert set(before) == set(after)


def test_bench_values_follow_the_sizes_file(tmp_path, schematics, benches):
    data = json.loads(SIZES.read_text())
    well = max(corner["c_well_ff"] for corner in data["corners"].values())
    _netlist(SIZES, tmp_path / "plan", schematics, benches)
    plan = {deck.name: _cards(deck) for deck in benches.glob("*.sp")}
    assert len(plan) == 9
    for cards in plan.values():
        assert cards["CWELL"].split()[1:] == ["out", "0", f"{well:g}f"]
        assert cards["CL"].split()[3] == f"{data['block']['load_pf']:g}p"
        assert cards["IBIAS"].split()[3] == f"{data['block']['ibias_ua']:g}u"

    def heavier(data):
        data["block"]["load_pf"] = 3.0
    _netlist(_sizes(tmp_path, heavier), tmp_path / "heavier", schematics, benches)
    for deck in benches.glob("*.sp"):
        after = _cards(deck)
        changed = sorted(name for name in plan[deck.name] if plan[deck.name][name] != after[name])
        assert changed == ["CL"] and after["CL"].split()[3] == "3p", deck.name


def test_committed_benches_hold_the_committed_values(tmp_path, schematics, benches):
    _netlist(SIZES, tmp_path / "netlist", schematics, benches)
    for deck in BENCHES.glob("*.sp"):
        assert (benches / deck.name).read_text() == deck.read_text(), deck.name


# ------------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_sizes_file_fails(tmp_path, schematics, benches):
    with pytest.raises(design.DesignError, match="not found"):
        schematic.netlist(tmp_path / "none.json", tmp_path / "netlist", schematics, benches)


def test_garbled_sizes_file_fails(tmp_path, schematics, benches):
    with pytest.raises(design.DesignError, match="not valid JSON"):
        schematic.netlist(CASES / "sizes_garbled.json", tmp_path / "netlist", schematics, benches)


def test_nokit_fails(tmp_path, schematics, benches):
    with pytest.raises(kit.KitError, match="nokit"):
        schematic.netlist(CASES / "sizes_nokit.json", tmp_path / "netlist", schematics, benches)


def test_repeated_cell_device_fails(tmp_path, schematics, benches):
    def repeat(data):
        data["devices"]["MS"]["units"] = 2
    with pytest.raises(design.DesignError, match="MS.units"):
        schematic.netlist(_sizes(tmp_path, repeat), tmp_path / "netlist", schematics, benches)


def test_missing_instance_fails(tmp_path, schematics, benches):
    path = schematics / "aram_cell.sch"
    path.write_text(path.read_text().replace("name=MS\n", "name=MS2\n"))
    with pytest.raises(schematic.SchematicError, match="no instance MS"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


# ------------------------------------------------------------------------------
# xschem missing or failing
# ------------------------------------------------------------------------------

def test_xschem_missing_fails(tmp_path, schematics, benches, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="xschem is not on PATH"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


def test_failing_xschem_fails(tmp_path, schematics, benches, monkeypatch):
    _fake_xschem(tmp_path, monkeypatch, FAILING_XSCHEM)
    with pytest.raises(schematic.SchematicError, match="exit code 3.*no such symbol"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


def test_netlist_without_subckt_fails(tmp_path, schematics, benches, monkeypatch):
    _fake_xschem(tmp_path, monkeypatch, EMPTY_XSCHEM)
    with pytest.raises(schematic.SchematicError, match="no .subckt"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


def test_bench_without_load_fails(tmp_path, schematics, benches):
    deck = benches / "settle.sp"
    deck.write_text(deck.read_text().replace("CWELL out", "* CWELL out"))
    with pytest.raises(schematic.SchematicError, match="settle.sp must hold CWELL once, found 0"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


def test_sizes_without_well_fails(tmp_path, schematics, benches):
    def drop(data):
        del data["corners"]["ff_hot"]["c_well_ff"]
    with pytest.raises(design.DesignError, match="c_well_ff"):
        schematic.netlist(_sizes(tmp_path, drop), tmp_path / "netlist", schematics, benches)


def test_block_cell_on_wrong_select_fails(tmp_path, schematics, benches):
    path = schematics / "aram8.sch"
    path.write_text(path.read_text().replace("lab=SEL[3]}", "lab=SEL[4]}", 1))
    with pytest.raises(schematic.SchematicError, match="eight cells X0 to X7 at X3"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


def test_block_without_array_fails(tmp_path, schematics, benches):
    path = schematics / "aram8.sch"
    text = path.read_text()
    path.write_text(re.sub(r"^C \{aram_array\.sym\} .*\n", "", text, count=1, flags=re.M))
    assert "aram_array.sym" not in path.read_text()
    with pytest.raises(schematic.SchematicError, match=r"aram8.spice defines \['aram8', 'aram_cell'\], expected"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


def test_block_array_on_reversed_storage_nets_fails(tmp_path, schematics, benches):
    path = schematics / "aram8.sch"
    path.write_text(path.read_text().replace("lab=ST[7:0]}", "lab=ST[0:7]}", 1))
    with pytest.raises(schematic.SchematicError, match=r"one aram_array XA on ST\[7\] .* found XA on ST\[0\] ST\[1\] "):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


def _block_netlist(tmp_path, schematics, benches, edit) -> Path:
    """The block netlist from the committed sizes, its text changed by edit."""
    written = _netlist(SIZES, tmp_path / "netlist", schematics, benches)
    path = tmp_path / "edited.spice"
    text = written["aram8.spice"].read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    return path


@pytest.mark.parametrize("card, message", [
    ("", r"must hold one aram_array XA on .*, found none"),
    ("XA ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VDD aram_array", r"found XA on .* ST\[0\] VDD"),
    ("XA ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] aram_array", r"found XA on ST\[7\] .* ST\[0\]$"),
    ("XA ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS aram_array\n"
     "XB ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS aram_array", r"found XA on .*; XB on "),
    ("XA ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS aram_capunit", r"unexpected card 'XA ST\[7\]"),
])
def test_block_array_card_must_be_xa_on_the_storage_nets(tmp_path, schematics, benches, card, message):
    line = "XA ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS aram_array\n"
    path = _block_netlist(tmp_path, schematics, benches, lambda text: text.replace(line, card and card + "\n"))
    with pytest.raises(schematic.SchematicError, match=message):
        schematic._check_block(path, *_block_checks())


def test_block_array_with_one_unit_on_a_cell_fails(tmp_path, schematics, benches):
    path = _block_netlist(tmp_path, schematics, benches,
                          lambda text: text.replace("XC5B ST[5] VSS aram_capunit", "XC5B ST[6] VSS aram_capunit"))
    with pytest.raises(schematic.SchematicError, match=r"edited.spice: ST\[5\] holds 1 storage units, expected 2"):
        schematic._check_block(path, *_block_checks())


def test_block_without_array_subckt_fails(tmp_path, schematics, benches):
    def drop(text):
        start = text.index(".subckt aram_array ")
        return text[:start] + text[text.index(".ends", start) + len(".ends"):]
    path = _block_netlist(tmp_path, schematics, benches, drop)
    with pytest.raises(schematic.SchematicError, match=r"defines \['aram8', 'aram_capunit', 'aram_cell'\]"):
        schematic._check_block(path, *_block_checks())


def test_block_netlist_cut_short_fails(tmp_path, schematics, benches):
    path = _block_netlist(tmp_path, schematics, benches, lambda text: text[:text.index("XC3A ")])
    with pytest.raises(schematic.SchematicError, match=r".subckt aram_array has no .ends"):
        schematic._check_block(path, *_block_checks())


def test_block_netlist_missing_or_not_text_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match=r"netlist .*none.spice not found"):
        schematic._check_block(tmp_path / "none.spice", *_block_checks())
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe\x00")
    with pytest.raises(schematic.SchematicError, match="binary.spice is not a text netlist"):
        schematic._check_block(path, *_block_checks())


def test_block_netlist_of_garbled_lines_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("XA ST[7] VSS aram_array\n.subckt aram8 VIN\n.ends\n")
    with pytest.raises(schematic.SchematicError, match=r"'XA ST\[7\] VSS aram_array' lies outside every .subckt"):
        schematic._check_block(path, *_block_checks())


@pytest.mark.parametrize("units", [3, 5, 6])
def test_mirror_output_units_follow_the_sizes_file(tmp_path, schematics, benches, units):
    def count(data):
        data["devices"]["MBO"]["units"] = units
    block = _netlist(_sizes(tmp_path, count), tmp_path / "netlist", schematics, benches)["aram8.spice"]
    cards = _cards(block)
    outputs = sorted(name for name in cards if name.startswith("XMBO"))
    assert outputs == sorted(f"XMBO{unit + 1}" for unit in range(units))
    for name in outputs:
        assert cards[name].split()[1:5] == ["OUT", "IBIAS", "VDD", "VDD"]


def test_mirror_units_back_to_the_drawn_count_restore_the_schematic(tmp_path):
    path = tmp_path / "aram8.sch"
    shutil.copy(SCHEMATICS / "aram8.sch", path)
    drawn = path.read_text().count("name=MBO")
    schematic._mirror_units(path, drawn + 2)
    assert path.read_text().count("name=MBO") == drawn + 2
    schematic._mirror_units(path, drawn)
    assert path.read_text() == (SCHEMATICS / "aram8.sch").read_text()


def test_mirror_unit_without_its_pins_fails(tmp_path):
    path = tmp_path / "aram8.sch"
    text = (SCHEMATICS / "aram8.sch").read_text()
    unit = re.search(r"name=MBO2\n.*?\n\}\n", text, re.S).end()
    pin = text.index("\n", unit)
    path.write_text(text[:unit] + text[pin + 1:])
    with pytest.raises(schematic.SchematicError, match="MBO2 has 3 pins"):
        schematic._mirror_units(path, 6)


# ------------------------------------------------------------------------------
# symbols
# ------------------------------------------------------------------------------

def _expanded(pin: str) -> list[str]:
    bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", pin)
    if not bus:
        return [pin]
    high, low = int(bus[2]), int(bus[3])
    return [f"{bus[1]}[{k}]" for k in range(high, low - 1, -1)]


@pytest.mark.parametrize("cell", ["aram8", "aram_cell", "aram_capunit", "aram_array"])
def test_symbol_pins_are_the_ports(cell):
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=\w+\}$", (SCHEMATICS / f"{cell}.sym").read_text(), re.M)
    assert [net for pin in pins for net in _expanded(pin)] == schematic.PORTS[cell].split()


# ------------------------------------------------------------------------------
# capacitor array
# ------------------------------------------------------------------------------

def test_array_netlist_holds_two_units_a_cell_and_the_strips(tmp_path, schematics, benches):
    from arasize.layout import array
    written = _netlist(SIZES, tmp_path / "netlist", schematics, benches)
    for name, prefix in (("aram_array.spice", "X"), ("lvs/aram_array.spice", "C")):
        blocks = schematic._subckts(written[name])
        ports, *cards = blocks["aram_array"]
        assert " ".join(ports) == schematic.PORTS["aram_array"]
        units = [card for card in cards if card[-1] == "aram_capunit"]
        assert sorted(card[1] for card in units) == sorted(f"ST[{k}]" for k in range(8) for _ in range(2))
        strips = {card[0]: card for card in cards if card[-1] != "aram_capunit"}
        expected = array.strip_sizes(design.load(SIZES))
        assert len(strips) == len(expected) == 44
        for strip, (width, length) in expected.items():
            card = strips[prefix + "CD" + strip.upper()]
            assert card[1:4] == ["VSS", "VSS", "cap_cmim"]
            assert f"w={schematic._number(width)}e-6" in card and f"l={schematic._number(length)}e-6" in card


def test_array_strips_follow_the_unit(tmp_path, schematics, benches):
    def halve(data):
        data["storage"]["unit_pf"] /= 2
        data["storage"]["cs_pf"] /= 2
    written = _netlist(_sizes(tmp_path, halve), tmp_path / "netlist", schematics, benches)
    cards = _cards(written["aram_array.spice"])
    full = _cards(_netlist(SIZES, tmp_path / "full", schematics, benches)["aram_array.spice"])
    assert cards["XCDBOTTOM"] != full["XCDBOTTOM"]
    assert cards["XCDV00"] != full["XCDV00"]


def test_array_cell_with_one_unit_fails(tmp_path, schematics, benches):
    path = schematics / "aram_array.sch"
    lines = path.read_text().splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.rstrip().endswith("{name=XC5B}"):
            assert "lab=ST[5]}" in lines[index + 1]
            lines[index + 1] = lines[index + 1].replace("lab=ST[5]}", "lab=ST[6]}")
    path.write_text("".join(lines))
    with pytest.raises(schematic.SchematicError, match=r"ST\[5\] holds 1 storage units, expected 2"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)


def test_array_strip_off_vss_fails(tmp_path, schematics, benches):
    path = schematics / "aram_array.sch"
    text = path.read_text()
    start = text.index("{name=CDV21")
    pin = text.index("lab=VSS}", start)
    path.write_text(text[:pin] + "lab=ST[2]}" + text[pin + len("lab=VSS}"):])
    with pytest.raises(schematic.SchematicError, match=r"dummy strip CDV21 is on"):
        schematic.netlist(SIZES, tmp_path / "netlist", schematics, benches)
