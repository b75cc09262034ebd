# ==============================================================================
# test_measure.py   bench figures from logs and waveforms
# ==============================================================================

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arasize import measure, spice

ROOT   = Path(__file__).parents[1]
CASES  = Path(__file__).parent / "cases" / "measure"
LIMITS = ROOT / "signoff" / "aram8.limits.toml"
LEVELS = [0.6 + 0.225 * k for k in range(9)]

RISE_AT, FALL_AT, SETTLED_AFTER, END = 2e-6, 6e-6, 3.9e-6, 10e-6
STEP_S = 1e-9
SWING  = 1.8


def _curve(gain=0.998, bump=0.0, levels=LEVELS):
    reads = [0.004 + gain * level for level in levels]
    reads[4] += bump
    return reads


def _readback(c0=None, c7=None):
    values = {f"vin_{k}": level for k, level in enumerate(LEVELS)}
    for cell, reads in ((0, c0 or _curve()), (7, c7 or _curve())):
        values |= {f"read_c{cell}_{k}": read for k, read in enumerate(reads)}
    return values


def _log_text(values):
    return "".join(f"{name:<20}= {value:.9e}\n" for name, value in values.items())


def _settle_values():
    return {
        "rise_select_s": RISE_AT,
        "rise_final_s":  RISE_AT + SETTLED_AFTER,
        "fall_select_s": FALL_AT,
        "fall_final_s":  FALL_AT + SETTLED_AFTER,
    }


def _edges(tau_s, end=END):
    times = np.arange(round(end / STEP_S) + 1) * STEP_S
    out = np.full(times.shape, 0.6)
    rising = (times >= RISE_AT) & (times < FALL_AT)
    out[rising] = 2.4 - SWING * np.exp(-(times[rising] - RISE_AT) / tau_s)
    falling = times >= FALL_AT
    out[falling] = 0.6 + SWING * np.exp(-(times[falling] - FALL_AT) / tau_s)
    return times, out


def _write_waveform(path, times, out):
    rows = [f" {'time':<15} {'v(out)':<15}"]
    rows += [f" {t:.8e}  {v:.8e} " for t, v in zip(times, out)]
    path.write_text("\n".join(rows) + "\n")
    return path


# ------------------------------------------------------------------------------
# readback
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bump, over", [(4.05e-3, True), (3.95e-3, False)])
def test_inl_either_side_of_the_limit(bump, over):
    figures = measure.readback(_readback(_curve(bump=bump), _curve(bump=bump)), LIMITS)
    assert figures["inl_mv"] == pytest.approx(1000 * bump, rel=1e-6)
    assert (figures["inl_mv"] > 4) == over


@pytest.mark.parametrize("gain, inside", [(0.949, False), (1.011, False), (0.951, True), (1.009, True)])
def test_gain_either_side_of_the_band(gain, inside):
    low, high = measure.gain_band(LIMITS)
    assert (low, high) == (0.95, 1.01)
    figures = measure.readback(_readback(_curve(gain), _curve(gain)), LIMITS)
    assert figures["gain"] == pytest.approx(gain, rel=1e-9)
    assert (low <= figures["gain"] <= high) == inside


@pytest.mark.parametrize("c0, c7", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_worst_inl_of_either_cell(c0, c7):
    figures = measure.readback(_readback(_curve(bump=c0), _curve(bump=-c7)), LIMITS)
    assert figures["inl_c0_mv"] == pytest.approx(1000 * c0)
    assert figures["inl_c7_mv"] == pytest.approx(1000 * c7)
    assert figures["inl_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("c0, c7, worst", [
    (0.96, 0.98, 0.96),
    (0.98, 0.96, 0.96),
    (0.96, 1.005, 1.005),
    (1.005, 0.96, 1.005),
])
def test_worst_gain_has_the_least_margin(c0, c7, worst):
    figures = measure.readback(_readback(_curve(c0), _curve(c7)), LIMITS)
    assert (figures["gain_c0"], figures["gain_c7"]) == pytest.approx((c0, c7))
    assert figures["gain"] == pytest.approx(worst)


