# =============================================================================
# test_measure.py          known-answer tests of the bench figures
# =============================================================================

import math

import numpy as np
import pytest

from kedri import measure

TEMPS = np.arange(-40.0, 85.0 + 1e-9, 2.5)


def _tilt(ppm):
    return 1 + ppm * 1e-6 * (TEMPS - 27)


def _parabola(ppm_per_c2=1.2, centre=22.5):
    return 1 + ppm_per_c2 * 1e-6 * (TEMPS - centre) ** 2


# -----------------------------------------------------------------------------
# Box TC and slope
# -----------------------------------------------------------------------------

def test_box_tc_of_a_straight_line():
    values = _tilt(100)
    expected = 100 * 125 / 125 / np.mean(values)
    assert measure.box_tc_ppm(TEMPS, values) == pytest.approx(expected, rel=1e-9)
    assert measure.box_tc_ppm(TEMPS, _tilt(-100)) == pytest.approx(100, rel=1e-3)


def test_box_tc_of_a_parabola():
    values = _parabola(1.2)
    spread = 1.2e-6 * 62.5 ** 2
    assert measure.box_tc_ppm(TEMPS, values) == pytest.approx(spread / 125 / np.mean(values) * 1e6, rel=1e-9)
    assert measure.box_tc_ppm(TEMPS, values) == pytest.approx(37.5, rel=3e-3)


def test_slope_keeps_its_sign():
    assert measure.slope_ppm(TEMPS, _tilt(250)) == pytest.approx(250, rel=1e-9)
    assert measure.slope_ppm(TEMPS, _tilt(-250)) == pytest.approx(-250, rel=1e-9)
    assert measure.slope_ppm(TEMPS, 3e-6 * _tilt(-250)) == pytest.approx(-250, rel=1e-9)


def test_slope_of_a_parabola_is_its_tilt_only():
    assert abs(measure.slope_ppm(TEMPS, _parabola(1.2, centre=22.5))) < 1.0


@pytest.mark.parametrize("temps, values", [
    (TEMPS, _tilt(10)[:-1]),
    (TEMPS[::-1], _tilt(10)),
    (TEMPS[:2], _tilt(10)[:2]),
    (TEMPS, np.where(TEMPS > 50, np.nan, 1.0)),
])
def test_bad_sweeps_fail(temps, values):
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm(temps, values)


def test_negative_current_fails():
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm(TEMPS, -_tilt(10))


# -----------------------------------------------------------------------------
# Skew change
# -----------------------------------------------------------------------------

def test_skew_change_sees_a_tilt_that_the_box_hides():
    nominal = _parabola(1.2)
    tilted = {"up": nominal * _tilt(40), "down": nominal * _tilt(-40)}
    changes = measure.skew_changes(TEMPS, nominal, tilted)
    assert changes["up"][0] == pytest.approx(40, abs=0.5)
    assert changes["down"][0] == pytest.approx(40, abs=0.5)
    assert changes["up"][1] < 30 and changes["down"][1] < 30
    assert max(max(pair) for pair in changes.values()) == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
