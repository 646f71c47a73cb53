# =============================================================================
# model.py          model bench, block fits against the transistors
# =============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kedri import command, fit, measure, skew
from kedri.post import OUTPUTS, check_settled
from kedri.spicedata import DataError, read_table

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "kedri.osdi"
SOURCE = ROOT / "model" / "kedri.va"
BLOCKS = ROOT / "benches" / "model"

SETTLE_AGREEMENT = 0.002
SKEW_SCALE = {"gen": 1 + skew.SKEW, "high": 1 - skew.SKEW}
SUPPLY_SPAN = 0.15


class ModelError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Corner and cells
# -----------------------------------------------------------------------------

def corner_values(header_text):
    """vdd, vref, vout and the temperature that the corner's header sets."""
    values = {}
    for name in ("vdd", "vref", "vout"):
        found = re.findall(r"^\.param\s+" + name + r"\s*=\s*([-+0-9.eE]+)\s*$", header_text, re.M)
        if len(found) != 1:
            raise ModelError(f"header sets {name} {len(found)} times, expected once")
        values[name] = float(found[0])
    found = re.findall(r"^\.temp\s+([-+0-9.eE]+)\s*$", header_text, re.M)
    if len(found) != 1:
        raise ModelError(f"header sets the temperature {len(found)} times, expected once")
    values["temp"] = float(found[0])
    return values


def composite_units(cell_text):
    """Unit counts and sizes of the composite, read from its cell."""
    counts, sizes = {}, {}
    patterns = {
        "gen": r"^xrgen\d+\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_po\s+w=(\S+)\s+l=(\S+)",
        "high": r"^xrhigh\d+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)",
        "comp": r"^xrcomp\d+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)",
    }
    for leg, pattern in patterns.items():
        found = re.findall(pattern, cell_text, re.M)
        if not found or len(set(found)) != 1:
            raise ModelError(f"composite leg {leg}: {len(set(found))} unit sizes, expected one")
        counts[leg] = len(found)
        sizes[leg] = tuple(float(value) for value in found[0])
    if sizes["high"] != sizes["comp"]:
        raise ModelError("the R_B and alpha R_B units differ in size")
    return counts, sizes


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def _deck_body(path):
    lines = Path(path).read_text().splitlines()
    return lines[0], "\n".join(lines[1:])


def run_block(folder, name, header_file, netlist, params=None, extra=()):
    """Run benches/model/NAME.sp with the corner's header and netlist."""
    title, body = _deck_body(BLOCKS / f"{name}.sp")
    run = folder / name
    lines = [title, f".include {header_file}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    _run(run, "\n".join(lines + [body, ""]))
    return run


def _run(run, deck_text, osdi=None):
    run.mkdir(parents=True, exist_ok=True)
    init = (ROOT / "spice" / "spiceinit").read_text()
    if osdi:
        init += f"\nosdi {osdi}\n"
    (run / ".spiceinit").write_text(init)
    (run / "run.sp").write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run,
                                capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{run}: ngspice ran past 900 s") from None
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)", log, re.M):
        raise ModelError(f"{run / 'run.sp'}: ngspice failed, see {run / 'run.log'}")


def check_start(run, sweep, values, key, column):
    """A DC sweep of a self-biased block must agree with its power-up transient."""
    settled = read_table(run / "settle.dat", (key, column))
    at = float(settled[key][0])
    swept = measure.value_at(sweep, values, at)
    final = float(settled[column][0])
    if abs(swept - final) > SETTLE_AGREEMENT * max(abs(final), 1e-3):
        raise ModelError(f"{run.name}: DC sweep gives {column} = {swept:.6g} at {key} = {at:g}, "
                         f"the power-up transient {final:.6g}")


# -----------------------------------------------------------------------------
# Block fits
# -----------------------------------------------------------------------------

def fit_resistors(folder, header_text, netlist, cell_text):
    counts, sizes = composite_units(cell_text)
    params = {"gen_w": sizes["gen"][0], "gen_l": sizes["gen"][1],
              "high_w": sizes["high"][0], "high_l": sizes["high"][1]}
    tables = {}
    for direction, text in skew._header_texts(header_text, folder).items():
        header_file = folder / f"header_{direction}.spice"
        header_file.write_text(text)
        run = run_block(folder / direction, "units", header_file, netlist, params)
        tables[direction] = read_table(run / "units.dat", ("temp-sweep", "r_gen", "r_high", "r_comp"))

    temps = tables["nominal"]["temp-sweep"]
    up = tables["generic_up"]
    units = {
        "gen": fit.unit_parameters(temps, tables["nominal"]["r_gen"], up["r_gen"], SKEW_SCALE["gen"]),
        "high": fit.unit_parameters(temps, tables["nominal"]["r_high"], up["r_high"], SKEW_SCALE["high"]),
    }

    # The composite itself sets the scale, and every skew checks the fit.
    def predicted(gen_skew, high_skew):
        return fit.composite(fit.unit_resistance(temps, units["gen"], gen_skew),
                             fit.unit_resistance(temps, units["high"], high_skew), counts)

    scale = float(np.mean(tables["nominal"]["r_comp"] / predicted(1, 1)))
    error = 0.0
    for direction, factors in [("nominal", {})] + list(skew.DIRECTIONS.items()):
        gen_skew = factors.get(skew.GENERIC_SHEET, 1.0)
        high_skew = factors.get(skew.HIGH_SHEET, 1.0)
        error = max(error, fit.worst_fit_error_pct(
            temps, tables[direction]["r_comp"], scale * predicted(gen_skew, high_skew)))
    return counts, units, scale, error, temps


