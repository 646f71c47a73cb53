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


# -----------------------------------------------------------------------------
# Flat map
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("node, flat", [("xdut.x1.mid", "xdut.x1_mid"), ("xdut.x2.x1.mid", "xdut.x2_x1_mid"),
                                        ("xdut.out", "xdut.out"), ("vdd", "vdd")])
def test_flat_node(node, flat):
    assert taps.flat_node(node) == flat


def test_garbled_node_fails():
    with pytest.raises(taps.TapError):
        taps.flat_node("xdut..mid")


def test_flat_map_keeps_columns_and_comments():
    text = taps.flatten((CASES / "map.spice").read_text())
    lines = text.splitlines()
    assert lines[:3] == taps.FLAT_HEADER.splitlines()[:3]
    assert "etap_mid         tap_mid         0  xdut.x1_mid             0  1" in lines
    assert "etap_deep        tap_deep        0  xdut.x2_x1_mid          0  1" in lines
    assert "etap_out         tap_out         0  xdut.out                0  1" in lines
    assert "* leaves" in lines and "map.spice" not in text


@pytest.mark.parametrize("text", ["etap_a tap_a 0 xdut.x1.a 0 1\n",
                                  "* banner\nrtap_a tap_a 0 1k\n",
                                  "* banner\n\n* nothing\n"])
def test_garbled_map_fails(text):
    with pytest.raises(taps.TapError):
        taps.flatten(text)


def test_committed_flat_map_is_current():
    root = Path(__file__).resolve().parent.parent
    assert taps.main(["flat", "--source", str(root / "benches" / "taps.spice"),
                      "--out", str(root / "benches" / "taps_flat.spice"), "--check"]) == 0


def test_stale_flat_map_fails(tmp_path):
    stale = tmp_path / "taps_flat.spice"
    stale.write_text("* old\n")
    assert taps.main(["flat", "--source", str(CASES / "map.spice"), "--out", str(stale), "--check"]) == 1
    assert taps.main(["flat", "--source", str(tmp_path / "nosuch.spice"), "--out", str(stale)]) == 1
