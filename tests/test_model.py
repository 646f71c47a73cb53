# =============================================================================
# test_model.py          model bench parsing and the model's equations
# =============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kedri import model
from kedri.measure import MeasureError
from kedri.spicedata import DataError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

HEADER = """* tt
.temp 27
.param vdd=1.8
.param vref=0.45
.param vout=0.9
"""


# -----------------------------------------------------------------------------
# Corner and cells
# -----------------------------------------------------------------------------

def test_corner_values_read_from_header():
    assert model.corner_values(HEADER) == {"vdd": 1.8, "vref": 0.45, "vout": 0.9, "temp": 27.0}


@pytest.mark.parametrize("text", [
    HEADER.replace(".param vref=0.45\n", ""),
    HEADER + ".param vdd=1.62\n",
    HEADER.replace(".temp 27\n", ""),
])
def test_corner_values_fail_on_missing_or_repeated(text):
    with pytest.raises(model.ModelError):
        model.corner_values(text)


def test_composite_units_of_the_cell():
    counts, sizes = model.composite_units((ROOT / "cells" / "kedri_rcomp.spice").read_text())
    assert counts == {"gen": 25, "high": 9, "comp": 10}
    assert sizes["gen"] == (2.0, 27.92)
    assert sizes["high"] == sizes["comp"] == (2.85, 28.2)


def test_composite_units_fail_on_missing_leg_or_mixed_sizes():
    text = (ROOT / "cells" / "kedri_rcomp.spice").read_text()
    with pytest.raises(model.ModelError):
        model.composite_units(re.sub(r"^xrcomp.*$", "", text, flags=re.M))
    with pytest.raises(model.ModelError):
        model.composite_units(text.replace("xrgen7    gen6   gen7        sky130_fd_pr__res_generic_po  w=2.0   l=27.92",
                                           "xrgen7    gen6   gen7        sky130_fd_pr__res_generic_po  w=2.0   l=28.00"))


# -----------------------------------------------------------------------------
# Start-up check
# -----------------------------------------------------------------------------

def _sweep():
    temps = [float(t) for t in range(-40, 90, 5)]
    return temps, [0.09 * (1 + 3.3e-3 * (t - 27)) for t in temps]


def test_check_start_accepts_agreement(tmp_path):
    (tmp_path / "settle.dat").write_text("temp vrtop\n27 0.09\n")
    temps, values = _sweep()
    model.check_start(tmp_path, temps, values, "temp", "vrtop")


def test_check_start_rejects_other_state(tmp_path):
    (tmp_path / "settle.dat").write_text("temp vrtop\n27 0.0\n")
    temps, values = _sweep()
    with pytest.raises(model.ModelError):
        model.check_start(tmp_path, temps, values, "temp", "vrtop")


@pytest.mark.parametrize("text", [None, "temp vrtop\n27 zero\n", "temp\n27\n"])
def test_check_start_fails_on_missing_or_garbled(tmp_path, text):
    if text is not None:
        (tmp_path / "settle.dat").write_text(text)
    temps, values = _sweep()
    with pytest.raises((DataError, MeasureError)):
        model.check_start(tmp_path, temps, values, "temp", "vrtop")


# -----------------------------------------------------------------------------
# Model equations
# -----------------------------------------------------------------------------