def test_skew_change_in_both_orders(order):
    nominal = _parabola(1.2)
    sweeps = {"up": nominal * _tilt(80), "down": nominal * _tilt(-20)}
    changes = measure.skew_changes(TEMPS, nominal, {name: sweeps[name] for name in order})
    assert changes["up"][0] == pytest.approx(80, abs=0.5)
    assert changes["down"][0] == pytest.approx(20, abs=0.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_ratio_in_both_orders(order):
    composite = {"a": 2.0, "b": 6.0}
    series = {"a": 20.0, "b": 18.0}
    result = measure.worst_ratio({k: composite[k] for k in order}, {k: series[k] for k in order})
    assert result == pytest.approx(6.0 / 18.0)


def test_worst_ratio_needs_matching_directions():
    with pytest.raises(measure.MeasureError):
        measure.worst_ratio({"a": 1.0}, {"b": 2.0})
    with pytest.raises(measure.MeasureError):
        measure.worst_ratio({"a": 1.0}, {"a": 0.0})


# -----------------------------------------------------------------------------
# Line regulation and settling
# -----------------------------------------------------------------------------

def test_line_pct():
    assert measure.line_pct([10.0, 10.02, 10.05]) == pytest.approx(0.05 / np.mean([10.0, 10.02, 10.05]) * 100)
    assert measure.line_pct([10.05, 10.0]) == pytest.approx(measure.line_pct([10.0, 10.05]))
    with pytest.raises(measure.MeasureError):
        measure.line_pct([10.0])


def test_settling_error_on_an_exponential():
    time = np.linspace(0, 80e-6, 8001)
    values = 10e-6 * (1 - np.exp(-time / 4e-6))
    expected = math.exp(-5) * 100
    assert measure.settling_error_pct(time, values, 20e-6, 70e-6) == pytest.approx(expected, rel=1e-3)


def test_settling_error_sees_an_overshoot_and_a_late_edge():
    time = np.linspace(0, 80e-6, 8001)
    overshoot = 10e-6 * (1 + 0.03 * np.exp(-time / 10e-6))
    assert measure.settling_error_pct(time, overshoot, 20e-6, 70e-6) == pytest.approx(
        3 * math.exp(-2), rel=2e-2)
    late = np.where(time < 25e-6, 0.0, 10e-6)
    assert measure.settling_error_pct(time, late, 20e-6, 70e-6) == pytest.approx(100)


def test_peak_ratio_and_settling_time_of_an_overshoot():
    time = np.linspace(0, 40e-6, 4001)
    values = 10e-6 * (1 + 0.5 * np.exp(-time / 2e-6))
    assert measure.peak_ratio(time, values, 30e-6) == pytest.approx(1.5, rel=1e-6)
    assert measure.settling_time(time, values, 30e-6) == pytest.approx(2e-6 * math.log(50), abs=2e-8)


# -----------------------------------------------------------------------------
# Settled mean and edges
# -----------------------------------------------------------------------------

END_TIME = np.linspace(0, 50e-6, 501)


def test_falling_mean_of_a_flat_record():
    values = 5e-9 + 1e-12 * np.cos(END_TIME / 1e-7)
    assert measure.falling_mean(END_TIME, values, 10e-6, 0.01, 20e-12) == pytest.approx(5e-9, rel=1e-3)


def test_falling_mean_is_the_last_window():
    values = np.where(END_TIME < 39.55e-6, 5.02e-9, 5.0e-9)
    assert measure.falling_mean(END_TIME, values, 10e-6, 0.01, 20e-12) == pytest.approx(5.0e-9, rel=1e-9)


def test_falling_mean_keeps_a_falling_record_above_its_end():
    values = 5e-9 * (1 + 0.5 * np.exp(-END_TIME / 20e-6))
    expected = 5e-9 * (1 + 0.5 * 20e-6 / 10e-6 * (np.exp(-40e-6 / 20e-6) - np.exp(-50e-6 / 20e-6)))
    assert measure.falling_mean(END_TIME, values, 10e-6, 0.01, 20e-12) == pytest.approx(expected, rel=1e-3)


def test_falling_mean_fails_on_a_rise():
    values = 5e-9 * (1 - 0.5 * np.exp(-END_TIME / 20e-6))
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.falling_mean(END_TIME, values, 10e-6, 0.01, 20e-12)


def test_falling_mean_fails_when_the_current_doubles():
    values = np.where(END_TIME < 39.55e-6, 1e-9, 2e-9)
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.falling_mean(END_TIME, values, 10e-6, 0.01, 20e-12)


def test_falling_mean_takes_the_floor_below_it():
    values = np.where(END_TIME < 39.55e-6, 1e-12, 11e-12)
    assert measure.falling_mean(END_TIME, values, 10e-6, 0.01, 20e-12) == pytest.approx(11e-12)
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.falling_mean(END_TIME, values, 10e-6, 0.01, 5e-12)


@pytest.mark.parametrize("times, values", [
    (END_TIME[END_TIME < 15e-6], np.full(np.count_nonzero(END_TIME < 15e-6), 1e-9)),
    (END_TIME, np.where(END_TIME > 45e-6, np.nan, 1e-9)),
    (END_TIME[:-1], np.full(END_TIME.size, 1e-9)),
])
def test_falling_mean_fails_on_a_bad_record(times, values):
    with pytest.raises(measure.MeasureError):
        measure.falling_mean(times, values, 10e-6, 0.01, 20e-12)


def test_first_rise_is_interpolated():
    time = np.linspace(0, 60e-6, 1201)
    en = np.clip((time - 30e-6) / 0.2e-6, 0, 1) * 1.8
    assert measure.first_rise(time, en, 0.9) == pytest.approx(30.1e-6, abs=1e-12)


def test_first_rise_takes_the_first_of_two():
    time = np.linspace(0, 60e-6, 1201)
    en = np.where((time > 20e-6) & (time < 25e-6) | (time > 40e-6), 1.8, 0.0)
    assert 20e-6 < measure.first_rise(time, en, 0.9) < 20.05e-6


@pytest.mark.parametrize("en", [
    np.where(np.linspace(0, 60e-6, 1201) < 30e-6, 1.8, 0.0),
    np.full(1201, 0.2),
    np.full(1201, 1.8),
])
def test_first_rise_fails_without_a_rising_edge(en):
    with pytest.raises(measure.MeasureError):
        measure.first_rise(np.linspace(0, 60e-6, 1201), en, 0.9)


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

FREQ = np.logspace(1, 9, 801)


def _two_pole(dc=1e4, p1=100.0, p2=1e6):
    s = 1j * FREQ
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_two_poles():
    gain = _two_pole()
    crossing = FREQ[np.argmin(abs(abs(gain) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 100) + math.atan(crossing / 1e6))
    margin, found = measure.phase_margin(FREQ, gain)
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossing, rel=0.02)
    assert 45 < margin < 60


def test_phase_margin_of_one_pole_is_ninety():
    margin, _ = measure.phase_margin(FREQ, 1e4 / (1 + 1j * FREQ / 100))
    assert margin == pytest.approx(90, abs=0.5)


def test_positive_feedback_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQ, -_two_pole())


