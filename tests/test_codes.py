# =============================================================================
# test_codes.py          TC code figures and code-step settling
# =============================================================================

import re

import numpy as np
import pytest

from kedri import measure, post, tcode
from kedri.measure import MeasureError

CODES = measure.CODES
TEMPS = np.arange(-40, 85.01, 25.0)


def _slopes(step=40.0, start=-380.0):
    return {code: start + step * (code + 8) for code in CODES}


# -----------------------------------------------------------------------------
# Steps and spread
# -----------------------------------------------------------------------------

def test_uniform_steps():
    steps = measure.code_steps(_slopes())
    assert len(steps) == 15
    assert steps == pytest.approx([40.0] * 15)


def test_reversed_step_comes_out_negative():
    slopes = _slopes()
    slopes[3], slopes[4] = slopes[4], slopes[3]
    steps = measure.code_steps(slopes)
    assert min(steps) == pytest.approx(-40.0)
    assert max(steps) == pytest.approx(80.0)


def test_steps_ignore_the_order_given():
    slopes = _slopes()
    slopes[0] += 10
    backwards = dict(reversed(list(slopes.items())))
    assert measure.code_steps(backwards) == measure.code_steps(slopes)


def test_halved_step_is_seen():
    slopes = _slopes()
    slopes = {code: value if code < 0 else value - 20 for code, value in slopes.items()}
    assert min(measure.code_steps(slopes)) == pytest.approx(20.0)


def test_spread_against_code_zero():
    currents = {code: 10e-6 for code in CODES}
    currents[-8] = 10.1e-6
    currents[7] = 9.8e-6
    assert measure.code_spread_pct(currents) == pytest.approx(2.0)
    currents[7] = 10.05e-6
    assert measure.code_spread_pct(currents) == pytest.approx(1.0)


def test_spread_is_relative_to_code_zero_not_the_mean():
    currents = {code: 10e-6 for code in CODES}
    currents[0] = 10.2e-6
    assert measure.code_spread_pct(currents) == pytest.approx(100 * (1 - 10 / 10.2))


@pytest.mark.parametrize("change", ["missing", "extra", "nan"])
def test_bad_code_sets_fail(change):
    slopes = _slopes()
    if change == "missing":
        del slopes[5]
    elif change == "extra":
        slopes[8] = 0.0
    else:
        slopes[2] = float("nan")
    with pytest.raises(MeasureError):
        measure.code_steps(slopes)
    with pytest.raises(MeasureError):
        measure.code_spread_pct({code: 1.0 + value * 0 for code, value in slopes.items()})


# -----------------------------------------------------------------------------
# tcode figures
# -----------------------------------------------------------------------------

def _tables(slope_of, current_of):
    tables = {}
    for code in CODES:
        table = {"temp-sweep": TEMPS}
        for number, name in enumerate(post.OUTPUTS):
            slope = slope_of(code, number) * 1e-6
            table[name] = current_of(code, number) * (1 + slope * (TEMPS - 27))
        tables[code] = table
    return tables


def test_figures_of_linear_codes():
    tables = _tables(lambda code, n: -380 + 40 * (code + 8) + n, lambda code, n: 10e-6 * (1 + 0.001 * code))
    result, slopes, currents = tcode.figures(tables)
    assert result["slope_low_ppm"] == pytest.approx([-380, -379, -378, -377], abs=1e-6)
    assert result["slope_high_ppm"] == pytest.approx([220, 221, 222, 223], abs=1e-6)
    assert result["step_min_ppm"] == pytest.approx([40] * 4, abs=1e-6)
    assert result["step_max_ppm"] == pytest.approx([40] * 4, abs=1e-6)
    assert result["iout_spread_pct"] == pytest.approx([0.8] * 4)


def test_figures_keep_each_output_apart():
    tables = _tables(lambda code, n: 40 * code * (2 if n == 2 else 1), lambda code, n: 10e-6)
    result, _, _ = tcode.figures(tables)
    assert result["step_max_ppm"] == pytest.approx([40, 40, 80, 40], abs=1e-6)
    assert result["slope_low_ppm"][2] == pytest.approx(-640, abs=1e-6)


def test_figures_reject_other_grids():
    tables = _tables(lambda code, n: 0, lambda code, n: 10e-6)
    tables[3] = {name: values[:-1] for name, values in tables[3].items()}
    with pytest.raises(tcode.CodeError):
        tcode.figures(tables)


