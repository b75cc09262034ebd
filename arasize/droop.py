# ==============================================================================
# droop.py   droop of an extracted netlist in both model modes
# ==============================================================================

import datetime
import re
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from arasize import coupling, junctions, measure, spice
from arasize.kit import KitError
from arasize.writeread import _table, revision, spec_row

DECK    = Path("benches/droop.sp")
NETLIST = Path("build/extracted/aram8.spice")
DRAWN   = Path("build/gds/aram_cell.gds")
RUNS    = Path("build/droop")
REPORT  = Path("doc/reports/droop.rst")
FIGURES = Path("doc/reports/droop.csv")
ROW     = "droop"
BLOCK   = "aram8"

# pre_layout of each mode; the kit's hv models default to the pre-layout one
MODES   = {"pre": 1, "post": 0}
TITLES  = {"pre": "pre-layout", "post": "post-layout"}
MOS     = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
STORAGE = re.compile(r"st(\[\d+\])?", re.IGNORECASE)
TERMINALS = {"d": ("ad", "pd"), "s": ("as", "ps")}
AREAS     = ("drawn", "written")
# a drawn area replaces the extracted one where the two differ by more than this
AREA_TOLERANCE = 0.10


class DroopError(KitError):
    pass


# ------------------------------------------------------------------------------
# netlist cards
# ------------------------------------------------------------------------------

@dataclass
class Card:
    lines: list[int]                    # indices of its physical lines
    words: list[str]
    model: str = ""
    nodes: list[str] = field(default_factory=list)
    params: dict = field(default_factory=dict)


def _value(text: str, where: str) -> float:
    value = coupling._value(text)
    if value is None:
        raise DroopError(f"{where}: {text!r} is not a number")
    return value


def cards(lines: list[str], path) -> list[Card]:
    """The MOS cards of the kit's models, with their physical lines."""
    found, current = [], None
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise DroopError(f"{path} line {number + 1}: continuation with no card before it")
            current.lines.append(number)
            current.words += stripped[1:].split()
            continue
        current = Card([number], stripped.split())
        found.append(current)

    devices = []
    for card in found:
        kind = card.words[0][0].lower()
        if kind not in "xm":
            continue
        nodes = [word for word in card.words[1:] if "=" not in word]
        if kind == "m" and len(nodes) >= 5:
            card.nodes, card.model = nodes[:4], nodes[4].lower()
        elif kind == "x" and nodes:
            card.nodes, card.model = nodes[:-1], nodes[-1].lower()
        if card.model not in MOS:
            continue
        where = f"{path} line {card.lines[0] + 1}"
        if len(card.nodes) != 4:
            raise DroopError(f"{where}: {card.words[0]} has {len(card.nodes)} nodes, a MOS has four")
        for word in card.words[1:]:
            if "=" in word:
                key, _, text = word.partition("=")
                if not key or not text:
                    raise DroopError(f"{where}: parameter {word!r} is garbled")
                card.params[key.lower()] = text
        devices.append(card)
    return devices


def _set(lines: list[str], card: Card, key: str, text: str):
    """Replace one parameter of a card where it stands, or add it at the card's end."""
    pattern = re.compile(rf"(?<=\s){re.escape(key)}=\S+", re.IGNORECASE)
    for number in card.lines:
        replaced, count = pattern.subn(f"{key}={text}", lines[number])
        if count:
            lines[number] = replaced
            return
    lines[card.lines[-1]] = lines[card.lines[-1]].rstrip() + f" {key}={text}"


