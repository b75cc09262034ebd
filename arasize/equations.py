# ==============================================================================
# equations.py   closed forms of the ARAM8 rows
# ==============================================================================

import math

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


class EquationError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise EquationError(f"{name} must be a positive finite number, not {value!r}")


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

def sampled_noise(c_st: float, c_load: float, temp_c: float) -> float:
    """kT/C of the storage node and of the follower load, added in power, V rms."""
    _positive(c_st=c_st, c_load=c_load)
    kt = BOLTZMANN * (temp_c + KELVIN)
    return math.sqrt(kt / c_st + kt / c_load)


# ------------------------------------------------------------------------------
# pedestal
# ------------------------------------------------------------------------------

def pedestal(q_n: float, q_p: float, c_ov_n: float, c_ov_p: float, c_st: float, swing: float,
             alpha: float, ratio_n: float, ratio_p: float) -> float:
    """Signed step of ST as the write gate opens, V.

    q_n, q_p are the channel charge magnitudes of the NMOS and PMOS switch and c_ov_n,
    c_ov_p their gate overlap on the ST side. alpha is the share of a switch's channel
    charge that goes into ST. A dummy of ratio r times the switch's width takes r of
    that charge back from ST, and its two overlaps couple the opposite gate edge.
    """
    _positive(c_st=c_st)
    channel = (alpha - ratio_p) * q_p - (alpha - ratio_n) * q_n
    overlap = ((1 - 2 * ratio_p) * c_ov_p - (1 - 2 * ratio_n) * c_ov_n) * swing
    return (channel + overlap) / c_st


def variation(values) -> float:
    """Greatest minus least of a set of figures."""
    values = list(values)
    if not values:
        raise EquationError("no values to take a variation of")
    return max(values) - min(values)


# ------------------------------------------------------------------------------
# droop
# ------------------------------------------------------------------------------

def droop(i_node: float, t_hold: float, c_st: float) -> float:
    """Signed change of a held node, V, for a current into it, A."""
    _positive(t_hold=t_hold, c_st=c_st)
    return i_node * t_hold / c_st


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------

def c_out(c_load: float, cells: int, c_gg: float, cs: float, c_well: float, c_drain: float) -> float:
    """Load on OUT: the pin load, each unselected cell's gate in series with its CS, well and drains."""
    _positive(c_load=c_load, c_gg=c_gg, cs=cs)
    if cells < 1:
        raise EquationError(f"cells must be at least 1, not {cells}")
    return c_load + (cells - 1) * c_gg * cs / (c_gg + cs) + c_well + c_drain


def slew_time(c: float, dv: float, i: float) -> float:
    _positive(c=c, i=i)
    return c * abs(dv) / i


def settle_time(c: float, dv: float, i: float, gm: float, error: float) -> float:
    """Time to within error of a step dv: slewed at i, then the follower's exponential.

    The exponential takes over one inverse gm/ID short of the final value.
    """
    _positive(c=c, i=i, gm=gm, error=error)
    linear = min(abs(dv), i / gm)
    time = c * (abs(dv) - linear) / i
    if linear > error:
        time += c / gm * math.log(linear / error)
    return time


def residue(c: float, dv: float, i: float, gm: float, t: float) -> float:
    """Distance from the final value at time t after a step, same model as settle_time, V."""
    _positive(c=c, i=i, gm=gm)
    linear = min(abs(dv), i / gm)
    slewed = c * (abs(dv) - linear) / i
    if t <= slewed:
        return abs(dv) - i * t / c
    return linear * math.exp(-(t - slewed) * gm / c)


def integrated_slew(c: float, volts, amps) -> float:
    """Time to move c along volts at the currents amps, the trapezoid of c dV / I, s."""
    volts, amps = list(volts), list(amps)
    if len(volts) != len(amps) or len(volts) < 2:
        raise EquationError("integrated_slew needs at least two points of voltage and current")
    _positive(c=c)
    for current in amps:
        _positive(current=current)
    return sum(c * abs(v1 - v0) * (1 / i0 + 1 / i1) / 2
               for v0, v1, i0, i1 in zip(volts, volts[1:], amps, amps[1:]))


