# =============================================================================
# test_fit.py          model parameter fits on known curves
# =============================================================================

import numpy as np
import pytest

from kedri import fit
from kedri.measure import MeasureError

TEMPS = np.arange(-40.0, 85.0 + 1e-9, 2.5)


# -----------------------------------------------------------------------------
# Temperature polynomials
# -----------------------------------------------------------------------------

def test_relative_quadratic_recovers_parabola():
    dt = TEMPS - 27
    values = 0.0895 * (1 + 3.3e-3 * dt + 1.2e-6 * dt * dt)
    v0, tc1, tc2 = fit.relative_quadratic(TEMPS, values)
    assert v0 == pytest.approx(0.0895, rel=1e-9)
    assert tc1 == pytest.approx(3.3e-3, rel=1e-6)
    assert tc2 == pytest.approx(1.2e-6, rel=1e-6)


def test_relative_quadratic_keeps_sign_of_falling_curve():
    dt = TEMPS - 27
    _, tc1, tc2 = fit.relative_quadratic(TEMPS, 2.0 * (1 - 5e-4 * dt - 2e-6 * dt * dt))
    assert tc1 == pytest.approx(-5e-4, rel=1e-6)
    assert tc2 == pytest.approx(-2e-6, rel=1e-6)


def test_relative_quadratic_needs_nominal_inside_sweep():
    with pytest.raises(MeasureError):
        fit.relative_quadratic([30.0, 40.0, 50.0], [1.0, 1.1, 1.2])


def test_quadratic_recovers_offset():
    dt = TEMPS - 27
    a0, a1, a2 = fit.quadratic(TEMPS, 1e-4 + 2e-7 * dt - 3e-10 * dt * dt)
    assert (a0, a1, a2) == pytest.approx((1e-4, 2e-7, -3e-10), rel=1e-6)


def test_relative_line_slope_and_sign():
    supply = np.linspace(1.62, 1.98, 19)
    v0, slope = fit.relative_line(supply, 0.09 * (1 - 0.004 * (supply - 1.8)), 1.8)
    assert v0 == pytest.approx(0.09, rel=1e-9)
    assert slope == pytest.approx(-0.004, rel=1e-6)


def test_worst_fit_error_names_largest_deviation():
    values = np.ones(5)
    fitted = np.array([1.0, 1.01, 1.0, 0.98, 1.0])
    assert fit.worst_fit_error_pct(np.arange(5.0), values, fitted) == pytest.approx(2.0)


def test_polynomials_fail_on_nan():
    values = np.ones(TEMPS.size)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        fit.relative_quadratic(TEMPS, values)


# -----------------------------------------------------------------------------
# Resistor units
# -----------------------------------------------------------------------------

def _unit(head, body, tc1, tc2, scale):
    dt = TEMPS - 27
    shape = body * (1 + tc1 * dt + tc2 * dt * dt)
    return head + shape, head + scale * shape


def test_head_and_body_split():
    nominal, scaled = _unit(115.0, 3240.0, 5e-4, 1.2e-6, 0.8)
    unit = fit.unit_parameters(TEMPS, nominal, scaled, 0.8)
    assert unit["head"] == pytest.approx(115.0, rel=1e-6)
    assert unit["head_tc1"] == pytest.approx(0.0, abs=1e-9)
    assert unit["body"] == pytest.approx(3240.0, rel=1e-9)
    assert unit["tc1"] == pytest.approx(5e-4, rel=1e-6)
    assert unit["tc2"] == pytest.approx(1.2e-6, rel=1e-6)
    assert fit.unit_resistance(TEMPS, unit) == pytest.approx(nominal, rel=1e-9)


def test_headless_unit_reads_zero_head():
    nominal, scaled = _unit(0.0, 692.0, 8.9e-4, 8.4e-7, 1.2)
    unit = fit.unit_parameters(TEMPS, nominal, scaled, 1.2)
    assert unit["head"] == 0.0
    assert unit["body"] == pytest.approx(692.0, rel=1e-9)


def test_head_and_body_reject_unit_scale_and_shrinking_body():
    nominal, scaled = _unit(115.0, 3240.0, 5e-4, 1.2e-6, 0.8)
    with pytest.raises(MeasureError):
        fit.head_and_body(nominal, scaled, 1.0)
    with pytest.raises(MeasureError):
        fit.head_and_body(nominal, scaled, 1.2)


def test_composite_of_known_units():
    counts = {"gen": 25, "high": 9, "comp": 10}
    r_a, r_b = 25 * 692.0, 9 * 3355.0
    assert fit.composite([692.0], [3355.0], counts)[0] == pytest.approx(
        r_a * r_b / (r_a + r_b) + 10 * 3355.0, rel=1e-12)


# -----------------------------------------------------------------------------
# Mirror compliance
# -----------------------------------------------------------------------------

def test_knee_recovers_tanh():
    vsd = np.linspace(0.0, 1.5, 301)
    current = 10e-6 * np.tanh(vsd / 0.07)
    assert fit.knee(vsd, current, 0.9) == pytest.approx(0.07, rel=2e-3)


def test_knee_scales_with_knee_voltage():
    vsd = np.linspace(0.0, 1.5, 301)
    one = fit.knee(vsd, np.tanh(vsd / 0.05), 0.9)
    two = fit.knee(vsd, np.tanh(vsd / 0.10), 0.9)
    assert two / one == pytest.approx(2.0, rel=5e-3)


def test_knee_fails_without_dropout():
    vsd = np.linspace(0.5, 1.5, 101)
    with pytest.raises(MeasureError):
        fit.knee(vsd, np.ones(101), 0.9)


# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

def _outputs(first, last):
    base = np.full(5, 10e-6)
    return {"iout1": base * first, "iout2": base, "iout3": base, "iout4": base * last}


@pytest.mark.parametrize("first, last", [(1.004, 0.998), (0.998, 1.004)])
def test_worst_difference_in_both_orders(first, last):
    transistors = _outputs(1.0, 1.0)
    assert fit.worst_difference_pct(_outputs(first, last), transistors) == pytest.approx(0.4, rel=1e-6)


def test_worst_difference_reads_low_model_as_positive():
    assert fit.worst_difference_pct(_outputs(0.99, 1.0), _outputs(1.0, 1.0)) == pytest.approx(1.0, rel=1e-6)


def test_worst_difference_catches_factor_of_two():
    assert fit.worst_difference_pct(_outputs(2.0, 1.0), _outputs(1.0, 1.0)) == pytest.approx(100.0)


def test_worst_difference_fails_on_missing_output_and_bad_current():
    model = _outputs(1.0, 1.0)
    transistors = _outputs(1.0, 1.0)
    del model["iout3"]
    with pytest.raises(MeasureError):
        fit.worst_difference_pct(model, transistors)
    transistors = _outputs(1.0, 1.0)
    transistors["iout2"] = -transistors["iout2"]
    with pytest.raises(MeasureError):
        fit.worst_difference_pct(_outputs(1.0, 1.0), transistors)