def test_code_deck_sets_the_code_after_the_harness(tmp_path):
    deck = tcode.code_deck(-5, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "dc temp -40 85 25" in deck
    assert "tran 200n 40u" in deck
    assert "\noption reltol=1e-5\n" in deck and "\noption reltol=1e-6\n" not in deck
    assert deck.index("code.spice") < deck.index(".param tcode=-5")
    assert "benches/tc.sp" not in deck


def test_table_holds_every_code(tmp_path):
    tables = _tables(lambda code, n: 40 * code, lambda code, n: 10e-6)
    _, slopes, currents = tcode.figures(tables)
    tcode.write_table(tmp_path / "codes.dat", slopes, currents)
    rows = (tmp_path / "codes.dat").read_text().splitlines()
    assert rows[0].split() == ["code", "slope_ppm", "iout27_ua"]
    assert [int(row.split()[0]) for row in rows[1:]] == list(CODES)
    assert float(rows[1].split()[1]) == pytest.approx(-320)


# -----------------------------------------------------------------------------
# Code steps
# -----------------------------------------------------------------------------

def _record(tau_up, tau_down, final_up=10.4e-6, final_down=9.6e-6, steps=(60e-6, 120e-6), end=180e-6):
    time = np.arange(0, end + 1e-12, 20e-9)
    values = np.full_like(time, final_down)
    up = (time >= steps[0]) & (time < steps[1])
    values[up] = final_up + (final_down - final_up) * np.exp(-(time[up] - steps[0]) / tau_up)
    down = time >= steps[1]
    values[down] = final_down + (final_up - final_down) * np.exp(-(time[down] - steps[1]) / tau_down)
    return time, values


def test_step_errors_known_answer():
    time, values = _record(2e-6, 4e-6)
    errors = measure.step_errors_pct(time, values, (60e-6, 120e-6), 20e-6, 10e-6)
    assert errors[0] == pytest.approx(100 * 0.8 / 10.4 * np.exp(-10), rel=1e-3)
    assert errors[1] == pytest.approx(100 * 0.8 / 9.6 * np.exp(-5), rel=1e-3)


def test_step_errors_tell_the_two_steps_apart():
    slow_up = measure.step_errors_pct(*_record(12e-6, 2e-6), (60e-6, 120e-6), 20e-6, 10e-6)
    slow_down = measure.step_errors_pct(*_record(2e-6, 12e-6), (60e-6, 120e-6), 20e-6, 10e-6)
    assert slow_up[0] > 1 > slow_up[1]
    assert slow_down[1] > 1 > slow_down[0]


@pytest.mark.parametrize("steps", [(), (120e-6, 60e-6), (60e-6, 170e-6)])
def test_bad_steps_fail(steps):
    with pytest.raises(MeasureError):
        measure.step_errors_pct(*_record(2e-6, 2e-6), steps, 20e-6, 10e-6)


def test_codestep_post(tmp_path, capsys):
    time, values = _record(2e-6, 8e-6, steps=post.CODE_STEPS, end=post.CODE_STEPS[1] + 40e-6)
    rows = ["time iout1 iout2 iout3 iout4"] + [f"{t:.9e} " + " ".join([f"{v:.9e}"] * 4)
                                              for t, v in zip(time, values)]
    (tmp_path / "codestep.dat").write_text("\n".join(rows) + "\n")
    assert post.main(["codestep", "--dir", str(tmp_path)]) == 0
    errors = [float(v) for v in re.findall(r"^error_pct = (\S+)$", capsys.readouterr().out, re.M)]
    assert len(errors) == 8
    step = post.CODE_STEPS[1]

    def current(at):
        return 9.6e-6 + 0.8e-6 * np.exp(-(at - step) / 8e-6)

    window = np.linspace(step + 30e-6, step + 40e-6, 501)
    final = float(np.mean(current(window)))
    assert max(errors) == pytest.approx(100 * (current(step + 20e-6) / final - 1), rel=1e-2)


def test_codestep_post_fails_on_a_missing_table(tmp_path):
    assert post.main(["codestep", "--dir", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# Start-up peak and settling
# -----------------------------------------------------------------------------

def test_peak_and_settling_time():
    time = np.linspace(0, 80e-6, 4001)
    values = 10e-6 * (1 + 0.5 * np.exp(-((time - 12e-6) / 2e-6) ** 2))
    assert measure.peak_ratio(time, values, 70e-6) == pytest.approx(1.5, rel=1e-3)
    settle = measure.settling_time(time, values, 70e-6)
    assert settle == pytest.approx(12e-6 + 2e-6 * np.sqrt(np.log(50)), abs=5e-8)


def test_settling_time_of_an_unsettled_record_fails():
    time = np.linspace(0, 80e-6, 401)
    values = 10e-6 * (1 + time / 80e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, values, 40e-6)