PARAMS = {
    "gen_body": 700.0, "gen_tc1": 9e-4, "gen_tc2": 8e-7,
    "high_head": 110.0, "high_head_tc1": 1e-4, "high_body": 3200.0, "high_tc1": 5e-4, "high_tc2": 1.2e-6,
    "gen_skew": 1.1, "high_skew": 0.9, "r_scale": 1.01,
    "vrtop0": 0.09, "vrtop_tc1": 3.3e-3, "vrtop_tc2": 1e-6, "vrtop_psr": 5e-4, "quiescent": 7.0,
    "m_base": 0.25, "m_base_tc1": 1e-4, "m_base_tc2": 0.0,
    "m_bit0": 0.09, "m_bit0_tc1": 2e-4, "m_bit0_tc2": -5e-7,
    "m_bit1": 0.17, "m_bit1_tc1": 2e-4, "m_bit1_tc2": 0.0,
    "m_bit2": 0.35, "m_bit2_tc1": 1.5e-4, "m_bit2_tc2": 0.0,
    "m_bit3": 0.70, "m_bit3_tc1": 1.7e-4, "m_bit3_tc2": -4e-7,
    "q_base": 0.06, "q_base_tc1": -5e-6, "q_base_tc2": 0.0,
    "q_bit0": 0.0175, "q_bit0_tc1": 0.0, "q_bit0_tc2": 0.0,
    "q_bit1": 0.035, "q_bit1_tc1": -1e-5, "q_bit1_tc2": 0.0,
    "q_bit2": 0.070, "q_bit2_tc1": 0.0, "q_bit2_tc2": 2e-8,
    "q_bit3": 0.140, "q_bit3_tc1": -6e-6, "q_bit3_tc2": 0.0,
    "v_floor": 1.1, "v_soft": 0.064,
    "offset0": 1e-4, "offset_tc1": 1e-7, "offset_tc2": 0.0, "offset_psr": -1e-5,
    "copy0": 1.001, "copy_tc1": 1e-6, "copy_tc2": 0.0,
    "vsd_nom": 0.9, "vsdq_nom": 1.35, "g_copy": 0.002, "g_q": 0.0014, "v_knee": 0.06,
    "i_off": 2e-9, "off_tc1": 0.05, "off_tc2": 1e-4,
}
BITS = ("bit0", "bit1", "bit2", "bit3")