def test_inl_and_gain_by_hand():
    levels = [0.6, 1.2, 1.8, 2.4]
    reads = [0.610, 1.208, 1.803, 2.400]

    # gain over the endpoints, then each inner read against the line
    gain = (2.400 - 0.610) / (2.4 - 0.6)
    at_12 = 1.208 - (0.610 + gain * (1.2 - 0.6))
    at_18 = 1.803 - (0.610 + gain * (1.8 - 0.6))
    assert gain == pytest.approx(0.994444, abs=1e-6)
    assert (at_12, at_18) == pytest.approx((1.3333e-3, -0.3333e-3), abs=1e-7)

    inl, fitted = measure.endpoint_inl(levels, reads)
    assert fitted == pytest.approx(gain, rel=1e-12)
    assert inl == pytest.approx(1.3333e-3, abs=1e-7)


def test_printed_reads_of_a_bench_run_by_hand():
    # cell 0 at ss_cold, read from the echo lines of the signoff run
    values = measure.read_log(CASES / "readback_ss_cold.out")
    assert values["read_c0_0"] == 1.39644 and values["read_c0_8"] == 3.19185

    # slope over the endpoints, 1.79541 V over 1.8 V, and the worst inner read at
    # 2.175 V, 2.96811 V against 1.39644 + 7 x 0.22442625 = 2.96742375 V
    gain = (3.19185 - 1.39644) / 1.8
    worst = 2.96811 - (1.39644 + 7 * (3.19185 - 1.39644) / 8)
    assert gain == pytest.approx(0.997450, abs=1e-6)
    assert worst == pytest.approx(0.68625e-3, abs=1e-8)

    figures = measure.readback(values, LIMITS)
    assert figures["gain_c0"] == pytest.approx(gain, rel=1e-9)
    assert figures["inl_c0_mv"] == pytest.approx(1000 * worst, rel=1e-6)
    assert figures["inl_mv"] == pytest.approx(0.68625, abs=1e-5)


def test_levels_that_do_not_rise_fail():
    with pytest.raises(measure.MeasureError, match="not above"):
        measure.endpoint_inl(LEVELS[::-1], _curve())


def test_missing_read_fails():
    values = _readback()
    del values["read_c7_4"]
    with pytest.raises(measure.MeasureError, match="no read_c7_4"):
        measure.readback(values, LIMITS)


def test_read_that_is_not_a_number_fails(tmp_path):
    lines = [("read_c0_3 = abc" if line.startswith("read_c0_3 ") else line)
             for line in _log_text(_readback()).splitlines()]
    assert "read_c0_3 = abc" in lines
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="read_c0_3"):
        measure.read_log(log)


def test_read_that_is_not_finite_fails():
    values = _readback() | {"read_c0_2": math.nan}
    with pytest.raises(measure.MeasureError, match="read_c0_2 = nan"):
        measure.readback(values, LIMITS)


def test_limits_without_gain_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "ihp-sg13g2"\n\n[[spec]]\nname = "gain"\nmin = 0.95\n')
    with pytest.raises(measure.MeasureError, match="no numeric max"):
        measure.readback(_readback(), limits)
    limits.write_text('kit = "ihp-sg13g2"\n\n[[spec]]\nname = "inl"\nmax = 4\n')
    with pytest.raises(measure.MeasureError, match="no \\[\\[spec\\]\\] row gain"):
        measure.readback(_readback(), limits)


# ------------------------------------------------------------------------------
# pedestal
# ------------------------------------------------------------------------------

def _pedestal(steps_mv, levels=LEVELS):
    values = {}
    for k, (level, step) in enumerate(zip(levels, steps_mv)):
        values |= {f"vin_{k}": level, f"tracked_{k}": 0.998 * level, f"held_{k}": 0.998 * level + step / 1000}
    return values


@pytest.mark.parametrize("spread, over", [(3.05, True), (2.95, False)])
def test_pedestal_variation_either_side_of_the_limit(spread, over):
    steps = [-1.0 + spread * k / 8 for k in range(9)]
    figures = measure.pedestal(_pedestal(steps))
    assert figures["variation_mv"] == pytest.approx(spread, rel=1e-6)
    assert (figures["variation_mv"] > 3) == over


@pytest.mark.parametrize("order", [1, -1])
def test_pedestal_ends_follow_the_levels(order):
    steps = [-1.2, -0.4, 0.1, 0.3, 0.5, 0.6, 0.7, 0.75, 0.8]
    figures = measure.pedestal(_pedestal(steps[::order], LEVELS[::order]))
    assert figures["pedestal_06_mv"] == pytest.approx(-1.2, rel=1e-6)
    assert figures["pedestal_24_mv"] == pytest.approx(0.8, rel=1e-6)
    assert figures["variation_mv"] == pytest.approx(2.0, rel=1e-6)


