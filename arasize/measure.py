# ==============================================================================
# measure.py   bench figures from ngspice logs and waveforms
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from arasize import spice
from arasize.kit import KitError

SAMPLE_S = 1e-6
BAND_V   = 1e-3
LEVELS   = 9
CELLS    = (0, 7)
MIN_ROWS = 100
LOG      = "run.log"
WAVEFORM = "settle.txt"
HEADER   = ("time", "v(out)")
BENCHES  = ("readback", "pedestal", "droop", "settle")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MeasureError(KitError):
    pass


# ------------------------------------------------------------------------------
# log values
# ------------------------------------------------------------------------------

def read_log(path) -> dict[str, float]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"log {path} not found")
    try:
        return spice.figures(path.read_text())
    except UnicodeDecodeError:
        raise MeasureError(f"log {path} is not text") from None
    except spice.SpiceError as error:
        raise MeasureError(f"log {path}: {error}") from None


def required(values: dict, names) -> list[float]:
    names = list(names)
    for name in names:
        if name not in values:
            raise MeasureError(f"the log holds no {name}")
    for name in names:
        if not math.isfinite(values[name]):
            raise MeasureError(f"the log holds {name} = {values[name]}, not a finite number")
    return [values[name] for name in names]


def series(values: dict, stem: str) -> list[float]:
    return required(values, (f"{stem}_{k}" for k in range(LEVELS)))


def gain_band(limits=spice.LIMITS, name: str = "gain") -> tuple[float, float]:
    try:
        data = spice.limits_file(limits)
    except KitError as error:
        raise MeasureError(str(error)) from None
    table = data.get("spec")
    if not isinstance(table, list):
        table = []
    rows = [row for row in table if isinstance(row, dict) and row.get("name") == name]
    if not rows:
        raise MeasureError(f"limits file {limits} has no [[spec]] row {name}")
    bounds = []
    for key in ("min", "max"):
        value = rows[0].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"limits file {limits}: row {name} has no numeric {key}")
        bounds.append(float(value))
    if bounds[0] >= bounds[1]:
        raise MeasureError(f"limits file {limits}: row {name} has min {bounds[0]:g} not below max {bounds[1]:g}")
    return bounds[0], bounds[1]


# ------------------------------------------------------------------------------
# readback
# ------------------------------------------------------------------------------

def endpoint_inl(levels, reads) -> tuple[float, float]:
    levels = np.asarray(levels, dtype=float)
    reads = np.asarray(reads, dtype=float)
    if levels.shape != reads.shape or levels.size < 2:
        raise MeasureError(f"{levels.size} levels against {reads.size} reads")
    span = levels[-1] - levels[0]
    if not span > 0:
        raise MeasureError(f"the last level {levels[-1]:g} V is not above the first {levels[0]:g} V")

    gain = (reads[-1] - reads[0]) / span
    line = reads[0] + gain * (levels - levels[0])
    return float(np.max(np.abs(reads - line))), float(gain)


def worst_gain(gains: dict, band) -> float:
    if not gains:
        raise MeasureError("no gain to pick from")
    low, high = band
    return min(gains.values(), key=lambda gain: min(gain - low, high - gain))


def readback(values: dict, limits=spice.LIMITS) -> dict[str, float]:
    levels = series(values, "vin")
    inl, gain = {}, {}
    for cell in CELLS:
        inl[cell], gain[cell] = endpoint_inl(levels, series(values, f"read_c{cell}"))
    band = gain_band(limits)

    figures = {f"inl_c{cell}_mv": 1000 * inl[cell] for cell in CELLS}
    figures |= {f"gain_c{cell}": gain[cell] for cell in CELLS}
    figures["inl_mv"] = 1000 * max(inl.values())
    figures["gain"] = worst_gain(gain, band)
    return figures


# ------------------------------------------------------------------------------
# pedestal and droop
# ------------------------------------------------------------------------------

def pedestal(values: dict) -> dict[str, float]:
    levels = series(values, "vin")
    tracked = series(values, "tracked")
    held = series(values, "held")
    if len(set(levels)) != LEVELS:
        raise MeasureError("vin_0 to vin_8 repeat a level, so the ends of the range are not known")

    steps = [1000 * (after - before) for after, before in zip(held, tracked)]
    lowest = min(range(LEVELS), key=levels.__getitem__)
    highest = max(range(LEVELS), key=levels.__getitem__)
    return {
        "variation_mv":   max(steps) - min(steps),
        "pedestal_06_mv": steps[lowest],
        "pedestal_24_mv": steps[highest],
    }


def droop(values: dict) -> dict[str, float]:
    start_low, end_low, start_high, end_high = required(
        values, ("start_low", "end_low", "start_high", "end_high"))
    low = 1000 * (end_low - start_low)
    high = 1000 * (end_high - start_high)
    return {
        "droop_low_mv":  low,
        "droop_high_mv": high,
        "droop_mv":      max(abs(low), abs(high)),
    }


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------