def fit_bias(folder, header_file, netlist, corner):
    run = run_block(folder, "bias", header_file, netlist)
    table = read_table(run / "bias.dat", ("temp-sweep", "vrtop", "ibm", "itc", "idd"))
    temps = table["temp-sweep"]
    check_start(run, temps, table["vrtop"], "temp", "vrtop")
    supply = read_table(run / "bias_supply.dat", ("v-sweep", "vrtop"))
    _check_supply_top(run, supply["v-sweep"], supply["vrtop"], corner, table, temps)

    vrtop0, vrtop_tc1, vrtop_tc2 = fit.relative_quadratic(temps, table["vrtop"])
    ratio = table["itc"] / table["ibm"]
    m0, m_tc1, m_tc2 = fit.relative_quadratic(temps, ratio)
    _, vrtop_slope = fit.relative_line(supply["v-sweep"], supply["vrtop"], corner["vdd"])
    vrtop_at_corner = measure.value_at(supply["v-sweep"], supply["vrtop"], corner["vdd"])
    return {
        "vrtop0": vrtop0, "vrtop_tc1": vrtop_tc1, "vrtop_tc2": vrtop_tc2,
        "vrtop_psr": vrtop_slope * vrtop_at_corner,
        "m0": m0, "m_tc1": m_tc1, "m_tc2": m_tc2,
    }, table


def _check_supply_top(run, supply, values, corner, table, temps):
    """The supply sweep at the corner's supply must match the temperature sweep."""
    swept = measure.value_at(supply, values, corner["vdd"])
    reference = measure.value_at(temps, table["vrtop"], corner["temp"])
    if abs(swept / reference - 1) > SETTLE_AGREEMENT:
        raise ModelError(f"{run.name}: supply sweep gives {swept:.6g} at {corner['vdd']} V, "
                         f"the temperature sweep {reference:.6g}")


def fit_loop(folder, header_file, netlist, corner, bias_table):
    run = run_block(folder, "loop", header_file, netlist)
    table = read_table(run / "loop.dat", ("temp-sweep", "offset", "idd"))
    temps = table["temp-sweep"]
    check_start(run, temps, table["offset"], "temp", "offset")
    if not np.array_equal(temps, bias_table["temp-sweep"]):
        raise ModelError("loop and bias sweeps differ in their temperatures")
    supply = read_table(run / "loop_supply.dat", ("v-sweep", "offset"))
    offset0, offset_tc1, offset_tc2 = fit.quadratic(temps, table["offset"])
    slope, _ = np.polyfit(supply["v-sweep"] - corner["vdd"], supply["offset"], 1)
    quiescent = float(np.mean(table["idd"] / bias_table["ibm"]))
    return {"offset0": offset0, "offset_tc1": offset_tc1, "offset_tc2": offset_tc2,
            "offset_psr": float(slope), "quiescent": quiescent}


def fit_mirror(folder, header_file, netlist, corner, reference):
    run = run_block(folder, "mirror", header_file, netlist, {"i_ref": reference})
    table = read_table(run / "mirror.dat", ("temp-sweep", "copy", "q"))
    temps = table["temp-sweep"]
    check_start(run, temps, table["copy"], "temp", "copy")
    copy0, copy_tc1, copy_tc2 = fit.relative_quadratic(temps, table["copy"] / reference)
    q0, q_tc1, q_tc2 = fit.relative_quadratic(temps, table["q"] / reference)

    vsd_nom = corner["vdd"] - corner["vout"]
    vsdq_nom = corner["vdd"] - corner["vref"]
    load = read_table(run / "mirror_load.dat", ("v-sweep", "copy"))
    vsd, current = corner["vdd"] - load["v-sweep"][::-1], load["copy"][::-1]
    v_knee = fit.knee(vsd, current, vsd_nom)
    g_copy = _local_slope(vsd, current, vsd_nom)
    outq = read_table(run / "mirror_q.dat", ("v-sweep", "q"))
    g_q = _local_slope(corner["vdd"] - outq["v-sweep"][::-1], outq["q"][::-1], vsdq_nom)
    return {"copy0": copy0, "copy_tc1": copy_tc1, "copy_tc2": copy_tc2,
            "q0": q0, "q_tc1": q_tc1, "q_tc2": q_tc2,
            "vsd_nom": vsd_nom, "vsdq_nom": vsdq_nom,
            "g_copy": g_copy, "g_q": g_q, "v_knee": v_knee}