def test_missing_held_value_fails():
    values = _pedestal([0.0] * 9)
    del values["held_6"]
    with pytest.raises(measure.MeasureError, match="no held_6"):
        measure.pedestal(values)


# ------------------------------------------------------------------------------
# droop
# ------------------------------------------------------------------------------

def _droop(low_mv, high_mv):
    return {"start_low": 0.6, "end_low": 0.6 + low_mv / 1000,
            "start_high": 2.4, "end_high": 2.4 + high_mv / 1000}


@pytest.mark.parametrize("low, high, worst", [(3.0, 1.0, 3.0), (1.0, 3.0, 3.0), (-4.0, 2.0, 4.0), (2.0, -4.0, 4.0)])
def test_droop_is_the_greater_magnitude(low, high, worst):
    figures = measure.droop(_droop(low, high))
    assert (figures["droop_low_mv"], figures["droop_high_mv"]) == pytest.approx((low, high), rel=1e-6)
    assert figures["droop_mv"] == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("change, over", [(-5.05, True), (-4.95, False)])
def test_droop_either_side_of_the_limit(change, over):
    figures = measure.droop(_droop(0.5, change))
    assert (figures["droop_mv"] > 5) == over


def test_missing_start_fails():
    values = _droop(1.0, 1.0)
    del values["start_high"]
    with pytest.raises(measure.MeasureError, match="no start_high"):
        measure.droop(values)


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------

def test_time_to_band_of_an_exponential(tmp_path):
    tau = 0.1e-6
    path = _write_waveform(tmp_path / "settle.txt", *_edges(tau))
    figures = measure.settle(_settle_values(), path)

    # v = final + A exp(-(t - t0) / tau) reaches 1 mV at t0 + tau ln(A / 1 mV)
    expected_us = 1e6 * tau * math.log(SWING / measure.BAND_V)
    assert figures["rise_us"] == pytest.approx(expected_us, rel=0.01)
    assert figures["fall_us"] == pytest.approx(expected_us, rel=0.01)
    assert figures["rise_mv"] == pytest.approx(1000 * SWING * math.exp(-10), rel=0.01)


@pytest.mark.parametrize("error_v, over", [(1.05e-3, True), (0.95e-3, False)])
def test_error_at_one_microsecond_either_side_of_the_limit(tmp_path, error_v, over):
    tau = measure.SAMPLE_S / math.log(SWING / error_v)
    path = _write_waveform(tmp_path / "settle.txt", *_edges(tau))
    figures = measure.settle(_settle_values(), path)
    for name in ("rise_mv", "fall_mv"):
        assert figures[name] == pytest.approx(1000 * error_v, rel=0.01)
        assert (figures[name] > 1) == over


def _edit_row(number, text):
    def edit(lines):
        lines[number] = text
        return lines
    return edit


@pytest.mark.parametrize("edit, says", [
    (lambda lines: lines[:8001], "truncated"),
    (lambda lines: lines[:50], "truncated"),
    (_edit_row(40, " 3.90000000e-08  6.00000000e-01  6.00000000e-01"), ":41: garbled"),
    (_edit_row(40, " 3.90000000e-08  abc"), ":41: garbled"),
    (_edit_row(40, " 3.80000000e-08  6.00000000e-01"), ":41: garbled"),
    (_edit_row(0, " time v(in)"), ":1: garbled"),
])
def test_bad_waveform_fails(tmp_path, edit, says):
    path = _write_waveform(tmp_path / "settle.txt", *_edges(0.1e-6))
    lines = edit(path.read_text().splitlines())
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=says):
        measure.settle(_settle_values(), path)


def test_edge_that_never_moves_fails():
    times = np.arange(1000) * 1e-8
    with pytest.raises(measure.MeasureError, match="never moves"):
        measure.settle_edge(times, np.full(times.shape, 0.6), 2e-6, 5.9e-6)


# ------------------------------------------------------------------------------
# crosstalk
# ------------------------------------------------------------------------------

SINE_START, SINE_FREQ, SINE_PERIODS = 2.6e-6, 1e6, 12


def _sine_values(periods=SINE_PERIODS):
    return {"sine_start_s": SINE_START, "sine_freq_hz": SINE_FREQ, "sine_periods": periods}


