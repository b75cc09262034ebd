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
BENCHES  = ("readback", "pedestal", "droop", "settle", "writeread", "crosstalk", "noise")

PATTERNS = ("background", "alternating")
ROUNDS   = 16
WORDS    = 8
GROUP_V  = 0.01

SINE      = "crosstalk.txt"
SINE_HEAD = ("time", "v(vin)", "out_ac")
ANALYSED  = 10
POINTS    = 200
HARMONICS = 3
RESOLUTION = 1e-8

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

def columns(path, header) -> np.ndarray:
    """Rows of an ngspice wrdata file with wr_singlescale and wr_vecnames, one column per header name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform {path} not found")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: garbled, not text") from None
    if not lines:
        raise MeasureError(f"{path}:1: truncated, the file is empty")
    if tuple(lines[0].split()) != tuple(header):
        raise MeasureError(f"{path}:1: garbled header '{lines[0].strip()}', expected '{' '.join(header)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header) or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}:{number}: garbled row '{line.strip()}', expected {len(header)} numbers")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: garbled row '{line.strip()}', a number overflows")
        if rows and row[0] <= rows[-1][0]:
            raise MeasureError(f"{path}:{number}: garbled, time {row[0]:g} s does not follow {rows[-1][0]:g} s")
        rows.append(row)

    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}:{len(lines)}: truncated, {len(rows)} rows where at least {MIN_ROWS} are expected")
    return np.array(rows)


def waveform(path) -> tuple[np.ndarray, np.ndarray]:
    """Time and v(out) columns of the settle bench's waveform."""
    rows = columns(path, HEADER)
    return rows[:, 0], rows[:, 1]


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
# write and read
# ------------------------------------------------------------------------------

def writeread_set(values: dict) -> tuple[np.ndarray, np.ndarray]:
    """Written levels [pattern, cell] and reads [pattern, round, cell] of a write-and-read log."""
    levels = np.empty((len(PATTERNS), WORDS))
    reads = np.empty((len(PATTERNS), ROUNDS, WORDS))
    for pattern in range(len(PATTERNS)):
        levels[pattern] = required(values, (f"level_{pattern}_{cell}" for cell in range(WORDS)))
        for round_ in range(ROUNDS):
            reads[pattern, round_] = required(
                values, (f"read_{pattern}_{round_}_{cell}" for cell in range(WORDS)))
    return levels, reads


def endpoint_line(levels, reads) -> tuple[float, float]:
    """Offset and slope of the line through the mean low and mean high reads of one round."""
    levels = np.asarray(levels, dtype=float)
    reads = np.asarray(reads, dtype=float)
    low = levels <= levels.min() + GROUP_V
    high = levels >= levels.max() - GROUP_V
    if (low & high).any():
        raise MeasureError(f"the calibration round holds one level only ({levels.min():g} V), so it sets no line")
    if not (low | high).all():
        odd = levels[~(low | high)][0]
        raise MeasureError(f"the calibration round holds {odd:g} V between its low and high levels")

    slope = (reads[high].mean() - reads[low].mean()) / (levels[high].mean() - levels[low].mean())
    offset = reads[low].mean() - slope * levels[low].mean()
    return float(offset), float(slope)


def writeread_errors(levels, reads) -> np.ndarray:
    """Every read against the line of the alternating pattern's first round, in volts."""
    offset, slope = endpoint_line(levels[-1], reads[-1, 0])
    return reads - (offset + slope * levels[:, None, :])


def writeread(values: dict) -> dict[str, float]:
    levels, reads = writeread_set(values)
    errors = writeread_errors(levels, reads)
    _, slope = endpoint_line(levels[-1], reads[-1, 0])

    magnitude = np.abs(errors)
    pattern, round_, cell = np.unravel_index(int(np.argmax(magnitude)), magnitude.shape)
    figures = {f"{name}_error_mv": 1000 * float(magnitude[index].max()) for index, name in enumerate(PATTERNS)}
    figures |= {
        "error_mv":      1000 * float(magnitude.max()),
        "worst_pattern": float(pattern),
        "worst_round":   float(round_),
        "worst_cell":    float(cell),
        "gain":          slope,
    }
    return figures


# ------------------------------------------------------------------------------
# crosstalk
# ------------------------------------------------------------------------------

def tone(times, values, freq: float, start: float, stop: float) -> float:
    """Amplitude of the freq term over whole periods, with the level and a linear drift fitted out."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    periods = (stop - start) * freq
    if not (freq > 0 and periods >= 1 and abs(periods - round(periods)) < 1e-6):
        raise MeasureError(f"{start:g} s to {stop:g} s is not a whole number of periods of {freq:g} Hz")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:g} s to {stop:g} s does not lie within the waveform, "
                           f"{times[0]:g} s to {times[-1]:g} s")

    # The drift term is not orthogonal to the tones, so the harmonics are fitted too.
    grid = start + (stop - start) * np.arange(POINTS * round(periods)) / (POINTS * round(periods))
    phase = 2 * math.pi * freq * (grid - start)
    basis = [np.ones_like(grid), grid - start]
    for harmonic in range(1, HARMONICS + 1):
        basis += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(basis), np.interp(grid, times, values), rcond=None)
    return float(math.hypot(fit[2], fit[3]))


def crosstalk(values: dict, path) -> dict[str, float]:
    start, freq, periods = required(values, ("sine_start_s", "sine_freq_hz", "sine_periods"))
    if not periods >= ANALYSED + 1 or periods != round(periods):
        raise MeasureError(f"sine_periods = {periods:g}, expected a whole number of at least {ANALYSED + 1}, "
                           f"one to settle and {ANALYSED} to analyse")
    rows = columns(path, SINE_HEAD)
    stop = start + periods / freq
    if stop > rows[-1, 0] * (1 + 1e-9):
        raise MeasureError(f"{path}:{len(rows) + 1}: truncated, the waveform ends at {rows[-1, 0]:g} s, "
                           f"before the sine's end at {stop:g} s")
    stop = min(stop, rows[-1, 0])
    first = stop - ANALYSED / freq

    vin = tone(rows[:, 0], rows[:, 1], freq, first, stop)
    out = tone(rows[:, 0], rows[:, 2], freq, first, stop)
    inside = (rows[:, 0] >= first) & (rows[:, 0] <= stop)
    floor = RESOLUTION * float(np.max(np.abs(rows[inside, 2])))
    if not out > floor:
        raise MeasureError(f"OUT's {freq:g} Hz term of {out:.3g} V lies under the waveform's resolution "
                           f"of {floor:.3g} V, so the isolation is not measured")
    return {
        "isolation_db":   20 * math.log10(vin / out),
        "vin_amplitude_v": vin,
        "out_amplitude_uv": 1e6 * out,
    }


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

def noise(values: dict) -> dict[str, float]:
    track, read = required(values, ("track_uv", "read_uv"))
    for name, value in (("track_uv", track), ("read_uv", read)):
        if not value > 0:
            raise MeasureError(f"{name} = {value:g}, a noise figure must be positive")
    return {"sampled_uv": math.hypot(track, read)}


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
    if folder is None and (log is None or bench in ("settle", "crosstalk")):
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
    elif bench == "writeread":
        figures = writeread(values)
    elif bench == "crosstalk":
        figures = crosstalk(values, Path(folder) / SINE)
    elif bench == "noise":
        figures = noise(values)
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
