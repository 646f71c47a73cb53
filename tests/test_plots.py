# =============================================================================
# test_plots.py          reading the bench runs behind the datasheet plots
# =============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kedri import plots
from kedri.spicedata import DataError

RUNS = Path(__file__).parent / "cases" / "plots"
ROOT = Path(__file__).resolve().parent.parent
ONLY_TT = ("tt",)


@pytest.fixture
def runs(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(RUNS, copy)
    return copy


def _every_corner(runs):
    for bench in ("tc", "line", "startup", "enable", "psrr", "loop"):
        for corner in ("ss", "ff"):
            shutil.copytree(runs / "corners" / "spec" / bench / "tt",
                            runs / "corners" / "spec" / bench / corner)


def _drop_last_rows(path, count):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-count]) + "\n")


def _garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# -----------------------------------------------------------------------------
# Known values
# -----------------------------------------------------------------------------

def test_module_leaves_matplotlib_unloaded():
    code = "import sys, kedri.plots; sys.exit('matplotlib' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0


def test_temperature_sweep_is_the_mean_of_four_outputs():
    sweeps, note = plots.temperature_sweeps(RUNS / "corners", ONLY_TT)
    sweep = sweeps["tt"]
    assert sweep["temp"] == pytest.approx([-40, -10, 27, 60, 85])
    assert sweep["iout_ua"] == pytest.approx([9.96, 9.99, 10.00, 9.99, 9.97], abs=1e-9)
    assert sweep["vdd"] == pytest.approx(1.8)
    assert note == "extracted kedri_rcomp and kedri_mirror"


def test_skew_sweeps_are_normalised_to_27_c():
    sweeps, note = plots.skew_sweeps(RUNS / "skew")
    temps = np.array([-40, 0, 27, 50, 85])
    slopes = {("rcomp", "nominal"): 10, ("rcomp", "generic_up"): 12, ("rcomp", "generic_down"): 8,
              ("series", "nominal"): 10, ("series", "generic_up"): 30, ("series", "generic_down"): -10}
    assert set(sweeps) == set(slopes)
    for key, slope in slopes.items():
        assert sweeps[key]["ppm"] == pytest.approx(slope * (temps - 27), abs=1e-6)
    assert note == "extracted kedri_rcomp and kedri_mirror"


def test_normalisation_interpolates_between_points():
    ppm = plots.normalised_ppm([20, 30], [1.0, 2.0])
    assert ppm == pytest.approx([1e6 / 1.7 - 1e6, 2e6 / 1.7 - 1e6])


def test_line_sweep_is_the_change_from_1v8():
    sweeps, _ = plots.line_sweeps(RUNS / "corners", ONLY_TT)
    assert sweeps["tt"]["vdd"] == pytest.approx([1.62, 1.71, 1.80, 1.89, 1.98])
    assert sweeps["tt"]["change_pct"] == pytest.approx([-0.1, -0.05, 0, 0.04, 0.08], abs=1e-9)
    assert sweeps["tt"]["temp"] == pytest.approx(27)


def test_startup_record_in_us_and_ua():
    records, _ = plots.startup_records(RUNS / "corners", ONLY_TT)
    record = records["tt"]
    assert record["time_us"] == pytest.approx([0, 5, 10, 20, 40])
    assert [current[2] for current in record["iout_ua"]] == pytest.approx([9.0, 9.1, 9.2, 9.3])
    assert record["idd_ua"] == pytest.approx([0, 0.4, 60, 66, 66])


def test_enable_record_from_the_edge():
    records, _ = plots.enable_records(RUNS / "corners", ONLY_TT)
    record = records["tt"]
    assert record["time_us"] == pytest.approx([-30, -20, -10, -0.1, 0.1, 5, 20, 30])
    assert [current[5] for current in record["iout_ua"]] == pytest.approx([9.5, 9.595, 9.69, 9.785])


def test_enable_record_fails_without_an_edge(runs):
    path = runs / "corners/spec/enable/tt/enable.dat"
    path.write_text(path.read_text().replace("1.8000000000e+00", "0.0000000000e+00"))
    with pytest.raises(plots.PlotError, match="never rises"):
        plots.enable_records(runs / "corners", ONLY_TT)