def _write_sine(path, out_amplitude, drift=0.0, phase=0.7, end=None, step=2e-9):
    end = SINE_START + SINE_PERIODS / SINE_FREQ if end is None else end
    times = np.arange(round(end / step) + 1) * step
    running = np.clip(times - SINE_START, 0, None)
    vin = 1.5 + 0.9 * np.sin(2 * np.pi * SINE_FREQ * running)
    out = 1e-3 + drift * times + out_amplitude * np.sin(2 * np.pi * SINE_FREQ * running + phase)
    rows = [" time            v(vin)          out_ac"]
    rows += [f" {t:.8e}  {v:.8e}  {o:.8e}" for t, v, o in zip(times, vin, out)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("out_amplitude, isolation_db", [(0.9e-3, 60.0), (0.9e-4, 80.0), (2.85e-3, 49.99)])
def test_isolation_of_a_known_sine(tmp_path, out_amplitude, isolation_db):
    path = _write_sine(tmp_path / "crosstalk.txt", out_amplitude, drift=3.6)
    figures = measure.crosstalk(_sine_values(), path)
    assert figures["isolation_db"] == pytest.approx(isolation_db, abs=0.1)
    assert figures["vin_amplitude_v"] == pytest.approx(0.9, rel=1e-3)


def test_isolation_either_side_of_the_limit(tmp_path):
    inside = measure.crosstalk(_sine_values(), _write_sine(tmp_path / "a.txt", 0.88e-3))
    outside = measure.crosstalk(_sine_values(), _write_sine(tmp_path / "b.txt", 0.92e-3))
    assert inside["isolation_db"] > 60 > outside["isolation_db"]


def test_isolation_by_hand(tmp_path):
    # a 1 MHz term of 45 uV on OUT against 0.9 V on VIN: 20 log10(20000) = 86.02 dB
    figures = measure.crosstalk(_sine_values(), _write_sine(tmp_path / "crosstalk.txt", 45e-6))
    assert figures["out_amplitude_uv"] == pytest.approx(45, rel=1e-3)
    assert figures["isolation_db"] == pytest.approx(86.02, abs=0.01)


def test_other_frequency_is_not_counted(tmp_path):
    path = tmp_path / "crosstalk.txt"
    _write_sine(path, 0.0)
    rows = path.read_text().splitlines()
    edited = [rows[0]]
    for row in rows[1:]:
        time, vin, out = (float(field) for field in row.split())
        out += 1e-3 * np.sin(2 * np.pi * 3e6 * time) + 1e-7 * np.sin(2 * np.pi * 1e6 * (time - SINE_START))
        edited.append(f" {time:.8e}  {vin:.8e}  {out:.8e}")
    path.write_text("\n".join(edited) + "\n")
    figures = measure.crosstalk(_sine_values(), path)
    assert figures["out_amplitude_uv"] == pytest.approx(0.1, rel=0.05)


def test_too_few_periods_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="at least 11"):
        measure.crosstalk(_sine_values(periods=10), _write_sine(tmp_path / "crosstalk.txt", 1e-4))


def test_truncated_sine_fails(tmp_path):
    path = _write_sine(tmp_path / "crosstalk.txt", 1e-4, end=SINE_START + 8e-6)
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.crosstalk(_sine_values(), path)


@pytest.mark.parametrize("edit, says", [
    (lambda lines: [lines[0].replace("out_ac", "v(out)")] + lines[1:], ":1: garbled header"),
    (lambda lines: lines[:300] + [" 6.00000000e-07  1.5"] + lines[301:], ":301: garbled"),
    (lambda lines: lines[:300] + [" 6.00000000e-07  1.5  nan"] + lines[301:], ":301: garbled"),
])
def test_garbled_sine_fails(tmp_path, edit, says):
    path = _write_sine(tmp_path / "crosstalk.txt", 1e-4)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError, match=says):
        measure.crosstalk(_sine_values(), path)


def test_flat_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="under the waveform.s resolution"):
        measure.crosstalk(_sine_values(), _write_sine(tmp_path / "crosstalk.txt", 0.0))


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("track, read", [(94.0, 81.0), (81.0, 94.0)])
def test_noise_adds_in_power(track, read):
    assert measure.noise({"track_uv": track, "read_uv": read})["sampled_uv"] == pytest.approx(124.09, abs=0.01)


