# =============================================================================
# plots.py          datasheet curves from the bench runs
# =============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kedri import measure, skew
from kedri.spicedata import DataError, read_table

OUTPUTS = ("iout1", "iout2", "iout3", "iout4")
CORNERS = ("tt", "ss", "ff")
SKEW_CORNER = "tt"
MATCH_CORNER = "tt"

TREF = 27.0
VREF_SUPPLY = 1.8
TEMP_SPAN = (-40.0, 85.0)
SUPPLY_SPAN = (1.62, 1.98)
STARTUP_WINDOW_US = 30.0
STARTUP_CHECK_US = 20.0
ENABLE_LEVEL = 0.5
ENABLE_WINDOW_US = 20.0
RIPPLE_SPAN = (1e3, 1e7)

SIZE = (6.0, 3.5)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:red"}
DIRECTION_STYLES = {"nominal": "-", "generic_up": "--", "generic_down": ":"}


class PlotError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def _folder(path):
    path = Path(path)
    if not path.is_dir():
        raise PlotError(f"{path}: no such run folder")
    return path


def corner_folder(runs, bench, corner):
    return _folder(Path(runs) / "spec" / bench / corner)


DRAWN_CELLS = ("kedri_rcomp", "kedri_mirror", "kedri_ota", "kedri_pass", "kedri_bias", "kedri_mdac",
               "kedri_qdac", "kedri_bypass")


def netlist_note(folders):
    """Which drawn blocks every folder simulated from their extracted layouts.

    Each run folder holds the cells.spice that signoff wrote for it, and the
    extracted blocks carry a comment line naming Magic.
    """
    found = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: no such file")
        text = cells.read_text()
        found.add(tuple(cell for cell in DRAWN_CELLS
                        if re.search(rf"^\* {cell}, extracted by Magic\s*$", text, re.M)))
    if len(found) != 1:
        raise PlotError("the runs differ in which blocks were extracted: "
                        + ", ".join(str(folder) for folder in folders))
    extracted = found.pop()
    if len(extracted) == len(DRAWN_CELLS):
        return "every block extracted"
    if not extracted:
        return "schematic netlists"
    if len(extracted) == 1:
        return f"extracted {extracted[0]}"
    return "extracted " + ", ".join(extracted[:-1]) + " and " + extracted[-1]


def settled(folder, key):
    """Supply or temperature of the power-up transient that the sweep starts from."""
    table = read_table(Path(folder) / "settle.dat", (key,))
    if table[key].size != 1:
        raise PlotError(f"{Path(folder) / 'settle.dat'}: {table[key].size} rows, expected one")
    return float(table[key][0])


# -----------------------------------------------------------------------------
# Bench data
# -----------------------------------------------------------------------------

def mean_output(table):
    return sum(table[name] for name in OUTPUTS) / len(OUTPUTS)


def _covers(path, values, span, unit):
    if values.min() > span[0] + 1e-6 or values.max() < span[1] - 1e-6:
        raise PlotError(f"{path}: sweep covers {values.min():g} to {values.max():g} {unit}, "
                        f"not {span[0]:g} to {span[1]:g} {unit}")


def normalised_ppm(temps, values, tref=TREF):
    ref = measure.value_at(temps, values, tref)
    if not ref > 0:
        raise PlotError(f"value at {tref:g} C is not positive")
    return (np.asarray(values) / ref - 1) * 1e6


def temperature_sweep(path):
    """Temperatures and the mean output current in uA of one tc.dat."""
    table = read_table(path, ("temp-sweep",) + OUTPUTS)
    temps = table["temp-sweep"]
    _covers(path, temps, TEMP_SPAN, "C")
    return temps, mean_output(table) * 1e6


def temperature_sweeps(runs, corners=CORNERS):
    sweeps = {}
    for corner in corners:
        folder = corner_folder(runs, "tc", corner)
        temps, current = temperature_sweep(folder / "tc.dat")
        sweeps[corner] = {"temp": temps, "iout_ua": current, "vdd": settled(folder, "vdd")}
    note = netlist_note([corner_folder(runs, "tc", corner) for corner in corners])
    return sweeps, note


def skew_sweeps(runs, corner=SKEW_CORNER):
    """Normalised output current of each skew run, keyed by variant and direction."""
    base = corner_folder(runs, "skew", corner)
    directions = ("nominal",) + tuple(skew.DIRECTIONS)
    sweeps = {}
    for variant in ("rcomp", "series"):
        for direction in directions:
            folder = _folder(base / f"{variant}_{direction}")
            temps, current = temperature_sweep(folder / "tc.dat")
            sweeps[variant, direction] = {"temp": temps, "ppm": normalised_ppm(temps, current)}
    return sweeps, netlist_note([base])


