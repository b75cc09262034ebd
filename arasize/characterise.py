# ==============================================================================
# characterise.py   device, leakage and capacitor tables per corner
# ==============================================================================

import math
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

from arasize import models, spice
from arasize.spice import Corner, SpiceError
from arasize.tables import MODES

OUT      = Path("tables")
RUNS     = Path("build/characterise")
COMMAND  = "arasize characterise"
HOT_C    = 85.0

# grid, set by counts
WIDTH_UM = 1.0
LENGTHS  = {"nmos": (0.45, 0.7, 1.0, 2.0, 4.0), "pmos": (0.4, 0.7, 1.0, 2.0, 4.0)}
VGS_STEP = 0.1
VDS      = (0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.3, 0.4, 1.0, 1.65, 3.3)
SOURCES  = (0.6, 1.5, 2.4)
VSB_VDS  = 0.1
LEVELS   = (0.6, 1.0, 1.5, 2.0, 2.4)
CAP_SIDES_UM = (10.0, 20.0)
STEP_UM  = 0.003           # length and width step either side, the kit's dl and dw sigma
EXTRA_AREA_UM2 = 1.0       # junction area and perimeter added to one terminal
EXTRA_PERIMETER_UM = 10.0

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
PRE_LAYOUT = {"pre": 1, "post": 0}
# PSP's cgg and cgd are intrinsic; cgsol and cgdol hold each side's overlap with its outer
# fringe, and the gate-bulk overlap is a linear charge of lp_cgbov, so the whole gate is
# cgg + cgsol + cgdol + lp_cgbov and the whole gate-drain coupling cgd + cgdol
OP_VARS = ("ids", "gm", "gds", "vth", "cgg", "cgsol", "cgdol", "lp_cgbov", "cgd")
# drawn length and width moved by STEP_UM either side, for the current's sensitivity to each
SHIFTS = (("l", -1), ("l", 1), ("w", -1), ("w", 1))
MOS_COLUMNS  = ("l_um", "vsb", "vds", "vgs", "id_w", "gm_id", "gds_id", "vth", "cgg_w", "cgd_w",
                "dlnid_dl", "dlnid_dw")
LEAK_COLUMNS = ("device", "mode", "l_um", "v_held", "v_in", "i_node_a")
CAP_COLUMNS  = ("cap", "area_f_um2", "perimeter_f_um")
UNITS = {
    "mos":     "l_um um; vsb, vds, vgs V as magnitudes (source at 0); id_w A/um; gm_id, gds_id 1/V; "
               f"vth V (model op value, magnitude); cgg_w F/um, the whole gate: intrinsic cgg, "
               f"both overlaps with their outer fringes and the gate-bulk overlap; cgd_w F/um, "
               f"gate to drain: intrinsic cgd and the drain overlap with its fringe; "
               f"dlnid_dl, dlnid_dw 1/um, d(ln ID)/dL and d(ln ID)/dW at fixed bias, "
               f"central differences over +-{STEP_UM * 1e3:g} nm; "
               f"W = {WIDTH_UM:g} um, ng = 1",
    "leakage": f"i_node_a A into the held node of a {WIDTH_UM:g} um wide switch, positive raises it; "
               "off: drain on the node, source on VIN, NMOS gate and body at 0, PMOS gate and well at VDD; "
               "dummy: source and drain on the node, gate on, body at its rail, v_in left empty; "
               "junction_area A/um2 and junction_perimeter A/um: the leakage of source junction area "
               "and perimeter beyond the kit's default (as = W * z1, ps = 2 * (W + z1)) of a device "
               "with source and drain on the node, gate off, body at its rail, from "
               f"+{EXTRA_AREA_UM2:g} um2 and +{EXTRA_PERIMETER_UM:g} um, v_in left empty",
    "cap":     "cap_cmim C = area_f_um2 * W * L + perimeter_f_um * 2 * (W + L), "
               f"from AC runs of {' and '.join(f'{s:g} um' for s in CAP_SIDES_UM)} squares at 1 MHz",
}


@dataclass(frozen=True)
class Job:
    corner: Corner
    kind: str            # mos, leakage or cap
    device: str = ""
    length: float = 0.0
    mode: str = ""       # model mode of a leakage job, pre or post

    @property
    def label(self) -> str:
        size = f"_l{self.length:g}" if self.length else ""
        kind = f"{self.kind}_{self.mode}" if self.mode else self.kind
        return f"{kind}_{self.device}{size}" if self.device else kind


# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------

def hot_name(corner: Corner) -> str:
    """Folder of the leakage table of a corner's process at 85 C."""
    return corner.name if corner.temp == HOT_C else f"{corner.process}_{HOT_C:g}"


def table_corners(limits=spice.LIMITS) -> dict[str, tuple[Corner, tuple[str, ...]]]:
    """Every table folder: its corner and the kinds of table it holds."""
    found = {}
    for corner in spice.corners(limits).values():
        found[corner.name] = (corner, ("mos", "leakage", "cap"))
    for corner in spice.corners(limits).values():
        name = hot_name(corner)
        if name in found:
            if found[name][0].process != corner.process:
                raise SpiceError(f"85 C leakage corner {name} clashes with a limits corner")
            continue
        found[name] = (replace(corner, name=name, temp=HOT_C), ("leakage",))
    return found


def jobs(limits=spice.LIMITS, only=()) -> list[Job]:
    table = table_corners(limits)
    unknown = [name for name in only if name not in table]
    if unknown:
        raise SpiceError(f"corner {unknown[0]} is not a table corner ({', '.join(table)})")
    found = []
    for name, (corner, kinds) in table.items():
        if only and name not in only:
            continue
        for device in ("nmos", "pmos"):
            for length in LENGTHS[device]:
                if "mos" in kinds:
                    found.append(Job(corner, "mos", device, length))
                found += [Job(corner, "leakage", device, length, mode) for mode in MODES]
        if "cap" in kinds:
            found.append(Job(corner, "cap"))
    return found


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def _op(device: str, name: str, var: str) -> str:
    return f"@n.{name}.n{MODELS[device]}[{var}]"


def _mos_biases(device: str, vdd: float) -> list[tuple[float, float]]:
    """(vsb, vds) of each instance: body on source at every VDS, body at its rail at low VDS."""
    biases = [(0.0, vds) for vds in VDS]
    levels = SOURCES if device == "nmos" else tuple(round(vdd - level, 6) for level in reversed(SOURCES))
    return biases + [(round(level, 6), VSB_VDS) for level in levels]


def mos_deck(job: Job) -> tuple[str, list[str]]:
    sign = 1 if job.device == "nmos" else -1
    vdd = job.corner.vdd
    lines = [f"* arasize characterise: {MODELS[job.device]} W={WIDTH_UM:g} um L={job.length:g} um, "
             f"VGS sweep at each VDS and source-body bias",
             "vg g 0 0"]
    saved = []
    for index, (vsb, vds) in enumerate(_mos_biases(job.device, vdd)):
        name = f"x{index}"
        lines += [f"vd{index} d{index} 0 {sign * vds:g}",
                  f"vb{index} b{index} 0 {-sign * vsb:g}",
                  f"{name} d{index} g 0 b{index} {MODELS[job.device]} w={WIDTH_UM:g}u l={job.length:g}u"]
        saved += [_op(job.device, name, var) for var in OP_VARS]
        for shift, (axis, side) in enumerate(SHIFTS):
            size = {"w": WIDTH_UM, "l": job.length}
            size[axis] = round(size[axis] + side * STEP_UM, 6)
            lines.append(f"{name}s{shift} d{index} g 0 b{index} {MODELS[job.device]} "
                         f"w={size['w']:g}u l={size['l']:g}u")
            saved.append(_op(job.device, f"{name}s{shift}", "ids"))
    steps = round(vdd / VGS_STEP)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "save " + " ".join(saved),
              f"dc vg 0 {sign * steps * VGS_STEP:g} {sign * VGS_STEP:g}",
              "wrdata data.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def junction_sizes(device: str) -> list[tuple[float, float]]:
    """(as um2, ps um) of the source of the base, area and perimeter instances."""
    area, perimeter = models.default_junction(device, WIDTH_UM)
    return [(area, perimeter), (area + EXTRA_AREA_UM2, perimeter),
            (area, perimeter + EXTRA_PERIMETER_UM)]


