# ==============================================================================
# test_equations.py   closed forms against hand calculations
# ==============================================================================

import math
from pathlib import Path

import pytest

from arasize import equations
from arasize.equations import EquationError, worst


# ------------------------------------------------------------------------------
# one point of each closed form against a written-out calculation
# ------------------------------------------------------------------------------

def test_sampled_noise():
    # kT at 85 C = 1.380649e-23 * 358.15 = 4.9448e-21 J
    # 0.5 pF alone: sqrt(4.9448e-21 / 0.5e-12) = 99.44 uV
    # with 2 pF: sqrt(9.8897e-9 + 2.4724e-9) = 111.18 uV
    assert equations.sampled_noise(0.5e-12, 1e3, 85) == pytest.approx(99.44e-6, rel=1e-3)
    assert equations.sampled_noise(0.5e-12, 2e-12, 85) == pytest.approx(111.18e-6, rel=1e-3)


def test_pedestal_of_bare_switches():
    # 2 fC in the NMOS, 1 fC in the PMOS, half of each into 0.5 pF:
    # (0.5 * 1 fC - 0.5 * 2 fC) / 0.5 pF = -1 mV
    assert equations.pedestal(2e-15, 1e-15, 0, 0, 0.5e-12, 3.3, 0.5, 0, 0) == pytest.approx(-1e-3)


def test_pedestal_of_nmos_alone_is_negative():
    assert equations.pedestal(2e-15, 0, 0, 0, 0.5e-12, 3.3, 0.5, 0, 0) < 0
    assert equations.pedestal(0, 2e-15, 0, 0, 0.5e-12, 3.3, 0.5, 0, 0) > 0


def test_half_size_dummies_cancel_an_even_split():
    assert equations.pedestal(2e-15, 1e-15, 0.2e-15, 0.1e-15, 0.5e-12, 3.3, 0.5, 0.5, 0.5) == pytest.approx(0)


def test_half_size_dummies_leave_the_uneven_split():
    # alpha 0.4: (-0.1 * 1 fC + 0.1 * 2 fC) / 0.5 pF = +0.2 mV
    assert equations.pedestal(2e-15, 1e-15, 0, 0, 0.5e-12, 3.3, 0.4, 0.5, 0.5) == pytest.approx(0.2e-3)


def test_overlap_feedthrough_without_dummies():
    # (0.1 fF - 0.2 fF) * 3.3 V / 0.5 pF = -0.66 mV
    assert equations.pedestal(0, 0, 0.2e-15, 0.1e-15, 0.5e-12, 3.3, 0.5, 0, 0) == pytest.approx(-0.66e-3)


def test_droop():
    # 1.7 pA for 1 ms on 0.5 pF = 3.4 mV, and a current out of the node lowers it
    assert equations.droop(1.7e-12, 1e-3, 0.5e-12) == pytest.approx(3.4e-3)
    assert equations.droop(-1.7e-12, 1e-3, 0.5e-12) == pytest.approx(-3.4e-3)


def test_slew_time():
    # 1.8 V at 8 uA into 2.7 pF: 2.7e-12 * 1.8 / 8e-6 = 0.6075 us
    assert equations.slew_time(2.7e-12, 1.8, 8e-6) == pytest.approx(0.6075e-6)


def test_settle_time():
    # gm 160 uS: the exponential takes over 8 uA / 160 uS = 50 mV short
    # slew 2.7 pF * 1.75 V / 8 uA = 0.590625 us, then 2.7 pF / 160 uS * ln(50) = 66.01 ns
    time = equations.settle_time(2.7e-12, 1.8, 8e-6, 160e-6, 1e-3)
    assert time == pytest.approx(0.590625e-6 + 16.875e-9 * math.log(50), rel=1e-6)
    assert time == pytest.approx(0.6566e-6, rel=1e-3)


def test_residue_is_the_error_at_the_settle_time():
    time = equations.settle_time(2.7e-12, 1.8, 8e-6, 160e-6, 1e-3)
    assert equations.residue(2.7e-12, 1.8, 8e-6, 160e-6, time) == pytest.approx(1e-3, rel=1e-6)
    assert equations.residue(2.7e-12, 1.8, 8e-6, 160e-6, 0.3e-6) == pytest.approx(1.8 - 8e-6 * 0.3e-6 / 2.7e-12)


