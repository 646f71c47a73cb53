# =============================================================================
# test_taps.py          tapped nets against the simulated netlist
# =============================================================================

import shutil
from pathlib import Path

import pytest

from kedri import post, taps

CASES = Path(__file__).parent / "cases" / "taps"


def _run_folder(tmp_path, deck):
    shutil.copy(CASES / "cells.spice", tmp_path / "cells.spice")
    shutil.copy(CASES / deck, tmp_path / "run.sp")
    return tmp_path


def test_every_tap_resolves(tmp_path):
    found = taps.check_run(_run_folder(tmp_path, "run.sp"))
    assert sorted(found) == ["xdut.out", "xdut.x1.b", "xdut.x1.mid", "xdut.x2.x1_mid"]


def test_control_lines_are_not_taps(tmp_path):
    assert "xdut.x1.nosuch" not in taps.check_run(_run_folder(tmp_path, "run.sp"))


@pytest.mark.parametrize("deck, node", [("run_missing.sp", "xdut.x1.mod"),
                                        ("run_no_instance.sp", "xdut.x3.x1_mid")])
def test_missing_net_fails(tmp_path, deck, node):
    with pytest.raises(taps.TapError, match=node.replace(".", r"\.")):
        taps.check_run(_run_folder(tmp_path, deck))


@pytest.mark.parametrize("deck", ["run_none.sp", "run_open.sp"])
def test_deck_without_taps_or_garbled_fails(tmp_path, deck):
    with pytest.raises(taps.TapError):
        taps.check_run(_run_folder(tmp_path, deck))


def test_missing_files_fail(tmp_path):
    with pytest.raises(taps.TapError, match="run.sp"):
        taps.check_run(tmp_path)
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    with pytest.raises(taps.TapError, match="cells.spice"):
        taps.check_run(tmp_path)


def test_dc_post_fails_on_a_missing_net(tmp_path, capsys):
    assert post.main(["dc", "--dir", str(_run_folder(tmp_path, "run.sp"))]) == 0
    assert "taps = 4" in capsys.readouterr().out
    assert post.main(["dc", "--dir", str(_run_folder(tmp_path, "run_missing.sp"))]) == 1
