# =============================================================================
# test_psrr.py          supply rejection figures on written tables
# =============================================================================

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from kedri import measure, post

CASES = Path(__file__).parent / "cases"
OUTPUTS = ("iout1", "iout2", "iout3", "iout4")
FIGURES = ("ripple_1khz", "ripple_100khz", "ripple_1mhz", "ripple_10mhz")

# the bench's grid, 20 points a decade from 10 Hz to 100 MHz
GRID = np.logspace(1, 8, 141)


def _write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows)
    path.write_text(text + "\n")


def _run(folder, curves, freq=GRID, point=10e-6):
    _write(folder / "psrr.dat", {"frequency": freq, **dict(zip(OUTPUTS, curves))})
    (folder / "settle.dat").write_text("iout1 iout2 iout3 iout4\n1e-5 1e-5 1e-5 1e-5\n")
    (folder / "op.dat").write_text(f"iout1 iout2 iout3 iout4\n1e-5 1e-5 1e-5 {point}\n")


def _figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def _zero(freq, dc, corner):
    """A ripple gain flat at dc below a zero at corner, rising above it."""
    return dc * np.sqrt(1 + (freq / corner) ** 2)


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def test_ripple_between_grid_points_follows_a_power_law():
    freq = np.logspace(0.25, 7.75, 16)
    gain = 0.3 * (freq / 1e3) ** 1.5
    for at, expected in ((1e3, 0.3), (1e5, 300.0), (1e6, 0.3 * 1e3 ** 1.5), (1e7, 0.3 * 1e6)):
        assert measure.worst_ripple(freq, [gain], at) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_ripple_takes_the_larger_output(order):
    flat = np.full(GRID.size, 2.0)
    rising = _zero(GRID, 0.5, 1e5)
    columns = [(flat, rising)[k] for k in order]
    assert measure.worst_ripple(GRID, columns, 1e3) == pytest.approx(2.0, rel=1e-9)
    assert measure.worst_ripple(GRID, columns, 1e7) == pytest.approx(0.5 * np.sqrt(1 + 1e4), rel=1e-6)


@pytest.mark.parametrize("freq, gain, at", [
    (GRID, np.ones(GRID.size), 1e9),
    (GRID[GRID >= 1e4], np.ones(GRID[GRID >= 1e4].size), 1e3),
    (GRID, np.where(GRID > 1e6, 0.0, 1.0), 1e7),
    (GRID, np.where(GRID > 1e6, -1.0, 1.0), 1e7),
    (GRID, np.where(GRID > 1e6, np.nan, 1.0), 1e3),
    (GRID[::-1], np.ones(GRID.size), 1e3),
])
def test_bad_ripple_sweeps_fail(freq, gain, at):
    with pytest.raises(measure.MeasureError):
        measure.worst_ripple(freq, [gain], at)


def test_worst_ripple_needs_an_output():
    with pytest.raises(measure.MeasureError):
        measure.worst_ripple(GRID, [], 1e3)


# -----------------------------------------------------------------------------
# Post command
# -----------------------------------------------------------------------------

def test_psrr_post_prints_the_four_frequencies(tmp_path, capsys):
    _run(tmp_path, [_zero(GRID, 0.46, 2e5)] * 4)
    assert post.main(["psrr", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert list(figures) == list(FIGURES)
    expected = [0.46 * np.sqrt(1 + (f / 2e5) ** 2) for f in (1e3, 1e5, 1e6, 1e7)]
    assert [figures[name] for name in FIGURES] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("worst", [0, 3])
def test_psrr_post_reports_the_worst_output(tmp_path, worst, capsys):
    curves = [_zero(GRID, 0.4, 1e6)] * 4
    curves[worst] = _zero(GRID, 0.5, 1e5)
    curves[3 - worst] = np.full(GRID.size, 3.0)
    _run(tmp_path, curves)
    assert post.main(["psrr", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["ripple_1khz"] == pytest.approx(3.0, rel=1e-6)
    assert figures["ripple_100khz"] == pytest.approx(3.0, rel=1e-6)
    assert figures["ripple_1mhz"] == pytest.approx(0.5 * np.sqrt(101), rel=1e-4)
    assert figures["ripple_10mhz"] == pytest.approx(0.5 * np.sqrt(1 + 1e4), rel=1e-4)


@pytest.mark.parametrize("problem", ["narrow", "state", "missing", "psrr_garbled.dat", "psrr_missing_column.dat"])
def test_psrr_post_fails_on_bad_input(tmp_path, problem, capsys):
    freq = GRID[GRID <= 5e6] if problem == "narrow" else GRID
    _run(tmp_path, [np.ones(freq.size)] * 4, freq=freq, point=1e-12 if problem == "state" else 10e-6)
    if problem == "missing":
        (tmp_path / "psrr.dat").unlink()
    elif problem.endswith(".dat"):
        shutil.copy(CASES / problem, tmp_path / "psrr.dat")
    assert post.main(["psrr", "--dir", str(tmp_path)]) == 1
    assert "ripple_" not in capsys.readouterr().out