def test_integrated_slew_at_constant_current():
    assert equations.integrated_slew(2.7e-12, [3.0, 2.1, 1.2], [8e-6] * 3) == pytest.approx(0.6075e-6)


def test_c_out():
    # 2 pF + 7 * (0.1 pF * 0.5 pF / 0.6 pF) + 60 fF + 20 fF = 2.66333 pF
    assert equations.c_out(2e-12, 8, 0.1e-12, 0.5e-12, 60e-15, 20e-15) == pytest.approx(2.66333e-12, rel=1e-5)


def test_follower_gain():
    # 160 / (160 + 1 + 0.6) = 0.990099
    assert equations.follower_gain(160e-6, 1e-6, 0.6e-6) == pytest.approx(0.990099, rel=1e-6)


def test_inl_and_endpoint_gain():
    assert equations.inl([0.6, 1.5, 2.4], [1.2, 2.101, 3.0]) == pytest.approx(1e-3)
    assert equations.inl([0.6, 1.5, 2.4], [1.2, 2.099, 3.0]) == pytest.approx(1e-3)
    assert equations.endpoint_gain([0.6, 2.4], [1.2, 2.991]) == pytest.approx(0.995)


def test_offset_sigma():
    # 4.5 mV um / sqrt(40 um * 0.7 um) = 0.8504 mV, times sqrt(2) = 1.2027 mV
    assert equations.offset_sigma(4.5e-3, 0, 40, 0.7, 20, 0) == pytest.approx(1.2027e-3, rel=1e-4)


def test_offset_sigma_with_length_and_width_steps():
    # 40/0.4 um: threshold 4.5 / 4 = 1.125 mV, mobility 0.4 % / 4 / 17 = 0.0588 mV,
    # length 0.5 V/um * 3 nm = 1.5 mV, width 0.01 V/um * 3 nm = 0.03 mV
    # sqrt(1.125^2 + 0.0588^2 + 1.5^2 + 0.03^2) = 1.8763 mV, times sqrt(2) = 2.6535 mV
    sigma = equations.offset_sigma(4.5e-3, 4e-3, 40, 0.4, 17, 0, 0.5, 3e-3, 0.01, 3e-3)
    assert sigma == pytest.approx(2.6535e-3, rel=1e-4)
    # the sign of a sensitivity does not matter
    assert equations.offset_sigma(4.5e-3, 4e-3, 40, 0.4, 17, 0, -0.5, 3e-3, -0.01, 3e-3) == sigma


def test_offset_sigma_without_length_and_width_steps_is_the_area_form():
    area = equations.offset_sigma(4.5e-3, 4e-3, 35, 0.7, 14, 2e-5)
    assert equations.offset_sigma(4.5e-3, 4e-3, 35, 0.7, 14, 2e-5, 0.17, 0, 0.02, 0) == area
    assert equations.offset_sigma(4.5e-3, 4e-3, 35, 0.7, 14, 2e-5, 0, 3e-3, 0, 3e-3) == area


@pytest.mark.parametrize("past, fails", [(1.0025, True), (0.9975, False)])
def test_offset_just_either_side_of_two_millivolts(past, fails):
    from arasize import size
    limits = Path(__file__).parents[1] / "signoff" / "aram8.limits.toml"
    row = next(row for row in size.rows(limits) if row.name == "offset")
    # the length term that brings the 40/0.7 um pair to 2 mV times past
    one = (2e-3 * past / math.sqrt(2)) ** 2 - (4.5e-3 / math.sqrt(28)) ** 2
    sigma = equations.offset_sigma(4.5e-3, 0, 40, 0.7, 14, 0, math.sqrt(one) / 3e-3, 3e-3)
    assert sigma * 1e3 == pytest.approx(2 * past, rel=1e-9)
    assert (size.judge(row, {"tt": sigma * 1e3})["margin"] < 1) is fails


@pytest.mark.parametrize("changes", [{"sigma_l": -3e-3}, {"dvgs_dl": math.nan}, {"sigma_w": math.inf},
                                     {"dvgs_dw": "0.1"}])
