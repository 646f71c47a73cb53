# =============================================================================
# test_flow.py          controller flow reports read into figures
# =============================================================================

import shutil
from pathlib import Path

import pytest

from kedri import flow

CASES = Path(__file__).parent / "cases" / "flow"


def _timing(slow, fast):
    return {"slow": flow.read_timing(CASES / slow, "slow"), "fast": flow.read_timing(CASES / fast, "fast")}


# -----------------------------------------------------------------------------
# Routing DRC
# -----------------------------------------------------------------------------

def test_drc_empty_report_is_clean():
    assert flow.drc_violations(CASES / "drc_clean.rpt") == 0


def test_drc_counts_violations():
    assert flow.drc_violations(CASES / "drc_three.rpt") == 3


@pytest.mark.parametrize("case", ["drc_garbled.rpt", "drc_cut_short.rpt", "drc_missing.rpt"])
def test_drc_report_that_cannot_count_fails(case):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(CASES / case)


# -----------------------------------------------------------------------------
# Antennas
# -----------------------------------------------------------------------------

def test_antenna_clean():
    assert flow.antenna_violations(CASES / "antenna_clean.rpt", CASES / "route_clean.log") == 0


def test_antenna_counts_the_last_check():
    assert flow.antenna_violations(CASES / "antenna_two.rpt", CASES / "route_two.log") == 2


@pytest.mark.parametrize("report, log", [
    ("antenna_two.rpt", "route_clean.log"),
    ("antenna_clean.rpt", "route_two.log"),
    ("antenna_garbled.rpt", "route_two.log"),
    ("antenna_two.rpt", "route_garbled.log"),
    ("antenna_two.rpt", "route_no_check.log"),
    ("antenna_missing.rpt", "route_clean.log"),
    ("antenna_clean.rpt", "route_missing.log"),
])
def test_antenna_reports_that_cannot_count_fail(report, log):
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(CASES / report, CASES / log)


# -----------------------------------------------------------------------------
# Route violations of a work home
# -----------------------------------------------------------------------------

def _work_home(root, drc, antenna, log):
    reports = root / "reports" / flow.STAGE
    logs = root / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / antenna, reports / "drt_antennas.log")
    shutil.copy(CASES / log, logs / "5_2_route.log")
    return root


def test_route_violations_add_drc_and_antennas(tmp_path):
    work_home = _work_home(tmp_path, "drc_three.rpt", "antenna_two.rpt", "route_two.log")
    assert flow.route_violations(work_home) == 5


def test_route_violations_clean(tmp_path):
    work_home = _work_home(tmp_path, "drc_clean.rpt", "antenna_clean.rpt", "route_clean.log")
    assert flow.route_violations(work_home) == 0


def test_route_violations_without_drc_report_fail(tmp_path):
    work_home = _work_home(tmp_path, "drc_clean.rpt", "antenna_clean.rpt", "route_clean.log")
    (work_home / "reports" / flow.STAGE / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.route_violations(work_home)


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

def test_timing_keeps_the_sign():
    timing = flow.read_timing(CASES / "sta_slow_setup_negative.txt", "slow")
    assert timing == {"setup_ns": -0.3, "hold_ns": 0.4, "cells": 157, "core_area_um2": 4086.42}


def test_worst_slack_is_slow_setup():
    figures = flow.timing_figures(_timing("sta_slow_setup_negative.txt", "sta_fast_clean.txt"))
    assert figures["slack_ns"] == -0.3
    assert figures["setup_slow_ns"] == -0.3
    assert figures["hold_fast_ns"] == 0.2


def test_worst_slack_is_fast_hold():
    figures = flow.timing_figures(_timing("sta_slow_clean.txt", "sta_fast_hold_negative.txt"))
    assert figures["slack_ns"] == -0.3
    assert figures["setup_slow_ns"] == 0.25
    assert figures["hold_fast_ns"] == -0.3


def test_worst_slack_clean():
    figures = flow.timing_figures(_timing("sta_slow_clean.txt", "sta_fast_clean.txt"))
    assert figures == {"setup_slow_ns": 0.25, "hold_slow_ns": 0.4, "setup_fast_ns": 2.5, "hold_fast_ns": 0.2,
                       "cells": 157, "core_area_um2": 4086.42, "slack_ns": 0.2}


@pytest.mark.parametrize("case", ["sta_fast_split_sign.txt", "sta_fast_garbled.txt", "sta_fast_no_hold.txt",
                                  "sta_fast_hold_twice.txt", "sta_fast_missing.txt"])
def test_timing_report_that_cannot_be_read_fails(case):
    with pytest.raises(flow.FlowError):
        flow.read_timing(CASES / case, "fast")


def test_timing_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.read_timing(CASES / "sta_fast_clean.txt", "slow")


def test_corners_that_disagree_on_cells_fail():
    with pytest.raises(flow.FlowError):
        flow.timing_figures(_timing("sta_slow_clean.txt", "sta_fast_other_cells.txt"))


def test_one_corner_alone_fails():
    with pytest.raises(flow.FlowError):
        flow.timing_figures({"slow": flow.read_timing(CASES / "sta_slow_clean.txt", "slow")})