def test_loop_without_gain_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 100))


def test_middlebrook_returns_the_loop_gain():
    true = _two_pole()
    assert np.allclose(measure.middlebrook(true, np.full_like(true, 1e12)), true, rtol=1e-6)

    # gain 1000 through 1 kOhm into 10 kOhm: T = 1000 * 10/11, T_v = 1000.1, T_i = 10010
    assert measure.middlebrook(1000.1, 10010.0).real == pytest.approx(1000 * 10 / 11, rel=1e-6)


# -----------------------------------------------------------------------------
# Noise density
# -----------------------------------------------------------------------------

NOISE_FREQ = np.logspace(0, 6, 40)


def test_density_between_sweep_points_follows_a_power_law():
    density = 50e-12 / np.sqrt(NOISE_FREQ / 10)
    assert not np.any(np.isclose(NOISE_FREQ, 10)) and not np.any(np.isclose(NOISE_FREQ, 1e3))
    assert measure.density_at(NOISE_FREQ, density, 10) == pytest.approx(50e-12, rel=1e-9)
    assert measure.density_at(NOISE_FREQ, density, 1e3) == pytest.approx(5e-12, rel=1e-9)


@pytest.mark.parametrize("density, at", [
    (np.full(NOISE_FREQ.size, 1e-12), 2e6),
    (np.full(NOISE_FREQ.size, 1e-12), 0.5),
    (np.where(NOISE_FREQ > 100, 0.0, 1e-12), 10),
    (np.where(NOISE_FREQ > 100, np.nan, 1e-12), 10),
])
def test_bad_density_fails(density, at):
    with pytest.raises(measure.MeasureError):
        measure.density_at(NOISE_FREQ, density, at)