def _read(path) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise DroopError(f"netlist {path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise DroopError(f"netlist {path} is not text") from None
    if not re.search(rf"^\s*\.subckt\s+{BLOCK}\s", text, re.IGNORECASE | re.MULTILINE):
        raise DroopError(f"netlist {path} holds no .subckt {BLOCK}")
    return text.splitlines()


# ------------------------------------------------------------------------------
# junctions on the storage nets
# ------------------------------------------------------------------------------

@dataclass
class Terminal:
    card: Card
    side: str            # d or s
    net: str
    device: str          # nmos or pmos
    width_um: float
    area_um2: float
    perimeter_um: float
    drawn: junctions.Junction | None = None

    @property
    def differs(self) -> bool:
        return bool(_apart(self.area_um2, self.drawn.area_um2)
                or _apart(self.perimeter_um, self.drawn.perimeter_um))


def _apart(extracted: float, drawn: float) -> bool:
    return abs(extracted - drawn) > AREA_TOLERANCE * drawn


def storage_terminals(devices: list[Card], path) -> list[Terminal]:
    """Every source or drain of a MOS on a storage net, as the netlist gives it."""
    found = []
    for card in devices:
        where = f"{path} line {card.lines[0] + 1}"
        for side, node in zip("ds", (card.nodes[0], card.nodes[2])):
            if not STORAGE.fullmatch(node):
                continue
            area_key, perimeter_key = TERMINALS[side]
            values = {}
            for key in ("w", area_key, perimeter_key):
                if key not in card.params:
                    raise DroopError(f"{where}: {card.words[0]} on {node} has no {key}")
                values[key] = _value(card.params[key], where)
            found.append(Terminal(card, side, node.lower(), card.model.split("_")[-1], values["w"] * 1e6,
                                  values[area_key] * 1e12, values[perimeter_key] * 1e6))
    return found


def match(terminals: list[Terminal], drawn: list[junctions.Junction], path) -> dict[str, list[Terminal]]:
    """Pair each storage net's terminals with the drawn islands of one cell, by kind and width."""
    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    if not nets:
        raise DroopError(f"{path} holds no MOS source or drain on a storage net (ST or ST[k])")

    def key(device, width):
        return device, round(width, 3)

    wanted = sorted(key(item.device, item.width_um) for item in drawn)
    for net, found in nets.items():
        held = sorted(key(item.device, item.width_um) for item in found)
        if held != wanted:
            raise DroopError(f"{path}: the terminals on {net} ({_listed(held)}) are not the drawn islands "
                             f"on ST ({_listed(wanted)})")
        free = list(drawn)
        for terminal in sorted(found, key=lambda item: -item.area_um2):
            options = [item for item in free if key(item.device, item.width_um) == key(terminal.device,
                                                                                        terminal.width_um)]
            best = min(options, key=lambda item: abs(item.area_um2 - terminal.area_um2))
            terminal.drawn = best
            free.remove(best)
    return nets


def _listed(keys) -> str:
    return ", ".join(f"{device} {width:g} um" for device, width in keys)


# ------------------------------------------------------------------------------
# rewrite
# ------------------------------------------------------------------------------

def rewrite(lines: list[str], devices: list[Card], mode: str, drawn: list[Terminal] = ()) -> list[str]:
    """The netlist with pre_layout of the mode on every MOS, and drawn areas where given."""
    if mode not in MODES:
        raise DroopError(f"model mode {mode!r} is not one of {', '.join(MODES)}")
    if not devices:
        raise DroopError("the netlist holds no MOS of the kit's models")
    lines = list(lines)
    for card in devices:
        _set(lines, card, "pre_layout", str(MODES[mode]))
    for terminal in drawn:
        area_key, perimeter_key = TERMINALS[terminal.side]
        _set(lines, terminal.card, area_key, f"{terminal.drawn.area_um2:.6g}p")
        _set(lines, terminal.card, perimeter_key, f"{terminal.drawn.perimeter_um:.6g}u")

    # The kit's subcircuit takes its default areas for both sides whenever as is zero, so a
    # drawn drain area beside a source written as zero would never reach the model.
    for card in {id(terminal.card): terminal.card for terminal in drawn}.values():
        sides = {terminal.side for terminal in drawn if terminal.card is card}
        source = card.params.get("as", "0") if "s" not in sides else "1"
        if "d" in sides and _value(source, card.words[0]) <= 1e-50:
            raise DroopError(f"{card.words[0]}: its drain on {card.nodes[0]} takes a drawn area, but its source "
                             f"area is as={source}, for which the kit's model uses its default areas on both sides")
    return lines


# ------------------------------------------------------------------------------
# limits row
# ------------------------------------------------------------------------------

def row(limits=spice.LIMITS) -> tuple[float, list[spice.Corner]]:
    """Limit of the droop row and its corners at the row's temperatures."""
    entry, limit, names = spec_row(limits, ROW, DroopError)
    known = spice.corners(limits)
    temps = (entry.get("at") or {}).get("temp")
    if temps is None:
        return limit, [known[name] for name in names]
    if not isinstance(temps, list) or not temps or not all(
            isinstance(temp, (int, float)) and not isinstance(temp, bool) for temp in temps):
        raise DroopError(f"limits file {limits}: row {ROW} has a temperature list that is not numbers")
    found = []
    for name in names:
        for temp in temps:
            corner = known[name]
            found.append(spice.Corner(corner.name if len(temps) == 1 else f"{corner.name}_{temp:g}",
                                      corner.process, corner.cap, float(temp), corner.vdd))
    return limit, found


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    corner: str
    temp: float
    mode: str
    figures: dict

    @property
    def droop_mv(self) -> float:
        return self.figures["droop_mv"]


@dataclass
class Study:
    netlist: Path
    limit: float
    results: list[Result]
    terminals: dict[str, list[Terminal]]
    areas: str               # drawn, extracted or written
    seconds: float = 0.0
    workers: int = 1

    def worst(self, mode: str) -> Result:
        chosen = [result for result in self.results if result.mode == mode]
        if not chosen:
            raise DroopError(f"no {TITLES[mode]} run")
        return max(chosen, key=lambda result: result.droop_mv)

    @property
    def design(self) -> Result:
        """The larger of the two modes' worst figures."""
        return max((self.worst(mode) for mode in MODES), key=lambda result: result.droop_mv)

    @property
    def holds(self) -> bool:
        return self.design.droop_mv <= self.limit


def result(corner: str, temp: float, mode: str, values: dict, folder: Path) -> Result:
    try:
        figures = measure.droop(values)
    except measure.MeasureError as error:
        raise DroopError(f"{corner} {TITLES[mode]}: {error}, run kept in {folder}") from None
    return Result(corner, temp, mode, figures)


def run_one(corner: spice.Corner, mode: str, deck: str, option_text: str, netlist: Path,
            folder: Path) -> Result:
    values = spice.run(spice.render(deck, spice.header(corner, option_text, [netlist])), folder)
    return result(corner.name, corner.temp, mode, values, folder)


def prepare(netlist, drawn_gds, folder, areas: str = "drawn") -> tuple[dict[str, Path], dict, str]:
    """Write the netlist in each mode into the run folder.

    With areas "drawn" the storage nets' terminals are paired with the drawn islands, and the
    drawn figures replace the extracted ones where they differ; with "written" the netlist's
    own figures, or the model's defaults where it gives none, are simulated unpaired."""
    if areas not in AREAS:
        raise DroopError(f"areas must be one of {', '.join(AREAS)}, not {areas!r}")
    netlist, folder = Path(netlist), Path(folder)
    text = _read(netlist)
    devices = cards(text, netlist)
    if not devices:
        raise DroopError(f"netlist {netlist} holds no MOS of the kit's models")
    nets, replaced, used = {}, [], "written"
    if areas == "drawn":
        drawn = junctions.of_gds(drawn_gds, "ST")
        nets = match(storage_terminals(devices, netlist), drawn, netlist)
        replaced = [terminal for found in nets.values() for terminal in found if terminal.differs]
        used = "drawn" if replaced else "extracted"

    written = {}
    for mode in MODES:
        path = folder / f"{netlist.stem}_{mode}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(rewrite(text, devices, mode, replaced)) + "\n")
        written[mode] = path
    return written, nets, used


def run(netlist=NETLIST, drawn_gds=DRAWN, deck=DECK, folder=RUNS, workers=2, limits=spice.LIMITS,
        areas: str = "drawn") -> Study:
    deck = Path(deck)
    if not deck.is_file():
        raise DroopError(f"deck {deck} not found")
    if workers < 1:
        raise DroopError(f"--workers must be at least 1, not {workers}")
    limit, corners = row(limits)
    option_text = spice.options(limits)
    folder = Path(folder)
    written, nets, used = prepare(netlist, drawn_gds, folder / "netlists", areas)

    text = deck.read_text()
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_one, corner, mode, text, option_text, written[mode],
                            folder / f"{corner.name}_{mode}") for corner in corners for mode in MODES]
        results = [job.result() for job in jobs]
    return Study(Path(netlist), limit, results, nets, used, time.monotonic() - start, workers)