def line_sweeps(runs, corners=CORNERS):
    """Supply and the change of mean output current from 1.8 V, in %."""
    sweeps = {}
    for corner in corners:
        folder = corner_folder(runs, "line", corner)
        path = folder / "line.dat"
        table = read_table(path, ("v-sweep",) + OUTPUTS)
        supply = table["v-sweep"]
        _covers(path, supply, SUPPLY_SPAN, "V")
        current = mean_output(table)
        ref = measure.value_at(supply, current, VREF_SUPPLY)
        if not ref > 0:
            raise PlotError(f"{path}: current at {VREF_SUPPLY:g} V is not positive")
        sweeps[corner] = {"vdd": supply, "change_pct": (current / ref - 1) * 100,
                          "temp": settled(folder, "temp")}
    note = netlist_note([corner_folder(runs, "line", corner) for corner in corners])
    return sweeps, note


def _rising_table(path, columns):
    """A table whose first column, time or frequency, strictly rises."""
    table = read_table(path, columns)
    axis = table[columns[0]]
    if axis.size < 2 or np.any(np.diff(axis) <= 0):
        raise PlotError(f"{path}: {columns[0]} is not strictly increasing")
    return table


def startup_records(runs, corners=CORNERS):
    records = {}
    for corner in corners:
        path = corner_folder(runs, "startup", corner) / "startup.dat"
        table = _rising_table(path, ("time",) + OUTPUTS + ("idd",))
        time = table["time"]
        if time[-1] < STARTUP_WINDOW_US * 1e-6:
            raise PlotError(f"{path}: record ends at {time[-1] * 1e6:g} us, "
                            f"before {STARTUP_WINDOW_US:g} us")
        records[corner] = {"time_us": time * 1e6,
                           "iout_ua": [table[name] * 1e6 for name in OUTPUTS],
                           "idd_ua": table["idd"] * 1e6}
    note = netlist_note([corner_folder(runs, "startup", corner) for corner in corners])
    return records, note


def enable_records(runs, corners=CORNERS):
    """Code-0 outputs against the time since en crossed half the supply."""
    records = {}
    for corner in corners:
        path = corner_folder(runs, "enable", corner) / "enable.dat"
        table = _rising_table(path, ("time", "en") + OUTPUTS)
        time = table["time"]
        if not np.max(table["en"]) > 0:
            raise PlotError(f"{path}: en never rises")
        level = ENABLE_LEVEL * float(np.max(table["en"]))
        try:
            edge = measure.first_rise(time, table["en"], level)
        except measure.MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        if time[-1] - edge < ENABLE_WINDOW_US * 1e-6:
            raise PlotError(f"{path}: record ends {(time[-1] - edge) * 1e6:g} us after en rises, "
                            f"before {ENABLE_WINDOW_US:g} us")
        records[corner] = {"time_us": (time - edge) * 1e6,
                           "iout_ua": [table[name] * 1e6 for name in OUTPUTS]}
    note = netlist_note([corner_folder(runs, "enable", corner) for corner in corners])
    return records, note