def leakage_deck(job: Job) -> tuple[str, list[str]]:
    vdd = job.corner.vdd
    model = MODELS[job.device]
    off, on, body = (0.0, vdd, 0.0) if job.device == "nmos" else (vdd, 0.0, vdd)
    mode = PRE_LAYOUT[job.mode]
    lines = [f"* arasize characterise: leakage into a held node, {model} W={WIDTH_UM:g} um L={job.length:g} um, "
             f"pre_layout={mode}",
             f"vgoff goff 0 {off:g}", f"vgon gon 0 {on:g}", f"vbody body 0 {body:g}"]
    saved = []
    size = f"w={WIDTH_UM:g}u l={job.length:g}u pre_layout={mode}"
    (area, perimeter), *_ = junctions = junction_sizes(job.device)
    for i, held in enumerate(LEVELS):
        for j, vin in enumerate(LEVELS):
            lines += [f"vh{i}{j} h{i}{j} 0 {held:g}", f"vi{i}{j} i{i}{j} 0 {vin:g}",
                      f"xo{i}{j} h{i}{j} goff i{i}{j} body {model} {size}"]
            saved.append(f"vh{i}{j}#branch")
        lines += [f"vd{i} d{i} 0 {held:g}", f"xd{i} d{i} gon d{i} body {model} {size}"]
        saved.append(f"vd{i}#branch")

        # Junction areas are written on every instance, because the kit takes its default
        # formula in place of all four whenever as is at or under 1e-50.
        for k, (source_area, source_perimeter) in enumerate(junctions):
            lines += [f"vj{i}{k} j{i}{k} 0 {held:g}",
                      f"xj{i}{k} j{i}{k} goff j{i}{k} body {model} {size} "
                      f"as={source_area:g}p ad={area:g}p ps={source_perimeter:g}u pd={perimeter:g}u"]
            saved.append(f"vj{i}{k}#branch")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "op", "wrdata data.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def cap_deck(job: Job) -> tuple[str, list[str]]:
    lines = ["* arasize characterise: cap_cmim squares, AC current at 1 MHz"]
    saved = []
    for index, side in enumerate(CAP_SIDES_UM):
        lines += [f"v{index} t{index} 0 dc 0 ac 1", f"x{index} t{index} 0 cap_cmim w={side:g}u l={side:g}u"]
        saved.append(f"c{index}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "ac lin 1 1meg 1meg"]
    lines += [f"let c{index} = -imag(v{index}#branch) / (2 * pi * 1e6)" for index in range(len(CAP_SIDES_UM))]
    lines += ["wrdata data.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


DECKS = {"mos": mos_deck, "leakage": leakage_deck, "cap": cap_deck}


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def read_data(path: Path, names: list[str]) -> list[list[float]]:
    """Rows of a wrdata file with one scale column; a missing, short or garbled file is an error."""
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}, run kept in {path.parent}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no data rows")
    header = lines[0]
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise SpiceError(f"{path} has columns {header[1:]}, expected {names}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SpiceError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path} line {number} is not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    return rows


def run_job(job: Job, option_text: str, runs: Path, decks=DECKS) -> list[tuple]:
    folder = runs / job.corner.name / job.label
    deck, names = decks[job.kind](job)
    spice.ngspice(spice.render(deck, spice.header(job.corner, option_text)), folder)
    data = read_data(folder / "data.txt", names)
    return RESULTS[job.kind](job, data, folder)


def _mos_rows(job: Job, data: list[list[float]], folder: Path) -> list[tuple]:
    rows = []
    biases = _mos_biases(job.device, job.corner.vdd)
    width = len(OP_VARS) + len(SHIFTS)
    for record in data:
        vgs = abs(record[0])
        for index, (vsb, vds) in enumerate(biases):
            values = record[1 + width * index: 1 + width * (index + 1)]
            ids, gm, gds, vth, cgg, cgsol, cgdol, cgbov, cgd = values[:len(OP_VARS)]
            shifted = dict(zip(SHIFTS, values[len(OP_VARS):]))
            for current in (ids, *shifted.values()):
                if not current > 0:
                    raise SpiceError(f"{job.label} at {job.corner.name}: drain current {current:g} A at "
                                     f"VGS {vgs:g} V is not positive, run kept in {folder}")
            slope = {axis: (math.log(shifted[(axis, 1)]) - math.log(shifted[(axis, -1)])) / (2 * STEP_UM)
                     for axis in ("l", "w")}
            rows.append((job.length, vsb, vds, round(vgs, 6), ids / WIDTH_UM, gm / ids, gds / ids,
                         abs(vth), (cgg + cgsol + cgdol + cgbov) / WIDTH_UM, (cgd + cgdol) / WIDTH_UM,
                         slope["l"], slope["w"]))
    return rows


def _leakage_rows(job: Job, data: list[list[float]], folder: Path) -> list[tuple]:
    if len(data) != 1:
        raise SpiceError(f"{job.label} at {job.corner.name}: op wrote {len(data)} rows, run kept in {folder}")
    values = iter(data[0][1:])
    rows = []
    for held in LEVELS:
        for vin in LEVELS:
            rows.append((job.device, "off", job.length, held, vin, next(values)))
        rows.append((job.device, "dummy", job.length, held, None, next(values)))
        base, area, perimeter = next(values), next(values), next(values)
        rows.append((job.device, "junction_area", job.length, held, None, (area - base) / EXTRA_AREA_UM2))
        rows.append((job.device, "junction_perimeter", job.length, held, None,
                     (perimeter - base) / EXTRA_PERIMETER_UM))
    return rows


def _cap_rows(job: Job, data: list[list[float]], folder: Path) -> list[tuple]:
    if len(data) != 1:
        raise SpiceError(f"cap at {job.corner.name}: AC wrote {len(data)} rows, run kept in {folder}")
    (small, large), (c_small, c_large) = CAP_SIDES_UM, data[0][1:]
    if not (0 < c_small < c_large):
        raise SpiceError(f"cap at {job.corner.name}: capacitances {c_small:g} F and {c_large:g} F "
                         f"do not grow with area, run kept in {folder}")
    # C = a s^2 + 4 p s for each side s
    area = (c_large / large - c_small / small) / (large - small)
    perimeter = (c_small - area * small**2) / (4 * small)
    return [(job.corner.cap, area, perimeter)]


RESULTS = {"mos": _mos_rows, "leakage": _leakage_rows, "cap": _cap_rows}


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def _field(value) -> str:
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    return f"{value:.6g}"


def write_table(path: Path, corner: Corner, kind: str, option_text: str,
                columns: tuple, rows: list[tuple], mode: str = ""):
    head = [
        f"# generated by `{COMMAND}` (arasize/characterise.py) from the kit's ngspice models; do not edit",
        f"# corner {corner.name}: cornerMOShv mos_{corner.process}, cornerCAP cap_{corner.cap}, "
        f"{corner.temp:g} C, VDD {corner.vdd:g} V; .option {option_text}",
    ]
    if mode:
        head.append(MODES[mode][1])
    head += [f"# {UNITS['mos' if kind in MODELS else kind]}", ",".join(columns)]
    body = [",".join(_field(value) for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(head + body) + "\n")


def characterise(out=OUT, runs=RUNS, workers: int | None = None, limits=spice.LIMITS,
                 only=(), echo=print, decks=DECKS) -> list[Path]:
    workers = (os.cpu_count() or 1) if workers is None else workers
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    option_text = spice.options(limits)
    todo = jobs(limits, only)
    runs, out = Path(runs), Path(out)
    results: dict[Job, list[tuple]] = {}
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        submitted = {pool.submit(run_job, job, option_text, runs, decks): job for job in todo}
        try:
            for future in as_completed(submitted):
                job = submitted[future]
                results[job] = future.result()
                echo(f"[{len(results)}/{len(todo)}] {job.corner.name} {job.label} "
                     f"({time.monotonic() - start:.1f} s)")
        except BaseException:
            for future in submitted:
                future.cancel()
            raise

    written = []
    for name, (corner, kinds) in table_corners(limits).items():
        if only and name not in only:
            continue
        folder = out / name
        if folder.exists():
            shutil.rmtree(folder)
        for device in MODELS:
            if "mos" in kinds:
                rows = [row for job in todo if job.corner.name == name and job.kind == "mos"
                        and job.device == device for row in results[job]]
                written.append(folder / f"{device}.csv")
                write_table(written[-1], corner, device, option_text, MOS_COLUMNS, rows)
        for mode, (file, _) in MODES.items():
            rows = [row for job in todo if job.corner.name == name and job.kind == "leakage"
                    and job.mode == mode for row in results[job]]
            written.append(folder / file)
            write_table(written[-1], corner, "leakage", option_text, LEAK_COLUMNS, rows, mode)
        if "cap" in kinds:
            rows = [row for job in todo if job.corner.name == name and job.kind == "cap"
                    for row in results[job]]
            written.append(folder / "cap.csv")
            write_table(written[-1], corner, "cap", option_text, CAP_COLUMNS, rows)
    return written