# ------------------------------------------------------------------------------
# log and report
# ------------------------------------------------------------------------------

def log_lines(study: Study) -> list[str]:
    found = [f"{'corner':<10} {'temp':>5}  {'post-layout mV':>14}  {'pre-layout mV':>13}"]
    by = {(result.corner, result.mode): result for result in study.results}
    for corner in dict.fromkeys(result.corner for result in study.results):
        post, pre = by[(corner, "post")], by[(corner, "pre")]
        found.append(f"{corner:<10} {pre.temp:>5g}  {post.droop_mv:>14.3f}  {pre.droop_mv:>13.3f}")
    for mode in ("post", "pre"):
        worst = study.worst(mode)
        found.append(f"worst {TITLES[mode]}: {worst.droop_mv:.3f} mV at {worst.corner}")
    design = study.design
    found.append(f"areas on the storage nets: {study.areas}")
    found.append(f"{len(study.results)} ngspice runs in {study.seconds:.0f} s, {study.workers} at a time")
    found.append(f"design figure: {design.droop_mv:.3f} mV at {design.corner} ({TITLES[design.mode]} mode), "
                 f"limit {study.limit:g} mV")
    found.append("DROOP PASS" if study.holds else "DROOP FAIL")
    return found


def figures_csv(study: Study, when: str) -> str:
    head = [f"# generated by make check-droop (arasize droop) on {when} at {revision()}; do not edit",
            f"# droop in mV over 1 ms, {study.netlist}, areas on the storage nets {study.areas}",
            "corner,temp_c,mode,droop_mv,droop_low_mv,droop_high_mv"]
    body = [f"{result.corner},{result.temp:g},{TITLES[result.mode]},{result.droop_mv:.4f},"
            f"{result.figures['droop_low_mv']:.4f},{result.figures['droop_high_mv']:.4f}"
            for result in study.results]
    return "\n".join(head + body) + "\n"