def ripple_curves(runs, corners=CORNERS):
    """The worst output's ripple per volt of supply ripple, in %/V."""
    curves = {}
    for corner in corners:
        path = corner_folder(runs, "psrr", corner) / "psrr.dat"
        table = _rising_table(path, ("frequency",) + OUTPUTS)
        frequency = table["frequency"]
        if frequency[0] > RIPPLE_SPAN[0] or frequency[-1] < RIPPLE_SPAN[1]:
            raise PlotError(f"{path}: sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                            f"not {RIPPLE_SPAN[0]:g} to {RIPPLE_SPAN[1]:g} Hz")
        worst = np.max([table[name] for name in OUTPUTS], axis=0)
        if not np.all(worst > 0):
            raise PlotError(f"{path}: ripple is not positive at every frequency")
        curves[corner] = {"frequency": frequency, "ripple_pct": worst}
    note = netlist_note([corner_folder(runs, "psrr", corner) for corner in corners])
    return curves, note


def loop_gains(runs, corners=CORNERS):
    """Middlebrook loop gain of each corner as magnitude, phase and margin."""
    gains = {}
    for corner in corners:
        path = corner_folder(runs, "loop", corner) / "loop.dat"
        table = read_table(path, ("frequency", "tv_re", "tv_im", "ti_re", "ti_im"))
        gain = measure.middlebrook(table["tv_re"] + 1j * table["tv_im"],
                                   table["ti_re"] + 1j * table["ti_im"])
        try:
            margin, crossing = measure.phase_margin(table["frequency"], gain)
        except measure.MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        gains[corner] = {"frequency": table["frequency"],
                         "gain_db": 20 * np.log10(np.abs(gain)),
                         "phase_deg": np.degrees(np.unwrap(np.angle(gain))),
                         "margin_deg": margin, "crossing_hz": crossing}
    note = netlist_note([corner_folder(runs, "loop", corner) for corner in corners])
    return gains, note


MISMATCH_LINE = re.compile(r"^mismatch_pct = (\S+)\s*$", re.M)


def mismatch_value(log):
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    found = MISMATCH_LINE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise PlotError(f"{log}: {len(found)} lines of mismatch_pct, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{log}: mismatch_pct is not a number ({found[0]})") from None
    if not math.isfinite(value):
        raise PlotError(f"{log}: mismatch_pct is not finite")
    return value


def mismatch_samples(runs, corner=MATCH_CORNER):
    """mismatch_pct of every sample, numbered 1 to N without a gap."""
    bench = _folder(Path(runs) / "spec" / "match")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    folders = {}
    for entry in bench.iterdir():
        match = pattern.match(entry.name)
        if match and entry.is_dir():
            folders[int(match.group(1))] = entry
    if len(folders) < 2:
        raise PlotError(f"{bench}: {len(folders)} samples at {corner}, need at least two")
    if sorted(folders) != list(range(1, len(folders) + 1)):
        raise PlotError(f"{bench}: sample numbers are not 1 to {len(folders)} without a gap")
    ordered = [folders[number] for number in sorted(folders)]
    values = np.array([mismatch_value(folder / "run.log") for folder in ordered])
    return {"values": values, "sigma": float(np.std(values, ddof=1)),
            "mean": float(np.mean(values))}, netlist_note(ordered)


# codes drawn over temperature, and the tcode bench's folder of each
CODE_CURVES = (-8, -4, 0, 4, 7)
CODE_CORNER = "tt"


def code_folder(runs, corner, code):
    return _folder(corner_folder(runs, "tcode", corner) / f"code_{code + 8:02d}")


def code_sweeps(runs, corner=CODE_CORNER, codes=CODE_CURVES):
    """Mean output current over temperature at a few codes, from the tcode bench."""
    sweeps = {}
    for code in codes:
        temps, current = temperature_sweep(code_folder(runs, corner, code) / "tc.dat")
        sweeps[code] = {"temp": temps, "iout_ua": current}
    return sweeps, netlist_note([corner_folder(runs, "tcode", corner)])


def code_slopes(runs, corners=CORNERS):
    """TC slope of each code at each corner, from the tcode bench's table."""
    slopes = {}
    for corner in corners:
        path = corner_folder(runs, "tcode", corner) / "codes.dat"
        table = read_table(path, ("code", "slope_ppm", "iout27_ua"))
        if list(table["code"]) != list(measure.CODES):
            raise PlotError(f"{path}: codes are not -8 to +7 in order")
        slopes[corner] = {"code": table["code"], "slope_ppm": table["slope_ppm"]}
    note = netlist_note([corner_folder(runs, "tcode", corner) for corner in corners])
    return slopes, note


def collect(runs):
    """Every data set of the plots, read before any is drawn."""
    runs = _folder(runs)
    corners = runs / "corners"
    return {
        "iout_temperature": temperature_sweeps(corners),
        "skew": skew_sweeps(runs / "skew"),
        "line": line_sweeps(corners),
        "startup": startup_records(corners),
        "enable": enable_records(corners),
        "ripple": ripple_curves(corners),
        "loop": loop_gains(corners),
        "mismatch": mismatch_samples(runs / "match"),
        "code_temperature": code_sweeps(runs / "codes"),
        "code_slope": code_slopes(runs / "codes"),
    }


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _figure(plt, columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI)
    return figure, axes


def _finish(figure, title, source):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))


def _corner_list(corners):
    return ", ".join(corners)