def test_offset_sigma_refuses_a_garbled_term(changes):
    arguments = dict(dvgs_dl=0.5, sigma_l=3e-3, dvgs_dw=0.01, sigma_w=3e-3)
    arguments.update(changes)
    with pytest.raises(EquationError):
        equations.offset_sigma(4.5e-3, 4e-3, 40, 0.4, 17, 0, **arguments)


def test_mean_junction_cap():
    # cj 1, vj 1, m 0.5 from 0 to 3 V: 1 * 1 / 0.5 * (2 - 1) / 3 = 0.6667
    assert equations.mean_junction_cap(1.0, 1.0, 0.5, 0.0, 3.0) == pytest.approx(2 / 3)
    assert equations.mean_junction_cap(1.0, 1.0, 0.5, 3.0, 3.0) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# headroom, just either side of 2 %
# ------------------------------------------------------------------------------

def test_headroom_just_past_two_percent_fails():
    drop = equations.current_drop(8e-6 * (1 - 0.0201), 8e-6)
    assert drop == pytest.approx(0.0201)
    assert not equations.headroom_holds(drop)


def test_headroom_just_under_two_percent_holds():
    assert equations.headroom_holds(equations.current_drop(8e-6 * (1 - 0.0199), 8e-6))


# ------------------------------------------------------------------------------
# the worst-corner pick
# ------------------------------------------------------------------------------

def test_worst_of_a_max_row_is_the_greatest():
    assert worst({"tt": 1.0, "ff_hot": 3.0}, "max") == "ff_hot"
    assert worst({"ff_hot": 3.0, "tt": 1.0}, "max") == "ff_hot"


def test_worst_of_a_min_row_is_the_least():
    assert worst({"tt": 0.99, "ss_cold": 0.96}, "min") == "ss_cold"
    assert worst({"ss_cold": 0.96, "tt": 0.99}, "min") == "ss_cold"


def test_worst_refuses_garbled_figures():
    with pytest.raises(EquationError):
        worst({"tt": float("nan"), "ff_hot": 1.0})
    with pytest.raises(EquationError):
        worst({"tt": "1.0"})
    with pytest.raises(EquationError):
        worst({})
    with pytest.raises(EquationError):
        worst({"tt": 1.0}, "greatest")


# ------------------------------------------------------------------------------
# garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: equations.sampled_noise(0, 2e-12, 27),
    lambda: equations.droop(1e-12, 1e-3, -0.5e-12),
    lambda: equations.slew_time(2.7e-12, 1.8, 0),
    lambda: equations.settle_time(2.7e-12, 1.8, 8e-6, float("nan"), 1e-3),
    lambda: equations.c_out(2e-12, 0, 0.1e-12, 0.5e-12, 0, 0),
    lambda: equations.inl([0.6], [1.2]),
    lambda: equations.integrated_slew(1e-12, [1.0, 2.0], [1e-6, 0.0]),
    lambda: equations.variation([]),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(EquationError):
        call()


# ------------------------------------------------------------------------------
# the mirror's gate kick and the settling tail
# ------------------------------------------------------------------------------

def test_fast_edge_kicks_the_gate_by_the_capacitive_divider():
    # 40 fF onto a 3.2 pF gate, OUT down 1.8 V within 1 ps: 22.5 mV down
    kick = equations.edge_kick(40e-15, 3.2e-12, 30e-6, -1.8, 1e-12)
    assert kick == pytest.approx(-40e-15 * 1.8 / 3.2e-12, rel=1e-3)


def test_slow_edge_kick_is_the_current_through_the_coupling():
    # an edge 100 times slower than the gate: C_gd dV/dt over gm_ref, the gate at rest on it
    kick = equations.edge_kick(40e-15, 3.2e-12, 30e-6, 1.8, 100 * 3.2e-12 / 30e-6)
    assert kick == pytest.approx(40e-15 * 1.8 / (100 * 3.2e-12), rel=1e-3)


def _euler_slew(c_out, dv, i, gm_out, c_gd, c_gate, gm_ref, steps=200000):
    # the same two equations stepped in time, a second calculation of kicked_slew
    moved, gate, time = 0.0, 0.0, 0.0
    dt = 2 * c_out * dv / i / steps
    while moved < dv:
        current = i - gm_out * gate
        rate = current / c_out
        gate += (c_gd * rate - gm_ref * gate) / c_gate * dt
        moved += rate * dt
        time += dt
    return time, gate