def _expected(temp, vdd, vref, vout, code=0):
    """The model's output current, written out from its equations."""
    p = PARAMS
    dt = temp - 27.0
    offset = code + 8

    def poly(a1, a2):
        return 1 + a1 * dt + a2 * dt * dt

    def dac(prefix):
        value = p[f"{prefix}_base"] * poly(p[f"{prefix}_base_tc1"], p[f"{prefix}_base_tc2"])
        for n, bit in enumerate(BITS):
            if offset >> n & 1:
                value += p[f"{prefix}_{bit}"] * poly(p[f"{prefix}_{bit}_tc1"], p[f"{prefix}_{bit}_tc2"])
        return value

    r_gen = p["gen_skew"] * p["gen_body"] * poly(p["gen_tc1"], p["gen_tc2"])
    r_high = (p["high_head"] * (1 + p["high_head_tc1"] * dt)
              + p["high_skew"] * p["high_body"] * poly(p["high_tc1"], p["high_tc2"]))
    r_a, r_b, r_c = 25 * r_gen, 9 * r_high, 10 * r_high
    r = p["r_scale"] * (r_a * r_b / (r_a + r_b) + r_c)
    v_rtop = p["vrtop0"] * poly(p["vrtop_tc1"], p["vrtop_tc2"]) + p["vrtop_psr"] * (vdd - 1.8)
    v_node = vref + p["offset0"] + p["offset_tc1"] * dt + p["offset_psr"] * (vdd - 1.8)
    q = dac("q") * (1 + p["g_q"] * (vdd - v_node - p["vsdq_nom"]))
    above = vdd - p["v_floor"]
    headroom = math.tanh(0.5 * (above + math.sqrt(above * above + 1e-6)) / p["v_soft"])
    i_ref = headroom * (v_node + dac("m") * v_rtop) / r / (1 + q)
    vsd = vdd - vout
    vsd_pos = 0.5 * (vsd + math.sqrt(vsd * vsd + 1e-6))
    return (p["copy0"] * poly(p["copy_tc1"], p["copy_tc2"]) * i_ref
            * (1 + p["g_copy"] * (vsd - p["vsd_nom"])) * math.tanh(vsd_pos / p["v_knee"]))


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "kedri.va"), "-o", str(folder / "kedri.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "kedri.osdi"


def _model_current(tmp_path, osdi, temp, vdd, vout, levels, en=None, probe="vo1#branch"):
    card = model.model_card(PARAMS)
    en = vdd if en is None else en
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi {osdi}\n")
    sources = "\n".join(f"vtc{n} tc{n} 0 {level}" for n, level in enumerate(levels))
    (tmp_path / "run.sp").write_text(f"""model equations
{model.MODEL_TOP}{card}
.temp {temp}
xdut vdd 0 vref out1 out2 out3 out4 en tc0 tc1 tc2 tc3 kedri
vdd vdd 0 {vdd}
ven en 0 {en}
vref vref 0 0.45
vo1 out1 0 {vout}
vo2 out2 0 {vout}
vo3 out3 0 {vout}
vo4 out4 0 {vout}
{sources}
.control
op
print {probe}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(re.escape(probe) + r" = (\S+)", result.stdout)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


def _levels(code, vdd):
    """Two's complement pin levels of a code, tc0 first."""
    bits = code & 15
    return [vdd * (bits >> n & 1) for n in range(4)]


@pytest.mark.parametrize("temp, vdd, vout", [(27.0, 1.8, 0.9), (85.0, 1.98, 0.9), (-40.0, 1.62, 0.9),
                                             (27.0, 1.8, 1.7), (27.0, 1.3, 0.5), (27.0, 1.15, 0.5)])
def test_model_follows_its_equations(tmp_path, osdi, temp, vdd, vout):
    current = _model_current(tmp_path, osdi, temp, vdd, vout, _levels(0, vdd))
    assert current == pytest.approx(_expected(temp, vdd, 0.45, vout), rel=1e-6)


@pytest.mark.parametrize("code", [-8, -7, -1, 5, 7])
def test_model_follows_the_code(tmp_path, osdi, code):
    current = _model_current(tmp_path, osdi, 85.0, 1.8, 0.9, _levels(code, 1.8))
    assert current == pytest.approx(_expected(85.0, 1.8, 0.45, 0.9, code), rel=1e-6)
    assert current != pytest.approx(_expected(85.0, 1.8, 0.45, 0.9, -code - 1), rel=1e-3)


def test_code_pins_switch_at_half_the_supply(tmp_path, osdi):
    low = _model_current(tmp_path, osdi, 27.0, 1.8, 0.9, [0.85, 0, 0, 0])
    high = _model_current(tmp_path, osdi, 27.0, 1.8, 0.9, [0.95, 0, 0, 0])
    assert low == pytest.approx(_expected(27.0, 1.8, 0.45, 0.9, 0), rel=1e-6)
    assert high == pytest.approx(_expected(27.0, 1.8, 0.45, 0.9, 1), rel=1e-6)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 85.0])
def test_model_is_off_with_en_low(tmp_path, osdi, temp):
    assert _model_current(tmp_path, osdi, temp, 1.8, 0.9, _levels(7, 1.8), en=0.0) == 0.0
    supply = -_model_current(tmp_path, osdi, temp, 1.8, 0.9, _levels(7, 1.8), en=0.0, probe="vdd#branch")
    dt = temp - 27.0
    assert supply == pytest.approx(2e-9 * math.exp(0.05 * dt + 1e-4 * dt * dt), rel=1e-6)


def test_en_switches_at_half_the_supply(tmp_path, osdi):
    assert _model_current(tmp_path, osdi, 27.0, 1.8, 0.9, _levels(0, 1.8), en=0.85) == 0.0
    high = _model_current(tmp_path, osdi, 27.0, 1.8, 0.9, _levels(0, 1.8), en=0.95)
    assert high == pytest.approx(_expected(27.0, 1.8, 0.45, 0.9, 0), rel=1e-6)


def _off_table(idd):
    return {"temp": np.array(model.OFF_TEMPS), "idd": np.array(idd), "iout": np.zeros(3)}


