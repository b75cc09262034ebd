# ==============================================================================
# test_settle.py   settling forms against a transient of the sized block
# ==============================================================================
#
# The deck holds the block as sized: eight cells of MF, MS, both write gates with
# their half-size dummies and two cap_cmim units each, the mirror with its diode
# reference fed from an ideal 2 uA IBIAS, and 2 pF plus the well's capacitance from
# the sizes file on OUT. Cell 0 is written with 0.6 V and cell 1 with 2.4 V, each
# while selected and with WR released 0.3 us before SEL (architecture, section 3.3),
# the other cells start at 1.5 V. Then cell 0 is read after cell 1 (the fall) and
# cell 1 after cell 0 (the rise). The time to 1 mV is the last time the distance
# from OUT's value 3.9 us after the select exceeds 1 mV.

import json
from pathlib import Path

import pytest

from arasize import capacitor, size, spice

ROOT   = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "aram8.limits.toml"
TABLES = ROOT / "tables"
SIZES  = ROOT / "design" / "aram8.json"

EDGE_S  = 1e-9
WRITE_S = 1.5e-6
RELEASE = 0.3e-6
FALL_AT, RISE_AT, END = 3e-6, 7e-6, 11e-6
LEVELS  = (0.6, 2.4) + (1.5,) * 6
VDD     = 3.3


def _pwl(points):
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def _steps(start, changes):
    """A pulse that starts at start and moves to each (time, value) over one edge."""
    points = [(0, start)]
    for time, value in changes:
        points += [(time, points[-1][1]), (time + EDGE_S, value)]
    return points


