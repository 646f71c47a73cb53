# =============================================================================
# post.py          figures from the tables that the benches write
# =============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kedri import measure, taps
from kedri.spicedata import DataError, read_table

OUTPUTS = ("iout1", "iout2", "iout3", "iout4")


def _print(name, value):
    print(f"{name} = {value:.6g}")


SETTLE_AGREEMENT = 0.002


def check_settled(folder, sweep, values, key):
    """The DC sweep must agree with the power-up transient at the corner.

    A DC solution of a self-biased circuit can land in a state that the
    circuit never reaches from power-up.
    """
    settled = read_table(folder / "settle.dat", (key,) + OUTPUTS)
    at = float(settled[key][0])
    for name in OUTPUTS:
        swept = measure.value_at(sweep, values[name], at)
        final = float(settled[name][0])
        if not final > 0 or abs(swept / final - 1) > SETTLE_AGREEMENT:
            raise measure.MeasureError(
                f"{name}: DC sweep gives {swept:.6g} A at {key} = {at:g}, the power-up transient {final:.6g} A")


def dc(folder):
    _print("taps", len(taps.check_run(folder)))


def tc(folder):
    table = read_table(folder / "tc.dat", ("temp-sweep",) + OUTPUTS)
    temps = table["temp-sweep"]
    if temps[0] > -40 or temps[-1] < 85:
        raise measure.MeasureError(f"sweep covers {temps[0]} to {temps[-1]} C, not -40 to 85 C")
    check_settled(folder, temps, table, "temp")
    for name in OUTPUTS:
        _print("tc_ppm", measure.box_tc_ppm(temps, table[name]))
    for name in OUTPUTS:
        _print("slope_ppm", measure.slope_ppm(temps, table[name]))


def line(folder):
    table = read_table(folder / "line.dat", ("v-sweep",) + OUTPUTS)
    supply = table["v-sweep"]
    if supply.min() > 1.62 + 1e-6 or supply.max() < 1.98 - 1e-6:
        raise measure.MeasureError(f"supply covers {supply.min()} to {supply.max()} V, not 1.62 to 1.98 V")
    check_settled(folder, supply, table, "vdd")
    for name in OUTPUTS:
        _print("line_pct", measure.line_pct(table[name]))


# Columns of the copies of benches/harness_codes.spice at codes -8, 0 and +7.
# Code 0 keeps the plain names, so its record reads as that of one copy.
CODE_OUTPUTS = tuple(name + suffix for suffix in ("_low", "", "_high") for name in OUTPUTS)

# shortest final window behind a settling figure
FINAL_LEAST = 4e-6


def _check_final_window(time, final_from):
    if time[-1] - final_from < FINAL_LEAST:
        raise measure.MeasureError(
            f"record ends at {time[-1] * 1e6:g} us, less than {FINAL_LEAST * 1e6:g} us "
            f"after the final window opens at {final_from * 1e6:g} us")


STARTUP_CHECK = 20e-6
STARTUP_FINAL = 30e-6


def startup(folder):
    table = read_table(folder / "startup.dat", ("time",) + CODE_OUTPUTS + ("idd",))
    time = table["time"]
    _check_final_window(time, STARTUP_FINAL)
    for name in CODE_OUTPUTS:
        _print("error_pct", measure.settling_error_pct(time, table[name], STARTUP_CHECK, STARTUP_FINAL))
    for name in CODE_OUTPUTS:
        _print("peak_ratio", measure.peak_ratio(time, table[name], STARTUP_FINAL))
    for name in CODE_OUTPUTS:
        _print("peak_ua", float(table[name].max()) * 1e6)
    for name in CODE_OUTPUTS:
        _print("settle_us", measure.settling_time(time, table[name], STARTUP_FINAL) * 1e6)
    window = table["idd"][time >= STARTUP_FINAL]
    _print("idd_ua", float(window.mean()) * 1e6)


# en of benches/enable.sp rises 20 us after the supply is up, on a 5 ns edge
ENABLE_EDGE = 30e-6
ENABLE_EDGE_TOLERANCE = 0.1e-6
ENABLE_CHECK = 20e-6
ENABLE_FINAL = 30e-6
ENABLE_GLITCH = 1e-6
# The pulse into the outputs is 10 to 25 ns wide at half height, so a coarser
# step in the first microsecond misses part of it.
ENABLE_GLITCH_STEP = 10e-9
CODE_OF_SUFFIX = {"_low": -8, "": 0, "_high": 7}


