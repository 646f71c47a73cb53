# =============================================================================
# test_sizing.py          known-answer tests of the composite sizing
# =============================================================================

import math
import stat

import numpy as np
import pytest

from kedri import sizing
from kedri.spicedata import DataError

PPM = 1e-6
TEMPS = sizing.TEMPS

# example types of the composite-resistor paper, Table 2
UTC = 1200 * PPM
LTC = -700 * PPM

# kit-like units, typed in from the SKY130 model cards
GENERIC = 891.6 * PPM
HIGH = 495.0 * PPM


def _log_derivative(function, beta, step=1e-4):
    return (function(beta * math.exp(step)) - function(beta * math.exp(-step))) / (2 * step)


def _linear_fits(tc_generic, tc_high, r_generic=1000.0, r_high=5000.0, head=0.0):
    return {"generic": sizing.UnitFit(r_generic, tc_generic, 0.0, 0.0, r_generic / 10),
            "high": sizing.UnitFit(r_high, tc_high, 0.0, head, r_high / 10)}


def _kit_high(length, width=2.85, temps=TEMPS, sheet=1.0):
    weff = width - 0.001
    head = 345.8312 / (weff + 0.1558)
    dt = np.asarray(temps) - 30
    return head + sheet * 325 * (length + 0.247) / weff * (1 + 514e-6 * dt + 1.22e-6 * dt * dt)


def _kit_generic(length, width=2.0, temps=TEMPS, sheet=1.0):
    dt = np.asarray(temps) - 27
    return sheet * 48.2 * length / (width - 0.056) * (1 + 891.6e-6 * dt + 0.8443e-6 * dt * dt)


def _kit_fits(high_length=sizing.HIGH_LENGTH, generic_length=sizing.GENERIC_LENGTH):
    return {"generic": sizing.unit_fit(TEMPS, _kit_generic(generic_length),
                                       _kit_generic(2 * generic_length), generic_length),
            "high": sizing.unit_fit(TEMPS, _kit_high(high_length), _kit_high(2 * high_length),
                                    high_length)}


# -----------------------------------------------------------------------------
# Paper equations
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tc_a, tc_b, target", [
    (GENERIC, HIGH, 555 * PPM), (GENERIC, HIGH, 520 * PPM), (UTC, LTC, 0.0), (LTC, UTC, 0.0)])
def test_parallel_series_solution_is_flat_in_beta(tc_a, tc_b, target):
    alpha, beta = sizing.solve_parallel_series(tc_a, tc_b, target)
    assert sizing.tc_parallel_series(tc_a, tc_b, alpha, beta) == pytest.approx(target, abs=1e-12)

    def tc(b):
        return sizing.tc_parallel_series(tc_a, tc_b, alpha, b)

    assert abs(_log_derivative(tc, beta)) < 1e-9 * abs(tc_a - tc_b)
    assert abs(_log_derivative(tc, 1.3 * beta)) > 1e-3 * abs(tc_a - tc_b)


@pytest.mark.parametrize("tc_a, tc_b, target", [(GENERIC, HIGH, 555 * PPM), (UTC, LTC, 0.0)])
def test_series_parallel_solution_is_flat_in_beta(tc_a, tc_b, target):
    alpha, beta = sizing.solve_series_parallel(tc_a, tc_b, target)
    assert sizing.tc_series_parallel(tc_a, tc_b, alpha, beta) == pytest.approx(target, abs=1e-12)
    derivative = _log_derivative(lambda b: sizing.tc_series_parallel(tc_a, tc_b, alpha, b), beta)
    assert abs(derivative) < 1e-9 * abs(tc_a - tc_b)


def test_simple_series_pair_is_not_flat():
    beta = sizing.solve_series(GENERIC, HIGH, 555 * PPM)
    assert sizing.tc_series(GENERIC, HIGH, beta) == pytest.approx(555 * PPM, abs=1e-12)
    derivative = _log_derivative(lambda b: sizing.tc_series(GENERIC, HIGH, b), beta)
    expected = beta * (GENERIC - HIGH) / (1 + beta) ** 2
    assert derivative == pytest.approx(expected, rel=1e-6)
    assert derivative / PPM == pytest.approx(50.92, abs=0.02)


