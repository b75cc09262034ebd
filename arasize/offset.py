# ==============================================================================
# offset.py   follower-pair offset from the kit's mismatch models
# ==============================================================================

import math
import statistics
from pathlib import Path

from arasize import size, spice, tables

PAIRS   = 40
SEED    = 101
LEVEL_V = 1.5
FOLDER  = Path("build/offset")


class OffsetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

def pair_deck(mf: tuple, ms: tuple, current: float, pairs: int = PAIRS, level: float = LEVEL_V) -> str:
    """Pairs of PMOS followers with their select switches, each fed by the read current.

    mf is (w_um, l_um, ng) of the follower input, ms is (w_um, l_um) of the select switch.
    Every instance draws its own mismatch, so one run gives every pair.
    """
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 2:
        raise OffsetError(f"pairs must be a whole number of at least 2, not {pairs!r}")
    if not (math.isfinite(current) and current > 0):
        raise OffsetError(f"read current must be positive, not {current!r}")
    w, l, ng = mf
    lines = [f"* arasize offset: {pairs} follower pairs, MF {w:g}/{l:g} um ng {ng}, {current * 1e6:.4g} uA, "
             f"gate at {level:g} V",
             "vdd vdd 0 {vdd}",
             f"vst st 0 {level:g}"]
    for pair in range(pairs):
        for side in "ab":
            name = f"{side}{pair}"
            lines += [f"i{name} vdd o{name} {current:.6g}",
                      f"xf{name} d{name} st o{name} o{name} sg13_hv_pmos w={w:g}u l={l:g}u ng={ng}",
                      f"xs{name} d{name} vdd 0 0 sg13_hv_nmos w={ms[0]:g}u l={ms[1]:g}u ng=1"]
    lines += [".control", "op"]
    for pair in range(pairs):
        lines += [f"let pair{pair} = (v(oa{pair}) - v(ob{pair})) * 1e3",
                  f'echo "pair{pair}_mv = $&pair{pair}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def offsets(values: dict, pairs: int) -> list[float]:
    """Offset of each pair in mV, in order; a missing, extra or non-finite pair is an error."""
    names = [f"pair{pair}_mv" for pair in range(pairs)]
    missing = [name for name in names if name not in values]
    if missing:
        raise OffsetError(f"the run printed no {missing[0]} ({len(missing)} of {pairs} pairs missing)")
    extra = sorted(name for name in values if name.startswith("pair") and name not in names)
    if extra:
        raise OffsetError(f"the run printed {extra[0]}, beyond its {pairs} pairs")
    found = [values[name] for name in names]
    for name, value in zip(names, found):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise OffsetError(f"{name} is {value!r}, not a finite number")
    return found


def sigma(samples) -> float:
    """Sample standard deviation, n - 1 in the denominator."""
    samples = list(samples)
    if len(samples) < 2:
        raise OffsetError(f"a sigma needs at least two samples, not {len(samples)}")
    for value in samples:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise OffsetError(f"sample {value!r} is not a finite number")
    return statistics.stdev(samples)


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def sample(mf: tuple, ms: tuple, current: float, corner: spice.Corner, limits=spice.LIMITS,
           pairs: int = PAIRS, seed: int = SEED, folder=FOLDER) -> dict:
    """One fixed-seed mismatch run of the pairs at a corner: every offset and their sigma, mV."""
    deck = pair_deck(mf, ms, current, pairs)
    head = spice.header(corner, spice.options(limits), seed=seed)
    values = spice.run(spice.render(deck, head), folder)
    found = offsets(values, pairs)
    return {"offsets_mv": found, "sigma_mv": sigma(found), "mean_mv": statistics.fmean(found),
            "pairs": pairs, "seed": seed, "corner": corner.name}


def compare(sizes, corner_name: str = "tt", limits=spice.LIMITS, root=None, pairs: int = PAIRS,
            seed: int = SEED, folder=FOLDER) -> dict:
    """The closed form's follower terms against a mismatch run of follower pairs at the same point.

    The pairs have no write gate, so the pedestal term is left out of the prediction.
    """
    corners = spice.corners(limits)
    if corner_name not in corners:
        raise OffsetError(f"corner {corner_name} is not in {limits} ({', '.join(corners)})")
    if sizes.follower != "pmos":
        raise OffsetError(f"the pair deck holds PMOS followers, not {sizes.follower}")
    corner = size.Corner(corners[corner_name], tables.ROOT if root is None else root)
    point = corner.follower(sizes, LEVEL_V)
    if "gm" not in point:
        raise OffsetError(f"{corner_name}: the follower at {LEVEL_V:g} V leaves the table grid")
    detail = {}
    predicted = corner.offset(sizes, point, 0.0, detail)
    mf = (sizes.mf_w, corner.mf_length(sizes), sizes.mf_ng)
    ms = (sizes.ms_w, size.SWITCH_L["nmos"])
    result = sample(mf, ms, point["current"], corner.corner, limits, pairs, seed, folder)
    result.update(predicted_mv=predicted * 1e3, ratio=predicted * 1e3 / result["sigma_mv"],
                  current_ua=point["current"] * 1e6, mf=mf,
                  terms_mv={key: detail[key] for key in ("offset_vt_mv", "offset_mobility_mv",
                                                         "offset_length_mv", "offset_width_mv")})
    return result