def enable(folder):
    table = read_table(folder / "enable.dat", ("time", "en") + CODE_OUTPUTS)
    time = table["time"]
    edge = measure.first_rise(time, table["en"], 0.5 * float(table["en"][-1]))
    if abs(edge - ENABLE_EDGE) > ENABLE_EDGE_TOLERANCE:
        raise measure.MeasureError(f"en rises at {edge * 1e6:.4g} us, not at {ENABLE_EDGE * 1e6:g} us")
    final_from = edge + ENABLE_FINAL
    _check_final_window(time, final_from)
    window = (time >= edge) & (time <= edge + ENABLE_GLITCH)
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("fewer than 10 samples in the first microsecond after en rises")
    coarsest = float(np.max(np.diff(time[window])))
    if coarsest > ENABLE_GLITCH_STEP * (1 + 1e-6):
        raise measure.MeasureError(f"the record steps by up to {coarsest * 1e9:.4g} ns in the first microsecond "
                                   f"after en rises, more than {ENABLE_GLITCH_STEP * 1e9:g} ns")
    after = time >= edge
    for name in CODE_OUTPUTS:
        _print("error_pct", measure.settling_error_pct(time, table[name], edge + ENABLE_CHECK, final_from))
    for name in CODE_OUTPUTS:
        _print("peak_ratio", measure.peak_ratio(time[after], table[name][after], final_from))
    for name in CODE_OUTPUTS:
        _print("settle_us", (measure.settling_time(time[after], table[name][after], final_from) - edge) * 1e6)

    # current pushed into the outputs in the first microsecond after en rises
    glitches = {}
    for name in CODE_OUTPUTS:
        current = np.abs(table[name][window])
        charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time[window])))
        glitches[name] = (float(np.max(current)), charge)
    worst = max(glitches, key=lambda name: glitches[name][0])
    _print("glitch_ua", glitches[worst][0] * 1e6)
    _print("glitch_pc", max(charge for _, charge in glitches.values()) * 1e12)
    _print("glitch_code", CODE_OF_SUFFIX[worst[len("iout1"):]])


# The supply current in power-down is the mean of the last window. Leakage
# nodes are still discharging at the end of the run, so the current may fall,
# which reads high. A rise of more than 1 % or 20 pA, whichever is larger,
# over the window before fails.
PD_SUPPLY_UP = 10e-6
PD_WINDOW = 10e-6
PD_RISE = 0.01
PD_RISE_FLOOR = 20e-12
PD_EN_LOW = 0.1


def pd(folder):
    table = read_table(folder / "pd.dat", ("time", "en", "idd"))
    time = table["time"]
    if table["en"].max() > PD_EN_LOW:
        raise measure.MeasureError(f"en reaches {table['en'].max():.4g} V, above {PD_EN_LOW:g} V")
    if time[-1] - 2 * PD_WINDOW < PD_SUPPLY_UP:
        raise measure.MeasureError(
            f"record ends at {time[-1] * 1e6:g} us, which leaves no two {PD_WINDOW * 1e6:g} us windows "
            f"after the supply is up at {PD_SUPPLY_UP * 1e6:g} us")
    current = measure.falling_mean(time, table["idd"], PD_WINDOW, PD_RISE, PD_RISE_FLOOR)
    if not current > 0:
        raise measure.MeasureError(f"supply current {current:.6g} A is not positive")
    _print("idd_na", current * 1e9)


# the code steps of benches/codestep.sp, and the settling time after each
CODE_STEPS = (30e-6, 60e-6)
CODE_SETTLE = 20e-6
CODE_WINDOW = 10e-6


def codestep(folder):
    table = read_table(folder / "codestep.dat", ("time",) + OUTPUTS)
    for name in OUTPUTS:
        for error in measure.step_errors_pct(table["time"], table[name], CODE_STEPS, CODE_SETTLE, CODE_WINDOW):
            _print("error_pct", error)


# benches/mixed.sp enables the reference at code 0, then loads +7 and -8. The
# output's final value after each rise of ready is its mean over the window
# before the next pin change. The cells' outputs follow the supply while it
# is low, so the pins are judged once it is within 10 % of its final value.
MIXED_CODES = (0, 7, -8)
MIXED_PINS = ("en", "tc0", "tc1", "tc2", "tc3")
MIXED_WINDOW = 10e-6
MIXED_SUPPLY_UP = 0.9


def _pin_code(table, at):
    bits = [measure.logic_at(table["time"], table[f"tc{k}"], table["vdd"], at) for k in range(4)]
    return bits[0] + 2 * bits[1] + 4 * bits[2] - 8 * bits[3]