def test_paper_example_gives_zero_tc_and_table_3():
    # Table 3: total resistance of each 1 kOhm zero-TC form; R(a) to R(d) as in Fig. 6
    totals = {name: ratio * 1000 for name, ratio in sizing.topologies(UTC, LTC, 0.0)}
    assert totals["simple series"] == pytest.approx(1000, abs=1e-9)
    assert totals["simple parallel"] == pytest.approx(4297, abs=1.5)
    assert totals["series/parallel, A high, B generic"] == pytest.approx(5720, abs=1.5)
    assert totals["series/parallel, A generic, B high"] == pytest.approx(4023, abs=1.5)
    assert totals["parallel/series, A high, B generic"] == pytest.approx(5377, abs=1.5)
    assert totals["parallel/series, A generic, B high"] == pytest.approx(2953, abs=1.5)
    for tc_a, tc_b in ((UTC, LTC), (LTC, UTC)):
        alpha, beta = sizing.solve_parallel_series(tc_a, tc_b, 0.0)
        assert sizing.tc_parallel_series(tc_a, tc_b, alpha, beta) == pytest.approx(0, abs=1e-15)
        alpha, beta = sizing.solve_series_parallel(tc_a, tc_b, 0.0)
        assert sizing.tc_series_parallel(tc_a, tc_b, alpha, beta) == pytest.approx(0, abs=1e-15)


def test_paper_example_simple_pairs_under_skew():
    # section III.B: UTC 20 % high and LTC 20 % low move the series pair near
    # +200 ppm/C and the parallel pair near -200 ppm/C
    series = sizing.solve_series(UTC, LTC, 0.0)
    parallel = sizing.solve_parallel(UTC, LTC, 0.0)
    assert sizing.tc_series(UTC, LTC, series * 1.2 / 0.8) / PPM == pytest.approx(186.7, abs=0.1)
    assert sizing.tc_parallel(UTC, LTC, parallel * 1.2 / 0.8) / PPM == pytest.approx(-168.0, abs=0.1)


def test_closed_forms_match_the_network():
    fits = _linear_fits(GENERIC, HIGH)
    alpha, beta = 1.3, 0.7
    counts = sizing.continuous_counts(alpha, beta, fits)
    resistance = sizing.composite_resistance(counts, fits, TEMPS)
    assert np.interp(27, TEMPS, resistance) == pytest.approx(sizing.RESISTANCE, rel=1e-12)
    assert sizing.tc_at(TEMPS, resistance) == pytest.approx(
        sizing.tc_parallel_series(GENERIC, HIGH, alpha, beta), abs=1e-4 * PPM)

    series = sizing.SeriesCounts(3.0, 2.0)
    expected = sizing.tc_series(GENERIC, HIGH, 3.0 * 1000 / (2.0 * 5000))
    assert sizing.tc_at(TEMPS, sizing.series_resistance(series, fits, TEMPS)) == pytest.approx(
        expected, abs=1e-4 * PPM)


@pytest.mark.parametrize("target", [400 * PPM, 900 * PPM, HIGH, GENERIC])
def test_target_outside_the_unit_tcs_fails(target):
    for solve in (sizing.solve_parallel_series, sizing.solve_series_parallel,
                  sizing.solve_series, sizing.solve_parallel):
        with pytest.raises(sizing.SizingError, match="outside"):
            solve(GENERIC, HIGH, target)


# -----------------------------------------------------------------------------
# Fits and TC figures
# -----------------------------------------------------------------------------

def test_fit_recovers_a_parabola():
    values = 1000 * (1 + 800 * PPM * (TEMPS - 27) + 1.1 * PPM * (TEMPS - 27) ** 2)
    r0, tc1, tc2 = sizing.fit_tc(TEMPS, values)
    assert r0 == pytest.approx(1000, rel=1e-12)
    assert tc1 == pytest.approx(800 * PPM, rel=1e-9)
    assert tc2 == pytest.approx(1.1 * PPM, rel=1e-7)
    assert sizing.tc_at(TEMPS, values) == pytest.approx(800 * PPM, rel=1e-9)


def test_fit_of_a_headed_unit_about_27_c():
    # body tc1 514 ppm/C and tc2 1.22 ppm/C2 about 30 C, head without TC
    body30, head = 3000.0, 150.0
    values = head + body30 * (1 + 514 * PPM * (TEMPS - 30) + 1.22 * PPM * (TEMPS - 30) ** 2)
    body27 = body30 * (1 - 3 * 514 * PPM + 9 * 1.22 * PPM)
    slope27 = body30 * (514 * PPM - 6 * 1.22 * PPM)
    r0, tc1, tc2 = sizing.fit_tc(TEMPS, values)
    assert r0 == pytest.approx(head + body27, rel=1e-12)
    assert tc1 == pytest.approx(slope27 / (head + body27), rel=1e-9)
    assert tc2 == pytest.approx(body30 * 1.22 * PPM / (head + body27), rel=1e-7)


