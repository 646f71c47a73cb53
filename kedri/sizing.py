# =============================================================================
# sizing.py          unit counts of the composite resistor and series pair
# =============================================================================

import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kedri import measure
from kedri.spicedata import DataError, read_table

ROOT = Path(__file__).resolve().parent.parent

RESISTANCE = 44.56e3
RESISTANCE_TOLERANCE = 0.005
TARGET_PPM = 555.0
SKEW = 0.20
HEAD_LIMIT = 0.10
SERIES_TC_LIMIT = 10.0
T0 = 27.0
TEMPS = np.arange(-40.0, 86.0, 1.0)
NEAR = T0 + np.arange(-2.0, 3.0)
PROBE_CURRENT = 1e-6
CELL_CURRENT = 10e-6

# prediction against simulation
AGREE_RESISTANCE = 5e-4
AGREE_PPM = 0.5

# Magic's generator draws res_high_po only at these widths
HIGH_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# units of cells/kedri_rcomp.spice and cells/kedri_rseries.spice
HIGH_WIDTH = 2.85
HIGH_LENGTH = 28.2
GENERIC_WIDTH = 2.0
GENERIC_LENGTH = 27.92

# one unit as Magic's generator draws it, guard ring apart
END_LENGTH = {"generic": 4.30, "high": 4.16}
SPACING = {"generic": 0.21, "high": 0.48}
GUARD_MARGIN = 0.83

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

GENERIC_SHEET = "sw_rp1"
HIGH_SHEET = "sw_sky130_fd_pr__res_high_po_rs"

# generic and high sheet factors
SKEWS = {
    "generic_up": (1 + SKEW, 1 - SKEW),
    "generic_down": (1 - SKEW, 1 + SKEW),
}
SKEW_LABELS = {
    "generic_up": "generic +20 %, high -20 %",
    "generic_down": "generic -20 %, high +20 %",
}

# fet, res and cap parameters, then the rescap file
CORNERS = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical"),
    "ss": ("ss", "high", "high", "res_high__cap_high"),
    "ff": ("ff", "low", "low", "res_low__cap_low"),
}


class SizingError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Units and networks
# -----------------------------------------------------------------------------

