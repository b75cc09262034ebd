# ==============================================================================
# test_writeread.py   write-and-read errors, runner and report
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from arasize import cli, measure, writeread

ROOT   = Path(__file__).parents[1]
CASES  = Path(__file__).parent / "cases" / "writeread"
LIMITS = ROOT / "signoff" / "aram8.limits.toml"

OFFSET, GAIN = 0.69, 0.998
BACKGROUND   = [0.6] * 4 + [1.0] * 4
ALTERNATING  = [0.6, 2.4] * 4


def _values(moves=()):
    """A straight-line log; moves holds (pattern, round, cell, volts) added to single reads."""
    values = {}
    for pattern, levels in enumerate((BACKGROUND, ALTERNATING)):
        for cell, level in enumerate(levels):
            values[f"level_{pattern}_{cell}"] = level
            for round_ in range(measure.ROUNDS):
                values[f"read_{pattern}_{round_}_{cell}"] = OFFSET + GAIN * level
    for pattern, round_, cell, volts in moves:
        values[f"read_{pattern}_{round_}_{cell}"] += volts
    return values


def _log_text(values):
    return "".join(f"{name:<20}= {value:.9e}\n" for name, value in values.items())


# ------------------------------------------------------------------------------
# errors against the line
# ------------------------------------------------------------------------------

def test_straight_line_reads_no_error():
    figures = measure.writeread(_values())
    assert figures["error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["gain"] == pytest.approx(GAIN, rel=1e-12)


@pytest.mark.parametrize("move, misses", [(4.001e-3, True), (3.999e-3, False), (-4.001e-3, True)])
def test_one_read_either_side_of_the_limit(move, misses):
    figures = measure.writeread(_values([(0, 5, 6, move)]))
    assert figures["error_mv"] == pytest.approx(1000 * abs(move), rel=1e-6)
    result = writeread.Result("tt", figures, 1.0)
    assert bool(writeread.misses([result], 4)) == misses


@pytest.mark.parametrize("first, second, worst", [
    (2e-3, -3e-3, (1, 9, 4)),
    (-3e-3, 2e-3, (0, 3, 1)),
])
def test_worst_read_in_both_orders(first, second, worst):
    figures = measure.writeread(_values([(0, 3, 1, first), (1, 9, 4, second)]))
    assert (figures["worst_pattern"], figures["worst_round"], figures["worst_cell"]) == worst
    assert figures["error_mv"] == pytest.approx(3, rel=1e-6)
    assert figures["background_error_mv"] == pytest.approx(1000 * abs(first), rel=1e-6)
    assert figures["alternating_error_mv"] == pytest.approx(1000 * abs(second), rel=1e-6)


def test_calibration_read_moves_the_line():
    # one of the four 2.4 V reads of the first alternating round, 4 mV high, lifts the
    # line's top end by 1 mV; a 1.0 V read then lies (1.0 - 0.6) / 1.8 of 1 mV under it
    figures = measure.writeread(_values([(1, 0, 3, 4e-3)]))
    assert figures["gain"] == pytest.approx(GAIN + 1e-3 / 1.8, rel=1e-9)
    assert figures["background_error_mv"] == pytest.approx(0.4 / 1.8, rel=1e-6)
    assert figures["error_mv"] == pytest.approx(3, rel=1e-6)


def test_worst_read_of_a_bench_run_by_hand():
    # ff_hot on the schematic: the four 0.6 V reads of the first alternating round are
    # 1.170054, 1.170062, 1.170062 and 1.170061 V (mean 1.17005975 V), the four 2.4 V
    # reads 2.965933, 2.965936, 2.965936 and 2.965938 V (mean 2.96593575 V), and the
    # 0.6 V background read of cell 3 in round 15 is 1.170538 V, 0.47825 mV above the line
    values = measure.read_log(CASES / "writeread_ff_hot.out")
    figures = measure.writeread(values)
    assert figures["error_mv"] == pytest.approx(1000 * (1.170538 - 1.17005975), rel=1e-6)
    assert figures["gain"] == pytest.approx((2.96593575 - 1.17005975) / 1.8, rel=1e-9)
    assert (figures["worst_pattern"], figures["worst_round"], figures["worst_cell"]) == (0, 15, 3)


# ------------------------------------------------------------------------------
# bad logs
# ------------------------------------------------------------------------------

def test_missing_read_fails():
    values = _values()
    del values["read_1_15_7"]
    with pytest.raises(measure.MeasureError, match="read_1_15_7"):
        measure.writeread(values)


def test_truncated_log_fails(tmp_path):
    text = _log_text(_values()).splitlines(keepends=True)
    (tmp_path / "run.log").write_text("".join(text[:200]))
    with pytest.raises(measure.MeasureError, match="holds no"):
        measure.measure("writeread", tmp_path)


def test_garbled_read_fails(tmp_path):
    values = _values()
    text = _log_text(values).replace(f"{'read_0_7_2':<20}= ", f"{'read_0_7_2':<20}= x", 1)
    assert text != _log_text(values)
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.MeasureError, match="read_0_7_2"):
        measure.measure("writeread", tmp_path)


