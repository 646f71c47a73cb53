# =============================================================================
# flow.py          controller flow, routing checks and two-corner timing
# =============================================================================

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RUN_SCRIPT = FLOW / "run.sh"
STA_SCRIPT = FLOW / "sta.tcl"
SDC = FLOW / "kedri_ctrl.sdc"

# platform, design and variant folders of the ORFS work home
STAGE = Path("sky130hd", "kedri_ctrl", "base")

LIBERTY_DIR = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# The flow ends in about a minute and each timing run in seconds. Both
# limits together stay inside the bench's 20 minutes.
FLOW_SECONDS = 900
STA_SECONDS = 120

NUMBER = r"-?\d+(?:\.\d+)?"


class FlowError(RuntimeError):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path} does not exist") from None


# -----------------------------------------------------------------------------
# Routing DRC
# -----------------------------------------------------------------------------

DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:(?: \S+)*\s*$")
DRC_BOX = re.compile(rf"^\s+bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+$")


def drc_violations(path):
    """Violations that the detailed router left, from 5_route_drc.rpt."""
    count, expect = 0, DRC_TYPE
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        if not expect.match(line):
            raise FlowError(f"{path}:{number}: unexpected line: {line.strip()}")
        if expect is DRC_TYPE:
            count += 1
            expect = DRC_SOURCES
        elif expect is DRC_SOURCES:
            expect = DRC_BOX
        else:
            expect = DRC_TYPE
    if expect is not DRC_TYPE:
        raise FlowError(f"{path}: the last violation is cut short")
    return count


# -----------------------------------------------------------------------------
# Antennas
# -----------------------------------------------------------------------------
# check_antennas writes an empty report when every net passes, so the count
# in the route log must agree with the nets listed in the report.

ANTENNA_SUMMARY = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
ANTENNA_NET = re.compile(r"^Net: \S+$")
ANTENNA_DETAIL = (
    re.compile(r"^  Pin: +\S+ \(\S+\)$"),
    re.compile(r"^    Layer: \S+$"),
    re.compile(rf"^      (?:Partial|Cumulative) area ratio: +{NUMBER}$"),
    re.compile(rf"^      Required ratio: +{NUMBER} \([A-Za-z ]+\)(?: \(VIOLATED\))?\s*$"),
)


def antenna_report_nets(path):
    """Nets listed in the report of check_antennas."""
    count = 0
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        if ANTENNA_NET.match(line):
            count += 1
        elif count == 0 or not any(pattern.match(line) for pattern in ANTENNA_DETAIL):
            raise FlowError(f"{path}:{number}: unexpected line: {line.strip()}")
    return count


def antenna_log_nets(path):
    """Net violations of the last check_antennas in the route log."""
    found = []
    for number, line in enumerate(_read(path).splitlines(), 1):
        if "ANT-0002" not in line:
            continue
        match = ANTENNA_SUMMARY.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unexpected antenna summary: {line.strip()}")
        found.append(int(match.group(1)))
    if not found:
        raise FlowError(f"{path}: no antenna check was logged")
    return found[-1]


def antenna_violations(report, log):
    listed = antenna_report_nets(report)
    logged = antenna_log_nets(log)
    if listed != logged:
        raise FlowError(f"{report} lists {listed} nets, but {log} counts {logged} net violations")
    return listed


def route_violations(work_home):
    """Routing DRC and antenna violations of the final layout."""
    reports = Path(work_home) / "reports" / STAGE
    logs = Path(work_home) / "logs" / STAGE
    return (drc_violations(reports / "5_route_drc.rpt")
            + antenna_violations(reports / "drt_antennas.log", logs / "5_2_route.log"))


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

TIMING_FIELDS = {
    "corner":        re.compile(r"^[a-z]+$"),
    "setup_ns":      re.compile(rf"^{NUMBER}$"),
    "hold_ns":       re.compile(rf"^{NUMBER}$"),
    "cells":         re.compile(r"^\d+$"),
    "core_area_um2": re.compile(r"^\d+(?:\.\d+)?$"),
}