def test_kicked_slew_matches_a_stepped_solution():
    args = (2.8e-12, 1.75, 8e-6, 120e-6, 45e-15, 3.3e-12, 30e-6)
    time, gate = equations.kicked_slew(*args)
    stepped, stepped_gate = _euler_slew(*args)
    assert time == pytest.approx(stepped, rel=2e-3)
    assert gate == pytest.approx(stepped_gate, rel=2e-3)
    assert time > 2.8e-12 * 1.75 / 8e-6


def test_kicked_slew_without_coupling_is_the_plain_slew():
    time, gate = equations.kicked_slew(2.8e-12, 1.75, 8e-6, 120e-6, 1e-24, 3.3e-12, 30e-6)
    assert time == pytest.approx(2.8e-12 * 1.75 / 8e-6, rel=1e-6)
    assert gate == pytest.approx(0, abs=1e-9)


def test_kicked_slew_with_garbled_values_fails():
    with pytest.raises(equations.EquationError, match="c_gd"):
        equations.kicked_slew(2.8e-12, 1.75, 8e-6, 120e-6, -45e-15, 3.3e-12, 30e-6)
    with pytest.raises(equations.EquationError, match="i must be"):
        equations.kicked_slew(2.8e-12, 1.75, float("nan"), 120e-6, 45e-15, 3.3e-12, 30e-6)


def test_tail_without_excess_is_the_followers_exponential():
    assert equations.follower_tail(0.07, 0.0, 25e-9, 40e-9, 50e-9) == pytest.approx(0.07 * math.exp(-2))


def test_tail_of_an_excess_alone_rises_then_follows_the_gate():
    # OUT starts on its final value; the excess shows through the follower, then decays with the gate
    early = equations.follower_tail(0.0, 0.02, 25e-9, 100e-9, 5e-9)
    late = equations.follower_tail(0.0, 0.02, 25e-9, 100e-9, 500e-9)
    assert 0 < early < 0.02
    assert late == pytest.approx(0.02 * 100 / 75 * math.exp(-5), rel=1e-3)


def test_tail_is_continuous_where_both_time_constants_meet():
    equal = equations.follower_tail(0.01, 0.02, 30e-9, 30e-9, 60e-9)
    near = equations.follower_tail(0.01, 0.02, 30e-9, 30e-9 * (1 + 1e-4), 60e-9)
    assert equal == pytest.approx(near, rel=1e-3)


def test_tail_before_its_start_fails():
    with pytest.raises(equations.EquationError, match="starts at 0"):
        equations.follower_tail(0.01, 0.0, 30e-9, 40e-9, -1e-9)


def test_time_within_an_exponential_is_its_logarithm():
    time = equations.time_within(lambda t: 0.07 * math.exp(-t / 25e-9), 0.0, 1e-6, 1e-3)
    assert time == pytest.approx(25e-9 * math.log(70), rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.005, 0.002), (0.002, 0.005)])
def test_time_within_takes_the_last_crossing(first, second):
    # two humps above 1 mV at 100 ns and 300 ns, in both orders of height: the later one counts
    def distance(t):
        return first * math.exp(-((t - 100e-9) / 20e-9) ** 2) + second * math.exp(-((t - 300e-9) / 20e-9) ** 2)
    time = equations.time_within(distance, 0.0, 1e-6, 1e-3)
    assert 300e-9 < time < 360e-9


def test_time_within_fails_when_still_above_at_the_end():
    with pytest.raises(equations.EquationError, match="still"):
        equations.time_within(lambda t: 0.07 * math.exp(-t / 25e-6), 0.0, 1e-6, 1e-3)


def test_time_within_with_a_garbled_span_fails():
    with pytest.raises(equations.EquationError, match="no span"):
        equations.time_within(lambda t: 0.0, 1e-6, 1e-6, 1e-3)
    with pytest.raises(equations.EquationError, match="error must be"):
        equations.time_within(lambda t: 0.0, 0.0, 1e-6, 0.0)