def test_thermal_noise_of_10_kohm():
    assert measure.thermal_noise(10e3, 27) == pytest.approx(1.28748e-8, rel=1e-4)
    assert measure.thermal_noise(40e3, -273.15 + 75.0375) == pytest.approx(1.28748e-8, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.thermal_noise(0.0, 27)


# -----------------------------------------------------------------------------
# Minimum supply
# -----------------------------------------------------------------------------

SUPPLY = np.round(np.arange(1.8, 0.99999, -0.005), 6)


def _dropout(knee, sign=-1.0):
    """Flat above the knee, then 10 % per 100 mV, so the 1 % exit is 10 mV below it."""
    return 10e-6 * (1 + sign * np.clip(knee - SUPPLY, 0, None))


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_min_supply_of_a_knee(sign):
    assert measure.min_supply(SUPPLY, _dropout(1.3021, sign)) == pytest.approx(1.2921, abs=1e-9)


def test_min_supply_ignores_sweep_order_and_band():
    values = _dropout(1.4033)
    assert measure.min_supply(SUPPLY[::-1], values[::-1]) == pytest.approx(1.3933, abs=1e-9)
    assert measure.min_supply(SUPPLY, values, band=0.02) == pytest.approx(1.3833, abs=1e-9)


def test_min_supply_stops_at_the_first_exit_from_the_top():
    values = _dropout(1.3)
    values[SUPPLY > 1.6] *= 0.95
    assert measure.min_supply(SUPPLY, values) > 1.6


def test_min_supply_fails_when_the_sweep_never_leaves_the_band():
    with pytest.raises(measure.MeasureError):
        measure.min_supply(SUPPLY, np.full_like(SUPPLY, 10e-6))
    with pytest.raises(measure.MeasureError):
        measure.min_supply(SUPPLY, -_dropout(1.3))


# -----------------------------------------------------------------------------
# Slope and sensitivity
# -----------------------------------------------------------------------------

VREF = np.round(np.arange(0.40, 0.50001, 0.005), 6)


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_slope_of_a_line_keeps_its_sign(slope):
    values = 10e-6 + slope * (VREF - 0.45)
    assert measure.slope_at(VREF, values, 0.45, 0.0101) == pytest.approx(slope, rel=1e-9)


def test_slope_of_a_parabola_is_its_tangent():
    values = 10e-6 + 20e-6 * (VREF - 0.45) + 3e-3 * (VREF - 0.42) ** 2
    expected = 20e-6 + 2 * 3e-3 * (0.45 - 0.42)
    assert measure.slope_at(VREF, values, 0.45, 0.0101) == pytest.approx(expected, rel=1e-9)


def test_sensitivity_of_power_laws():
    assert measure.sensitivity(VREF, 10e-6 * VREF / 0.45, 0.45, 0.0101) == pytest.approx(1.0, rel=1e-9)
    assert measure.sensitivity(VREF, 10e-6 * (VREF / 0.45) ** 2, 0.45, 0.0101) == pytest.approx(2.0, rel=1e-6)
    offset = 1.5e-6 + 19e-6 * VREF
    assert measure.sensitivity(VREF, offset, 0.45, 0.0101) == pytest.approx(19e-6 * 0.45 / 10.05e-6, rel=1e-9)


def test_slope_needs_three_points_in_its_window():
    with pytest.raises(measure.MeasureError):
        measure.slope_at(VREF, VREF, 0.45, 0.004)
    with pytest.raises(measure.MeasureError):
        measure.slope_at(VREF, VREF, 0.55, 0.0101)


# -----------------------------------------------------------------------------
# Correction under a scaled composite
# -----------------------------------------------------------------------------


def _ptat(tc=3e-3, at27=0.09):
    return at27 * (1 + tc * (TEMPS - 27))


def test_correction_slope_of_a_ptat_share():
    # 1 + x = 1.2 + 6e-4 (T - 27), so the slope is 6e-4 / 1.2 = 500 ppm/C
    slope = measure.correction_slope_ppm(TEMPS, np.ones_like(TEMPS), _ptat(), 0.45)
    assert slope == pytest.approx(500.0, rel=1e-9)


def test_correction_slope_keeps_the_sign_of_m_falling():
    falling = 1 - 2e-3 * (TEMPS - 27)
    slope = measure.correction_slope_ppm(TEMPS, falling, np.full_like(TEMPS, 0.09), 0.45)
    assert slope == pytest.approx(-2e-3 * 0.2 / 1.2 * 1e6, rel=1e-3)


def test_correction_skew_of_a_scaled_m():
    # m up by 10 %: 1 + x = 1.22 + 6.6e-4 (T - 27), slope 541.0 ppm/C
    ones = np.ones_like(TEMPS)
    changes = measure.correction_skew_ppm(TEMPS, 0.45, (ones, _ptat()),
                                          {"low": (0.9 * ones, _ptat()), "high": (1.1 * ones, _ptat())})
    assert changes["high"] == pytest.approx(0.66e-3 / 1.22 * 1e6 - 500.0, rel=1e-9)
    assert changes["low"] == pytest.approx(500.0 - 0.54e-3 / 1.18 * 1e6, rel=1e-9)
    assert changes["low"] > changes["high"] > 40


def test_correction_skew_sees_a_change_of_slope_alone():
    ones = np.ones_like(TEMPS)
    tilted = 1 + 1e-4 * (TEMPS - 27)
    changes = measure.correction_skew_ppm(TEMPS, 0.45, (ones, _ptat()), {"tilt": (tilted, _ptat())})
    assert 10 < changes["tilt"] < 25


@pytest.mark.parametrize("vnode", [0.0, -0.45, float("nan")])
def test_correction_needs_a_positive_node(vnode):
    with pytest.raises(measure.MeasureError):
        measure.correction_slope_ppm(TEMPS, np.ones_like(TEMPS), _ptat(), vnode)


def test_correction_skew_needs_a_scaled_sweep():
    ones = np.ones_like(TEMPS)
    with pytest.raises(measure.MeasureError):
        measure.correction_skew_ppm(TEMPS, 0.45, (ones, _ptat()), {})
    with pytest.raises(measure.MeasureError):
        measure.correction_skew_ppm(TEMPS, 0.45, (ones, _ptat()), {"short": (ones[:-1], _ptat()[:-1])})
