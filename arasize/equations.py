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
