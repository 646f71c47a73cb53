# =============================================================================
# test_records.py          model records, corner variants and tables
# =============================================================================

import numpy as np
import pytest

from kedri import records, skew

HEADER = "* tt\n.temp 27\n.param vdd=1.8\n.param vref=0.45\n.param vout=0.9\n"


def test_with_supply_replaces_only_vdd():
    text = records.with_supply(HEADER, 1.62)
    assert ".param vdd=1.62\n" in text
    assert ".param vref=0.45" in text and ".param vdd=1.8" not in text


def test_with_supply_fails_without_or_with_two_supplies():
    with pytest.raises(records.RecordError):
        records.with_supply(HEADER.replace(".param vdd=1.8\n", ""), 1.62)
    with pytest.raises(records.RecordError):
        records.with_supply(HEADER + ".param vdd=1.9\n", 1.62)


def test_sheet_factors_are_opposite():
    factors = records.sheet_factors(30)
    assert factors[skew.GENERIC_SHEET] == pytest.approx(1.3)
    assert factors[skew.HIGH_SHEET] == pytest.approx(0.7)
    factors = records.sheet_factors(-20)
    assert factors[skew.GENERIC_SHEET] == pytest.approx(0.8)
    assert factors[skew.HIGH_SHEET] == pytest.approx(1.2)


def _records(path, flat_skew, tilted_skew):
    rows = ["skew_pct,vdd_v,temp_c,iout_ua"]
    for temp in (-40.0, 27.0, 85.0):
        rows.append(f"{flat_skew},1.8,{temp},10.0")
        rows.append(f"{tilted_skew},1.8,{temp},{10.0 * (1 + 100e-6 * (temp - 27)):.9f}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("flat, tilted", [(0, 30), (30, 0)])
def test_box_tcs_per_skew_in_both_orders(tmp_path, flat, tilted):
    _records(tmp_path / "records.csv", flat, tilted)
    table = records.read_csv(tmp_path / "records.csv", records.RECORD_COLUMNS)
    tcs = records.box_tcs(table)
    assert tcs[flat, 1.8] == pytest.approx(0.0, abs=1e-9)
    assert tcs[tilted, 1.8] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("text", [
    None,
    "skew,vdd_v,temp_c,iout_ua\n0,1.8,27,10\n",
    "skew_pct,vdd_v,temp_c,iout_ua\n0,1.8,27,ten\n",
    "skew_pct,vdd_v,temp_c,iout_ua\n0,1.8,27\n",
    "skew_pct,vdd_v,temp_c,iout_ua\n0,1.8,27,nan\n",
    "skew_pct,vdd_v,temp_c,iout_ua\n",
])
def test_read_csv_fails_on_missing_or_garbled(tmp_path, text):
    path = tmp_path / "records.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(records.RecordError):
        records.read_csv(path, records.RECORD_COLUMNS)


def test_summary_names_the_worst_sample(tmp_path):
    _records(tmp_path / "records.csv", 0, 30)
    table = records.read_csv(tmp_path / "records.csv", records.RECORD_COLUMNS)
    samples = {
        "skew_pct": np.zeros(3), "vdd_v": np.full(3, 1.8), "temp_c": np.array([-40.0, 27.0, 85.0]),
        "model_ua": np.full(3, 10.0), "transistor_ua": np.array([10.0, 10.01, 10.0]),
        "difference_pct": np.array([0.0, -0.0999, 0.0]),
    }
    text = records.summary(table, samples)
    assert "| +0 | 1.80 | 0.100 |" in text