def _local_slope(vsd, current, at):
    """Relative slope of a current over +-SUPPLY_SPAN about at, per volt."""
    window = (vsd >= at - SUPPLY_SPAN) & (vsd <= at + SUPPLY_SPAN)
    if np.count_nonzero(window) < 5:
        raise ModelError(f"fewer than 5 points within {SUPPLY_SPAN} V of {at:.3f} V")
    _, slope = fit.relative_line(vsd[window], current[window], at)
    return slope


# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

def model_card(params):
    lines = [".model kedri_fitted kedri"]
    lines += [f"+ {key}={value:.9g}" for key, value in params.items()]
    return "\n".join(lines)


MODEL_TOP = """.subckt kedri vdd vss vref iout1 iout2 iout3 iout4
nmodel vdd vss vref iout1 iout2 iout3 iout4 kedri_fitted
.ends kedri
"""


def output_sweep(folder, name, header_file, includes, osdi=None):
    """Output currents over temperature from the tc bench's own deck."""
    title, body = _deck_body(ROOT / "benches" / "tc.sp")
    body = "\n".join(line for line in body.splitlines()
                     if not re.match(r"^\.include\s+(cells|benches)/", line))
    run = folder / name
    lines = [f"{title}, {name}", f".include {header_file}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {ROOT / 'benches' / 'harness.spice'}", body, ""]
    _run(run, "\n".join(lines), osdi)
    table = read_table(run / "tc.dat", ("temp-sweep",) + OUTPUTS)
    check_settled(run, table["temp-sweep"], table, "temp")
    return table


def check_osdi():
    if not OSDI.is_file():
        raise ModelError(f"{OSDI}: no compiled model, run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{OSDI} is older than {SOURCE}, run make model")


def fit_model(folder, header_text, netlist):
    """Model parameters at the header's corner, from the block runs."""
    corner = corner_values(header_text)
    header_file = folder / "header.spice"
    header_file.write_text(header_text)

    counts, units, scale, resistor_error, temps = fit_resistors(
        folder, header_text, netlist, (ROOT / "cells" / "kedri_rcomp.spice").read_text())
    params = {"gen_units": counts["gen"], "high_units": counts["high"], "comp_units": counts["comp"]}
    for leg in ("gen", "high"):
        for key, value in units[leg].items():
            params[f"{leg}_{key}"] = value
    params["r_scale"] = scale
    params["vdd_nom"] = corner["vdd"]

    bias, bias_table = fit_bias(folder, header_file, netlist, corner)
    params.update(bias)
    params.update(fit_loop(folder, header_file, netlist, corner, bias_table))

    resistance = scale * fit.composite(fit.unit_resistance([corner["temp"]], units["gen"]),
                                       fit.unit_resistance([corner["temp"]], units["high"]), counts)[0]
    # the mirror's input current with q at its nominal 1/5
    itc = measure.value_at(bias_table["temp-sweep"], bias_table["itc"], corner["temp"])
    reference = (corner["vref"] / resistance + itc) / 1.2
    params.update(fit_mirror(folder, header_file, netlist, corner, reference))
    (folder / "kedri_fitted.model").write_text(model_card(params) + "\n")
    return params, resistor_error


def model_sweep(folder, name, header_file, params):
    """Output currents of the model over temperature."""
    model_top = folder / f"{name}.spice"
    model_top.write_text(MODEL_TOP + model_card(params) + "\n")
    return output_sweep(folder, name, header_file, [model_top], OSDI)


def compare(folder, header_text, netlist):
    check_osdi()
    params, resistor_error = fit_model(folder, header_text, netlist)
    header_file = folder / "header.spice"
    transistors = output_sweep(folder, "transistors", header_file,
                               [netlist, ROOT / "cells" / "kedri.spice"])
    model = model_sweep(folder, "model", header_file, params)
    if not np.array_equal(model["temp-sweep"], transistors["temp-sweep"]):
        raise ModelError("model and transistor sweeps differ in their temperatures")

    temps = model["temp-sweep"]
    mean = sum(model[name] for name in OUTPUTS) / len(OUTPUTS)
    print(f"rcomp_fit_error_pct = {resistor_error:.6g}")
    error = fit.worst_difference_pct({n: model[n] for n in OUTPUTS}, {n: transistors[n] for n in OUTPUTS})
    print(f"error_pct = {error:.6g}")
    print(f"model_iout_ua = {measure.value_at(temps, mean, fit.TNOM) * 1e6:.6g}")
    print(f"model_tc_ppm = {measure.box_tc_ppm(temps, mean):.6g}")
    print(f"model_m = {params['m0']:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.model")
    parser.add_argument("what", choices=("compare",))
    parser.parse_args(argv)
    try:
        compare(*command.bench_inputs())
    except (command.InputError, ModelError, DataError, measure.MeasureError, skew.SkewError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