def test_off_fit_meets_the_three_points():
    dt = np.array(model.OFF_TEMPS) - 27.0
    fitted = model.fit_off(_off_table(1.5e-9 * np.exp(0.06 * dt - 2e-4 * dt * dt)))
    assert fitted["i_off"] == pytest.approx(1.5e-9, rel=1e-9)
    assert fitted["off_tc1"] == pytest.approx(0.06, rel=1e-9)
    assert fitted["off_tc2"] == pytest.approx(-2e-4, rel=1e-9)


def test_off_fit_keeps_the_temperature_order():
    rising = model.fit_off(_off_table([1e-11, 1e-9, 3e-8]))
    falling = model.fit_off(_off_table([3e-8, 1e-9, 1e-11]))
    assert rising["off_tc1"] > 0 > falling["off_tc1"]
    assert rising["i_off"] == pytest.approx(1e-9) == falling["i_off"]


@pytest.mark.parametrize("idd", [[1e-11, 0.0, 3e-8], [1e-11, -1e-9, 3e-8], [float("nan"), 1e-9, 3e-8]])
def test_off_fit_refuses_a_current_that_is_not_positive(idd):
    with pytest.raises(model.ModelError):
        model.fit_off(_off_table(idd))


def test_headroom_fit_meets_both_points():
    supply = np.linspace(0.8, 1.8, 501)
    values = np.tanh(np.clip(supply - 1.05, 0, None) / 0.08)
    fitted, upper = model.headroom(supply, values)
    assert upper == pytest.approx(1.05 + 0.08 * np.arctanh(0.99), abs=2e-3)
    assert fitted["v_floor"] == pytest.approx(1.05, abs=2e-3)
    assert fitted["v_soft"] == pytest.approx(0.08, rel=2e-2)


def test_headroom_fit_fails_on_a_flat_output():
    supply = np.linspace(0.8, 1.8, 101)
    with pytest.raises(MeasureError):
        model.headroom(supply, np.ones_like(supply))


def test_dac_weights_split_the_bits():
    temps = np.arange(-40, 85.01, 5)
    dt = temps - 27
    base = 0.25 * (1 + 1e-4 * dt)
    columns = {"base": base}
    for n, weight in enumerate((0.09, 0.17, 0.35, 0.70)):
        columns[f"code{n}"] = base + weight * (1 + 2e-4 * dt)
    weights = model.dac_weights(temps, "m", columns)
    assert weights["m_base"] == pytest.approx(0.25)
    assert weights["m_bit2"] == pytest.approx(0.35)
    assert weights["m_bit3_tc1"] == pytest.approx(2e-4)
    assert model.dac_value(weights, "m", -8) == pytest.approx(0.25)
    assert model.dac_value(weights, "m", 0) == pytest.approx(0.95)
    assert model.dac_value(weights, "m", 7) == pytest.approx(1.56)
    assert model.dac_value(weights, "m", -1) == pytest.approx(0.25 + 0.09 + 0.17 + 0.35)
    with pytest.raises(model.ModelError):
        model.dac_value(weights, "m", 8)


@pytest.mark.parametrize("weight", [0.0, -0.01])
def test_dac_weights_reject_a_dead_or_reversed_bit(weight):
    temps = np.arange(-40, 85.01, 5)
    columns = {"base": np.full(temps.shape, 0.25)}
    for n in range(4):
        columns[f"code{n}"] = np.full(temps.shape, 0.25 + (weight if n == 1 else 0.1))
    with pytest.raises((model.ModelError, MeasureError)):
        model.dac_weights(temps, "m", columns)


def test_model_output_falls_below_headroom():
    assert _expected(27.0, 1.8, 0.45, 1.78) < 0.5 * _expected(27.0, 1.8, 0.45, 0.9)


# -----------------------------------------------------------------------------
# Committed cards and the example deck
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cards_are_generated_and_named_for_their_corner(corner):
    text = (ROOT / "model" / f"kedri_{corner}.model").read_text()
    assert "Generated by make cards" in text
    assert re.findall(r"^\.model .*$", text, re.M) == [f".model kedri_{corner} kedri"]