def test_head_is_split_off_from_two_lengths():
    length = 28.49
    head, per_length = sizing.split_head(length, _kit_high(length), _kit_high(2 * length))
    assert head == pytest.approx(345.8312 / (2.849 + 0.1558), rel=1e-7)
    assert np.interp(27, TEMPS, per_length) == pytest.approx(
        325 / 2.849 * (1 - 3 * 514e-6 + 9 * 1.22e-6), rel=1e-9)
    head, _ = sizing.split_head(28.25, _kit_generic(28.25), _kit_generic(56.5))
    assert abs(head) < 1e-6


def test_head_split_needs_a_tc():
    flat = np.full(TEMPS.shape, 1000.0)
    with pytest.raises(sizing.SizingError):
        sizing.split_head(10.0, flat, 2 * flat)


def test_unit_fit_skews_the_body_only():
    fits = _kit_fits()
    high = fits["high"]
    assert high.resistance(TEMPS, 0.8) == pytest.approx(_kit_high(sizing.HIGH_LENGTH, sheet=0.8), rel=1e-9)
    assert fits["generic"].resistance(TEMPS, 1.2) == pytest.approx(
        _kit_generic(sizing.GENERIC_LENGTH, sheet=1.2), rel=1e-9)


def test_skew_directions_and_signs():
    # generic up raises beta, so the series pair moves toward the generic TC
    fits = _linear_fits(GENERIC, HIGH)
    counts = sizing.SeriesCounts(9.0, 10.0)
    result = sizing.skew_figures(sizing.series_resistance, counts, fits)
    changes = sizing.changes(result)
    beta = 9.0 * 1000 / (10.0 * 5000)
    for name, factor in (("generic_up", 1.2 / 0.8), ("generic_down", 0.8 / 1.2)):
        expected = sizing.tc_series(GENERIC, HIGH, beta * factor) - sizing.tc_series(GENERIC, HIGH, beta)
        assert changes[name][0] == pytest.approx(expected / PPM, abs=1e-3)
    assert changes["generic_up"][0] > 20 and changes["generic_down"][0] < -15


# -----------------------------------------------------------------------------
# Head correction and rounding
# -----------------------------------------------------------------------------

def test_head_correction_without_heads_is_the_paper():
    fits = _linear_fits(GENERIC, HIGH)
    alpha, beta = sizing.solve_parallel_series(GENERIC, HIGH, 555 * PPM)
    counts = sizing.continuous_counts(alpha, beta, fits)
    assert abs(sizing.skew_derivative(counts, fits)) < 1e-3 * PPM
    corrected = sizing.head_corrected(fits, 555 * PPM, alpha)
    assert corrected == pytest.approx((alpha, beta), rel=1e-6)


def test_head_correction_flattens_a_headed_composite():
    fits = _kit_fits()
    generic, high = fits["generic"], fits["high"]
    alpha, beta = sizing.solve_parallel_series(generic.tc1, high.tc1, 553 * PPM)
    paper = sizing.continuous_counts(alpha, beta, fits)
    assert sizing.skew_derivative(paper, fits) / PPM < -5
    alpha_h, beta_h = sizing.head_corrected(fits, 553 * PPM, alpha)
    exact = sizing.continuous_counts(alpha_h, beta_h, fits)
    assert abs(sizing.skew_derivative(exact, fits)) < 1e-3 * PPM
    assert sizing.composite_tc(exact, fits) == pytest.approx(553 * PPM, abs=1e-4 * PPM)
    assert beta_h < 0.9 * beta