def mixed(folder):
    table = read_table(folder / "mixed.dat", ("time", "vdd", "ready") + MIXED_PINS + OUTPUTS)
    up = np.nonzero(table["vdd"] >= MIXED_SUPPLY_UP * table["vdd"][-1])[0]
    if up.size == 0 or not table["vdd"][-1] > 0:
        raise measure.MeasureError(f"the supply ends at {table['vdd'][-1]:.4g} V and never comes up")
    table = {name: values[up[0]:] for name, values in table.items()}
    time, supply = table["time"], table["vdd"]

    rises = [at for at, rising in measure.logic_edges(time, table["ready"], supply) if rising]
    if len(rises) != len(MIXED_CODES):
        raise measure.MeasureError(f"ready rises {len(rises)} times, {len(MIXED_CODES)} expected")
    early = (table["ready"] > 0.5 * supply) & (table["en"] < 0.5 * supply)
    if np.any(early):
        raise measure.MeasureError(f"ready is high while en is low at {time[np.argmax(early)] * 1e6:.4g} us")

    changes = sorted(at for pin in MIXED_PINS for at, _ in measure.logic_edges(time, table[pin], supply))
    delays = []
    for rise, code in zip(rises, MIXED_CODES):
        if not measure.logic_at(time, table["en"], supply, rise):
            raise measure.MeasureError(f"en is low when ready rises at {rise * 1e6:.4g} us")
        found = _pin_code(table, rise)
        if found != code:
            raise measure.MeasureError(f"the pins hold code {found} when ready rises at {rise * 1e6:.4g} us, "
                                       f"{code} expected")
        before = [at for at in changes if at < rise]
        if not before:
            raise measure.MeasureError(f"no pin change before the ready rise at {rise * 1e6:.4g} us")
        delays.append(rise - before[-1])

    for name in OUTPUTS:
        for error in measure.ready_errors_pct(time, table[name], rises, changes, MIXED_WINDOW):
            _print("ready_error_pct", error)
    for delay in delays:
        _print("ready_delay_us", delay * 1e6)


MDAC_CODES = ("m8", "0", "p7")
MDAC_SCALES = ("0.859", "1.123")


def mdac(folder):
    """Change of the output TC through m when the core's composite is scaled.

    Also m_base and m_lsb at 27 C from the nominal sweeps, whose code-0 sweep
    must agree with the power-up transient at the corner.
    """
    vnode = float(read_table(folder / "mdac_node.dat", ("vnode",))["vnode"][0])
    settled = read_table(folder / "mdac_settle.dat", ("temp", "m"))
    columns = ("temp-sweep", "m", "vrtop")
    worst = 0.0
    at_27 = {}
    for code in MDAC_CODES:
        nominal = read_table(folder / f"mdac_skew_{code}_1.dat", columns)
        temps = nominal["temp-sweep"]
        if temps[0] > -40 or temps[-1] < 85:
            raise measure.MeasureError(f"code {code}: sweep covers {temps[0]} to {temps[-1]} C, not -40 to 85 C")
        at_27[code] = measure.value_at(temps, nominal["m"], 27.0)
        if code == "0":
            swept = measure.value_at(temps, nominal["m"], float(settled["temp"][0]))
            final = float(settled["m"][0])
            if not final > 0 or abs(swept / final - 1) > SETTLE_AGREEMENT:
                raise measure.MeasureError(f"code 0: DC sweep gives m = {swept:.6g}, the power-up transient {final:.6g}")
        scaled = {}
        for scale in MDAC_SCALES:
            table = read_table(folder / f"mdac_skew_{code}_{scale}.dat", columns)
            if not np.array_equal(table["temp-sweep"], temps):
                raise measure.MeasureError(f"code {code}, scale {scale}: temperatures differ from the nominal sweep")
            scaled[scale] = (table["m"], table["vrtop"])
        changes = measure.correction_skew_ppm(temps, vnode, (nominal["m"], nominal["vrtop"]), scaled)
        code_worst = max(changes.values())
        _print("skew_code_ppm", code_worst)
        worst = max(worst, code_worst)
    _print("skew_ppm", worst)
    _print("m_base", at_27["m8"])
    _print("m_lsb", (at_27["p7"] - at_27["m8"]) / 15)


def check_point(folder):
    """The operating point must agree with the power-up transient."""
    settled = read_table(folder / "settle.dat", OUTPUTS)
    point = read_table(folder / "op.dat", OUTPUTS)
    for name in OUTPUTS:
        final, static = float(settled[name][0]), float(point[name][0])
        if not final > 0 or abs(static / final - 1) > SETTLE_AGREEMENT:
            raise measure.MeasureError(
                f"{name}: operating point gives {static:.6g} A, the power-up transient {final:.6g} A")