def test_calibration_round_of_one_level_fails():
    values = _values()
    for cell in range(8):
        values[f"level_1_{cell}"] = 1.5
    with pytest.raises(measure.MeasureError, match="one level only"):
        measure.writeread(values)


def test_level_between_the_ends_fails():
    values = _values()
    values["level_1_2"] = 1.5
    with pytest.raises(measure.MeasureError, match="1.5 V between"):
        measure.writeread(values)


# ------------------------------------------------------------------------------
# row and runner
# ------------------------------------------------------------------------------

def test_row_is_the_limits_files():
    assert writeread.row(LIMITS) == (4, ["tt", "ss_cold", "ff_hot"])


def test_limits_without_the_row_fail(tmp_path):
    text = LIMITS.read_text().replace('name    = "writeread"', 'name    = "readwrite"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(writeread.WriteReadError, match="no \\[\\[spec\\]\\] row writeread"):
        writeread.row(tmp_path / "limits.toml")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(writeread.WriteReadError, match="corner nokit"):
        writeread.run(["nokit"], 1, CASES / "synthetic.sp", CASES / "empty.spice", tmp_path, LIMITS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(writeread.WriteReadError, match="netlist .* not found"):
        writeread.run(["tt"], 1, CASES / "synthetic.sp", tmp_path / "aram8.spice", tmp_path, LIMITS)


def _command(tmp_path, bump):
    deck = tmp_path / "synthetic.sp"
    deck.write_text((CASES / "synthetic.sp").read_text().replace(".param bump=0", f".param bump={bump}"))
    report = tmp_path / "writeread.rst"
    status = cli.main(["writeread", "--limits", str(LIMITS), "--deck", str(deck),
                       "--netlist", str(CASES / "empty.spice"), "--folder", str(tmp_path / "runs"),
                       "--corner", "tt", "--corner", "ff_hot", "--workers", "2", "--report", str(report)])
    return status, report


def test_command_holds_and_reports(tmp_path, capsys):
    status, report = _command(tmp_path, "3.9m")
    assert status == 0
    out = capsys.readouterr().out
    assert "tt       error_mv = 3.9000 at background round 5 cell 6, holds 4 mV" in out
    text = report.read_text()
    assert "Generated by make writeread-schematic" in text
    assert "Every corner holds the limit." in text
    assert text.count("background round 5 cell 6") == 2


def test_command_fails_past_the_limit(tmp_path, capsys):
    status, report = _command(tmp_path, "4.1m")
    assert status == 1
    captured = capsys.readouterr()
    assert "ff_hot   error_mv = 4.1000 at background round 5 cell 6, MISSES 4 mV" in captured.out
    assert "misses 4 mV at tt, ff_hot" in captured.err
    assert "The limit is missed at tt, ff_hot." in report.read_text()


def test_command_with_failed_run_fails(tmp_path, capsys):
    deck = tmp_path / "synthetic.sp"
    deck.write_text((CASES / "synthetic.sp").read_text().replace('echo "read_', 'echo "rd_'))
    status = cli.main(["writeread", "--limits", str(LIMITS), "--deck", str(deck),
                       "--netlist", str(CASES / "empty.spice"), "--folder", str(tmp_path / "runs"),
                       "--corner", "tt"])
    assert status == 2
    assert "the log holds no read_0_0_0" in capsys.readouterr().err
