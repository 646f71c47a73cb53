# =============================================================================
# measure.py          figures of the KEDRI benches
# =============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _series(x, y, least=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"sweep and values differ in shape: {x.shape} and {y.shape}")
    if x.size < least:
        raise MeasureError(f"need at least {least} points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("sweep or values hold NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep is not strictly increasing")
    return x, y


def value_at(x, y, at):
    x, y = _series(x, y)
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at} lies outside the sweep {x[0]} .. {x[-1]}")
    return float(np.interp(at, x, y))


# -----------------------------------------------------------------------------
# Temperature coefficient
# -----------------------------------------------------------------------------

def box_tc_ppm(temps, values):
    """(max - min) / (mean * span), the box method, in ppm/C."""
    t, v = _series(temps, values, least=3)
    mean = float(np.mean(v))
    if mean <= 0:
        raise MeasureError(f"mean value {mean} is not positive")
    return (float(np.max(v)) - float(np.min(v))) / (mean * (t[-1] - t[0])) * 1e6


def slope_ppm(temps, values, tref=27.0):
    """Least-squares slope of values / value(tref), in ppm/C, with its sign."""
    t, v = _series(temps, values, least=3)
    ref = value_at(t, v, tref)
    if ref <= 0:
        raise MeasureError(f"value at {tref} C is not positive")
    slope, _ = np.polyfit(t, v / ref, 1)
    return float(slope) * 1e6


def skew_changes(temps, nominal, skewed):
    """Changes of slope and box TC from the nominal sweep, both as magnitudes.

    skewed maps a direction name to its sweep. The result maps each direction
    to (|d slope|, |d box TC|) in ppm/C.
    """
    if not skewed:
        raise MeasureError("no skewed sweep given")
    slope0 = slope_ppm(temps, nominal)
    box0 = box_tc_ppm(temps, nominal)
    changes = {}
    for name, values in skewed.items():
        changes[name] = (abs(slope_ppm(temps, values) - slope0),
                         abs(box_tc_ppm(temps, values) - box0))
    return changes


def correction_slope_ppm(temps, m, vrtop, vnode):
    """Slope of 1 + x, x = m V(rtop) / V(N), in ppm/C: the correction's share of the output's TC."""
    t, m = _series(temps, m, least=3)
    _, vrtop = _series(temps, vrtop, least=3)
    if not vnode > 0:
        raise MeasureError(f"node voltage {vnode} is not positive")
    return slope_ppm(t, 1 + m * vrtop / vnode)


def correction_skew_ppm(temps, vnode, nominal, scaled):
    """|Change| of the correction's slope for each scaled composite, in ppm/C.

    nominal is (m, vrtop) over temps, and scaled maps a name to the same pair.
    """
    if not scaled:
        raise MeasureError("no scaled sweep given")
    reference = correction_slope_ppm(temps, *nominal, vnode)
    return {name: abs(correction_slope_ppm(temps, *pair, vnode) - reference)
            for name, pair in scaled.items()}


def worst_ratio(numerators, denominators):
    """Largest numerator / denominator over matching directions."""
    if not numerators or set(numerators) != set(denominators):
        raise MeasureError("the two sets of directions differ")
    worst = 0.0
    for name, value in numerators.items():
        reference = denominators[name]
        if not reference > 0:
            raise MeasureError(f"reference change for {name} is not positive")
        worst = max(worst, abs(value) / reference)
    return worst


# -----------------------------------------------------------------------------
# Supply and settling
# -----------------------------------------------------------------------------

