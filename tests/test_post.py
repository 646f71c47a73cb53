# =============================================================================
# test_post.py          bench post-processing on written tables
# =============================================================================

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from kedri import post, skew
from kedri.spicedata import DataError, read_table

CASES = Path(__file__).parent / "cases"


def _write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows)
    path.write_text(text + "\n")


def _settle(path, key, at, values):
    path.write_text(f"{key} iout1 iout2 iout3 iout4\n{at} " + " ".join(f"{v:.10e}" for v in values) + "\n")


def _figures(text):
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures


# -----------------------------------------------------------------------------
# Table reader
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["tc_garbled.dat", "tc_short_row.dat", "tc_missing_column.dat",
                                  "tc_nan.dat", "no_such_file.dat"])
def test_bad_tables_fail(case):
    with pytest.raises(DataError):
        read_table(CASES / case, ("temp-sweep", "iout1", "iout2", "iout3", "iout4"))


# -----------------------------------------------------------------------------
# Post commands
# -----------------------------------------------------------------------------

def test_tc_post_prints_each_output(tmp_path, capsys):
    temps = np.arange(-40, 85.01, 2.5)
    _write(tmp_path / "tc.dat", {
        "temp-sweep": temps,
        "iout1": 10e-6 * (1 + 50e-6 * (temps - 27)),
        "iout2": 10e-6 * (1 - 50e-6 * (temps - 27)),
        "iout3": 10e-6 * (1 + 150e-6 * (temps - 27)),
        "iout4": 10e-6 * np.ones_like(temps),
    })
    _settle(tmp_path / "settle.dat", "temp", 27, [10e-6] * 4)
    assert post.main(["tc", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["tc_ppm"] == pytest.approx([50, 50, 150, 0], abs=0.2)
    assert figures["slope_ppm"] == pytest.approx([50, -50, 150, 0], abs=0.01)


def _flat_tc(folder):
    temps = np.arange(-40, 85.01, 2.5)
    _write(folder / "tc.dat", {"temp-sweep": temps, **{f"iout{k}": 10e-6 * np.ones_like(temps) for k in range(1, 5)}})


@pytest.mark.parametrize("settled", [[10e-6, 10e-6, 10e-6, 5e-6], [5e-6, 10e-6, 10e-6, 10e-6], None])
def test_tc_post_fails_when_the_sweep_left_the_powered_up_state(tmp_path, settled, capsys):
    _flat_tc(tmp_path)
    if settled is not None:
        _settle(tmp_path / "settle.dat", "temp", 27, settled)
    assert post.main(["tc", "--dir", str(tmp_path)]) == 1
    assert "tc_ppm" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["tc_garbled.dat", "tc_narrow_sweep.dat", "tc_missing_column.dat"])
def test_tc_post_fails_on_bad_input(tmp_path, case, capsys):
    _settle(tmp_path / "settle.dat", "temp", 27, [10e-6] * 4)
    shutil.copy(CASES / case, tmp_path / "tc.dat")
    assert post.main(["tc", "--dir", str(tmp_path)]) == 1
    assert "tc_ppm" not in capsys.readouterr().out


def test_post_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tc"]) == 2


def test_line_post(tmp_path, capsys):
    supply = np.arange(1.62, 1.9801, 0.02)
    _write(tmp_path / "line.dat", {
        "v-sweep": supply,
        "iout1": 10e-6 * (1 + 0.01 * (supply - 1.62)),
        "iout2": 10e-6 * (1 - 0.01 * (supply - 1.62)),
        "iout3": 10e-6 * np.ones_like(supply),
        "iout4": 10e-6 * (1 + 0.02 * (supply - 1.8) ** 2),
    })
    _settle(tmp_path / "settle.dat", "vdd", 1.8, [10e-6 * 1.0018, 10e-6 * 0.9982, 10e-6, 10e-6])
    assert post.main(["line", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["line_pct"] == pytest.approx([0.36, 0.36, 0.0, 0.02 * 0.18 ** 2 * 100], rel=0.01, abs=1e-4)


def test_loop_post_on_two_poles(tmp_path, capsys):
    freq = np.logspace(1, 9, 321)
    gain = 1e4 / ((1 + 1j * freq / 100) * (1 + 1j * freq / 1e6))
    ideal = np.full_like(gain, 1e12)
    _write(tmp_path / "loop.dat", {
        "frequency": freq, "tv_re": gain.real, "tv_im": gain.imag,
        "ti_re": ideal.real, "ti_im": ideal.imag,
    })
    (tmp_path / "settle.dat").write_text("iout1 iout2 iout3 iout4\n1e-5 1e-5 1e-5 1e-5\n")
    (tmp_path / "op.dat").write_text("iout1 iout2 iout3 iout4\n1e-5 1e-5 1e-5 1.00001e-5\n")
    assert post.main(["loop", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert 45 < figures["pm_deg"][0] < 60
    assert figures["loop_gain_db"][0] == pytest.approx(80 - 10 * np.log10(1.01), abs=0.01)


def test_loop_post_fails_on_a_wrong_operating_point(tmp_path, capsys):
    freq = np.logspace(1, 9, 321)
    gain = 1e4 / (1 + 1j * freq / 100)
    _write(tmp_path / "loop.dat", {"frequency": freq, "tv_re": gain.real, "tv_im": gain.imag,
                                   "ti_re": np.full_like(freq, 1e12), "ti_im": np.zeros_like(freq)})
    (tmp_path / "settle.dat").write_text("iout1 iout2 iout3 iout4\n1e-5 1e-5 1e-5 1e-5\n")
    (tmp_path / "op.dat").write_text("iout1 iout2 iout3 iout4\n1e-5 1e-5 1e-5 1e-12\n")
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Start-up, enable and power-down
# -----------------------------------------------------------------------------

CODE_OUTPUTS = [f"iout{k}{suffix}" for suffix in ("_low", "", "_high") for k in range(1, 5)]


def _codes_run(path, time, outputs, **extra):
    """A record of the three copies, every output a settled 10 uA unless given."""
    columns = {"time": time, **extra}
    for name in CODE_OUTPUTS:
        columns[name] = outputs.get(name, 10e-6 * np.ones_like(time))
    _write(path, columns)


def _linear_settle(time, start):
    """5 % low at start, closing linearly to exactly 10 uA 25 us later, so 1 % low after 20 us."""
    return 10e-6 * (1 - 0.05 * np.clip(1 - (time - start) / 25e-6, 0, 1))


def _startup_run(folder, outputs, idd=None):
    time = np.linspace(0, 35e-6, 3501)
    _codes_run(folder / "startup.dat", time, outputs,
               idd=idd if idd is not None else 60e-6 * np.ones_like(time))
    return time


def _assert_one_slow(errors, slow, rel):
    """Twelve errors, 1 % on the slow output and near zero on the rest."""
    assert len(errors) == 12
    assert errors[CODE_OUTPUTS.index(slow)] == pytest.approx(1.0, rel=rel)
    assert max(errors) == errors[CODE_OUTPUTS.index(slow)]
    assert sorted(errors)[-2] < 1e-3


@pytest.mark.parametrize("slow", ["iout2_low", "iout3_high"])
def test_startup_post_reads_error_at_20_us_in_every_copy(tmp_path, slow, capsys):
    time = np.linspace(0, 35e-6, 3501)
    fast = 10e-6 * (1 - np.exp(-time / 1e-6))
    outputs = {name: fast for name in CODE_OUTPUTS}
    outputs[slow] = _linear_settle(time, 0)
    _startup_run(tmp_path, outputs)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    _assert_one_slow(figures["error_pct"], slow, 1e-6)
    assert figures["settle_us"][CODE_OUTPUTS.index(slow)] == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("peaked", ["iout1_low", "iout4_high"])
def test_startup_post_prints_the_peak_of_every_copy(tmp_path, peaked, capsys):
    time = np.linspace(0, 35e-6, 3501)
    outputs = {peaked: 10e-6 * (1 + 0.6 * np.exp(-((time - 8e-6) / 1e-6) ** 2))}
    outputs["iout2"] = 10e-6 * (1 + 0.3 * np.exp(-((time - 8e-6) / 1e-6) ** 2))
    _startup_run(tmp_path, outputs)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    ratios = figures["peak_ratio"]
    assert ratios[CODE_OUTPUTS.index(peaked)] == pytest.approx(1.6, rel=1e-6)
    assert ratios[CODE_OUTPUTS.index("iout2")] == pytest.approx(1.3, rel=1e-6)
    assert max(ratios) == pytest.approx(1.6, rel=1e-6)
    assert max(figures["peak_ua"]) == pytest.approx(16.0, rel=1e-6)


def test_startup_post_reads_idd_of_code_0_at_the_end(tmp_path, capsys):
    time = np.linspace(0, 35e-6, 3501)
    _startup_run(tmp_path, {}, idd=np.where(time < 20e-6, 120e-6, 60e-6))
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    assert _figures(capsys.readouterr().out)["idd_ua"] == [pytest.approx(60.0)]


@pytest.mark.parametrize("problem", ["missing_copy", "garbled", "short", "missing"])
def test_startup_post_fails_on_bad_input(tmp_path, problem, capsys):
    time = _startup_run(tmp_path, {})
    path = tmp_path / "startup.dat"
    if problem == "missing_copy":
        table = read_table(path, ["time", "idd"] + CODE_OUTPUTS)
        del table["iout3_high"]
        _write(path, table)
    elif problem == "garbled":
        lines = path.read_text().splitlines()
        lines[1000] = lines[1000].replace("e-05", "e-O5", 1)
        path.write_text("\n".join(lines) + "\n")
    elif problem == "short":
        _codes_run(path, time[time <= 33e-6], {}, idd=60e-6 * np.ones(np.count_nonzero(time <= 33e-6)))
    else:
        path.unlink()
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "error_pct" not in capsys.readouterr().out


def _enable_run(folder, outputs, rise=30e-6, falling=False, time=None):
    time = np.linspace(0, 65e-6, 6501) if time is None else time
    en = np.clip((time - rise) / 5e-9, 0, 1) * 1.8
    _codes_run(folder / "enable.dat", time, outputs, en=1.8 - en if falling else en)
    return time


def _after(time, tau, rise=30e-6):
    return 10e-6 * (1 - np.exp(-np.clip(time - rise, 0, None) / tau))


@pytest.mark.parametrize("slow", ["iout1_low", "iout4_high"])
def test_enable_post_reads_error_20_us_after_en(tmp_path, slow, capsys):
    time = np.linspace(0, 65e-6, 6501)
    outputs = {name: _after(time, 1e-6) for name in CODE_OUTPUTS}
    outputs[slow] = np.where(time < 30e-6, 10e-6, _linear_settle(time, 30e-6))
    _enable_run(tmp_path, outputs)
    assert post.main(["enable", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    _assert_one_slow(figures["error_pct"], slow, 2e-3)
    settle = figures["settle_us"]
    assert len(settle) == 12
    assert settle[CODE_OUTPUTS.index("iout2")] == pytest.approx(1e6 * 1e-6 * np.log(100), abs=0.02)
    assert max(settle) > 20.0


@pytest.mark.parametrize("peaked", ["iout2_low", "iout3_high"])
def test_enable_post_takes_the_peak_after_en_only(tmp_path, peaked, capsys):
    time = np.linspace(0, 65e-6, 6501)
    bump = np.exp(-((time - 33e-6) / 1e-6) ** 2)
    outputs = {name: 10e-6 * (1 + 0.1 * bump) for name in CODE_OUTPUTS}
    outputs[peaked] = 10e-6 * (1 + 0.4 * bump)
    outputs["iout1"] = 10e-6 * (1 + 2.0 * np.exp(-((time - 8e-6) / 1e-6) ** 2) + 0.1 * bump)
    _enable_run(tmp_path, outputs)
    assert post.main(["enable", "--dir", str(tmp_path)]) == 0
    ratios = _figures(capsys.readouterr().out)["peak_ratio"]
    assert ratios[CODE_OUTPUTS.index(peaked)] == pytest.approx(1.4, rel=1e-4)
    assert ratios[CODE_OUTPUTS.index("iout1")] == pytest.approx(1.1, rel=1e-4)
    assert max(ratios) == pytest.approx(1.4, rel=1e-4)


@pytest.mark.parametrize("problem", ["falling", "early", "missing_en", "garbled", "missing", "coarse"])
def test_enable_post_fails_on_bad_input(tmp_path, problem, capsys):
    # coarse: the 50 ns grid of a record that under-samples the pulse
    _enable_run(tmp_path, {}, rise=10e-6 if problem == "early" else 30e-6, falling=problem == "falling",
                time=np.linspace(0, 65e-6, 1301) if problem == "coarse" else None)
    path = tmp_path / "enable.dat"
    if problem == "missing_en":
        table = read_table(path, ["time"] + CODE_OUTPUTS)
        _write(path, table)
    elif problem == "garbled":
        lines = path.read_text().splitlines()
        lines[4000] = lines[4000] + " 1.0e-05"
        path.write_text("\n".join(lines) + "\n")
    elif problem == "missing":
        path.unlink()
    assert post.main(["enable", "--dir", str(tmp_path)]) == 1
    assert "error_pct" not in capsys.readouterr().out


def _pd_run(folder, idd, en=0.0):
    time = np.linspace(0, 50e-6, 501)
    _write(folder / "pd.dat", {"time": time, "en": np.clip(time / 10e-6, 0, 1) * en, "idd": idd(time)})


def test_pd_post_prints_na_from_the_last_window(tmp_path, capsys):
    _pd_run(tmp_path, lambda time: np.where(time < 10e-6, 60e-6, 4e-9) + np.where(time > 39.55e-6, 0.02e-9, 0))
    assert post.main(["pd", "--dir", str(tmp_path)]) == 0
    assert _figures(capsys.readouterr().out) == {"idd_na": [pytest.approx(4.02, rel=1e-4)]}


def test_pd_post_reads_a_falling_current_high(tmp_path, capsys):
    _pd_run(tmp_path, lambda time: 4e-9 * (1 + np.exp(-time / 20e-6)))
    assert post.main(["pd", "--dir", str(tmp_path)]) == 0
    expected = 4 * (1 + 20e-6 / 10e-6 * (np.exp(-40e-6 / 20e-6) - np.exp(-50e-6 / 20e-6)))
    assert _figures(capsys.readouterr().out) == {"idd_na": [pytest.approx(expected, rel=1e-3)]}


@pytest.mark.parametrize("idd", [
    lambda time: 4e-9 * (1 - np.exp(-time / 20e-6)),
    lambda time: np.where(time < 40e-6, 4e-9, 8e-9),
    lambda time: -4e-9 * np.ones_like(time),
])
def test_pd_post_fails_on_a_rise_or_a_negative_current(tmp_path, idd, capsys):
    _pd_run(tmp_path, idd)
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1
    assert "idd_na" not in capsys.readouterr().out


def test_pd_post_fails_with_en_high(tmp_path, capsys):
    _pd_run(tmp_path, lambda time: 4e-9 * np.ones_like(time), en=1.8)
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1
    assert "idd_na" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["pd_garbled.dat", "pd_short.dat", "tc_garbled.dat", None])
def test_pd_post_fails_on_bad_input(tmp_path, case, capsys):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "pd.dat")
    assert post.main(["pd", "--dir", str(tmp_path)]) == 1
    assert "idd_na" not in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Sheet skew
# -----------------------------------------------------------------------------

def test_scale_sheets_keeps_the_corner_offset_inside():
    text = (CASES / "parameters_res_sample.spice").read_text()
    out = skew.scale_sheets(text, skew.DIRECTIONS["generic_up"])
    assert ".param sw_sky130_fd_pr__res_high_po_rs = {(325.0+corner_factor*45.0)*0.8} +" in out
    assert ".param sw_rp1 = {(48.2+corner_factor*7.4)*1.2} +" in out
    assert ".param sw_rp1_dw = {0.0+corner_factor*0.0}" in out
    assert "{2000.0+corner_factor*0.0}" in out
    reverse = skew.scale_sheets(text, skew.DIRECTIONS["generic_down"])
    assert "{(325.0+corner_factor*45.0)*1.2}" in reverse and "{(48.2+corner_factor*7.4)*0.8}" in reverse


def test_scale_sheets_fails_without_the_parameter():
    text = (CASES / "parameters_res_sample.spice").read_text().replace("sw_rp1 =", "sw_rp9 =")
    with pytest.raises(skew.SkewError):
        skew.scale_sheets(text, skew.DIRECTIONS["generic_up"])


def test_skewed_header_swaps_one_include(tmp_path):
    sample = CASES / "parameters_res_sample.spice"
    header = f"* tt\n.include /kit/models_fet.spice\n.include {sample}\n.temp 27\n"
    out = skew.skewed_header(header, tmp_path, "generic_down")
    assert str(sample) not in out
    copy = tmp_path / "parameters_res_sample_generic_down.spice"
    assert f".include {copy}" in out and copy.is_file()
    with pytest.raises(skew.SkewError):
        skew.skewed_header("* no resistor parameters\n", tmp_path, "generic_up")


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def _noise_run(folder, poly_scale=1.0, point=10e-6):
    (folder / "settle.dat").write_text("iout1 iout2 iout3 iout4\n1e-5 1e-5 1e-5 1e-5\n")
    (folder / "op.dat").write_text(f"iout1 iout2 iout3 iout4\n1e-5 1e-5 1e-5 {point}\n")
    (folder / "poly.dat").write_text("temp high_ohm generic_ohm\n27 40000 1000\n")
    freq = np.logspace(2, 4, 21)
    for name, ohms in (("high", 40e3), ("generic", 1e3)):
        density = np.full_like(freq, np.sqrt(4 * 1.380649e-23 * 300.15 * ohms)) * poly_scale
        _write(folder / f"poly_{name}.dat", {"frequency": freq, f"{name}_noise": density})
    freq = np.logspace(0, 6, 40)
    _write(folder / "noise.dat", {"frequency": freq, "onoise_spectrum": 8e-12 * np.sqrt(1 + 1e3 / freq)})


def test_noise_post_prints_pa_at_10_hz_and_1_khz(tmp_path, capsys):
    _noise_run(tmp_path)
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["noise_10hz_pa"] == pytest.approx([8 * np.sqrt(101)], rel=0.01)
    assert figures["noise_1khz_pa"] == pytest.approx([8 * np.sqrt(2)], rel=0.01)
    assert set(figures) == {"noise_10hz_pa", "noise_1khz_pa"}


@pytest.mark.parametrize("poly_scale", [0.0, 0.5, 0.95, 1.05, 2.0])
def test_noise_post_fails_when_poly_is_not_thermal(tmp_path, poly_scale, capsys):
    _noise_run(tmp_path, poly_scale=poly_scale)
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "noise_" not in capsys.readouterr().out


def test_noise_post_fails_on_a_wrong_operating_point(tmp_path, capsys):
    _noise_run(tmp_path, point=9.9e-6)
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "noise_" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["noise_garbled.dat", None])
def test_noise_post_fails_on_bad_input(tmp_path, case, capsys):
    _noise_run(tmp_path)
    if case is None:
        (tmp_path / "noise.dat").unlink()
    else:
        shutil.copy(CASES / case, tmp_path / "noise.dat")
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "noise_" not in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Minimum supply
# -----------------------------------------------------------------------------

def _minsupply_run(folder, knees, top=1.8, settled=None):
    supply = np.round(np.arange(top, 0.99999, -0.005), 6)
    columns = {"v-sweep": supply}
    for k, knee in enumerate(knees, start=1):
        columns[f"iout{k}"] = 10e-6 * (1 - np.clip(knee - supply, 0, None))
    _write(folder / "minsupply.dat", columns)
    _settle(folder / "settle.dat", "vdd", top, settled or [10e-6] * 4)


@pytest.mark.parametrize("knees", [(1.25, 1.3021, 1.2, 1.1), (1.1, 1.2, 1.25, 1.3021)])
def test_minsupply_post_takes_the_worst_output(tmp_path, knees, capsys):
    _minsupply_run(tmp_path, knees)
    assert post.main(["minsupply", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures == {"vdd_min_v": [pytest.approx(1.2921, abs=1e-5)]}


def test_minsupply_post_fails_when_the_sweep_left_the_powered_up_state(tmp_path, capsys):
    _minsupply_run(tmp_path, (1.3, 1.3, 1.3, 1.3), settled=[10e-6, 10e-6, 10.5e-6, 10e-6])
    assert post.main(["minsupply", "--dir", str(tmp_path)]) == 1
    assert "vdd_min_v" not in capsys.readouterr().out


def test_minsupply_post_fails_when_the_sweep_misses_the_corner_supply(tmp_path, capsys):
    _minsupply_run(tmp_path, (1.3, 1.3, 1.3, 1.3))
    _settle(tmp_path / "settle.dat", "vdd", 1.98, [10e-6] * 4)
    assert post.main(["minsupply", "--dir", str(tmp_path)]) == 1
    assert "vdd_min_v" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["minsupply_short_row.dat", "tc_garbled.dat", None])
def test_minsupply_post_fails_on_bad_input(tmp_path, case, capsys):
    _minsupply_run(tmp_path, (1.3, 1.3, 1.3, 1.3))
    if case is None:
        (tmp_path / "minsupply.dat").unlink()
    else:
        shutil.copy(CASES / case, tmp_path / "minsupply.dat")
    assert post.main(["minsupply", "--dir", str(tmp_path)]) == 1
    assert "vdd_min_v" not in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Reference sensitivity
# -----------------------------------------------------------------------------

def _vref_run(folder, slope, lowest=0.40, settled=None):
    sweep = np.round(np.arange(lowest, 0.50001, 0.005), 6)
    current = 10e-6 + slope * (sweep - 0.45)
    _write(folder / "vref.dat", {"v-sweep": sweep, **{f"iout{k}": current for k in range(1, 5)}})
    _settle(folder / "settle.dat", "vref", 0.45, settled or [10e-6] * 4)


@pytest.mark.parametrize("slope", [19e-6, -19e-6])
def test_vref_post_prints_slope_and_sensitivity(tmp_path, slope, capsys):
    _vref_run(tmp_path, slope)
    assert post.main(["vref", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["diout_dvref_ua_per_v"] == pytest.approx([slope * 1e6], rel=1e-4)
    assert figures["vref_sensitivity"] == pytest.approx([slope * 0.45 / 10e-6], rel=1e-4)


def test_vref_post_reads_iout1(tmp_path, capsys):
    _vref_run(tmp_path, 19e-6)
    table = read_table(tmp_path / "vref.dat", ("v-sweep", "iout1", "iout2", "iout3", "iout4"))
    table["iout2"] = 10e-6 + 38e-6 * (table["v-sweep"] - 0.45)
    _write(tmp_path / "vref.dat", table)
    assert post.main(["vref", "--dir", str(tmp_path)]) == 0
    assert _figures(capsys.readouterr().out)["diout_dvref_ua_per_v"] == pytest.approx([19.0], rel=1e-4)


@pytest.mark.parametrize("problem", ["narrow", "state", "vref_missing_column.dat", "tc_garbled.dat", "missing"])
def test_vref_post_fails_on_bad_input(tmp_path, problem, capsys):
    _vref_run(tmp_path, 19e-6, lowest=0.43 if problem == "narrow" else 0.40,
              settled=[10e-6, 10e-6, 10e-6, 10.1e-6] if problem == "state" else None)
    if problem == "missing":
        (tmp_path / "vref.dat").unlink()
    elif problem.endswith(".dat"):
        shutil.copy(CASES / problem, tmp_path / "vref.dat")
    assert post.main(["vref", "--dir", str(tmp_path)]) == 1
    assert "vref_sensitivity" not in capsys.readouterr().out


# -----------------------------------------------------------------------------
# m DAC under a scaled composite
# -----------------------------------------------------------------------------

def _mdac_run(folder, scale_of=lambda code, scale: 1.0, temps=None):
    temps = np.arange(-40.0, 86.0, 5.0) if temps is None else temps
    (folder / "mdac_node.dat").write_text("vnode\n0.45\n")
    (folder / "mdac_settle.dat").write_text(f"temp m\n27.0 {0.95 * scale_of('0', '1'):.10e}\n")
    vrtop = 0.09 * (1 + 3e-3 * (temps - 27))
    for code, m in (("m8", 0.25), ("0", 0.95), ("p7", 1.56)):
        for scale in ("1", "0.859", "1.123"):
            values = m * scale_of(code, scale) * np.ones_like(temps)
            _write(folder / f"mdac_skew_{code}_{scale}.dat", {"temp-sweep": temps, "m": values, "vrtop": vrtop})


def _share_slope(m):
    # slope of 1 + x for x = m 0.2 (1 + 3e-3 (T - 27)), in ppm/C
    return 0.6e-3 * m / (1 + 0.2 * m) * 1e6


def test_mdac_post_of_a_ratio_that_holds(tmp_path, capsys):
    _mdac_run(tmp_path)
    assert post.main(["mdac", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["skew_ppm"] == [pytest.approx(0.0, abs=1e-9)]


@pytest.mark.parametrize("worst", ["0.859", "1.123"])
def test_mdac_post_takes_the_worst_code_and_scale(tmp_path, worst, capsys):
    def scale_of(code, scale):
        if code != "p7" or scale == "1":
            return 1.0
        return 1.02 if scale == worst else 0.995
    _mdac_run(tmp_path, scale_of)
    assert post.main(["mdac", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["skew_ppm"] == [pytest.approx(_share_slope(1.56 * 1.02) - _share_slope(1.56), rel=1e-4)]
    assert figures["skew_code_ppm"][:2] == [pytest.approx(0.0, abs=1e-9)] * 2


@pytest.mark.parametrize("problem", ["missing", "missing_settle", "short", "shifted"])
def test_mdac_post_fails_on_bad_input(tmp_path, problem, capsys):
    _mdac_run(tmp_path)
    if problem == "missing":
        (tmp_path / "mdac_skew_0_1.123.dat").unlink()
    elif problem == "missing_settle":
        (tmp_path / "mdac_settle.dat").unlink()
    elif problem == "short":
        temps = np.arange(-40.0, 60.0, 5.0)
        _write(tmp_path / "mdac_skew_m8_1.dat", {"temp-sweep": temps, "m": np.ones_like(temps),
                                                  "vrtop": np.ones_like(temps)})
    else:
        temps = np.arange(-40.0, 86.0, 5.0) + 1.0
        _write(tmp_path / "mdac_skew_p7_0.859.dat", {"temp-sweep": temps, "m": np.ones_like(temps),
                                                      "vrtop": np.ones_like(temps)})
    assert post.main(["mdac", "--dir", str(tmp_path)]) == 1
    assert "post mdac" in capsys.readouterr().err


@pytest.mark.parametrize("worst", ["iout3_low", "iout2_high"])
def test_enable_post_reads_the_glitch_after_en(tmp_path, worst, capsys):
    # triangles 0.5 us wide after en rises: 4 uA and 1 pC, 1 uA elsewhere;
    # the outputs rise from 1.5 us after en
    time = np.linspace(0, 65e-6, 6501)
    triangle = np.clip(1 - np.abs(time - 30.35e-6) / 0.25e-6, 0, None)
    early = 8e-6 * np.clip(1 - np.abs(time - 20e-6) / 0.25e-6, 0, None)
    rising = _after(time, 1e-6, rise=31.5e-6)
    outputs = {name: rising + 1e-6 * triangle + early for name in CODE_OUTPUTS}
    outputs[worst] = rising + 4e-6 * triangle + early
    _enable_run(tmp_path, outputs)
    assert post.main(["enable", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["glitch_ua"] == [pytest.approx(4.0, rel=0.02)]
    assert figures["glitch_pc"] == [pytest.approx(1.0, rel=0.05)]
    assert figures["glitch_code"] == [{"iout3_low": -8, "iout2_high": 7}[worst]]


def _simulator_points():
    """Steps of 50 ns, and of 1 ns over the first microsecond after en rises, as the bench records them."""
    return np.concatenate([np.arange(0, 30e-6, 50e-9), np.arange(30e-6, 31.2e-6, 1e-9),
                           np.arange(31.2e-6, 65e-6 + 1e-9, 50e-9)])


@pytest.mark.parametrize("worst", ["iout4_low", "iout1_high"])
def test_enable_post_reads_a_narrow_pulse_on_the_simulators_points(tmp_path, worst, capsys):
    # triangles 40 ns wide at 80 ns after en rises: 12 uA and 0.24 pC, 3 uA
    # elsewhere; the outputs rise to 10 uA from 1.5 us after en
    time = _simulator_points()
    triangle = np.clip(1 - np.abs(time - 30.08e-6) / 20e-9, 0, None)
    rising = _after(time, 1e-6, rise=31.5e-6)
    outputs = {name: rising + 3e-6 * triangle for name in CODE_OUTPUTS}
    outputs[worst] = rising + 12e-6 * triangle
    _enable_run(tmp_path, outputs, time=time)
    assert post.main(["enable", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["glitch_ua"] == [pytest.approx(12.0, rel=1e-3)]
    assert figures["glitch_pc"] == [pytest.approx(0.24, rel=1e-3)]
    assert figures["glitch_code"] == [{"iout4_low": -8, "iout1_high": 7}[worst]]
    ratios = figures["peak_ratio"]
    assert ratios[CODE_OUTPUTS.index(worst)] == pytest.approx(1.2, rel=1e-3)
    assert max(ratios) == ratios[CODE_OUTPUTS.index(worst)]
    assert min(ratios) == pytest.approx(1.0, rel=1e-3)


def test_mdac_post_prints_base_and_lsb_at_27_c(tmp_path, capsys):
    _mdac_run(tmp_path)
    assert post.main(["mdac", "--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["m_base"] == [pytest.approx(0.25, rel=1e-5)]
    assert figures["m_lsb"] == [pytest.approx((1.56 - 0.25) / 15, rel=1e-5)]


@pytest.mark.parametrize("settled", [0.9, 1.0])
def test_mdac_post_fails_when_the_sweep_left_the_powered_up_state(tmp_path, settled, capsys):
    _mdac_run(tmp_path)
    (tmp_path / "mdac_settle.dat").write_text(f"temp m\n27.0 {settled}\n")
    assert post.main(["mdac", "--dir", str(tmp_path)]) == 1
    assert "power-up transient" in capsys.readouterr().err
