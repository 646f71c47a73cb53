# =============================================================================
# test_mixed.py          ready errors of the mixed-signal bench
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from kedri import measure, post

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 50e-9
END = 151e-6

# the default record: en at 16 us, code +7 loaded at 61 us and -8 at 106 us
EN_RISE = 16e-6
LOADS = (61e-6, 106e-6)
READY = (36e-6, 81e-6, 126e-6)

# a 100 ns edge crosses half the supply 50 ns after it starts
HALF_EDGE = 50e-9


def _write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows)
    path.write_text(text + "\n")


def _level(time, edges):
    """Logic waveform from (time, level) steps, with 100 ns edges."""
    wave = np.zeros_like(time)
    for at, high in edges:
        ramp = np.clip((time - at) / 100e-9, 0, 1)
        wave = np.where(time >= at, ramp * VDD if high else (1 - ramp) * VDD, wave)
    return wave


def _record(folder, errors=None, ready=READY, en_rise=EN_RISE, loads=LOADS, swap_bits=False, ready_falls=None):
    """A mixed.dat whose output k sits errors[k][n] above its final value at the n-th ready rise."""
    time = np.arange(0, END + STEP / 2, STEP)
    errors = errors or [[0.0] * 3] * 4
    columns = {"time": time, "vdd": np.clip(time / 10e-6, 0, 1) * VDD}
    falls = ready_falls if ready_falls is not None else loads
    ready_edges = sorted([(at, True) for at in ready] + [(at, False) for at in falls])
    columns["ready"] = _level(time, ready_edges)
    columns["en"] = _level(time, [(en_rise, True)])
    low_bits = _level(time, [(loads[0], True), (loads[1], False)])
    sign_bit = _level(time, [(loads[1], True)])
    bits = [low_bits, low_bits, low_bits, sign_bit]
    if swap_bits:
        bits.reverse()
    for k, wave in enumerate(bits):
        columns[f"tc{k}"] = wave
    for k in range(4):
        final = np.full_like(time, 10e-6 * (1 + 0.01 * k))
        for at, error in zip(ready, errors[k]):
            crossing = at + HALF_EDGE
            final *= np.where(time >= crossing - 1e-12, 1 + error / 100 * np.exp(-(time - crossing) / 1e-6), 1)
        columns[f"iout{k + 1}"] = final
    _write(folder / "mixed.dat", columns)


def _figures(text):
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures


def _run(folder, capsys):
    status = post.main(["mixed", "--dir", str(folder)])
    return status, _figures(capsys.readouterr().out)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_errors_and_delays_of_a_known_record(tmp_path, capsys):
    errors = [[0.4, 1.2, 0.1], [0.0, 0.0, 0.0], [0.2, 0.3, 0.6], [0.05, 0.9, 2.0]]
    _record(tmp_path, errors)
    status, figures = _run(tmp_path, capsys)
    assert status == 0
    assert figures["ready_error_pct"] == pytest.approx([e for row in errors for e in row], abs=1e-3)
    assert figures["ready_delay_us"] == pytest.approx([20, 20, 20], abs=0.01)


def test_an_output_below_its_final_value_counts_its_size(tmp_path, capsys):
    _record(tmp_path, [[-0.7, 0.0, 0.0]] + [[0.0] * 3] * 3)
    status, figures = _run(tmp_path, capsys)
    assert status == 0
    assert figures["ready_error_pct"][0] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, 1.5), (1.5, 0.3)])
def test_each_output_keeps_its_own_error_in_either_order(tmp_path, capsys, first, second):
    _record(tmp_path, [[first, 0, 0], [second, 0, 0], [0, 0, 0], [0, 0, 0]])
    status, figures = _run(tmp_path, capsys)
    assert status == 0
    assert figures["ready_error_pct"][0] == pytest.approx(first, abs=1e-3)
    assert figures["ready_error_pct"][3] == pytest.approx(second, abs=1e-3)


def test_delay_counts_from_the_last_pin_change(tmp_path, capsys):
    _record(tmp_path, ready=(36e-6, 73e-6, 126e-6))
    status, figures = _run(tmp_path, capsys)
    assert status == 0
    assert figures["ready_delay_us"] == pytest.approx([20, 12, 20], abs=0.01)


def test_logic_edges_find_both_senses():
    time = np.arange(0, 10e-6, STEP)
    edges = measure.logic_edges(time, _level(time, [(2e-6, True), (6e-6, False)]), np.full_like(time, VDD))
    assert [rising for _, rising in edges] == [True, False]
    assert [at for at, _ in edges] == pytest.approx([2e-6 + HALF_EDGE, 6e-6 + HALF_EDGE], abs=1e-9)


# -----------------------------------------------------------------------------
# Records that must fail
# -----------------------------------------------------------------------------

def test_ready_swapped_edges_fail(tmp_path, capsys):
    _record(tmp_path, ready=LOADS, ready_falls=READY[1:])
    status, figures = _run(tmp_path, capsys)
    assert status == 1 and not figures


def test_wrong_count_of_ready_rises_fails(tmp_path, capsys):
    _record(tmp_path, ready=READY[:2], ready_falls=LOADS[:1])
    status, figures = _run(tmp_path, capsys)
    assert status == 1 and not figures


def test_reversed_code_bus_fails(tmp_path, capsys):
    _record(tmp_path, swap_bits=True)
    status, figures = _run(tmp_path, capsys)
    assert status == 1 and not figures


def test_ready_before_enable_fails(tmp_path, capsys):
    _record(tmp_path, en_rise=40e-6)
    status, figures = _run(tmp_path, capsys)
    assert status == 1 and not figures


def test_ready_without_a_final_window_fails(tmp_path, capsys):
    _record(tmp_path, ready=(36e-6, 81e-6, 145e-6))
    status, figures = _run(tmp_path, capsys)
    assert status == 1 and not figures


@pytest.mark.parametrize("case", ["mixed_garbled.dat", "mixed_missing_column.dat", None])
def test_bad_or_missing_table_fails(tmp_path, capsys, case):
    if case:
        (tmp_path / "mixed.dat").write_text((CASES / case).read_text())
    status, figures = _run(tmp_path, capsys)
    assert status == 1 and not figures