def waveform(path) -> tuple[np.ndarray, np.ndarray]:
    """Time and v(out) columns of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform {path} not found")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: garbled, not text") from None
    if not lines:
        raise MeasureError(f"{path}:1: truncated, the file is empty")
    if tuple(lines[0].split()) != HEADER:
        raise MeasureError(f"{path}:1: garbled header '{lines[0].strip()}', expected '{' '.join(HEADER)}'")

    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}:{number}: garbled row '{line.strip()}', expected two numbers")
        time, value = float(fields[0]), float(fields[1])
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: garbled row '{line.strip()}', a number overflows")
        if times and time <= times[-1]:
            raise MeasureError(f"{path}:{number}: garbled, time {time:g} s does not follow {times[-1]:g} s")
        times.append(time)
        values.append(value)

    if len(times) < MIN_ROWS:
        raise MeasureError(f"{path}:{len(lines)}: truncated, {len(times)} rows where at least {MIN_ROWS} are expected")
    return np.array(times), np.array(values)


def settle_edge(times, values, select: float, final: float) -> tuple[float, float]:
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not times[0] <= select < final <= times[-1]:
        raise MeasureError(f"select at {select:g} s and settled point at {final:g} s do not lie in order "
                           f"within the waveform, {times[0]:g} s to {times[-1]:g} s")
    if select + SAMPLE_S > times[-1]:
        raise MeasureError(f"the waveform ends at {times[-1]:g} s, before {SAMPLE_S:g} s after the select at {select:g} s")

    settled = float(np.interp(final, times, values))
    error_v = abs(float(np.interp(select + SAMPLE_S, times, values)) - settled)

    # window from select to final
    inside = (times > select) & (times < final)
    window = np.concatenate(([select], times[inside], [final]))
    distance = np.abs(np.interp(window, times, values) - settled)
    outside = np.flatnonzero(distance >= BAND_V)
    if not outside.size:
        raise MeasureError(f"OUT never moves {1000 * BAND_V:g} mV from its settled value "
                           f"after the select at {select:g} s")

    # The distance is zero at the settled point itself, so a sample inside the band always follows.
    i = outside[-1]
    share = (distance[i] - BAND_V) / (distance[i] - distance[i + 1])
    crossing = window[i] + share * (window[i + 1] - window[i])
    return error_v, float(crossing - select)


def settle(values: dict, path) -> dict[str, float]:
    names = ("rise_select_s", "rise_final_s", "fall_select_s", "fall_final_s")
    times_s = dict(zip(names, required(values, names)))
    times, out = waveform(path)

    # coverage of the log's times
    for name, time in times_s.items():
        if time < times[0]:
            raise MeasureError(f"{path}:2: truncated, the waveform starts at {times[0]:g} s, after {name} = {time:g} s")
        if time > times[-1]:
            raise MeasureError(f"{path}:{len(times) + 1}: truncated, the waveform ends at {times[-1]:g} s, "
                               f"before {name} = {time:g} s")

    rise_v, rise_s = settle_edge(times, out, times_s["rise_select_s"], times_s["rise_final_s"])
    fall_v, fall_s = settle_edge(times, out, times_s["fall_select_s"], times_s["fall_final_s"])
    return {
        "rise_mv": 1000 * rise_v,
        "fall_mv": 1000 * fall_v,
        "rise_us": 1e6 * rise_s,
        "fall_us": 1e6 * fall_s,
    }


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def measure(bench: str, folder=None, log=None, limits=spice.LIMITS) -> dict[str, float]:
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")

    # run folder
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR") or None
    if folder is None and (log is None or bench == "settle"):
        raise MeasureError("SIGNOFF_DIR is not set and no --folder was given")
    if folder is not None and not Path(folder).is_dir():
        raise MeasureError(f"run folder {folder} not found")

    values = read_log(Path(log) if log is not None else Path(folder) / LOG)
    if bench == "readback":
        figures = readback(values, limits)
    elif bench == "pedestal":
        figures = pedestal(values)
    elif bench == "droop":
        figures = droop(values)
    else:
        figures = settle(values, Path(folder) / WAVEFORM)

    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"{bench} figure {bad[0]} came out as {figures[bad[0]]}")
    return figures


def main(argv=None) -> int:
    parser = _Parser(prog="python3 -m arasize.measure", description="figures of one sign-off bench run")
    parser.add_argument("bench", help=", ".join(BENCHES))
    parser.add_argument("--log", help=f"ngspice log, by default {LOG} in the run folder")
    parser.add_argument("--folder", help="run folder, by default $SIGNOFF_DIR")
    parser.add_argument("--limits", default=str(spice.LIMITS))
    try:
        args = parser.parse_args(argv)
        figures = measure(args.bench, args.folder, args.log, args.limits)
    except KitError as error:
        print(f"arasize: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