# ------------------------------------------------------------------------------
# the mirror's gate kick
#
# The output units' gate-drain capacitance couples a step at OUT into the mirror's
# gate node, which the diode-connected reference recovers with tau_gate = C_gate /
# gm_ref. While the gate is off its rest the units source gm_out times its offset
# more or less current, which slows the rise's slew, and which the follower turns
# into an error at OUT of the excess over its own gm after either edge.
# ------------------------------------------------------------------------------

def edge_kick(c_gd: float, c_gate: float, gm_ref: float, dv: float, t_edge: float) -> float:
    """Offset of the mirror's gate after OUT moves dv at an even rate over t_edge, V, signed as dv."""
    _positive(c_gd=c_gd, c_gate=c_gate, gm_ref=gm_ref, t_edge=t_edge)
    tau = c_gate / gm_ref
    return c_gd * dv / (gm_ref * t_edge) * (1 - math.exp(-t_edge / tau))


def kicked_slew(c_out: float, dv: float, i: float, gm_out: float, c_gd: float, c_gate: float,
                gm_ref: float) -> tuple[float, float]:
    """Time to slew dv at a mirror current i that the rising OUT kicks down, s, and the gate's offset then, V.

    The gate follows C_gate dx/dt = C_gd dV/dt - gm_ref x while C_out dV/dt = i - gm_out x.
    """
    _positive(c_out=c_out, i=i, gm_out=gm_out, c_gd=c_gd, c_gate=c_gate, gm_ref=gm_ref)
    dv = abs(dv)
    if dv == 0:
        return 0.0, 0.0
    rate = (gm_ref + gm_out * c_gd / c_out) / c_gate
    settled = c_gd * i / (c_out * c_gate) / rate

    def moved(t):
        return (i * t - gm_out * settled * (t - (1 - math.exp(-rate * t)) / rate)) / c_out
    low, high = 0.0, c_out * dv / i
    while moved(high) < dv:
        high *= 2
        if high > 1.0:
            raise EquationError(f"the kicked slew does not cover {dv:g} V within 1 s")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if moved(middle) < dv else (low, middle)
    return high, settled * (1 - math.exp(-rate * high))


def follower_tail(linear: float, excess: float, tau_out: float, tau_gate: float, t: float) -> float:
    """Distance of OUT from its final value t after the follower takes over, V.

    linear is the distance at t = 0; excess is the mirror's excess current over the
    follower's gm at t = 0, in V, which decays with tau_gate while OUT follows with tau_out.
    """
    _positive(tau_out=tau_out, tau_gate=tau_gate)
    if t < 0:
        raise EquationError(f"the tail starts at 0, not at {t!r}")
    if abs(tau_gate - tau_out) <= 1e-6 * tau_gate:
        kick = excess * t / tau_out * math.exp(-t / tau_out)
    else:
        kick = excess * tau_gate / (tau_gate - tau_out) * (math.exp(-t / tau_gate) - math.exp(-t / tau_out))
    return linear * math.exp(-t / tau_out) + kick


def time_within(distance, start: float, stop: float, error: float, steps: int = 400) -> float:
    """The last time in start .. stop at which distance(t) still exceeds error, s.

    The span is scanned in a fixed count of steps and the last crossing refined by
    bisection. A distance still above error at stop is an error.
    """
    _positive(error=error)
    if not stop > start or steps < 2:
        raise EquationError(f"no span to search from {start!r} to {stop!r} in {steps} steps")
    times = [start + (stop - start) * k / (steps - 1) for k in range(steps)]
    values = [abs(distance(t)) for t in times]
    if values[-1] > error:
        raise EquationError(f"the distance is still {values[-1]:.3g} V at {stop:g} s, above {error:g} V")
    above = [k for k, value in enumerate(values) if value > error]
    if not above:
        return start
    low, high = times[above[-1]], times[above[-1] + 1]
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(distance(middle)) > error else (low, middle)
    return high


# ------------------------------------------------------------------------------
# follower
# ------------------------------------------------------------------------------

def follower_gain(gm: float, gds_follower: float, gds_source: float) -> float:
    """Small-signal gain of a follower whose body is on its source and whose drain is fixed."""
    _positive(gm=gm)
    return gm / (gm + gds_follower + gds_source)