def test_enable_record_fails_when_it_ends_too_soon(runs):
    _drop_last_rows(runs / "corners/spec/enable/tt/enable.dat", 2)
    with pytest.raises(plots.PlotError, match="before 20 us"):
        plots.enable_records(runs / "corners", ONLY_TT)


def test_ripple_curve_takes_the_worst_output_at_each_point():
    curves, _ = plots.ripple_curves(RUNS / "corners", ONLY_TT)
    curve = curves["tt"]
    assert curve["frequency"] == pytest.approx([10, 1e3, 1e5, 1e6, 1e7, 1e8])
    assert curve["ripple_pct"] == pytest.approx([0.5, 0.5, 0.7, 3.0, 95.0, 500.0])


def test_ripple_curve_fails_on_a_short_sweep(runs):
    _drop_last_rows(runs / "corners/spec/psrr/tt/psrr.dat", 2)
    with pytest.raises(plots.PlotError, match="sweep covers"):
        plots.ripple_curves(runs / "corners", ONLY_TT)


def test_ripple_curve_fails_on_a_dead_point(runs):
    path = runs / "corners/spec/psrr/tt/psrr.dat"
    path.write_text(path.read_text().replace("9.5000000000e+01", "0.0000000000e+00")
                    .replace("9.0000000000e+01", "0.0000000000e+00").replace("2.0000000000e-01", "0.0000000000e+00")
                    .replace("1.0000000000e-01", "0.0000000000e+00"))
    with pytest.raises(plots.PlotError, match="not positive"):
        plots.ripple_curves(runs / "corners", ONLY_TT)


def test_loop_gain_from_both_injections():
    gains, _ = plots.loop_gains(RUNS / "corners", ONLY_TT)
    gain = gains["tt"]
    assert gain["gain_db"] == pytest.approx([40, 20, -20 * math.log10(2), -20], abs=1e-6)
    assert gain["phase_deg"] == pytest.approx([0, -45, -90, -135], abs=1e-6)
    share = 20 / (20 + 20 * math.log10(2))
    assert gain["margin_deg"] == pytest.approx(180 - 45 - 45 * share, abs=1e-6)


def test_mismatch_sigma_of_the_samples():
    samples, note = plots.mismatch_samples(RUNS / "match")
    assert sorted(samples["values"]) == pytest.approx([-0.2, 0, 0.1, 0.3])
    assert samples["mean"] == pytest.approx(0.05)
    assert samples["sigma"] == pytest.approx(math.sqrt(0.13 / 3))
    assert note == "extracted kedri_rcomp and kedri_mirror"


# -----------------------------------------------------------------------------
# Missing and garbled runs
# -----------------------------------------------------------------------------

def test_missing_table_fails(runs):
    (runs / "corners/spec/line/tt/line.dat").unlink()
    with pytest.raises(DataError, match="line.dat: no such file"):
        plots.line_sweeps(runs / "corners", ONLY_TT)


def test_missing_corner_fails(runs):
    with pytest.raises(plots.PlotError, match="no such run folder"):
        plots.temperature_sweeps(runs / "corners", ("tt", "ss"))


def test_missing_skew_direction_fails(runs):
    shutil.rmtree(runs / "skew/spec/skew/tt/series_generic_down")
    with pytest.raises(plots.PlotError, match="series_generic_down"):
        plots.skew_sweeps(runs / "skew")


def test_garbled_table_fails(runs):
    _garble(runs / "corners/spec/tc/tt/tc.dat", "9.9900000000e-06", "9.99OO000000e-06")
    with pytest.raises(DataError, match="not a number"):
        plots.temperature_sweeps(runs / "corners", ONLY_TT)


def test_missing_column_fails(runs):
    _garble(runs / "corners/spec/startup/tt/startup.dat", "idd", "ivdd")
    with pytest.raises(DataError, match="column idd is missing"):
        plots.startup_records(runs / "corners", ONLY_TT)


def test_short_temperature_sweep_fails(runs):
    path = runs / "corners/spec/tc/tt/tc.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(plots.PlotError, match="not -40 to 85 C"):
        plots.temperature_sweeps(runs / "corners", ONLY_TT)


def test_schematic_run_is_not_called_extracted(runs):
    _garble(runs / "corners/spec/tc/tt/cells.spice", "* kedri_mirror, extracted by Magic\n", "")
    _, note = plots.temperature_sweeps(runs / "corners", ONLY_TT)
    assert note == "extracted kedri_rcomp"