def line_pct(values):
    """Spread of values over the supply range against their mean, in %."""
    v = np.asarray(values, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("need at least two finite values")
    mean = float(np.mean(v))
    if mean <= 0:
        raise MeasureError(f"mean value {mean} is not positive")
    return (float(np.max(v)) - float(np.min(v))) / mean * 100


def _final(t, v, final_from):
    """Mean of a record after final_from, which must be positive."""
    if not t[0] <= final_from < t[-1]:
        raise MeasureError(f"final window from {final_from} lies outside the record")
    final = float(np.mean(v[t >= final_from]))
    if final <= 0:
        raise MeasureError(f"final value {final} is not positive")
    return final


def settling_error_pct(times, values, at, final_from):
    """|value(at) - final| / final in %, final the mean after final_from."""
    t, v = _series(times, values)
    final = _final(t, v, final_from)
    return abs(value_at(t, v, at) - final) / final * 100


def _window_mean(t, v, end, window):
    """Mean of a record over the window that ends at end, which must be positive."""
    held = v[(t >= end - window) & (t <= end)]
    if held.size < 2:
        raise MeasureError(f"fewer than 2 points in the window before {end:g} s")
    final = float(np.mean(held))
    if final <= 0:
        raise MeasureError(f"final value {final} is not positive")
    return final


def step_errors_pct(times, values, steps, after, window):
    """|value(step + after) - final| / final in % for each step of a record.

    final is the mean over the window that ends at the next step, or at the
    end of the record for the last one. steps must rise and leave room for
    after and for the window.
    """
    t, v = _series(times, values)
    steps = [float(step) for step in steps]
    if not steps or any(b <= a for a, b in zip(steps, steps[1:])):
        raise MeasureError("steps are missing or do not rise")
    ends = steps[1:] + [float(t[-1])]
    errors = []
    for step, end in zip(steps, ends):
        if not (t[0] <= step and step + after <= end - window):
            raise MeasureError(f"step at {step:g} s leaves no room for {after:g} s and a {window:g} s window")
        final = _window_mean(t, v, end, window)
        errors.append(abs(value_at(t, v, step + after) / final - 1) * 100)
    return errors


def falling_mean(times, values, window, rel, floor):
    """Mean over the last window of a record that has settled or still falls.

    A falling record reads high, so its mean bounds the settled value from
    above. A record whose last mean rises above the window before by more
    than rel of the last one or floor, whichever is larger, fails.
    """
    t, v = _series(times, values)
    end = float(t[-1])
    if end - 2 * window < t[0]:
        raise MeasureError(f"record of {end - t[0]:g} s is shorter than two {window:g} s windows")
    last = v[t >= end - window]
    before = v[(t >= end - 2 * window) & (t < end - window)]
    if last.size < 2 or before.size < 2:
        raise MeasureError(f"fewer than 2 points in one of the last two {window:g} s windows")
    previous, final = float(np.mean(before)), float(np.mean(last))
    if final - previous > max(rel * abs(final), floor):
        raise MeasureError(f"still rising: {previous:.6g} then {final:.6g} over the last two {window:g} s windows")
    return final


def first_rise(times, values, level):
    """Time at which a record first rises through level, interpolated.

    The record must start below level.
    """
    t, v = _series(times, values)
    if not v[0] < level:
        raise MeasureError(f"record starts at {v[0]:.6g}, not below {level:.6g}")
    above = np.nonzero(v >= level)[0]
    if above.size == 0:
        raise MeasureError(f"record never reaches {level:.6g}")
    k = int(above[0])
    share = (level - v[k - 1]) / (v[k] - v[k - 1])
    return float(t[k - 1] + share * (t[k] - t[k - 1]))


def peak_ratio(times, values, final_from):
    """Largest value of a record over its final value, the mean after final_from."""
    t, v = _series(times, values)
    return float(np.max(v)) / _final(t, v, final_from)


def settling_time(times, values, final_from, band=0.01):
    """Time from which a record stays within band of its final value."""
    t, v = _series(times, values)
    final = _final(t, v, final_from)
    outside = np.nonzero(np.abs(v / final - 1) > band)[0]
    if outside.size == 0:
        return float(t[0])
    k = int(outside[-1])
    if k + 1 >= t.size:
        raise MeasureError("the record ends outside the band")
    return float(t[k + 1])


# -----------------------------------------------------------------------------
# TC code
# -----------------------------------------------------------------------------

CODES = tuple(range(-8, 8))


def _by_code(values):
    if set(values) != set(CODES):
        missing = sorted(set(CODES) - set(values))
        extra = sorted(set(values) - set(CODES))
        raise MeasureError(f"codes missing {missing}, unknown {extra}")
    ordered = [float(values[code]) for code in CODES]
    if not all(math.isfinite(value) for value in ordered):
        raise MeasureError("a code's value is NaN or infinity")
    return ordered


def code_steps(slopes):
    """Slope change from each code to the next, -8 to +7, signed.

    slopes maps each of the 16 codes to its TC slope. A step against the
    code's direction comes out negative.
    """
    ordered = _by_code(slopes)
    return [b - a for a, b in zip(ordered, ordered[1:])]


def code_spread_pct(currents):
    """Largest |I(code) / I(code 0) - 1| over the 16 codes, in %."""
    ordered = dict(zip(CODES, _by_code(currents)))
    reference = ordered[0]
    if not reference > 0:
        raise MeasureError(f"current at code 0 is {reference}, not positive")
    return max(abs(value / reference - 1) for value in ordered.values()) * 100


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain.

    gain is the complex loop gain T, negative feedback meaning T > 0 at DC.
    The first crossing of |T| = 1 going down is used.
    """
    f = np.asarray(freq, dtype=float)
    g = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.shape != g.shape or f.size < 3:
        raise MeasureError("frequency and gain differ in shape or are too short")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g))):
        raise MeasureError("frequency or gain holds NaN or infinity")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not strictly increasing")
    mag = np.abs(g)
    if mag[0] <= 1:
        raise MeasureError(f"loop gain at {f[0]:g} Hz is {mag[0]:.3g}, not above 1")
    if g[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the feedback is not negative")
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1")
    k = int(below[0])
    ldb = 20 * np.log10(mag[k - 1:k + 1])
    lf = np.log10(f[k - 1:k + 1])
    share = ldb[0] / (ldb[0] - ldb[1])
    fc = 10 ** (lf[0] + share * (lf[1] - lf[0]))
    phase = np.unwrap(np.angle(g))
    pc = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(pc), float(fc)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23


def log_log_at(freq, values, at):
    """A positive quantity at a frequency, interpolated on log-log axes."""
    f, v = _series(freq, values)
    if np.any(f <= 0) or np.any(v <= 0):
        raise MeasureError("frequency or value is not positive")
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    return float(10 ** np.interp(math.log10(at), np.log10(f), np.log10(v)))


def density_at(freq, density, at):
    """Noise density at a frequency, interpolated on log-log axes."""
    return log_log_at(freq, density, at)


def thermal_noise(ohms, temp_c):
    """sqrt(4kTR) in V/sqrt(Hz)."""
    if not ohms > 0:
        raise MeasureError(f"resistance {ohms} is not positive")
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * ohms)


# -----------------------------------------------------------------------------
# Minimum supply
# -----------------------------------------------------------------------------

def min_supply(supply, values, band=0.01):
    """Lowest supply down to which values stay within band of the top value.

    The sweep is walked down from its highest supply, and the first exit from
    the band is placed by linear interpolation between the two points around it.
    """
    order = np.argsort(np.asarray(supply, dtype=float))
    s, v = _series(np.asarray(supply, dtype=float)[order], np.asarray(values, dtype=float)[order])
    s, v = s[::-1], v[::-1]
    reference = v[0]
    if reference <= 0:
        raise MeasureError(f"value at the top supply {reference} is not positive")
    error = v / reference - 1
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        raise MeasureError(f"values stay within {band * 100:g} % down to {s[-1]:g} V, the end of the sweep")
    k = int(outside[0])
    bound = math.copysign(band, error[k])
    share = (bound - error[k - 1]) / (error[k] - error[k - 1])
    return float(s[k - 1] + share * (s[k] - s[k - 1]))


# -----------------------------------------------------------------------------
# Slope and sensitivity
# -----------------------------------------------------------------------------

def slope_at(x, y, at, half_width):
    """dy/dx at a point, from a quadratic least-squares fit within half_width."""
    x, y = _series(x, y, least=3)
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at} lies outside the sweep {x[0]} .. {x[-1]}")
    near = np.abs(x - at) <= half_width
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than 3 points within {half_width} of {at}")
    curve = np.polyfit(x[near] - at, y[near], 2)
    return float(curve[1])


def sensitivity(x, y, at, half_width):
    """(dy/y) / (dx/x) at a point."""
    value = value_at(x, y, at)
    if value == 0 or at == 0:
        raise MeasureError("sensitivity is undefined at a zero value")
    return slope_at(x, y, at, half_width) * at / value


# -----------------------------------------------------------------------------
# Supply rejection
# -----------------------------------------------------------------------------

def worst_ripple(freq, columns, at):
    """Largest ripple gain of several outputs at one frequency.

    Each column is interpolated on log-log axes, so a gain that rises as a
    power of frequency is read exactly between grid points.
    """
    if not columns:
        raise MeasureError("no output given")
    return max(log_log_at(freq, values, at) for values in columns)


# -----------------------------------------------------------------------------
# Logic pins
# -----------------------------------------------------------------------------

def logic_edges(times, values, supply):
    """Crossings of half the supply by a logic pin, as (time, rising) pairs."""
    t, v = _series(times, values)
    _, s = _series(times, supply)
    above = v - 0.5 * s
    high = above > 0
    edges = []
    for k in np.nonzero(high[1:] != high[:-1])[0]:
        share = above[k] / (above[k] - above[k + 1])
        edges.append((float(t[k] + share * (t[k + 1] - t[k])), bool(high[k + 1])))
    return edges


def logic_at(times, values, supply, at):
    """Level of a logic pin at a time, against half the supply."""
    return value_at(times, values, at) > 0.5 * value_at(times, supply, at)


def ready_errors_pct(times, values, rises, changes, window):
    """|value(rise) / final - 1| in % at each rise of ready.

    final is the mean over the window that ends at the first change after
    the rise, or at the end of the record.
    """
    t, v = _series(times, values)
    changes = sorted(float(change) for change in changes)
    errors = []
    for rise in rises:
        later = [change for change in changes if change > rise]
        end = later[0] if later else float(t[-1])
        if not (t[0] <= rise <= end - window):
            raise MeasureError(f"ready rise at {rise:g} s leaves no {window:g} s window before {end:g} s")
        final = _window_mean(t, v, end, window)
        errors.append(abs(value_at(t, v, rise) / final - 1) * 100)
    return errors