def endpoint_gain(levels, outs) -> float:
    levels, outs = list(levels), list(outs)
    if len(levels) != len(outs) or len(levels) < 2 or levels[-1] == levels[0]:
        raise EquationError("an endpoint fit needs at least two distinct levels with one output each")
    return (outs[-1] - outs[0]) / (levels[-1] - levels[0])


def inl(levels, outs) -> float:
    """Greatest distance of an output from the line through the first and last, V."""
    slope = endpoint_gain(levels, outs)
    levels, outs = list(levels), list(outs)
    return max(abs(out - outs[0] - slope * (level - levels[0])) for level, out in zip(levels, outs))


def current_drop(i: float, i_saturated: float) -> float:
    """Fraction of its saturated value that a current source has lost."""
    _positive(i_saturated=i_saturated)
    return 1 - i / i_saturated


def headroom_holds(drop: float, limit: float = 0.02) -> bool:
    return drop <= limit


# ------------------------------------------------------------------------------
# offset
# ------------------------------------------------------------------------------

def offset_sigma(a_vt: float, a_beta: float, w_um: float, l_um: float, gm_id: float,
                 sigma_pedestal: float, dvgs_dl: float = 0.0, sigma_l: float = 0.0,
                 dvgs_dw: float = 0.0, sigma_w: float = 0.0) -> float:
    """Sigma of the difference of two cells' reads, V.

    a_vt is in V um and a_beta in um (relative), as the kit gives them; the current
    factor's share reaches the gate through ID/gm. dvgs_dl and dvgs_dw (V/um) are the
    follower's gate-source sensitivity to its drawn length and width at its current,
    and sigma_l and sigma_w (um) the kit's per-instance deviations, which do not shrink
    with area.
    """
    _positive(a_vt=a_vt, w_um=w_um, l_um=l_um, gm_id=gm_id)
    for name, value in (("a_beta", a_beta), ("sigma_pedestal", sigma_pedestal), ("dvgs_dl", dvgs_dl),
                        ("sigma_l", sigma_l), ("dvgs_dw", dvgs_dw), ("sigma_w", sigma_w)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise EquationError(f"{name} must be a finite number, not {value!r}")
    for name, value in (("sigma_l", sigma_l), ("sigma_w", sigma_w)):
        if value < 0:
            raise EquationError(f"{name} is a sigma and cannot be negative, not {value!r}")
    root = math.sqrt(w_um * l_um)
    one = ((a_vt / root) ** 2 + (a_beta / root / gm_id) ** 2 + (dvgs_dl * sigma_l) ** 2
           + (dvgs_dw * sigma_w) ** 2 + sigma_pedestal ** 2)
    return math.sqrt(2) * math.sqrt(one)


# ------------------------------------------------------------------------------
# junctions
# ------------------------------------------------------------------------------

def junction_cap(cj: float, vj: float, m: float, v_reverse: float) -> float:
    _positive(vj=vj)
    return cj / (1 + v_reverse / vj) ** m


def mean_junction_cap(cj: float, vj: float, m: float, v_low: float, v_high: float) -> float:
    """Charge over voltage of a junction swept between two reverse biases, the large-signal C."""
    _positive(vj=vj)
    if m == 1:
        raise EquationError("a grading coefficient of 1 has no closed charge")
    if v_high == v_low:
        return junction_cap(cj, vj, m, v_low)
    charge = cj * vj / (1 - m) * ((1 + v_high / vj) ** (1 - m) - (1 + v_low / vj) ** (1 - m))
    return charge / (v_high - v_low)


# ------------------------------------------------------------------------------
# worst corner
# ------------------------------------------------------------------------------

def worst(values: dict, sense: str = "max") -> str:
    """The corner of the greatest figure for an upper limit, of the least for a lower one."""
    if sense not in ("max", "min"):
        raise EquationError(f"sense must be max or min, not {sense!r}")
    if not values:
        raise EquationError("no corners to pick a worst from")
    for corner, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise EquationError(f"figure at {corner} is {value!r}, not a finite number")
    if sense == "max":
        return max(values, key=values.get)
    return min(values, key=values.get)