def test_rounding_of_the_kit_units():
    fits = _kit_fits()
    alpha, _ = sizing.solve_parallel_series(fits["generic"].tc1, fits["high"].tc1, 553 * PPM)
    alpha_h, beta_h = sizing.head_corrected(fits, 553 * PPM, alpha)
    counts, result = sizing.round_composite(sizing.continuous_counts(alpha_h, beta_h, fits), fits, 553)
    assert counts == sizing.CompositeCounts(25, 9, 10)
    assert result["nominal"].r0 == pytest.approx(sizing.RESISTANCE, rel=sizing.RESISTANCE_TOLERANCE)
    assert all(abs(change) < 5 for change, _ in sizing.changes(result).values())

    _, exact = sizing.exact_series(result["nominal"].tc * PPM, fits)
    series, series_result = sizing.round_series(exact, fits, result["nominal"].tc)
    assert series == sizing.SeriesCounts(11, 11)
    assert abs(series_result["nominal"].tc - result["nominal"].tc) < sizing.SERIES_TC_LIMIT
    assert all(abs(change) > 15 for change, _ in sizing.changes(series_result).values())


def test_lengths_for_resistance_hit_the_target():
    fits = _kit_fits()
    units = {"generic": sizing.Unit("generic", 2.0, sizing.GENERIC_LENGTH),
             "high": sizing.Unit("high", 2.85, sizing.HIGH_LENGTH)}
    counts = sizing.CompositeCounts(25, 9, 10)
    beta = 0.6
    lengths = sizing.lengths_for_resistance(counts, beta, fits, units)
    generic = _kit_generic(lengths["generic"], temps=[27.0])[0]
    high = _kit_high(lengths["high"], temps=[27.0])[0]
    assert sizing.parallel(25 * generic, 9 * high) + 10 * high == pytest.approx(sizing.RESISTANCE, rel=1e-9)
    assert 25 * generic / (9 * high) == pytest.approx(beta, rel=1e-9)


def test_area_estimate():
    units = {"generic": sizing.Unit("generic", 2.0, 28.0), "high": sizing.Unit("high", 2.85, 28.0)}
    body, footprint = sizing.area((("generic", 2), ("high", 1)), units)
    assert body == pytest.approx(2 * 2.0 * 28 + 2.85 * 28)
    width = 2 * 2.21 + 3.33 + 2 * 3.33 + 2 * 0.83
    assert footprint == pytest.approx(width * (28 + 4.30 + 2 * 0.83))


# -----------------------------------------------------------------------------
# Netlists and kit files
# -----------------------------------------------------------------------------

def test_composite_devices_form_the_network():
    units = {"generic": sizing.Unit("generic", 2.0, 28.25), "high": sizing.Unit("high", 2.85, 28.49)}
    lines = sizing.composite_devices(sizing.CompositeCounts(2, 1, 2), units)
    assert lines == [
        "xrgen1 top gen1 sky130_fd_pr__res_generic_po w=2.0 l=28.25",
        "xrgen2 gen1 mid sky130_fd_pr__res_generic_po w=2.0 l=28.25",
        "xrhigh1 top mid sub sky130_fd_pr__res_high_po w=2.85 l=28.49",
        "xrcomp1 mid comp1 sub sky130_fd_pr__res_high_po w=2.85 l=28.49",
        "xrcomp2 comp1 bot sub sky130_fd_pr__res_high_po w=2.85 l=28.49"]


def test_cell_devices_ignore_comments_and_loads(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("\n".join([
        "* banner", ".subckt other a b", "xno a b other", ".ends other",
        ".subckt kedri_rcomp top bot sub", "* group label",
        "XRGEN1   top  mid  sky130_fd_pr__res_generic_po  w=2.0 l=28.25   $ 6 uA, unit",
        "xrhigh1  top  mid  sub  sky130_fd_pr__res_high_po",
        "+ w=2.85 l=28.49 ; split line",
        "cw_mid   mid  sub  2f", ".ends kedri_rcomp", ""]))
    assert sizing.cell_devices(cell, "kedri_rcomp") == [
        "xrgen1 top mid sky130_fd_pr__res_generic_po w=2.0 l=28.25",
        "xrhigh1 top mid sub sky130_fd_pr__res_high_po w=2.85 l=28.49"]


def test_sheets_are_scaled_inside_the_braces():
    text = "\n".join([
        ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*45.0} + x*GAUSS(0,0.035,1)",
        ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0}",
        ".param sw_rp1 = {48.2+corner_factor*7.4} + x*GAUSS(0,0.025,1)", ""])
    scaled = sizing.scale_sheets(text, 1.2, 0.8)
    assert "sw_sky130_fd_pr__res_high_po_rs = {(325.0+corner_factor*45.0)*0.8} + x*GAUSS" in scaled
    assert "sw_rp1 = {(48.2+corner_factor*7.4)*1.2} + x*GAUSS" in scaled
    assert "{2000.0+corner_factor*300.0}" in scaled


