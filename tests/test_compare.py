# =============================================================================
# test_compare.py          figures of the leaves against the macro
# =============================================================================

import pytest

from kedri import compare


def _run(root, bench, corner, run_log="", post_log=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def test_figures_in_print_order(tmp_path):
    folder = _run(tmp_path, "dc", "tt", "Note: op\niout_ua = 10.0\niout_ua = 9.5\nvo1#branch = 1\n",
                  "tc_ppm = 27.2\n")
    assert compare.read_figures(folder) == {"iout_ua": [10.0, 9.5], "tc_ppm": [27.2]}


def test_command_log_is_read(tmp_path):
    folder = tmp_path / "spec" / "skew" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("dtc_ppm = 0.16\ndtc_ppm = 3.96\n")
    assert compare.read_figures(folder) == {"dtc_ppm": [0.16, 3.96]}


def test_garbled_number_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no number"):
        compare.read_figures(_run(tmp_path, "dc", "tt", "iout_ua = 1.0.2\n"))


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no run.log, post.log or command.log"):
        compare.read_figures(tmp_path)
    with pytest.raises(compare.CompareError, match="no figure"):
        compare.read_figures(_run(tmp_path, "dc", "tt", "Note: nothing\n"))


# -----------------------------------------------------------------------------
# Changes
# -----------------------------------------------------------------------------

def test_tc_bound_is_one_ppm():
    assert compare.change("tc_ppm", [27.2], [28.1]) == pytest.approx((0.9, False))
    delta, finding = compare.change("tc_ppm", [27.2], [29.2])
    assert delta == pytest.approx(2.0) and finding


def test_current_bound_is_relative():
    assert compare.change("iout_ua", [10.0], [10.009])[1] is False
    assert compare.change("iout_ua", [10.0], [10.02])[1] is True
    assert compare.change("iout_ua", [10.0], [5.0])[1] is True


def test_charge_bound_is_relative():
    # a charge in pC is no percentage: 0.06 to 0.067 pC is an 11 % move
    assert compare.change("glitch_pc", [0.06], [0.0665])[1] is True
    assert compare.change("glitch_pc", [0.43], [0.4303])[1] is False
    assert compare.change("glitch_pc", [0.43], [0.86])[1] is True


def test_percentage_bound_is_absolute():
    assert compare.change("line_pct", [0.17], [0.26])[1] is False
    assert compare.change("line_pct", [0.17], [0.28])[1] is True


def test_change_keeps_its_sign_in_both_orders():
    down, _ = compare.change("line_pct", [0.27, 0.13], [0.27, 0.53])
    up, _ = compare.change("line_pct", [0.27, 0.53], [0.27, 0.13])
    assert down == pytest.approx(0.40) and up == pytest.approx(-0.40)


def test_worst_pair_is_taken():
    delta, finding = compare.change("iout_ua", [10.0, 10.0, 10.0], [10.0, 10.5, 9.99])
    assert delta == pytest.approx(0.5) and finding


def test_figure_without_bound_is_reported_only():
    assert compare.change("mirror_margin_mv", [100.0], [50.0]) == pytest.approx((-50.0, None))


def test_unequal_counts_fail():
    with pytest.raises(compare.CompareError, match="values"):
        compare.change("iout_ua", [10.0, 10.0], [10.0])


def test_figure_missing_from_one_run_fails(tmp_path):
    _run(tmp_path / "leaves", "tc", "tt", "tc_ppm = 27.2\nslope_ppm = 4.0\n")
    _run(tmp_path / "macro", "tc", "tt", "tc_ppm = 27.3\n")
    with pytest.raises(compare.CompareError, match="slope_ppm"):
        compare.compare(tmp_path / "leaves", tmp_path / "macro", ["tc"], ["tt"])


def test_skipped_figure_may_be_missing(tmp_path):
    _run(tmp_path / "leaves", "skew", "tt", "dtc_ppm = 4.0\ndtc_series_ppm = 24.4\n")
    _run(tmp_path / "macro", "skew", "tt", "dtc_ppm = 4.1\n")
    rows = compare.compare(tmp_path / "leaves", tmp_path / "macro", ["skew"], ["tt"], skip=["dtc_series_ppm"])
    assert [row[2] for row in rows] == ["dtc_ppm"]


def test_written_table(tmp_path):
    _run(tmp_path / "leaves", "tc", "tt", "tc_ppm = 27.2\n")
    _run(tmp_path / "macro", "tc", "tt", "tc_ppm = 29.4\n")
    out = tmp_path / "results.md"
    assert compare.main(["--leaves", str(tmp_path / "leaves"), "--macro", str(tmp_path / "macro"),
                         "--benches", "tc", "--corners", "tt", "--out", str(out)]) == 0
    text = out.read_text()
    assert "1 of 1 figures moved" in text
    assert "| tc | tt | tc_ppm | 27.2 | 29.4 | +2.2 | yes |" in text
    assert compare.main(["--leaves", str(tmp_path / "leaves"), "--macro", str(tmp_path / "nosuch"),
                         "--benches", "tc", "--corners", "tt", "--out", str(out)]) == 1
