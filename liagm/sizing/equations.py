# =============================================================================
# equations.py  hand equations of the first pass
# =============================================================================
from __future__ import annotations

import math


def gm1_from_noise(vn_in: float, beta: float, gain: float, sid1_per_gm1: float, factor: float) -> float:
    """Pair transconductance per side for an input-referred density vn_in
    (V/rtHz) of the closed loop. The OTA's own density is vn_in·beta·gain,
    and its power is 2·S1·F/gm1^2 with S1 = sid1_per_gm1·gm1."""
    vn_ota = vn_in * beta * gain
    return 2.0 * sid1_per_gm1 * factor / vn_ota ** 2


def cc_from_crossover(fc_hz: float, beta: float, gm1: float, g1: float, gm5: float, cl: float) -> float:
    """Miller capacitor for a loop crossover fc_hz. X is a low-impedance
    node, so the effective capacitance is Cc + (G1/gm5)·(CL + Cc) and
    fc = beta·gm1/(2·pi·Ceff)."""
    c_eff = beta * gm1 / (2.0 * math.pi * fc_hz)
    k = g1 / gm5
    return (c_eff - k * cl) / (1.0 + k)


def second_pole(gm5: float, g1: float, gout: float, cx: float, cl: float, cc: float) -> float:
    """Non-dominant pole (rad/s) of the two-node model: a1/a2 of its
    denominator, G1·Gout + s·a1 + s²·a2."""
    a1 = g1 * (cl + cc) + gout * (cx + cc) + gm5 * cc
    a2 = cx * cl + cc * (cx + cl)
    return a1 / a2


def gm5_from_pm(pm_deg: float, fc_hz: float, g1: float, gout: float, cx: float, cl: float, cc: float,
                other_lag_deg: float = 0.0) -> float:
    """Output-stage transconductance that places the second pole where the
    phase margin at fc_hz is pm_deg, after other_lag_deg from the zero and
    the cascode pole. Zero or below: the margin holds at any gm5."""
    lag = 90.0 - pm_deg - other_lag_deg
    if lag <= 0:
        return math.inf
    w2 = 2.0 * math.pi * fc_hz / math.tan(math.radians(lag))
    a2 = cx * cl + cc * (cx + cl)
    if cc <= 0:
        return math.inf
    return (w2 * a2 - g1 * (cl + cc) - gout * (cx + cc)) / cc


def settle_estimate(swing_v: float, c_f: float, slew_a: float, ugf_hz: float) -> float:
    """Class-A slew of one side, then a first-order tail to 0.1 %."""
    return swing_v * c_f / slew_a + math.log(1000.0) / (2.0 * math.pi * ugf_hz)


def worst(values: dict, sense: str) -> tuple:
    """Key and value of the worst entry: the least for "min" rows, the
    greatest for "max" rows, the largest magnitude for "abs" rows. A value
    that is not a number is the worst of all."""
    if not values:
        raise ValueError("no values to choose the worst from")
    if sense not in ("min", "max", "abs"):
        raise ValueError(f"sense {sense!r} is not min, max or abs")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            return key, value
    if sense == "min":
        key = min(values, key=lambda k: values[k])
    elif sense == "max":
        key = max(values, key=lambda k: values[k])
    else:
        key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]