def read_timing(path, corner):
    """Slacks, cell count and core area that sta.tcl wrote for one corner."""
    values = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in TIMING_FIELDS or not TIMING_FIELDS[parts[0]].match(parts[1]):
            raise FlowError(f"{path}:{number}: unexpected line: {line.strip()}")
        if parts[0] in values:
            raise FlowError(f"{path}:{number}: {parts[0]} is given twice")
        values[parts[0]] = parts[1]
    missing = [name for name in TIMING_FIELDS if name not in values]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    if values["corner"] != corner:
        raise FlowError(f"{path}: written for corner {values['corner']}, read as {corner}")
    return {
        "setup_ns": float(values["setup_ns"]),
        "hold_ns": float(values["hold_ns"]),
        "cells": int(values["cells"]),
        "core_area_um2": float(values["core_area_um2"]),
    }


def timing_figures(timing):
    """Figures of both corners, with the worst slack over all four checks."""
    if sorted(timing) != sorted(LIBERTY):
        raise FlowError(f"timing of corners {', '.join(sorted(timing))}, expected {', '.join(sorted(LIBERTY))}")
    figures = {}
    for corner in LIBERTY:
        figures[f"setup_{corner}_ns"] = timing[corner]["setup_ns"]
        figures[f"hold_{corner}_ns"] = timing[corner]["hold_ns"]
    for name in ("cells", "core_area_um2"):
        seen = {timing[corner][name] for corner in LIBERTY}
        if len(seen) != 1:
            raise FlowError(f"the corners disagree on {name}: {sorted(seen)}")
        figures[name] = seen.pop()
    figures["slack_ns"] = min(figures[f"{check}_{corner}_ns"] for check in ("setup", "hold") for corner in LIBERTY)
    return figures


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def _run(command, log, seconds, environment, folder):
    """Run a command with its output in a log. The whole process group is
    killed on a time-out, because make leaves openroad and yosys behind."""
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                       stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not on PATH") from None
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{' '.join(map(str, command))} did not finish in {seconds} s; see {log}") from None
    if code != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited {code}; see {log}")


def _environment():
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def run_flow(work_home, folder):
    _run(["bash", str(RUN_SCRIPT), str(work_home)], folder / "flow.log", FLOW_SECONDS, _environment(), folder)


def run_timing(corner, work_home, folder):
    environment = _environment()
    results = Path(work_home) / "results" / STAGE
    liberty = Path(environment["PDK_ROOT"]) / LIBERTY_DIR / LIBERTY[corner]
    report = folder / f"sta_{corner}.txt"
    for path in (liberty, results / "6_final.odb", results / "6_final.spef", SDC):
        if not path.is_file():
            raise FlowError(f"{path} does not exist")
    report.unlink(missing_ok=True)
    environment.update({
        "KEDRI_STA_CORNER": corner,
        "KEDRI_STA_LIB":    str(liberty),
        "KEDRI_STA_ODB":    str(results / "6_final.odb"),
        "KEDRI_STA_SPEF":   str(results / "6_final.spef"),
        "KEDRI_STA_SDC":    str(SDC),
        "KEDRI_STA_REPORT": str(report),
    })
    _run(["openroad", "-no_init", "-exit", str(STA_SCRIPT)], folder / f"sta_{corner}.log", STA_SECONDS,
         environment, folder)
    return read_timing(report, corner)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work_home = folder / "orfs"
    try:
        start = time.monotonic()
        run_flow(work_home, folder)
        flow_seconds = time.monotonic() - start
        violations = route_violations(work_home)
        figures = timing_figures({corner: run_timing(corner, work_home, folder) for corner in LIBERTY})
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"slack_ns = {figures['slack_ns']:.4f}")
    for corner in LIBERTY:
        print(f"setup_{corner}_ns = {figures[f'setup_{corner}_ns']:.4f}")
        print(f"hold_{corner}_ns = {figures[f'hold_{corner}_ns']:.4f}")
    # standard cells of 6_final.odb, without fill, well taps and decaps
    print(f"cells = {figures['cells']}")
    print(f"core_area_um2 = {figures['core_area_um2']:.2f}")
    print(f"flow_seconds = {flow_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
