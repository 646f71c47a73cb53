# =============================================================================
# model.py          model bench, block fits against the transistors
# =============================================================================

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)|simulation\(s\) aborted", log, re.M):
        raise ModelError(f"{run / 'run.sp'}: ngspice failed, see {run / 'run.log'}")


def check_start(run, sweep, values, key, column, relative=False):
    """A DC sweep of a self-biased block must agree with its power-up transient.

    A voltage is compared to within SETTLE_AGREEMENT of itself or of 1 mV,
    a current (relative) to within SETTLE_AGREEMENT of itself.
    """
    settled = read_table(run / "settle.dat", (key, column))
    at = float(settled[key][0])
    swept = measure.value_at(sweep, values, at)
    final = float(settled[column][0])
    scale = abs(final) if relative else max(abs(final), 1e-3)
    if not scale > 0 or abs(swept - final) > SETTLE_AGREEMENT * scale:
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


# the five DAC copies of the block decks: the base at code -8 and the codes
# that add one bit each
DAC_COLUMNS = ("base", "code0", "code1", "code2", "code3")
BITS = ("bit0", "bit1", "bit2", "bit3")


def dac_weights(temps, prefix, columns):
    """Base and bit weights of a DAC over temperature, each as (v0, tc1, tc2).

    columns maps each DAC copy to its ratio over temperature. A bit's weight
    is its copy's ratio less the base.
    """
    base = np.asarray(columns["base"], dtype=float)
    weights = {}
    parts = [("base", base)] + [(bit, np.asarray(columns[f"code{n}"], dtype=float) - base)
                                for n, bit in enumerate(BITS)]
    for name, values in parts:
        value, tc1, tc2 = fit.relative_quadratic(temps, values)
        if not value > 0:
            raise ModelError(f"{prefix} {name} weighs {value:.4g}, not a positive weight")
        weights[f"{prefix}_{name}"] = value
        weights[f"{prefix}_{name}_tc1"] = tc1
        weights[f"{prefix}_{name}_tc2"] = tc2
    return weights


def dac_value(params, prefix, code):
    """m or q at a code and at the nominal temperature, from the fitted weights."""
    if code not in measure.CODES:
        raise ModelError(f"code {code} is outside -8 to +7")
    offset = code + 8
    return params[f"{prefix}_base"] + sum(params[f"{prefix}_{bit}"] for n, bit in enumerate(BITS)
                                          if offset >> n & 1)


def fit_bias(folder, header_file, netlist, corner):
    run = run_block(folder, "bias", header_file, netlist)
    columns = ("temp-sweep", "vrtop", "ibm", "idd") + tuple(f"m_{name}" for name in DAC_COLUMNS)
    table = read_table(run / "bias.dat", columns)
    temps = table["temp-sweep"]
    check_start(run, temps, table["vrtop"], "temp", "vrtop")
    supply = read_table(run / "bias_supply.dat", ("v-sweep", "vrtop"))
    _check_supply_top(run, supply["v-sweep"], supply["vrtop"], corner, table, temps)

    vrtop0, vrtop_tc1, vrtop_tc2 = fit.relative_quadratic(temps, table["vrtop"])
    _, vrtop_slope = fit.relative_line(supply["v-sweep"], supply["vrtop"], corner["vdd"])
    vrtop_at_corner = measure.value_at(supply["v-sweep"], supply["vrtop"], corner["vdd"])
    params = {
        "vrtop0": vrtop0, "vrtop_tc1": vrtop_tc1, "vrtop_tc2": vrtop_tc2,
        "vrtop_psr": vrtop_slope * vrtop_at_corner,
    }
    params.update(dac_weights(temps, "m", {name: table[f"m_{name}"] for name in DAC_COLUMNS}))
    return params, table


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
    table = read_table(run / "mirror.dat", ("temp-sweep", "copy"))
    temps = table["temp-sweep"]
    check_start(run, temps, table["copy"], "temp", "copy", relative=True)
    copy0, copy_tc1, copy_tc2 = fit.relative_quadratic(temps, table["copy"] / reference)

    vsd_nom = corner["vdd"] - corner["vout"]
    load = read_table(run / "mirror_load.dat", ("v-sweep", "copy"))
    vsd, current = corner["vdd"] - load["v-sweep"][::-1], load["copy"][::-1]
    return {"copy0": copy0, "copy_tc1": copy_tc1, "copy_tc2": copy_tc2, "vsd_nom": vsd_nom,
            "g_copy": _local_slope(vsd, current, vsd_nom), "v_knee": fit.knee(vsd, current, vsd_nom)}