def test_example_deck_gives_10_ua(tmp_path, osdi):
    deck = (ROOT / "model" / "example.sp").read_text()
    assert "pre_osdi build/model/kedri.osdi" in deck
    deck = deck.replace("pre_osdi build/model/kedri.osdi", f"pre_osdi {osdi}")
    deck = deck.replace(".include model/kedri_tt.model", f".include {ROOT / 'model' / 'kedri_tt.model'}")
    (tmp_path / "example.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "example.sp"], cwd=tmp_path, capture_output=True, text=True)
    currents = [float(value) for value in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", result.stdout, re.M)]
    assert len(currents) == 12, result.stdout + result.stderr
    assert min(currents) > 9.7e-6 and max(currents) < 10.3e-6
    measured = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}
    for output in range(1, 5):
        assert abs(measured[f"iout{output}_off"]) < 1e-9
        assert 9.7e-6 < measured[f"iout{output}_code0"] < 10.3e-6
        assert 9.7e-6 < measured[f"iout{output}_code7"] < 10.3e-6
    assert 60e-6 < -measured["idd_code0"] < 75e-6


SOURCE = """    parameter real    gain   = 1.0;
    parameter integer units  = 3;
    parameter real    offset = 0.0;
"""


def test_defaults_take_the_card_values(tmp_path):
    (tmp_path / "a.va").write_text(SOURCE)
    (tmp_path / "a.model").write_text("* card\n.model a_tt kedri\n+ gain=2.5e-3\n+ units=25\n")
    model.write_defaults(tmp_path / "a.model", tmp_path / "a.va")
    text = (tmp_path / "a.va").read_text()
    assert "gain   = 2.5e-3;" in text and "units  = 25;" in text and "offset = 0.0;" in text


@pytest.mark.parametrize("card", [".model a kedri\n+ missing=1\n", ".model a kedri\n+ gain 2\n",
                                  ".model a kedri\n+ gain=two\n", "+ gain=2\n",
                                  ".model a kedri\n+ gain=2\n.model b kedri\n+ gain=3\n"])
def test_defaults_refuse_a_bad_card(tmp_path, card):
    (tmp_path / "a.va").write_text(SOURCE)
    (tmp_path / "a.model").write_text(card)
    with pytest.raises((model.ModelError, ValueError)):
        model.write_defaults(tmp_path / "a.model", tmp_path / "a.va")
    assert (tmp_path / "a.va").read_text() == SOURCE


def test_committed_defaults_are_the_tt_card():
    card = model.card_values((ROOT / "model" / "kedri_tt.model").read_text())
    source = (ROOT / "model" / "kedri.va").read_text()
    defaults = {found.group(2): float(found.group(4))
                for found in map(model.DEFAULT_LINE.match, source.splitlines()) if found}
    for name, value in card.items():
        assert defaults[name] == pytest.approx(float(value), rel=1e-9, abs=1e-30), name


def test_card_copy_refuses_a_run_without_a_card(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.write_card(tmp_path, "tt", tmp_path / "kedri_tt.model")
    (tmp_path / "kedri_fitted.model").write_text(".model other kedri\n+ m_base=0.2\n")
    with pytest.raises(model.ModelError, match="not one card"):
        model.write_card(tmp_path, "tt", tmp_path / "kedri_tt.model")


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n",
                                 "Error: no such vector\n"])
def test_block_run_fails_on_an_aborted_analysis(tmp_path, monkeypatch, log):
    def finished(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout=log, stderr="")
    monkeypatch.setattr(model.subprocess, "run", finished)
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model._run(tmp_path / "off", "deck\n.end\n")


def test_block_run_passes_a_clean_log(tmp_path, monkeypatch):
    def finished(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="No. of Data Rows : 51\n", stderr="")
    monkeypatch.setattr(model.subprocess, "run", finished)
    model._run(tmp_path / "off", "deck\n.end\n")
    assert (tmp_path / "off" / "run.log").read_text() == "No. of Data Rows : 51\n"