def loop(folder):
    check_point(folder)
    table = read_table(folder / "loop.dat", ("frequency", "tv_re", "tv_im", "ti_re", "ti_im"))
    tv = table["tv_re"] + 1j * table["tv_im"]
    ti = table["ti_re"] + 1j * table["ti_im"]
    gain = measure.middlebrook(tv, ti)
    margin, crossing = measure.phase_margin(table["frequency"], gain)
    _print("pm_deg", margin)
    _print("ugf_khz", crossing / 1e3)
    _print("loop_gain_db", 20 * math.log10(abs(gain[0])))


# -----------------------------------------------------------------------------
# Datasheet benches
# -----------------------------------------------------------------------------

THERMAL_AGREEMENT = 0.03
POLY_CHECKS = (("high", "poly_high.dat", "high_ohm"), ("generic", "poly_generic.dat", "generic_ohm"))


def check_poly_noise(folder):
    """Each poly check resistor must show sqrt(4kTR) over its whole sweep.

    A resistor model without thermal noise would leave the output noise low
    with no other sign.
    """
    point = read_table(folder / "poly.dat", ("temp",) + tuple(column for _, _, column in POLY_CHECKS))
    temp = float(point["temp"][0])
    for name, path, column in POLY_CHECKS:
        ohms = float(point[column][0])
        expected = measure.thermal_noise(ohms, temp)
        table = read_table(folder / path, ("frequency", f"{name}_noise"))
        density = table[f"{name}_noise"]
        error = np.abs(density / expected - 1)
        if error.max() > THERMAL_AGREEMENT:
            raise measure.MeasureError(
                f"res_{name}_po of {ohms:.6g} Ohm at {temp:g} C gives {density.min():.4g} to "
                f"{density.max():.4g} V/sqrt(Hz), sqrt(4kTR) is {expected:.4g}")


def noise(folder):
    check_point(folder)
    check_poly_noise(folder)
    table = read_table(folder / "noise.dat", ("frequency", "onoise_spectrum"))
    freq, density = table["frequency"], table["onoise_spectrum"]
    _print("noise_10hz_pa", measure.density_at(freq, density, 10.0) * 1e12)
    _print("noise_1khz_pa", measure.density_at(freq, density, 1e3) * 1e12)


def _ascending(table, key):
    order = np.argsort(table[key])
    return {name: values[order] for name, values in table.items()}


def minsupply(folder):
    table = _ascending(read_table(folder / "minsupply.dat", ("v-sweep",) + OUTPUTS), "v-sweep")
    supply = table["v-sweep"]
    top = float(read_table(folder / "settle.dat", ("vdd",))["vdd"][0])
    if abs(supply[-1] - top) > 1e-6:
        raise measure.MeasureError(f"sweep starts at {supply[-1]} V, not at the corner's supply {top} V")
    check_settled(folder, supply, table, "vdd")
    _print("vdd_min_v", max(measure.min_supply(supply, table[name]) for name in OUTPUTS))


# two 5 mV steps each side of vref, with room for the sweep's rounding
VREF_WINDOW = 0.0101


def vref(folder):
    table = read_table(folder / "vref.dat", ("v-sweep",) + OUTPUTS)
    sweep = table["v-sweep"]
    if sweep[0] > 0.40 + 1e-6 or sweep[-1] < 0.50 - 1e-6:
        raise measure.MeasureError(f"vref covers {sweep[0]} to {sweep[-1]} V, not 0.40 to 0.50 V")
    check_settled(folder, sweep, table, "vref")
    at = float(read_table(folder / "settle.dat", ("vref",))["vref"][0])
    _print("diout_dvref_ua_per_v", measure.slope_at(sweep, table["iout1"], at, VREF_WINDOW) * 1e6)
    _print("vref_sensitivity", measure.sensitivity(sweep, table["iout1"], at, VREF_WINDOW))


RIPPLE_POINTS = (("ripple_1khz", 1e3), ("ripple_100khz", 1e5), ("ripple_1mhz", 1e6), ("ripple_10mhz", 1e7))


def psrr(folder):
    check_point(folder)
    table = read_table(folder / "psrr.dat", ("frequency",) + OUTPUTS)
    columns = [table[name] for name in OUTPUTS]
    figures = [(name, measure.worst_ripple(table["frequency"], columns, at)) for name, at in RIPPLE_POINTS]
    for name, value in figures:
        _print(name, value)


BENCHES = {"dc": dc, "tc": tc, "line": line, "startup": startup, "enable": enable, "pd": pd,
           "codestep": codestep, "loop": loop, "noise": noise, "minsupply": minsupply, "vref": vref,
           "psrr": psrr, "mixed": mixed, "mdac": mdac}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 2
    try:
        BENCHES[args.bench](Path(folder))
    except (DataError, measure.MeasureError, taps.TapError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