def fit_qdac(folder, header_file, netlist, corner, reference):
    run = run_block(folder, "qdac", header_file, netlist, {"i_ref": reference})
    table = read_table(run / "qdac.dat", ("temp-sweep",) + tuple(f"q_{name}" for name in DAC_COLUMNS))
    temps = table["temp-sweep"]
    check_start(run, temps, table["q_code3"], "temp", "q_code3", relative=True)
    params = dac_weights(temps, "q", {name: table[f"q_{name}"] / reference for name in DAC_COLUMNS})

    vsdq_nom = corner["vdd"] - corner["vref"]
    out = read_table(run / "qdac_out.dat", ("v-sweep", "q"))
    params["g_q"] = _local_slope(corner["vdd"] - out["v-sweep"][::-1], out["q"][::-1], vsdq_nom)
    params["vsdq_nom"] = vsdq_nom
    return params


def _local_slope(vsd, current, at):
    """Relative slope of a current over +-SUPPLY_SPAN about at, per volt."""
    window = (vsd >= at - SUPPLY_SPAN) & (vsd <= at + SUPPLY_SPAN)
    if np.count_nonzero(window) < 5:
        raise ModelError(f"fewer than 5 points within {SUPPLY_SPAN} V of {at:.3f} V")
    _, slope = fit.relative_line(vsd[window], current[window], at)
    return slope


# The 99 % point is the datasheet's minimum supply, and the 50 % point sets
# how fast the output falls below it.
HEADROOM_FALL = 0.5
SUPPLY_LINE = "dc vsupply $&top 1.0 -5m"
HEADROOM_SWEEP = "dc vsupply $&top 0.8 -20m"


def headroom(supply, values, band=0.01):
    """v_floor and v_soft of tanh((supply - v_floor) / v_soft).

    The tanh meets the values' 1 - band point and their HEADROOM_FALL point.
    """
    upper = measure.min_supply(supply, values, band)
    lower = measure.min_supply(supply, values, 1 - HEADROOM_FALL)
    if not lower < upper:
        raise ModelError(f"output falls to {HEADROOM_FALL:g} at {lower:.4g} V, not below its "
                         f"{1 - band:g} point {upper:.4g} V")
    soft = (upper - lower) / (np.arctanh(1 - band) - np.arctanh(HEADROOM_FALL))
    return {"v_floor": float(lower - np.arctanh(HEADROOM_FALL) * soft), "v_soft": float(soft)}, upper


def fit_headroom(folder, header_file, netlist):
    """The whole circuit's output against a falling supply, from the minsupply deck."""
    title, body = _deck_body(ROOT / "benches" / "minsupply.sp")
    body = "\n".join(line for line in body.splitlines()
                     if not re.match(r"^\.include\s+(cells|benches)/", line))
    if body.count(SUPPLY_LINE) != 1:
        raise ModelError(f"minsupply.sp holds '{SUPPLY_LINE}' {body.count(SUPPLY_LINE)} times, expected once")
    lines = [f"{title}, model headroom", f".include {header_file}", f".include {netlist}",
             f".include {ROOT / 'cells' / 'kedri.spice'}"]
    lines += [f".include {path}" for path in skew.HARNESS]
    # a knee fit needs no more than 1e-4
    body = body.replace(SUPPLY_LINE, HEADROOM_SWEEP)
    for tolerance in (".options reltol=1e-6", "option reltol=1e-6"):
        if body.count(tolerance) != 1:
            raise ModelError(f"minsupply.sp holds '{tolerance}' {body.count(tolerance)} times, expected once")
        body = body.replace(tolerance, tolerance.replace("1e-6", "1e-4"))
    lines += [body, ""]
    run = folder / "headroom"
    _run(run, "\n".join(lines))
    table = read_table(run / "minsupply.dat", ("v-sweep",) + OUTPUTS)
    order = np.argsort(table["v-sweep"])
    supply = table["v-sweep"][order]
    mean = sum(table[name] for name in OUTPUTS)[order] / len(OUTPUTS)
    check_settled(run, supply, {name: table[name][order] for name in OUTPUTS}, "vdd")
    return headroom(supply, mean)


# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

# fitted for the datasheet, not a parameter of the model
NOT_PARAMETERS = ("vdd_min",)


def model_card(params):
    lines = [".model kedri_fitted kedri"]
    lines += [f"+ {key}={value:.9g}" for key, value in params.items() if key not in NOT_PARAMETERS]
    return "\n".join(lines)


MODEL_TOP = """.subckt kedri vdd vss vref iout1 iout2 iout3 iout4 en tc0 tc1 tc2 tc3
nmodel vdd vss vref iout1 iout2 iout3 iout4 en tc0 tc1 tc2 tc3 kedri_fitted
.ends kedri
"""


def output_sweep(folder, name, header_file, includes, osdi=None, code=0, step=None):
    """Output currents over temperature from the tc bench's own deck."""
    title, body = _deck_body(ROOT / "benches" / "tc.sp")
    body = "\n".join(line for line in body.splitlines()
                     if not re.match(r"^\.include\s+(cells|benches)/", line))
    if step is not None:
        body = skew.with_temperature_step(body, step)
    run = folder / name
    lines = [f"{title}, {name}", f".include {header_file}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {path}" for path in skew.HARNESS]
    lines += [f".param tcode={code}", body, ""]
    _run(run, "\n".join(lines), osdi)
    table = read_table(run / "tc.dat", ("temp-sweep", "idd") + OUTPUTS)
    check_settled(run, table["temp-sweep"], table, "temp")
    return table


OFF_TEMPS = (-40.0, 27.0, 85.0)


def off_run(folder, name, header_file, includes, osdi=None):
    """Supply and output currents with en low at OFF_TEMPS."""
    title, body = _deck_body(BLOCKS / "off.sp")
    run = folder / name
    lines = [f"{title}, {name}", f".include {header_file}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {path}" for path in skew.HARNESS if path.name != "en.spice"]
    _run(run, "\n".join(lines + [body, ""]), osdi)
    table = read_table(run / "off.dat", ("temp", "idd", "iout"))
    if not np.allclose(table["temp"], OFF_TEMPS, atol=0.01):
        raise ModelError(f"{run.name}: off currents at {list(table['temp'])} C, not {list(OFF_TEMPS)}")
    return table


def fit_off(table):
    """i_off, off_tc1 and off_tc2 of the leakage law through the three points."""
    idd = table["idd"]
    if not np.all(idd > 0):
        raise ModelError(f"off supply current {list(idd)} A is not positive at every temperature")
    dt = table["temp"] - fit.TNOM
    off_tc2, off_tc1, log_off = np.polyfit(dt, np.log(idd), 2)
    return {"i_off": float(np.exp(log_off)), "off_tc1": float(off_tc1), "off_tc2": float(off_tc2)}


def check_osdi():
    if not OSDI.is_file():
        raise ModelError(f"{OSDI}: no compiled model, run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{OSDI} is older than {SOURCE}, run make model")