def settle_deck(sizes: size.Sizes, c_well: float) -> str:
    fingers = max(1, round(sizes.mirror_w / 10))
    mirror = f"sg13_hv_pmos w={sizes.mirror_w:g}u l={sizes.mirror_l:g}u ng={fingers}"
    side = capacitor.unit_side_um(sizes.unit_pf)
    nl, pl = size.SWITCH_L["nmos"], size.SWITCH_L["pmos"]
    vin = _steps(LEVELS[0], [(WRITE_S, LEVELS[1]), (2 * WRITE_S, 1.5)])
    lines = ["* settle: eight cells, the mirror, 2 pF and the well on OUT",
             f"vdd vdd 0 {VDD:g}", f"vin vin 0 {_pwl(vin)}",
             f"ibias ref 0 {size.IBIAS_A:g}", f"xr ref ref vdd vdd {mirror}"]
    lines += [f"xu{unit} out ref vdd vdd {mirror}" for unit in range(sizes.mirror_units)]
    lines += [f"cload out 0 {size.LOAD_F:g}", f"cwell out 0 {c_well:g}"]
    selects = {0: _steps(VDD, [(WRITE_S, 0), (FALL_AT, VDD), (RISE_AT, 0)]),
               1: _steps(0, [(WRITE_S, VDD), (FALL_AT, 0), (RISE_AT, VDD)])}
    writes = {0: _steps(VDD, [(WRITE_S - RELEASE, 0)]),
              1: _steps(0, [(WRITE_S, VDD), (2 * WRITE_S - RELEASE, 0)])}
    for k in range(len(LEVELS)):
        sel = selects.get(k, [(0, 0)])
        wr = writes.get(k, [(0, 0)])
        wrb = [(t, round(VDD - v, 6)) for t, v in wr]
        lines += [f"vsel{k} sel{k} 0 {_pwl(sel)}", f"vwrd{k} wrd{k} 0 {_pwl(wr)}",
                  f"vwrb{k} wrb{k} 0 {_pwl(wrb)}",
                  f"xf{k} df{k} st{k} out out sg13_hv_pmos w={sizes.mf_w:g}u l={sizes.mf_l:g}u ng={sizes.mf_ng}",
                  f"xs{k} df{k} sel{k} 0 0 sg13_hv_nmos w={sizes.ms_w:g}u l={nl:g}u",
                  f"xwn{k} st{k} wrd{k} vin 0 sg13_hv_nmos w={sizes.switch_w:g}u l={nl:g}u",
                  f"xwp{k} st{k} wrb{k} vin vdd sg13_hv_pmos w={sizes.switch_w:g}u l={pl:g}u",
                  f"xdn{k} st{k} wrb{k} st{k} 0 sg13_hv_nmos w={sizes.dummy_w:g}u l={nl:g}u",
                  f"xdp{k} st{k} wrd{k} st{k} vdd sg13_hv_pmos w={sizes.dummy_w:g}u l={pl:g}u",
                  f"xc{k}a st{k} 0 cap_cmim w={side:g}e-6 l={side:g}e-6",
                  f"xc{k}b st{k} 0 cap_cmim w={side:g}e-6 l={side:g}e-6"]
    lines.append(".ic " + " ".join(f"v(st{k})={level:g}" for k, level in enumerate(LEVELS)))
    # a 2 ns print step gave the same times and kicks to four digits as 0.5 ns (2026-12-22)
    lines += [".control", f"tran 2n {END:g}",
              f"meas tran final_fall find v(out) at={RISE_AT - 0.1e-6:g}",
              f"meas tran final_rise find v(out) at={END - 0.1e-6:g}",
              f"meas tran ref_rest find v(ref) at={FALL_AT - 0.1e-6:g}",
              f"meas tran ref_low min v(ref) from={FALL_AT:g} to={FALL_AT + 0.5e-6:g}",
              f"meas tran ref_high max v(ref) from={RISE_AT:g} to={END - 0.1e-6:g}",
              "let err_fall = abs(v(out) - final_fall)",
              "let err_rise = abs(v(out) - final_rise)",
              f"meas tran t_fall when err_fall=1e-3 cross=last from={FALL_AT:g} to={RISE_AT - 0.1e-6:g}",
              f"meas tran t_rise when err_rise=1e-3 cross=last from={RISE_AT:g} to={END - 0.1e-6:g}",
              f"let fall_us = (t_fall - {FALL_AT:g}) * 1e6",
              f"let rise_us = (t_rise - {RISE_AT:g}) * 1e6",
              "let kick_fall_mv = (ref_rest - ref_low) * 1e3",
              "let kick_rise_mv = (ref_high - ref_rest) * 1e3",
              'echo "fall_us = $&fall_us"', 'echo "rise_us = $&rise_us"',
              'echo "kick_fall_mv = $&kick_fall_mv"', 'echo "kick_rise_mv = $&kick_rise_mv"',
              'echo "out_low_v = $&final_fall"', 'echo "out_high_v = $&final_rise"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def sized():
    data = json.loads(SIZES.read_text())
    return size.from_json(data), data, size.Sizer(LIMITS, TABLES)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_settling_forms_match_a_transient_of_the_sized_block(tmp_path, sized, corner):
    sizes, data, sizer = sized
    _, detail = sizer.corners[corner].evaluate(sizes, sizer.measured(sizes))
    head = spice.header(spice.corners(LIMITS)[corner], spice.options(LIMITS))
    simulated = spice.run(spice.render(settle_deck(sizes, detail["c_well_ff"] * 1e-15), head), tmp_path / "run")
    # the operating points first, so that a wrong point does not pass as a time
    assert detail["out_low_v"] == pytest.approx(simulated["out_low_v"], abs=0.02)
    assert detail["out_high_v"] == pytest.approx(simulated["out_high_v"], abs=0.02)
    # time to 1 mV of each edge within 30 %, and the mirror gate's kick that sets its tail
    assert detail["rise_us"] == pytest.approx(simulated["rise_us"], rel=0.3)
    assert detail["fall_us"] == pytest.approx(simulated["fall_us"], rel=0.3)
    assert detail["kick_fall_mv"] == pytest.approx(simulated["kick_fall_mv"], rel=0.3)
    assert detail["kick_rise_mv"] == pytest.approx(simulated["kick_rise_mv"], rel=0.3)