def test_missing_cells_listing_fails(runs):
    (runs / "corners/spec/loop/tt/cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="cells.spice: no such file"):
        plots.loop_gains(runs / "corners", ONLY_TT)


@pytest.mark.parametrize("text, message", [
    ("mismatch_pct = 0.1O\n", "not a number"),
    ("mismatch_pct = nan\n", "not finite"),
    ("no result\n", "0 lines"),
    ("mismatch_pct = 0.1\nmismatch_pct = 0.2\n", "2 lines"),
])
def test_garbled_mismatch_log_fails(runs, text, message):
    (runs / "match/spec/match/tt_sample_3/run.log").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.mismatch_samples(runs / "match")


def test_missing_sample_fails(runs):
    shutil.rmtree(runs / "match/spec/match/tt_sample_2")
    with pytest.raises(plots.PlotError, match="without a gap"):
        plots.mismatch_samples(runs / "match")


def _code_runs(runs, corners=("tt", "ss", "ff")):
    """A tcode run of straight lines, slope 40 ppm/C a code, at each corner."""
    temps = np.arange(-40, 85.01, 25.0)
    cells = (RUNS / "corners/spec/tc/tt/cells.spice").read_text()
    for number, corner in enumerate(corners):
        folder = runs / "codes/spec/tcode" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        rows = ["code slope_ppm iout27_ua"]
        for code in range(-8, 8):
            slope = 40.0 * code + number
            rows.append(f"{code} {slope} 10.0")
            run = folder / f"code_{code + 8:02d}"
            run.mkdir()
            current = 10e-6 * (1 + slope * 1e-6 * (temps - 27))
            lines = ["temp-sweep iout1 iout2 iout3 iout4"]
            lines += [f"{t:.6e} " + " ".join([f"{c:.10e}"] * 4) for t, c in zip(temps, current)]
            (run / "tc.dat").write_text("\n".join(lines) + "\n")
        (folder / "codes.dat").write_text("\n".join(rows) + "\n")


def test_code_slopes_by_corner(runs):
    _code_runs(runs)
    slopes, note = plots.code_slopes(runs / "codes")
    assert list(slopes) == ["tt", "ss", "ff"]
    assert slopes["ss"]["slope_ppm"][0] == pytest.approx(-319)
    assert slopes["ff"]["slope_ppm"][-1] == pytest.approx(282)
    assert note == "extracted kedri_rcomp and kedri_mirror"


def test_code_sweeps_pick_their_codes(runs):
    _code_runs(runs)
    sweeps, _ = plots.code_sweeps(runs / "codes")
    assert list(sweeps) == [-8, -4, 0, 4, 7]
    high = sweeps[7]
    assert high["iout_ua"][-1] / high["iout_ua"][0] == pytest.approx((1 + 280e-6 * 58) / (1 - 280e-6 * 67))


def test_code_table_out_of_order_fails(runs):
    _code_runs(runs)
    path = runs / "codes/spec/tcode/ss/codes.dat"
    rows = path.read_text().splitlines()
    rows[1], rows[2] = rows[2], rows[1]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(plots.PlotError, match="in order"):
        plots.code_slopes(runs / "codes")


def test_missing_code_run_fails(runs):
    _code_runs(runs)
    shutil.rmtree(runs / "codes/spec/tcode/tt/code_12")
    with pytest.raises(plots.PlotError, match="code_12"):
        plots.code_sweeps(runs / "codes")


def test_command_fails_before_drawing(runs, tmp_path, capsys):
    _every_corner(runs)
    (runs / "corners/spec/loop/ff/loop.dat").unlink()
    out = tmp_path / "doc"
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert "loop/ff/loop.dat: no such file" in capsys.readouterr().err
    assert not out.exists()


def test_note_of_every_block_extracted(tmp_path):
    text = "".join(f"* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n" for cell in plots.DRAWN_CELLS)
    for name in ("one", "two"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(text)
    assert plots.netlist_note([tmp_path / "one", tmp_path / "two"]) == "every block extracted"
    (tmp_path / "two" / "cells.spice").write_text(text.replace("* kedri_qdac, extracted by Magic\n", ""))
    with pytest.raises(plots.PlotError, match="differ in which blocks"):
        plots.netlist_note([tmp_path / "one", tmp_path / "two"])