def fit_model(folder, header_text, netlist):
    """Model parameters at the header's corner, from the block runs."""
    corner = corner_values(header_text)
    header_file = folder / "header.spice"
    # compare may be reading the same header in its transistor runs
    if not header_file.is_file() or header_file.read_text() != header_text:
        header_file.write_text(header_text)

    # the supply sweep, the off current and the mirror need no other fit, so
    # they run beside
    with ThreadPoolExecutor(max_workers=2) as pool:
        headroom_run = pool.submit(fit_headroom, folder, header_file, netlist)
        off_table = pool.submit(off_run, folder, "off", header_file, [netlist, ROOT / "cells" / "kedri.spice"])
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
        # the mirror's input current at code 0, with the nominal q of 1/5
        ibm = measure.value_at(bias_table["temp-sweep"], bias_table["ibm"], corner["temp"])
        reference = (corner["vref"] / resistance + dac_value(params, "m", 0) * ibm) / 1.2
        mirror_run = pool.submit(fit_mirror, folder, header_file, netlist, corner, reference)
        params.update(fit_qdac(folder, header_file, netlist, corner, reference))
        params.update(mirror_run.result())
        supply, vdd_min = headroom_run.result()
        params.update(fit_off(off_table.result()))
    params.update(supply)
    params["vdd_min"] = vdd_min
    (folder / "kedri_fitted.model").write_text(model_card(params) + "\n")
    return params, resistor_error


def model_sweep(folder, name, header_file, params, code=0, step=None):
    """Output currents of the model over temperature."""
    model_top = folder / f"{name}.spice"
    model_top.write_text(MODEL_TOP + model_card(params) + "\n")
    return output_sweep(folder, name, header_file, [model_top], OSDI, code, step)


# The transistors are run in 12.5 C steps, coarser than the tc bench's, since
# the agreement rows judge each point alike. The model's own box TC takes the
# 2.5 C grid.
END_CODES = (-8, 7)
STEPS = {0: 12.5, -8: 12.5, 7: 12.5}


def compare(folder, header_text, netlist):
    check_osdi()
    header_file = folder / "header.spice"
    header_file.write_text(header_text)
    cells = [netlist, ROOT / "cells" / "kedri.spice"]

    # the transistor sweeps need no fit, so they run beside the block fits
    with ThreadPoolExecutor(max_workers=2) as pool:
        pending = {code: pool.submit(output_sweep, folder, f"transistors_code_{code + 8:02d}", header_file,
                                     cells, None, code, step) for code, step in STEPS.items()}
        params, resistor_error = fit_model(folder, header_text, netlist)
        transistors = {code: future.result() for code, future in pending.items()}

    errors = {}
    for code, step in STEPS.items():
        model = model_sweep(folder, f"model_code_{code + 8:02d}", header_file, params, code, step)
        if not np.array_equal(model["temp-sweep"], transistors[code]["temp-sweep"]):
            raise ModelError("model and transistor sweeps differ in their temperatures")
        errors[code] = fit.worst_difference_pct({n: model[n] for n in OUTPUTS},
                                                {n: transistors[code][n] for n in OUTPUTS})
        if code == 0:
            idd_error = fit.worst_difference_pct({"idd": model["idd"]}, {"idd": transistors[code]["idd"]})
    model_top = folder / "model_off.spice"
    model_top.write_text(MODEL_TOP + model_card(params) + "\n")
    model_off = off_run(folder, "model_off", header_file, [model_top], OSDI)
    transistors_off = read_table(folder / "off" / "off.dat", ("temp", "idd", "iout"))
    off_error = float(np.max(np.abs(model_off["idd"] / transistors_off["idd"] - 1)) * 100)

    model = model_sweep(folder, "model_tc", header_file, params)
    temps = model["temp-sweep"]
    mean = sum(model[name] for name in OUTPUTS) / len(OUTPUTS)

    iout = measure.value_at(temps, mean, fit.TNOM)
    print(f"rcomp_fit_error_pct = {resistor_error:.6g}")
    print(f"error_pct = {errors[0]:.6g}")
    for code in END_CODES:
        print(f"error_codes_pct = {errors[code]:.6g}")
    print(f"model_iout_ua = {iout * 1e6:.6g}")
    print(f"model_tc_ppm = {measure.box_tc_ppm(temps, mean):.6g}")
    print(f"idd_error_pct = {idd_error:.6g}")
    print(f"model_m = {dac_value(params, 'm', 0):.6g}")
    print(f"model_q = {dac_value(params, 'q', 0):.6g}")
    print(f"vdd_min_v = {params['vdd_min']:.6g}")
    print(f"rout_mohm = {1 / (params['g_copy'] * iout) / 1e6:.6g}")
    corner = corner_values(header_text)
    print(f"off_na = {np.exp(np.interp(corner['temp'], OFF_TEMPS, np.log(transistors_off['idd']))) * 1e9:.6g}")
    print(f"off_error_pct = {off_error:.6g}")
    print(f"model_off_iout_na = {float(np.max(np.abs(model_off['iout']))) * 1e9:.6g}")