@pytest.mark.parametrize("track, over", [(212.2, True), (211.9, False)])
def test_noise_either_side_of_the_limit(track, over):
    # 212.13 uV with 212.13 uV makes 300 uV
    figures = measure.noise({"track_uv": track, "read_uv": 212.13})
    assert (figures["sampled_uv"] > 300) == over


def test_track_noise_of_a_bench_run_against_kt_over_c():
    # tt on the schematic: the bench reads 0.5084 pF on ST, whose kT/C at 27 C is
    # 90.3 uV, and 94.1 uV of track-mode noise on ST. arasize size counts 0.5744 pF
    # (84.9 uV), because it takes the follower's whole gate capacitance, which the
    # follower bootstraps in the bench.
    values = measure.read_log(Path(__file__).parent / "cases" / "noise" / "noise_tt.out")
    kt = 1.380649e-23 * 300.15
    kt_c_uv = 1e6 * math.sqrt(kt / (1e-12 * values["c_st_pf"]))
    assert kt_c_uv == pytest.approx(90.29, abs=0.01)
    assert values["track_uv"] / kt_c_uv == pytest.approx(1.042, abs=0.001)

    sizes = json.loads((ROOT / "design" / "aram8.json").read_text())
    sized_uv = 1e6 * math.sqrt(kt / (1e-12 * sizes["corners"]["tt"]["c_st_pf"]))
    assert values["track_uv"] / sized_uv == pytest.approx(1.107, abs=0.001)
    assert measure.noise(values)["sampled_uv"] == pytest.approx(math.hypot(94.057, 81.2571), rel=1e-9)


@pytest.mark.parametrize("values, says", [
    ({"track_uv": 94.0}, "holds no read_uv"),
    ({"track_uv": -94.0, "read_uv": 81.0}, "must be positive"),
    ({"track_uv": 94.0, "read_uv": float("nan")}, "not a finite number"),
])
def test_bad_noise_log_fails(values, says):
    with pytest.raises(measure.MeasureError, match=says):
        measure.noise(values)


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def test_command_prints_readback_figures(tmp_path, capsys):
    shutil.copy(CASES / "readback.out", tmp_path / "run.log")
    assert measure.main(["readback", "--folder", str(tmp_path), "--limits", str(LIMITS)]) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert list(printed) == ["inl_c0_mv", "inl_c7_mv", "gain_c0", "gain_c7", "inl_mv", "gain"]

    # the excerpt bows cell 0 by 1.6 mV/V2 and cell 7 by 0.9 mV/V2 over +-0.9 V
    assert printed["inl_mv"] == pytest.approx(1.6 * 0.81, abs=0.005)
    assert printed["inl_c7_mv"] == pytest.approx(0.9 * 0.81, abs=0.005)
    assert printed["gain"] == pytest.approx(0.998, abs=1e-5)


def test_command_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    _write_waveform(tmp_path / "settle.txt", *_edges(0.1e-6))
    (tmp_path / "run.log").write_text(_log_text(_settle_values()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle"]) == 0
    assert list(spice.figures(capsys.readouterr().out)) == ["rise_mv", "fall_mv", "rise_us", "fall_us"]


def test_command_without_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["droop"]) == 2
    captured = capsys.readouterr()
    assert "arasize: error: SIGNOFF_DIR is not set" in captured.err
    assert captured.out == ""


def test_command_without_log_fails(tmp_path, capsys):
    assert measure.main(["droop", "--folder", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("arasize: error: log ")
    assert "not found" in captured.err
    assert captured.out == ""


def test_command_with_unknown_bench_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(_log_text(_droop(1.0, 2.0)))
    assert measure.main(["nobench", "--folder", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert "arasize: error: unknown bench 'nobench'" in captured.err
    assert captured.out == ""


def test_command_with_missing_value_prints_nothing(tmp_path, capsys):
    values = _droop(1.0, 2.0)
    del values["end_low"]
    (tmp_path / "run.log").write_text(_log_text(values))
    assert measure.main(["droop", "--folder", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert "arasize: error: the log holds no end_low" in captured.err
    assert captured.out == ""


def test_module_runs_from_the_repository(tmp_path):
    shutil.copy(CASES / "readback.out", tmp_path / "run.log")
    result = subprocess.run([sys.executable, "-m", "arasize.measure", "readback", "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-2:] == ["inl_mv = 1.296", "gain = 0.998"]