def _junction_rows(study: Study) -> tuple[str, list[tuple]]:
    net = sorted(study.terminals)[0]
    rows = []
    for terminal in sorted(study.terminals[net], key=lambda item: (item.device, -item.width_um, item.area_um2)):
        rows.append((terminal.card.words[0], terminal.side, terminal.device, f"{terminal.width_um:g}",
                     f"{terminal.drawn.area_um2:.4f}", f"{terminal.area_um2:.4f}",
                     f"{terminal.drawn.perimeter_um:.3f}", f"{terminal.perimeter_um:.3f}",
                     "drawn" if terminal.differs else "extracted"))
    return net, rows


def _wrap(text: str) -> list[str]:
    return textwrap.wrap(text, 78, break_on_hyphens=False)


def report(study: Study, when: str) -> str:
    by = {(result.corner, result.mode): result for result in study.results}
    rows = []
    for corner in dict.fromkeys(result.corner for result in study.results):
        post, pre = by[(corner, "post")], by[(corner, "pre")]
        rows.append((corner, f"{pre.temp:g}", f"{post.figures['droop_low_mv']:.3f}",
                     f"{post.figures['droop_high_mv']:.3f}", f"{pre.figures['droop_low_mv']:.3f}",
                     f"{pre.figures['droop_high_mv']:.3f}"))
    design = study.design
    if study.terminals:
        net, junction_rows = _junction_rows(study)
    areas = ("Where an extracted area or perimeter lay more than 10 % from the drawn island's, "
             "the drawn one was written in its place on every storage net." if study.areas == "drawn" else
             "The extracted areas were simulated as written.")
    junction_text = [] if not study.terminals else [
        *_wrap(f"The table below pairs each source or drain on {net} with the island drawn in "
               f"aram_cell, areas in um2 and perimeters in um. {areas}"),
        "",
        *_table(("device", "side", "kind", "W (um)", "drawn A", "extracted A", "drawn P", "extracted P",
                 "simulated"), junction_rows),
        "",
    ]
    verdict = (f"The design figure, the larger of the two modes, is {design.droop_mv:.3f} mV at "
               f"{design.corner} in the {TITLES[design.mode]} mode, against the {study.limit:g} mV limit, "
               + ("so the row is met." if study.holds else "so the row is missed."))
    title = "Droop in both model modes"
    text = [
        ".. " + "=" * 78,
        ".. droop.rst   droop of the extracted block in both model modes",
        ".. " + "=" * 78,
        "",
        ".. Generated by make check-droop (arasize droop); do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        "1 Results",
        "---------",
        "",
        "The droop testbench holds a 0.6 V sample with VIN at 2.4 V (low) and a 2.4 V",
        "sample with VIN at 0.6 V (high) for 1 ms, the held cell selected throughout.",
        "Extracted netlists carry pre_layout=0, in which the kit's hv PMOS model",
        "shortens its overlap and drops gate-induced drain leakage that the silicon",
        "has (design review, S7). The same netlist is therefore simulated with",
        "pre_layout=0 and with pre_layout=1 on every MOS. The table below gives the",
        "signed change of each read in mV.",
        "",
        *_table(("corner", "temp (C)", "post low", "post high", "pre low", "pre high"), rows),
        "",
        *_wrap(verdict),
        "",
        "2 Junctions on the storage nodes",
        "--------------------------------",
        "",
        *(junction_text if study.terminals else
          ["The source and drain areas were simulated as the netlist writes them, or at",
           "the model's defaults where it gives none, without pairing them with the drawing.", ""]),
        "3 Run",
        "-----",
        "",
        *_wrap(f"The figures come from make check-droop of {when} at {revision()}, on "
               f"{study.netlist} with the limits file's simulator options. Its {len(study.results)} ngspice "
               f"runs took {study.seconds:.0f} s, {study.workers} at a time, one thread each."),
        "",
    ]
    return "\n".join(text)


def write(study: Study, path=REPORT, figures=FIGURES) -> list[Path]:
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    written = []
    for target, text in ((path, report(study, when)), (figures, figures_csv(study, when))):
        if target is None:
            continue
        target = Path(target)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        written.append(target)
    return written