def dimension(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


@dataclass(frozen=True)
class Unit:
    kind: str
    width: float
    length: float

    @property
    def model(self):
        return f"sky130_fd_pr__res_{self.kind}_po"

    def scaled(self, factor):
        return Unit(self.kind, self.width, self.length * factor)

    def instance(self, name, first, second, body="sub"):
        terminal = f" {body}" if self.kind == "high" else ""
        return (f"{name} {first} {second}{terminal} {self.model} "
                f"w={dimension(self.width)} l={dimension(self.length)}")


@dataclass(frozen=True)
class UnitFit:
    """Parabola about T0, with the part of the unit that has no TC."""
    r0: float
    tc1: float
    tc2: float
    head: float
    per_length: float

    def resistance(self, temps, sheet=1.0):
        x = np.asarray(temps, dtype=float) - T0
        total = self.r0 * (1 + self.tc1 * x + self.tc2 * x * x)
        return self.head + sheet * (total - self.head)


@dataclass(frozen=True)
class CompositeCounts:
    generic: float
    high_parallel: float
    high_series: float

    @property
    def alpha(self):
        return self.high_series / self.high_parallel


@dataclass(frozen=True)
class SeriesCounts:
    generic: float
    high: float


def parallel(first, second):
    return first * second / (first + second)


def composite_resistance(counts, fits, temps, sheets=(1.0, 1.0)):
    generic = fits["generic"].resistance(temps, sheets[0])
    high = fits["high"].resistance(temps, sheets[1])
    return (parallel(counts.generic * generic, counts.high_parallel * high)
            + counts.high_series * high)


def series_resistance(counts, fits, temps, sheets=(1.0, 1.0)):
    return (counts.generic * fits["generic"].resistance(temps, sheets[0])
            + counts.high * fits["high"].resistance(temps, sheets[1]))


def chain(start, prefix, count, end):
    return [start] + [f"{prefix}{i}" for i in range(1, count)] + [end]


def string_lines(unit, prefix, nodes):
    return [unit.instance(f"x{prefix}{i}", first, second)
            for i, (first, second) in enumerate(zip(nodes, nodes[1:]), start=1)]


def composite_devices(counts, units):
    return (string_lines(units["generic"], "rgen", chain("top", "gen", counts.generic, "mid"))
            + string_lines(units["high"], "rhigh", chain("top", "high", counts.high_parallel, "mid"))
            + string_lines(units["high"], "rcomp", chain("mid", "comp", counts.high_series, "bot")))


def series_devices(counts, units):
    return (string_lines(units["generic"], "rgen", chain("top", "gen", counts.generic, "mid"))
            + string_lines(units["high"], "rhigh", chain("mid", "high", counts.high, "bot")))


def subcircuit(name, devices):
    return "\n".join([f".subckt {name} top bot sub", *devices, f".ends {name}", ""])


def cell_devices(path, name):
    """Device lines of one subcircuit, lower case, comments and spacing removed."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    inside, devices = False, []
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            devices.append(" ".join(words))
    return devices


# -----------------------------------------------------------------------------
# Temperature figures
# -----------------------------------------------------------------------------

def fit_tc(temps, values, t0=T0):
    """R0, tc1 and tc2 of the least-squares parabola about t0."""
    t = np.asarray(temps, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.size < 3 or t.shape != v.shape:
        raise SizingError("a TC fit needs at least three points of equal shape")
    a2, a1, a0 = np.polyfit(t - t0, v, 2)
    if a0 <= 0:
        raise SizingError(f"fitted resistance {a0:g} at {t0:g} C is not positive")
    return float(a0), float(a1 / a0), float(a2 / a0)


def tc_at(temps, values, t0=T0):
    """d ln R / dT at t0, from a parabola through the points within 2.5 C."""
    t = np.asarray(temps, dtype=float)
    v = np.asarray(values, dtype=float)
    near = np.abs(t - t0) <= 2.5
    if np.count_nonzero(near) < 3:
        raise SizingError(f"fewer than three points within 2.5 C of {t0:g} C")
    _, a1, a0 = np.polyfit(t[near] - t0, v[near], 2)
    return float(a1 / a0)


def split_head(length, short, long):
    """Head of a unit from the unit and one of twice its length.

    The body scales with length and carries every TC, so what is left of the
    unit once its length's share of the body is taken out is a straight line
    in the body's Ohm per um over temperature. The intercept is the head.
    """
    per_length = (np.asarray(long, dtype=float) - np.asarray(short, dtype=float)) / length
    rest = np.asarray(short, dtype=float) - per_length * length
    if np.ptp(per_length) <= 0:
        raise SizingError("the unit body shows no TC, so its head cannot be split off")
    _, head = np.polyfit(per_length, rest, 1)
    return float(head), per_length


def unit_fit(temps, short, long, length):
    r0, tc1, tc2 = fit_tc(temps, short)
    head, per_length = split_head(length, short, long)
    return UnitFit(r0, tc1, tc2, head, float(np.interp(T0, temps, per_length)))


@dataclass(frozen=True)
class Figures:
    r0: float
    tc: float
    slope: float
    box: float


def figures(temps, values):
    return Figures(measure.value_at(temps, values, T0), tc_at(temps, values) * 1e6,
                   measure.slope_ppm(temps, values, T0), measure.box_tc_ppm(temps, values))


def skew_figures(network, counts, fits):
    result = {"nominal": figures(TEMPS, network(counts, fits, TEMPS))}
    for name, sheets in SKEWS.items():
        result[name] = figures(TEMPS, network(counts, fits, TEMPS, sheets))
    return result


def changes(result):
    """TC and slope changes of each skew from nominal, with their signs."""
    nominal = result["nominal"]
    return {name: (result[name].tc - nominal.tc, result[name].slope - nominal.slope)
            for name in SKEWS}


# -----------------------------------------------------------------------------
# Composite equations
# -----------------------------------------------------------------------------
# Gregoire and Moon, "Process-Independent Resistor Temperature-Coefficients
# using Series/Parallel and Parallel/Series Composite Resistors". beta is
# R_A / R_B and alpha R_B is the compensation resistor, of type B. Every
# resistance here is normalised to R_B = 1.

def _check_between(tc_a, tc_b, tc):
    if not min(tc_a, tc_b) < tc < max(tc_a, tc_b):
        raise SizingError(f"target {tc * 1e6:.1f} ppm/C lies outside the unit TCs "
                          f"{tc_a * 1e6:.1f} and {tc_b * 1e6:.1f} ppm/C")


def solve_parallel_series(tc_a, tc_b, tc):
    """alpha and beta of R_A || R_B + alpha R_B, section IV.B, eq. 8 and 9."""
    _check_between(tc_a, tc_b, tc)
    beta = (tc_a - tc) / (tc_a + tc - 2 * tc_b)
    return beta * beta / (1 - beta * beta), beta


def solve_series_parallel(tc_a, tc_b, tc):
    """alpha and beta of (R_A + R_B) || alpha R_B, section IV.A, eq. 5 and 6."""
    _check_between(tc_a, tc_b, tc)
    beta = (tc_a + tc - 2 * tc_b) / (tc_a - tc)
    return beta * beta - 1, beta


def solve_series(tc_a, tc_b, tc):
    """beta of R_A + R_B, section III.A, eq. 2."""
    _check_between(tc_a, tc_b, tc)
    return (tc - tc_b) / (tc_a - tc)


def solve_parallel(tc_a, tc_b, tc):
    """beta of R_A || R_B, section III.A, eq. 3."""
    _check_between(tc_a, tc_b, tc)
    return (tc_a - tc) / (tc - tc_b)


def tc_series(tc_a, tc_b, beta):
    return (tc_a * beta + tc_b) / (1 + beta)


def tc_parallel(tc_a, tc_b, beta):
    return (tc_a + tc_b * beta) / (1 + beta)


def tc_series_parallel(tc_a, tc_b, alpha, beta):
    return tc_b + (tc_a - tc_b) * alpha * beta / ((1 + beta) * (1 + alpha + beta))


def tc_parallel_series(tc_a, tc_b, alpha, beta):
    return tc_b + ((tc_a - tc_b) / (beta * alpha)
                   / ((1 + 1 / beta) * (1 + 1 / alpha + 1 / beta)))


def parallel_series_resistance(alpha, beta):
    return beta / (1 + beta) + alpha


def series_parallel_resistance(alpha, beta):
    return (1 + beta) * alpha / (1 + beta + alpha)


def topologies(tc_generic, tc_high, tc):
    """Total resistance drawn over net resistance for each form at one TC."""
    beta = solve_parallel(tc_generic, tc_high, tc)
    rows = [("simple series", 1.0), ("simple parallel", (1 + beta) ** 2 / beta)]
    for form, solve, net in (("parallel/series", solve_parallel_series, parallel_series_resistance),
                             ("series/parallel", solve_series_parallel, series_parallel_resistance)):
        for name_a, tc_a, name_b, tc_b in (("generic", tc_generic, "high", tc_high),
                                           ("high", tc_high, "generic", tc_generic)):
            alpha, beta = solve(tc_a, tc_b, tc)
            rows.append((f"{form}, A {name_a}, B {name_b}", (beta + 1 + alpha) / net(alpha, beta)))
    return rows


# -----------------------------------------------------------------------------
# Head correction
# -----------------------------------------------------------------------------
# The paper holds each type's TC fixed over process. The head of res_high_po
# has no TC and does not follow the body sheet, so the unit's TC falls when
# its body sheet falls. beta is therefore moved off the paper's value until
# the composite's TC has no first derivative against opposite skew.

def continuous_counts(alpha, beta, fits):
    high_b = RESISTANCE / parallel_series_resistance(alpha, beta)
    return CompositeCounts(beta * high_b / fits["generic"].r0, high_b / fits["high"].r0,
                           alpha * high_b / fits["high"].r0)


def composite_tc(counts, fits, skew=0.0):
    return tc_at(NEAR, composite_resistance(counts, fits, NEAR, (1 + skew, 1 - skew)))


def skew_derivative(counts, fits, step=0.01):
    """d TC / d s with the generic sheet at 1 + s and the high body sheet at 1 - s."""
    return (composite_tc(counts, fits, step) - composite_tc(counts, fits, -step)) / (2 * step)


def bisect(function, low, high, count=60):
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise SizingError(f"no root between {low:.4g} and {high:.4g}")
    for _ in range(count):
        middle = (low + high) / 2
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return (low + high) / 2


def flat_beta(alpha, fits):
    """beta at which the composite's TC has no first derivative against skew."""
    start = math.log(alpha / (alpha + 1)) / 2
    return math.exp(bisect(
        lambda x: skew_derivative(continuous_counts(alpha, math.exp(x), fits), fits),
        start - 1, start + 1))


def head_corrected(fits, tc, alpha):
    """alpha and beta for the target TC with no first derivative against skew."""
    def error(x):
        beta = flat_beta(math.exp(x), fits)
        return composite_tc(continuous_counts(math.exp(x), beta, fits), fits) - tc
    corrected = math.exp(bisect(error, math.log(alpha) - 1, math.log(alpha) + 1, count=40))
    return corrected, flat_beta(corrected, fits)


# -----------------------------------------------------------------------------
# Whole units
# -----------------------------------------------------------------------------

def _neighbours(value):
    return sorted({max(1, math.floor(value)), max(1, math.ceil(value))})


def round_composite(exact, fits, target_ppm):
    """Whole counts next to the exact ones with the least cost.

    A TC error or a skew change of 1 ppm/C weighs as much as a resistance
    error of the tolerance. The unit lengths that the report suggests then
    bring the chosen counts to RESISTANCE.
    """
    best = None
    for combination in itertools.product(*map(_neighbours, (
            exact.generic, exact.high_parallel, exact.high_series))):
        counts = CompositeCounts(*combination)
        result = skew_figures(composite_resistance, counts, fits)
        worst = max(abs(change) for change, _ in changes(result).values())
        nominal = result["nominal"]
        cost = (nominal.tc - target_ppm) ** 2 + worst ** 2 \
            + ((nominal.r0 / RESISTANCE - 1) / RESISTANCE_TOLERANCE) ** 2
        if best is None or cost < best[0]:
            best = (cost, counts, result)
    return best[1], best[2]


def exact_series(tc, fits):
    beta = solve_series(fits["generic"].tc1, fits["high"].tc1, tc)
    high = RESISTANCE / (1 + beta)
    return beta, SeriesCounts(beta * high / fits["generic"].r0, high / fits["high"].r0)


def round_series(exact, fits, tc_ppm):
    """Whole counts next to the exact ones nearest in resistance and TC.

    A resistance error of the tolerance weighs as much as 5 ppm/C.
    """
    best = None
    for combination in itertools.product(*map(_neighbours, (exact.generic, exact.high))):
        counts = SeriesCounts(*combination)
        result = skew_figures(series_resistance, counts, fits)
        nominal = result["nominal"]
        cost = ((nominal.r0 / RESISTANCE - 1) / RESISTANCE_TOLERANCE) ** 2 \
            + ((nominal.tc - tc_ppm) / 5.0) ** 2
        if best is None or cost < best[0]:
            best = (cost, counts, result)
    return best[1], best[2]


def lengths_for_resistance(counts, beta, fits, units):
    """Unit lengths that give RESISTANCE exactly at these counts and this beta."""
    high_b = RESISTANCE / parallel_series_resistance(counts.alpha, beta)
    lengths = {}
    for kind, needed in (("high", high_b / counts.high_parallel),
                         ("generic", beta * high_b / counts.generic)):
        fit, unit = fits[kind], units[kind]
        fixed = fit.r0 - fit.per_length * unit.length
        lengths[kind] = (needed - fixed) / fit.per_length
    return lengths


def area(counts, units):
    """Summed unit body area and a footprint estimate in um2.

    The footprint puts every unit in one row at its type's pitch, with one
    dummy of the wider pitch at each end and a guard ring around the row.
    """
    body = sum(number * units[kind].width * units[kind].length for kind, number in counts)
    pitch = {kind: unit.width + SPACING[kind] for kind, unit in units.items()}
    width = sum(number * pitch[kind] for kind, number in counts) + 2 * max(pitch.values())
    height = max(unit.length + END_LENGTH[kind] for kind, unit in units.items())
    return body, (width + 2 * GUARD_MARGIN) * (height + 2 * GUARD_MARGIN)


# -----------------------------------------------------------------------------
# Kit header and skewed sheets
# -----------------------------------------------------------------------------

def kit_root(pdk_root):
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    return Path(pdk_root) / "sky130A" / "libs.tech" / "combined"


def kit_header(pdk_root, corner, resistor_parameters=None):
    fet, res, cap, rescap = CORNERS[corner]
    combined = kit_root(pdk_root)
    continuous = combined / "continuous"
    files = [continuous / f"parameters_fet_{fet}.spice",
             Path(resistor_parameters or continuous / f"parameters_res_{res}.spice"),
             continuous / f"parameters_cap_{cap}.spice",
             *(continuous / f"models_{name}.spice"
               for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             combined / "corners" / f"{fet}.spice",
             combined / "corners" / fet / "specialized_cells.spice",
             combined / "rescap" / f"{rescap}.spice",
             combined / "rescap" / f"{rescap}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SizingError("kit files missing: " + ", ".join(missing))
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [".option seed=1", f".temp {T0:g}", ""]
    return "\n".join(lines)


def scale_sheets(text, generic, high):
    """The kit's resistor parameters with both sheets scaled inside their braces.

    The kit defines both with GAUSS(), so a later .param of the same name
    would be ignored. The corner's own offset stays inside the product.
    """
    for name, factor in ((GENERIC_SHEET, generic), (HIGH_SHEET, high)):
        pattern = re.compile(r"^(\.param\s+" + re.escape(name) + r"\s*=\s*)\{([^}]*)\}", re.M)
        text, count = pattern.subn(lambda m: f"{m.group(1)}{{({m.group(2)})*{factor:.6g}}}", text)
        if count != 1:
            raise SizingError(f"sheet parameter {name} found {count} times, expected once")
    return text


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def sweep_lines(data, nodes):
    return [".dc temp -40 85 1", ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {data} " + " ".join(f"v({node})" for node in nodes), ".endc", ".end", ""]


def run_ngspice(folder, deck, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck).write_text(text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SizingError("ngspice is not on PATH")
    log = folder / (Path(deck).stem + ".log")
    try:
        result = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{folder / deck}: ngspice ran past 300 s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise SizingError(f"{folder / deck}: ngspice failed with exit {result.returncode}, see {log}")


def read_sweep(path, nodes, current):
    """Resistance at each node over the temperature grid, from a wrdata table."""
    table = read_table(path, ("temp-sweep",) + tuple(f"v({node})" for node in nodes))
    temps = table["temp-sweep"]
    if temps.shape != TEMPS.shape or np.max(np.abs(temps - TEMPS)) > 1e-6:
        raise SizingError(f"{path}: the sweep is not -40 to 85 C in 1 C steps")
    resistances = {}
    for node in nodes:
        values = table[f"v({node})"] / current
        if not np.all(values > 0):
            raise SizingError(f"{path}: v({node}) is not positive over the sweep")
        resistances[node] = values
    return resistances


def simulate_units(folder, pdk_root, units):
    """Fit of each unit, with a probe of twice its length in the same run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_tt.spice").write_text(kit_header(pdk_root, "tt"))
    lines = ["KEDRI sizing, unit resistors at tt", ".include kit_tt.spice"]
    nodes = []
    for kind, unit in units.items():
        for name, probe in ((kind, unit), (f"{kind}_long", unit.scaled(2))):
            lines.append(probe.instance(f"x{name}", f"p_{name}", "0", "0"))
            lines.append(f"i{name} 0 p_{name} {PROBE_CURRENT:g}")
            nodes.append(f"p_{name}")
    run_ngspice(folder, "units.sp", "\n".join(lines + sweep_lines("units.dat", nodes)))
    sweep = read_sweep(folder / "units.dat", nodes, PROBE_CURRENT)
    return {kind: unit_fit(TEMPS, sweep[f"p_{kind}"], sweep[f"p_{kind}_long"], unit.length)
            for kind, unit in units.items()}


def simulate_check(folder, pdk_root, composite, series, units):
    """Both networks over temperature at tt, under both skews, and at ss and ff."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "networks.spice").write_text(
        subcircuit("kedri_rcomp", composite) + subcircuit("kedri_rseries", series))
    kit = kit_root(pdk_root) / "continuous" / "parameters_res_nom.spice"
    if not kit.is_file():
        raise SizingError(f"{kit}: no such file")
    cases = {"nominal": ("tt", None)}
    for name, sheets in SKEWS.items():
        copy = folder / f"parameters_res_nom_{name}.spice"
        copy.write_text(scale_sheets(kit.read_text(), *sheets))
        cases[name] = ("tt", copy)
    cases.update(ss=("ss", None), ff=("ff", None))

    nodes = ("p_rcomp", "p_rseries", "p_generic", "p_high")
    results = {}
    for case, (corner, parameters) in cases.items():
        (folder / f"kit_{case}.spice").write_text(kit_header(pdk_root, corner, parameters))
        lines = [f"KEDRI sizing, composite and series pair, {case}",
                 f".include kit_{case}.spice", ".include networks.spice",
                 "xrcomp p_rcomp 0 0 kedri_rcomp",
                 "xrseries p_rseries 0 0 kedri_rseries",
                 units["generic"].instance("xgeneric", "p_generic", "0"),
                 units["high"].instance("xhigh", "p_high", "0", "0")]
        lines += [f"i{node[2:]} 0 {node} {CELL_CURRENT:g}" for node in nodes]
        run_ngspice(folder, f"check_{case}.sp",
                    "\n".join(lines + sweep_lines(f"check_{case}.dat", nodes)))
        results[case] = read_sweep(folder / f"check_{case}.dat", nodes, CELL_CURRENT)
    return results


def check_sheets(results, head):
    """Each skewed run must move both sheets by the factors asked for."""
    nominal = results["nominal"]
    for case, (generic, high) in SKEWS.items():
        generic_ratio = results[case]["p_generic"] / nominal["p_generic"]
        high_ratio = (results[case]["p_high"] - head) / (nominal["p_high"] - head)
        if np.max(np.abs(generic_ratio - generic)) > 1e-4 or np.max(np.abs(high_ratio - high)) > 1e-4:
            raise SizingError(f"{case}: sheets moved by {generic_ratio[0]:.4f} and "
                              f"{high_ratio[0]:.4f}, not by {generic:g} and {high:g}")


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def _fixed(value, digits=2, sign=""):
    return f"{round(value, digits) + 0.0:{sign}.{digits}f}"


def _table(title, header, rows):
    print(f"\n{title}")
    widths = [max(len(str(row[i])) for row in [header, *rows]) for i in range(len(header))]
    for row in [header, *rows]:
        cells = [str(cell).ljust(width) if i == 0 else str(cell).rjust(width)
                 for i, (cell, width) in enumerate(zip(row, widths))]
        print("  " + "  ".join(cells).rstrip())


def _figure_rows(label, predicted, simulated):
    rows = []
    for name, digits, field in (("R27 Ohm", 1, "r0"), ("TC at 27 C ppm/C", 2, "tc"),
                                ("slope -40..85 C ppm/C", 2, "slope"), ("box TC ppm/C", 2, "box")):
        rows.append((f"{label} {name}", _fixed(getattr(predicted["nominal"], field), digits),
                     _fixed(getattr(simulated["nominal"], field), digits)))
    predicted_changes, simulated_changes = changes(predicted), changes(simulated)
    for case in SKEWS:
        for index, name in ((0, "dTC at 27 C"), (1, "dslope")):
            rows.append((f"{label} {name}, {SKEW_LABELS[case]}",
                         _fixed(predicted_changes[case][index], sign="+"),
                         _fixed(simulated_changes[case][index], sign="+")))
    return rows


def _agreement(label, predicted, simulated):
    misses = []
    if abs(simulated["nominal"].r0 / predicted["nominal"].r0 - 1) > AGREE_RESISTANCE:
        misses.append(f"{label}: simulated R27 differs from the prediction")
    predicted_changes, simulated_changes = changes(predicted), changes(simulated)
    if abs(simulated["nominal"].tc - predicted["nominal"].tc) > AGREE_PPM or any(
            abs(simulated_changes[case][0] - predicted_changes[case][0]) > AGREE_PPM
            for case in SKEWS):
        misses.append(f"{label}: simulated TC differs from the prediction")
    return misses


def _cell_misses(folder, networks):
    misses = []
    for cell, devices in networks.items():
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            misses.append(f"cells/{cell}.spice is missing")
        elif sorted(cell_devices(path, cell)) == sorted(" ".join(d.lower().split()) for d in devices):
            print(f"cells/{cell}.spice holds exactly these {len(devices)} units")
        else:
            misses.append(f"cells/{cell}.spice differs from this sizing, "
                          f"whose devices are in {folder / 'networks.spice'}")
    return misses


def size(target_ppm, folder, pdk_root, units):
    """Size both networks, check them in ngspice and print the figures.

    Returns the requirements that the sizing misses.
    """
    misses = []
    fits = simulate_units(folder / "units", pdk_root, units)
    generic, high = fits["generic"], fits["high"]
    _table("Unit resistors at tt, fitted about 27 C (schematic, units/units.sp)",
           ("unit", "w um", "l um", "R27 Ohm", "tc1 ppm/C", "tc2 ppm/C2", "head Ohm", "head %"),
           [(units[kind].model, dimension(units[kind].width), dimension(units[kind].length),
             _fixed(fit.r0, 1), _fixed(fit.tc1 * 1e6), _fixed(fit.tc2 * 1e6, 3),
             _fixed(fit.head, 1), _fixed(fit.head / fit.r0 * 100))
            for kind, fit in fits.items()])
    if high.head / high.r0 >= HEAD_LIMIT:
        misses.append(f"res_high_po head is {high.head / high.r0 * 100:.1f} % of the unit, limit 10 %")

    target = target_ppm * 1e-6
    _table(f"Forms at {target_ppm:g} ppm/C, resistance drawn over net resistance",
           ("form", "ratio"),
           [(name, _fixed(ratio)) for name, ratio in topologies(generic.tc1, high.tc1, target)])

    alpha, beta = solve_parallel_series(generic.tc1, high.tc1, target)
    paper = continuous_counts(alpha, beta, fits)
    alpha_h, beta_h = head_corrected(fits, target, alpha)
    exact = continuous_counts(alpha_h, beta_h, fits)
    counts, predicted = round_composite(exact, fits, target_ppm)
    beta_r = counts.generic * generic.r0 / (counts.high_parallel * high.r0)
    _table("Parallel/series composite, A generic, B high, units in each string",
           ("solution", "alpha", "beta", "dTC/ds ppm/C", "R_A", "R_B", "alpha R_B"),
           [(name, _fixed(a, 4), _fixed(b, 4), _fixed(skew_derivative(c, fits) * 1e6),
             *(_fixed(n) if isinstance(n, float) else n
               for n in (c.generic, c.high_parallel, c.high_series)))
            for name, a, b, c in (("paper, eq. 8 and 9", alpha, beta, paper),
                                  ("heads included", alpha_h, beta_h, exact),
                                  ("rounded", counts.alpha, beta_r, counts))])
    print("  s sets the generic sheet to 1 + s and the high body sheet to 1 - s")

    lengths = lengths_for_resistance(counts, flat_beta(counts.alpha, fits), fits, units)
    print(f"  unit lengths for {RESISTANCE / 1e3:g} kOhm with dTC/ds = 0 at these counts: "
          f"high {lengths['high']:.2f} um, generic {lengths['generic']:.2f} um")

    series_tc = predicted["nominal"].tc
    series_beta, series_exact = exact_series(series_tc * 1e-6, fits)
    series_counts, series_predicted = round_series(series_exact, fits, series_tc)
    _table(f"Simple series pair at {series_tc:.2f} ppm/C (eq. 2), beta = {series_beta:.4f}",
           ("string", "exact", "rounded"),
           [("generic", _fixed(series_exact.generic), series_counts.generic),
            ("high", _fixed(series_exact.high), series_counts.high)])

    networks = {"kedri_rcomp": composite_devices(counts, units),
                "kedri_rseries": series_devices(series_counts, units)}
    check = folder / "check"
    results = simulate_check(check, pdk_root, networks["kedri_rcomp"], networks["kedri_rseries"], units)
    check_sheets(results, high.head)
    simulated = {label: {case: figures(TEMPS, result[node]) for case, result in results.items()}
                 for label, node in (("composite", "p_rcomp"), ("series", "p_rseries"))}

    rows = []
    for label, prediction in (("composite", predicted), ("series", series_predicted)):
        rows += _figure_rows(label, prediction, simulated[label])
        misses += _agreement(label, prediction, simulated[label])
    _table("Predicted from the unit fits and simulated (schematic, check/check_*.sp, tt)",
           ("figure", "predicted", "simulated"), rows)

    _table("Composite at the kit corners (schematic, check/check_ss.sp and check_ff.sp)",
           ("corner", "R27 Ohm", "TC at 27 C", "slope", "box TC"),
           [(f"{case}, res {res}", _fixed(simulated["composite"][case].r0, 1),
             _fixed(simulated["composite"][case].tc), _fixed(simulated["composite"][case].slope),
             _fixed(simulated["composite"][case].box)) for case, res in (("ss", "high"), ("ff", "low"))])

    areas = {"kedri_rcomp": area((("generic", counts.generic),
                                  ("high", counts.high_parallel + counts.high_series)), units),
             "kedri_rseries": area((("generic", series_counts.generic),
                                    ("high", series_counts.high)), units)}
    _table("Area estimate in um2", ("cell", "unit bodies", "footprint"),
           [(cell, _fixed(body, 0), _fixed(footprint, 0)) for cell, (body, footprint) in areas.items()])

    resistance = simulated["composite"]["nominal"].r0
    if abs(resistance / RESISTANCE - 1) > RESISTANCE_TOLERANCE:
        misses.append(f"composite is {resistance:.0f} Ohm at 27 C, outside 45 kOhm +- 0.5 %")
    difference = simulated["series"]["nominal"].tc - simulated["composite"]["nominal"].tc
    if abs(difference) > SERIES_TC_LIMIT:
        misses.append(f"series pair TC differs from the composite's by {difference:+.1f} ppm/C")
    print()
    return misses + _cell_misses(check, networks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.sizing",
                                     description="Size kedri_rcomp and kedri_rseries from kit units.")
    parser.add_argument("--target-ppm", type=float, default=TARGET_PPM,
                        help="composite TC at 27 C in ppm/C (default %(default)g)")
    parser.add_argument("--run-dir", default="build/sizing",
                        help="folder for decks and logs, relative to the project root")
    parser.add_argument("--high-width", type=float, default=HIGH_WIDTH, choices=HIGH_WIDTHS)
    parser.add_argument("--high-length", type=float, default=HIGH_LENGTH)
    parser.add_argument("--generic-width", type=float, default=GENERIC_WIDTH)
    parser.add_argument("--generic-length", type=float, default=GENERIC_LENGTH)
    args = parser.parse_args(argv)

    units = {"generic": Unit("generic", args.generic_width, args.generic_length),
             "high": Unit("high", args.high_width, args.high_length)}
    try:
        misses = size(args.target_ppm, ROOT / args.run_dir, os.environ.get("PDK_ROOT"), units)
    except (SizingError, DataError, measure.MeasureError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    for miss in misses:
        print(f"MISS {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