def draw_iout_temperature(plt, data):
    sweeps, note = data
    figure, axis = _figure(plt)
    for corner, sweep in sweeps.items():
        axis.plot(sweep["temp"], sweep["iout_ua"], color=COLOURS.get(corner),
                  label=f"{corner}, {sweep['vdd']:.2f} V")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Output current (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    _finish(figure, "Output current over temperature, mean of four outputs",
            f"tc bench at {_corner_list(sweeps)}, {note}")
    return figure


def _skew_label(direction):
    if direction == "nominal":
        return "nominal sheets"
    percent = round(skew.SKEW * 100)
    generic, high = ("+", "-") if direction == "generic_up" else ("-", "+")
    return f"generic {generic}{percent} %, high {high}{percent} %"


def draw_skew(plt, data):
    sweeps, note = data
    figure, axes = _figure(plt, 2)
    axes[1].sharey(axes[0])
    for axis, variant, name in ((axes[0], "rcomp", "Composite"), (axes[1], "series", "Series pair")):
        for direction, style in DIRECTION_STYLES.items():
            sweep = sweeps[variant, direction]
            axis.plot(sweep["temp"], sweep["ppm"], style, color="black" if direction == "nominal"
                      else COLOURS["tt"], label=_skew_label(direction))
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("Temperature (C)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel(f"Change from {TREF:g} C (ppm)")
    axes[1].legend(fontsize=7)
    _finish(figure, f"Output current under opposite {round(skew.SKEW * 100)} % sheet skew",
            f"skew bench at {SKEW_CORNER}, {note}, series pair from its schematic")
    return figure


def draw_line(plt, data):
    sweeps, note = data
    figure, axis = _figure(plt)
    for corner, sweep in sweeps.items():
        axis.plot(sweep["vdd"], sweep["change_pct"], color=COLOURS.get(corner),
                  label=f"{corner}, {sweep['temp']:g} C")
    axis.set_xlabel("Supply (V)")
    axis.set_ylabel(f"Change from {VREF_SUPPLY:g} V (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    _finish(figure, "Output current over supply, mean of four outputs",
            f"line bench at {_corner_list(sweeps)}, {note}")
    return figure


def draw_startup(plt, data):
    records, note = data
    figure, axes = _figure(plt, 2)
    for corner, record in records.items():
        time = record["time_us"]
        shown = time <= STARTUP_WINDOW_US
        for number, current in enumerate(record["iout_ua"]):
            axes[0].plot(time[shown], current[shown], color=COLOURS.get(corner), linewidth=0.8,
                         label=corner if number == 0 else None)
        axes[1].plot(time[shown], record["idd_ua"][shown], color=COLOURS.get(corner),
                     linewidth=0.8, label=corner)
    for axis in axes:
        axis.axvline(STARTUP_CHECK_US, color="0.5", linestyle=":", linewidth=0.8)
        axis.set_xlabel("Time (us)")
        axis.set_xlim(0, STARTUP_WINDOW_US)
        axis.grid(True, alpha=0.3)
    axes[0].set_title("iout1 to iout4", fontsize=9)
    axes[0].set_ylabel("Output current (uA)")
    axes[1].set_title("Supply current, outputs included", fontsize=9)
    axes[1].set_ylabel("Supply current (uA)")
    axes[1].legend(fontsize=8)
    _finish(figure, "Start-up from a 10 us supply ramp",
            f"startup bench at {_corner_list(records)}, {note}, "
            f"check at {STARTUP_CHECK_US:g} us dotted")
    return figure


def draw_enable(plt, data):
    records, note = data
    figure, axis = _figure(plt)
    for corner, record in records.items():
        time = record["time_us"]
        shown = (time >= -2) & (time <= ENABLE_WINDOW_US)
        for number, current in enumerate(record["iout_ua"]):
            axis.plot(time[shown], current[shown], color=COLOURS.get(corner), linewidth=0.8,
                      label=corner if number == 0 else None)
    axis.set_xlabel("Time after en rises (us)")
    axis.set_ylabel("Output current (uA)")
    axis.set_xlim(-2, ENABLE_WINDOW_US)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    _finish(figure, "iout1 to iout4 after en rises, code 0",
            f"enable bench at {_corner_list(records)}, {note}, en low for 20 us after the supply")
    return figure


def draw_ripple(plt, data):
    curves, note = data
    figure, axis = _figure(plt)
    for corner, curve in curves.items():
        axis.loglog(curve["frequency"], curve["ripple_pct"], color=COLOURS.get(corner), label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output ripple (%/V of supply ripple)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    _finish(figure, "Output ripple per volt of supply ripple, worst output, code 0",
            f"psrr bench at {_corner_list(curves)}, {note}, outputs held at 0.9 V")
    return figure


def draw_loop(plt, data):
    gains, note = data
    figure, axes = _figure(plt, 2)
    for corner, gain in gains.items():
        colour = COLOURS.get(corner)
        axes[0].semilogx(gain["frequency"], gain["gain_db"], color=colour, label=corner)
        axes[1].semilogx(gain["frequency"], gain["phase_deg"], color=colour,
                         label=f"{corner}, margin {gain['margin_deg']:.1f} deg")
    axes[0].axhline(0, color="0.5", linewidth=0.8)
    axes[1].axhline(-180, color="0.5", linewidth=0.8)
    axes[0].set_ylabel("Loop gain (dB)")
    axes[1].set_ylabel("Phase (deg)")
    for axis in axes:
        axis.set_xlabel("Frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[1].legend(fontsize=7)
    _finish(figure, "OTA loop gain, Middlebrook voltage and current injection",
            f"loop bench at {_corner_list(gains)}, {note}")
    return figure


def draw_mismatch(plt, data):
    samples, note = data
    values = samples["values"]
    figure, axis = _figure(plt)
    bins = max(4, math.ceil(2 * values.size ** (1 / 3)))
    axis.hist(values, bins=bins, color=COLOURS["tt"], edgecolor="white")
    axis.set_xlabel("Mismatch of outputs 1 and 4 (%)")
    axis.set_ylabel("Samples")
    axis.grid(True, axis="y", alpha=0.3)
    _finish(figure, f"Output mismatch, mean {samples['mean']:.3f} %, "
                    f"sigma {samples['sigma']:.3f} % ({values.size} samples)",
            f"match bench at {MATCH_CORNER}, {values.size} mismatch samples, {note}")
    return figure


def draw_code_temperature(plt, data):
    sweeps, note = data
    figure, axis = _figure(plt)
    shades = plt.get_cmap("coolwarm")
    for number, (code, sweep) in enumerate(sweeps.items()):
        axis.plot(sweep["temp"], sweep["iout_ua"], marker=".", color=shades(number / max(1, len(sweeps) - 1)),
                  label=f"code {code:+d}")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Output current (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    _finish(figure, "Output current over temperature at five TC codes, mean of four outputs",
            f"tcode bench at {CODE_CORNER}, 25 C steps, {note}")
    return figure


def draw_code_slope(plt, data):
    slopes, note = data
    figure, axis = _figure(plt)
    for corner, table in slopes.items():
        axis.plot(table["code"], table["slope_ppm"], marker="o", markersize=3, color=COLOURS.get(corner),
                  label=corner)
    axis.set_xlabel("TC code")
    axis.set_ylabel("TC slope (ppm/C)")
    axis.set_xticks(list(measure.CODES))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    _finish(figure, "Least-squares TC slope over -40 to 85 C against the code",
            f"tcode bench at {_corner_list(slopes)}, {note}")
    return figure


DRAWINGS = {
    "code_temperature": draw_code_temperature,
    "code_slope": draw_code_slope,
    "iout_temperature": draw_iout_temperature,
    "skew": draw_skew,
    "line": draw_line,
    "startup": draw_startup,
    "enable": draw_enable,
    "ripple": draw_ripple,
    "loop": draw_loop,
    "mismatch": draw_mismatch,
}


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def draw(datasets, out):
    """Draw every plot to a temporary file, then rename them all together.

    A failure part way leaves the earlier plots in out untouched.
    """
    plt = _pyplot()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = {}
    try:
        for name, drawing in DRAWINGS.items():
            figure = drawing(plt, datasets[name])
            partial = out / f".{name}.png.partial"
            written[name] = partial
            figure.savefig(partial, format="png", dpi=DPI)
            plt.close(figure)
            if partial.stat().st_size == 0:
                raise PlotError(f"{partial}: empty file")
    except BaseException:
        for partial in written.values():
            partial.unlink(missing_ok=True)
        raise
    paths = []
    for name, partial in written.items():
        path = out / f"{name}.png"
        os.replace(partial, path)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.plots")
    parser.add_argument("--runs", required=True,
                        help="folder holding the corners, skew and match runs of signoff sim")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        datasets = collect(args.runs)
        paths = draw(datasets, args.out)
    except (PlotError, DataError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"{path}  {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
