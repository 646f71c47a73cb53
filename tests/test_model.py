# =============================================================================
# test_model.py          model bench parsing and the model's equations
# =============================================================================

import math
import re
import subprocess
from pathlib import Path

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
    "vrtop0": 0.09, "vrtop_tc1": 3.3e-3, "vrtop_tc2": 1e-6, "vrtop_psr": 5e-4,
    "m0": 0.95, "m_tc1": 2e-4, "m_tc2": -5e-7, "quiescent": 7.0,
    "offset0": 1e-4, "offset_tc1": 1e-7, "offset_tc2": 0.0, "offset_psr": -1e-5,
    "copy0": 1.001, "copy_tc1": 1e-6, "copy_tc2": 0.0, "q0": 0.2, "q_tc1": -5e-6, "q_tc2": 0.0,
    "vsd_nom": 0.9, "vsdq_nom": 1.35, "g_copy": 0.002, "g_q": 0.0014, "v_knee": 0.06,
}


def _expected(temp, vdd, vref, vout):
    """The model's output current, written out from its equations."""
    p = PARAMS
    dt = temp - 27.0

    def poly(a1, a2):
        return 1 + a1 * dt + a2 * dt * dt

    r_gen = p["gen_skew"] * p["gen_body"] * poly(p["gen_tc1"], p["gen_tc2"])
    r_high = (p["high_head"] * (1 + p["high_head_tc1"] * dt)
              + p["high_skew"] * p["high_body"] * poly(p["high_tc1"], p["high_tc2"]))
    r_a, r_b, r_c = 25 * r_gen, 9 * r_high, 10 * r_high
    r = p["r_scale"] * (r_a * r_b / (r_a + r_b) + r_c)
    v_rtop = p["vrtop0"] * poly(p["vrtop_tc1"], p["vrtop_tc2"]) + p["vrtop_psr"] * (vdd - 1.8)
    m = p["m0"] * poly(p["m_tc1"], p["m_tc2"])
    v_node = vref + p["offset0"] + p["offset_tc1"] * dt + p["offset_psr"] * (vdd - 1.8)
    q = p["q0"] * poly(p["q_tc1"], p["q_tc2"]) * (1 + p["g_q"] * (vdd - v_node - p["vsdq_nom"]))
    i_ref = (v_node + m * v_rtop) / r / (1 + q)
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


@pytest.mark.parametrize("temp, vdd, vout", [(27.0, 1.8, 0.9), (85.0, 1.98, 0.9), (-40.0, 1.62, 0.9),
                                             (27.0, 1.8, 1.7)])
def test_model_follows_its_equations(tmp_path, osdi, temp, vdd, vout):
    card = model.model_card(PARAMS)
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi {osdi}\n")
    (tmp_path / "run.sp").write_text(f"""model equations
{model.MODEL_TOP}{card}
.temp {temp}
xdut vdd 0 vref out1 out2 out3 out4 kedri
vdd vdd 0 {vdd}
vref vref 0 0.45
vo1 out1 0 {vout}
vo2 out2 0 {vout}
vo3 out3 0 {vout}
vo4 out4 0 {vout}
.control
op
print vo1#branch
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"vo1#branch = (\S+)", result.stdout)
    assert len(found) == 1, result.stdout + result.stderr
    assert float(found[0]) == pytest.approx(_expected(temp, vdd, 0.45, vout), rel=1e-6)


def test_model_output_falls_below_headroom():
    assert _expected(27.0, 1.8, 0.45, 1.78) < 0.5 * _expected(27.0, 1.8, 0.45, 0.9)