CARD_HEADER = """* =============================================================================
* kedri_{corner}.model          fitted card of the KEDRI model at {corner}
* =============================================================================
* Generated by make cards (python3 -m kedri.model card) from the model bench
* of signoff sim signoff/kedri.toml model --corner {corner}. Do not edit.
"""


def write_card(run, corner, out):
    """The card that the model bench wrote in run, renamed for its corner."""
    card = Path(run) / "kedri_fitted.model"
    if not card.is_file():
        raise ModelError(f"{card}: no such file")
    text = card.read_text()
    if not text.startswith(".model kedri_fitted kedri\n") or text.count(".model") != 1:
        raise ModelError(f"{card}: not one card of model kedri_fitted")
    Path(out).write_text(CARD_HEADER.format(corner=corner)
                         + text.replace(".model kedri_fitted kedri", f".model kedri_{corner} kedri", 1))


DEFAULT_LINE = re.compile(r"^(\s*parameter\s+(?:real|integer)\s+)(\w+)(\s*=\s*)([^;]+)(;.*)$")
CARD_LINE = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$")


def card_values(text):
    """Parameter values of the one card in text."""
    cards = re.findall(r"^\.model\s", text, re.M)
    if len(cards) != 1:
        raise ModelError(f"the card file holds {len(cards)} .model lines, expected one")
    values = {}
    for line in re.split(r"^\.model\s.*$", text, maxsplit=1, flags=re.M)[1].splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = CARD_LINE.match(line)
        if not found:
            raise ModelError(f"card line not understood: {line}")
        float(found.group(2))
        values[found.group(1)] = found.group(2)
    if not values:
        raise ModelError("the card sets no parameter")
    return values


def write_defaults(card, source):
    """Give every parameter of source that card sets the card's value as its default."""
    values = card_values(Path(card).read_text())
    lines = Path(source).read_text().splitlines(keepends=True)
    seen = set()
    for number, line in enumerate(lines):
        found = DEFAULT_LINE.match(line.rstrip("\n"))
        if found and found.group(2) in values:
            name = found.group(2)
            value = values[name]
            if "integer" in found.group(1):
                value = str(int(float(value)))
            lines[number] = found.group(1) + name + found.group(3) + value + found.group(5) + "\n"
            seen.add(name)
    missing = sorted(set(values) - seen)
    if missing:
        raise ModelError(f"{source} has no parameter {', '.join(missing)}")
    Path(source).write_text("".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.model")
    commands = parser.add_subparsers(dest="what", required=True)
    commands.add_parser("compare", help="the model bench, inside signoff")
    card = commands.add_parser("card", help="copy a fitted card out of a model bench run")
    card.add_argument("--run", required=True, help="the model bench's run folder of one corner")
    card.add_argument("--corner", required=True)
    card.add_argument("--out", required=True)
    defaults = commands.add_parser("defaults", help="write a card's values into the model's defaults")
    defaults.add_argument("--card", required=True)
    defaults.add_argument("--source", required=True)
    args = parser.parse_args(argv)
    try:
        if args.what == "card":
            write_card(args.run, args.corner, args.out)
        elif args.what == "defaults":
            write_defaults(args.card, args.source)
        else:
            compare(*command.bench_inputs())
    except (command.InputError, ModelError, DataError, measure.MeasureError, skew.SkewError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