@pytest.mark.parametrize("text", [
    ".param sw_rp1 = {48.2}\n",
    ".param sw_rp1 = {48.2}\n.param sw_rp1 = {48.2}\n.param sw_sky130_fd_pr__res_high_po_rs = {325}\n"])
def test_missing_or_repeated_sheet_fails(text):
    with pytest.raises(sizing.SizingError, match="sheet parameter"):
        sizing.scale_sheets(text, 1.2, 0.8)


def test_kit_header_needs_the_kit(tmp_path):
    with pytest.raises(sizing.SizingError, match="kit files missing"):
        sizing.kit_header(tmp_path, "tt")
    with pytest.raises(sizing.SizingError, match="PDK_ROOT"):
        sizing.kit_header(None, "tt")


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

def _table(temps, columns):
    names = " ".join(["temp-sweep"] + [f"v({name})" for name in columns])
    rows = [" ".join(f"{value:.10e}" for value in (t, *(columns[n][i] for n in columns)))
            for i, t in enumerate(temps)]
    return "\n".join([names, *rows, ""])


def test_sweep_is_read_as_resistance(tmp_path):
    path = tmp_path / "units.dat"
    path.write_text(_table(TEMPS, {"p_a": 1e-6 * 700 * (1 + 891.6 * PPM * (TEMPS - 27))}))
    resistance = sizing.read_sweep(path, ("p_a",), 1e-6)["p_a"]
    assert np.interp(27, TEMPS, resistance) == pytest.approx(700, rel=1e-9)
    assert sizing.tc_at(TEMPS, resistance) == pytest.approx(891.6 * PPM, rel=1e-6)


@pytest.mark.parametrize("text, error", [
    (None, DataError),
    ("", DataError),
    ("temp-sweep v(p_a)\n-40 1.0e-3\n-39 garbled\n", DataError),
    ("temp-sweep v(p_b)\n-40 1.0e-3\n-39 1.0e-3\n", DataError),
    ("temp-sweep v(p_a)\n-40 1.0e-3 7\n", DataError),
    ("temp-sweep v(p_a)\n-40 nan\n-39 1.0e-3\n", DataError),
])
def test_missing_or_garbled_sweep_fails(tmp_path, text, error):
    path = tmp_path / "units.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(error):
        sizing.read_sweep(path, ("p_a",), 1e-6)


def test_short_or_negative_sweep_fails(tmp_path):
    path = tmp_path / "units.dat"
    path.write_text(_table(TEMPS[:-1], {"p_a": np.full(TEMPS.size - 1, 1e-3)}))
    with pytest.raises(sizing.SizingError, match="sweep"):
        sizing.read_sweep(path, ("p_a",), 1e-6)
    path.write_text(_table(TEMPS, {"p_a": np.where(TEMPS > 80, -1e-3, 1e-3)}))
    with pytest.raises(sizing.SizingError, match="not positive"):
        sizing.read_sweep(path, ("p_a",), 1e-6)


def _fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(folder)


@pytest.mark.parametrize("body, message", [
    (None, "ngspice is not on PATH"),
    ("exit 1", "ngspice failed"),
    ("echo 'Error: unknown subckt'", "ngspice failed"),
    ("printf 'temp-sweep v(p_generic)\\n-40 1e-3\\n' > units.dat", "is missing"),
    ("printf 'temp-sweep v(p_generic) v(p_generic_long) v(p_high) v(p_high_long)\\n-40 x y z w\\n' > units.dat",
     "not a number"),
])
def test_command_fails_without_a_good_ngspice(tmp_path, monkeypatch, capsys, body, message):
    path = str(tmp_path / "empty") if body is None else _fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", path)
    monkeypatch.setattr(sizing, "kit_header", lambda *args, **kwargs: "* kit\n")
    assert sizing.main(["--run-dir", str(tmp_path / "run")]) == 2
    assert message in capsys.readouterr().err


@pytest.mark.ngspice
def test_sizing_of_the_cells_in_ngspice(tmp_path, capsys):
    assert sizing.main(["--target-ppm", "553", "--run-dir", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    assert "cells/kedri_rcomp.spice holds exactly these 44 units" in out
    assert "cells/kedri_rseries.spice holds exactly these 22 units" in out
