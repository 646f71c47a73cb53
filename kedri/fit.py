# =============================================================================
# fit.py          parameter fits of the KEDRI behavioural model
# =============================================================================

import numpy as np

from kedri.measure import MeasureError, _series, value_at

TNOM = 27.0


# -----------------------------------------------------------------------------
# Temperature polynomials
# -----------------------------------------------------------------------------

def relative_quadratic(temps, values, tnom=TNOM):
    """(v0, tc1, tc2) of v = v0 (1 + tc1 dT + tc2 dT^2), least squares."""
    t, v = _series(temps, values, least=3)
    if not t[0] <= tnom <= t[-1]:
        raise MeasureError(f"{tnom} C lies outside the sweep {t[0]} .. {t[-1]}")
    a2, a1, a0 = np.polyfit(t - tnom, v, 2)
    if a0 == 0:
        raise MeasureError("value at the nominal temperature is zero")
    return float(a0), float(a1 / a0), float(a2 / a0)


def quadratic(temps, values, tnom=TNOM):
    """(a0, a1, a2) of v = a0 + a1 dT + a2 dT^2, least squares."""
    t, v = _series(temps, values, least=3)
    a2, a1, a0 = np.polyfit(t - tnom, v, 2)
    return float(a0), float(a1), float(a2)


def relative_line(x, values, at):
    """(v0, slope) of v = v0 (1 + slope (x - at)), least squares."""
    x, v = _series(x, values)
    a1, a0 = np.polyfit(x - at, v, 1)
    if a0 == 0:
        raise MeasureError(f"value at {at} is zero")
    return float(a0), float(a1 / a0)


def worst_fit_error_pct(temps, values, fitted):
    """Largest relative difference of a fit from the values, in %."""
    t, v = _series(temps, values)
    f = np.asarray(fitted, dtype=float)
    if f.shape != v.shape:
        raise MeasureError(f"fit and values differ in shape: {f.shape} and {v.shape}")
    if np.any(v == 0):
        raise MeasureError("a value is zero")
    return float(np.max(np.abs(f / v - 1))) * 100


# -----------------------------------------------------------------------------
# Resistor units
# -----------------------------------------------------------------------------

def head_and_body(nominal, scaled, scale):
    """Split a unit into a head that ignores its sheet and a body that follows it.

    nominal and scaled are the unit's resistance at the nominal sheet and at
    the sheet times scale, point by point.
    """
    nominal = np.asarray(nominal, dtype=float)
    scaled = np.asarray(scaled, dtype=float)
    if nominal.shape != scaled.shape or nominal.size == 0:
        raise MeasureError(f"sweeps differ in shape: {nominal.shape} and {scaled.shape}")
    if scale == 1:
        raise MeasureError("a sheet scale of 1 leaves head and body apart unknown")
    body = (scaled - nominal) / (scale - 1)
    if np.any(body <= 0):
        raise MeasureError("the body does not grow with its sheet")
    return nominal - body, body


def unit_parameters(temps, nominal, scaled, scale, tnom=TNOM):
    """Head value and TC, body value, tc1 and tc2 of one resistor unit."""
    head, body = head_and_body(nominal, scaled, scale)
    body0, tc1, tc2 = relative_quadratic(temps, body, tnom)
    head0, head_slope, _ = quadratic(temps, head, tnom)
    if abs(head0) < 1e-3 * body0:
        return {"head": 0.0, "head_tc1": 0.0, "body": body0, "tc1": tc1, "tc2": tc2}
    return {"head": head0, "head_tc1": head_slope / head0, "body": body0, "tc1": tc1, "tc2": tc2}


def unit_resistance(temps, unit, skew=1.0, tnom=TNOM):
    """Resistance of a unit from its parameters, as the model computes it."""
    dt = np.asarray(temps, dtype=float) - tnom
    return (unit["head"] * (1 + unit["head_tc1"] * dt)
            + skew * unit["body"] * (1 + unit["tc1"] * dt + unit["tc2"] * dt * dt))


def composite(r_gen, r_high, counts):
    """R_A || R_B + alpha R_B from the unit resistances and unit counts."""
    r_a = counts["gen"] * np.asarray(r_gen, dtype=float)
    r_b = counts["high"] * np.asarray(r_high, dtype=float)
    r_c = counts["comp"] * np.asarray(r_high, dtype=float)
    return r_a * r_b / (r_a + r_b) + r_c


# -----------------------------------------------------------------------------
# Mirror compliance
# -----------------------------------------------------------------------------

KNEE_FRACTION = 0.99
KNEE_RATIO = float(np.arctanh(KNEE_FRACTION))


def knee(vsd, current, vsd_nom):
    """v_knee of the tanh compliance, from where the current falls to 99 %.

    vsd rises along the sweep. The current at vsd_nom is the reference, and
    the 99 % point is the highest vsd below it where the current is short.
    """
    v, i = _series(vsd, current)
    reference = value_at(v, i, vsd_nom)
    if reference <= 0:
        raise MeasureError(f"current at {vsd_nom} V is not positive")
    short = np.nonzero((i < KNEE_FRACTION * reference) & (v < vsd_nom))[0]
    if short.size == 0:
        raise MeasureError("the current never falls below 99 % in the sweep")
    k = short[-1]
    if k + 1 >= v.size:
        raise MeasureError("the 99 % point lies at the end of the sweep")
    target = KNEE_FRACTION * reference
    at = v[k] + (target - i[k]) * (v[k + 1] - v[k]) / (i[k + 1] - i[k])
    return float(at) / KNEE_RATIO


# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

def worst_difference_pct(model, transistors):
    """Largest |model / transistors - 1| over every column and point, in %.

    Both are dicts of equal-length arrays under the same keys.
    """
    if set(model) != set(transistors) or not model:
        raise MeasureError(f"outputs differ: {sorted(model)} and {sorted(transistors)}")
    worst = 0.0
    for name in transistors:
        m = np.asarray(model[name], dtype=float)
        t = np.asarray(transistors[name], dtype=float)
        if m.shape != t.shape or m.size == 0:
            raise MeasureError(f"{name}: sweeps differ in shape: {m.shape} and {t.shape}")
        if not (np.all(np.isfinite(m)) and np.all(np.isfinite(t))) or np.any(t <= 0):
            raise MeasureError(f"{name}: a current is not a positive finite number")
        worst = max(worst, float(np.max(np.abs(m / t - 1))) * 100)
    return worst
