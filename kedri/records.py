# =============================================================================
# records.py          long model records over skew, supply, temperature
# =============================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from kedri import command, measure, model, skew
from kedri.post import OUTPUTS
from kedri.spicedata import DataError

SKEWS_PCT = tuple(range(-30, 31, 5))
SUPPLIES = (1.62, 1.80, 1.98)

# skew in %, supply in V
TRANSISTOR_POINTS = ((-30, 1.80), (-20, 1.80), (0, 1.62), (0, 1.98), (20, 1.80), (30, 1.80))

RECORD_COLUMNS = ("skew_pct", "vdd_v", "temp_c", "iout_ua")
SAMPLE_COLUMNS = ("skew_pct", "vdd_v", "temp_c", "model_ua", "transistor_ua", "difference_pct")


class RecordError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Corner variants
# -----------------------------------------------------------------------------

def with_supply(header_text, vdd):
    """Header text with its supply replaced."""
    text, count = re.subn(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", header_text, flags=re.M)
    if count != 1:
        raise RecordError(f"header sets vdd {count} times, expected once")
    return text


def sheet_factors(skew_pct):
    """Opposite skew: res_generic_po up by skew_pct and res_high_po down."""
    fraction = skew_pct / 100
    return {skew.GENERIC_SHEET: 1 + fraction, skew.HIGH_SHEET: 1 - fraction}


def mean_output(table):
    return sum(table[name] for name in OUTPUTS) / len(OUTPUTS)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(folder, header_text, netlist):
    model.check_osdi()
    fit_folder = folder / "fit"
    fit_folder.mkdir(parents=True, exist_ok=True)
    params, _ = model.fit_model(fit_folder, header_text, netlist)

    records = []
    for vdd in SUPPLIES:
        header_file = folder / f"header_{vdd:g}.spice"
        header_file.write_text(with_supply(header_text, vdd))
        for skew_pct in SKEWS_PCT:
            fraction = skew_pct / 100
            varied = dict(params, gen_skew=1 + fraction, high_skew=1 - fraction)
            table = model.model_sweep(folder, f"model_{skew_pct:+d}_{vdd:g}", header_file, varied)
            for temp, current in zip(table["temp-sweep"], mean_output(table)):
                records.append((skew_pct, vdd, float(temp), float(current) * 1e6))

    by_point = {(s, v, t): i for s, v, t, i in records}
    samples = []
    for skew_pct, vdd in TRANSISTOR_POINTS:
        name = f"transistors_{skew_pct:+d}_{vdd:g}"
        text = with_supply(header_text, vdd)
        if skew_pct:
            text = skew.skewed_header(text, folder, name, sheet_factors(skew_pct))
        header_file = folder / f"header_{name}.spice"
        header_file.write_text(text)
        table = model.output_sweep(folder, name, header_file, [netlist, model.ROOT / "cells" / "kedri.spice"])
        transistors = mean_output(table)
        for temp, current in zip(table["temp-sweep"], transistors):
            key = (skew_pct, vdd, float(temp))
            if key not in by_point:
                raise RecordError(f"no model record at {key}")
            modelled = by_point[key]
            samples.append((skew_pct, vdd, float(temp), modelled, float(current) * 1e6,
                            (modelled / (float(current) * 1e6) - 1) * 100))

    write_csv(folder / "records.csv", RECORD_COLUMNS, records)
    write_csv(folder / "samples.csv", SAMPLE_COLUMNS, samples)
    print(f"records_worst_difference_pct = {max(abs(row[-1]) for row in samples):.6g}")


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != columns:
        raise RecordError(f"{path}: header is not {','.join(columns)}")
    try:
        values = [[float(cell) for cell in row] for row in rows[1:] if row]
    except ValueError:
        raise RecordError(f"{path}: a cell is not a number") from None
    if not values or any(len(row) != len(columns) for row in values):
        raise RecordError(f"{path}: empty or ragged")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: NaN or infinity")
    return {name: table[:, index] for index, name in enumerate(columns)}


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def box_tcs(records):
    """Box TC of the model's output for every skew and supply, in ppm/C."""
    result = {}
    for skew_pct in sorted(set(records["skew_pct"])):
        for vdd in sorted(set(records["vdd_v"])):
            chosen = (records["skew_pct"] == skew_pct) & (records["vdd_v"] == vdd)
            temps = records["temp_c"][chosen]
            order = np.argsort(temps)
            result[skew_pct, vdd] = measure.box_tc_ppm(temps[order], records["iout_ua"][chosen][order])
    return result


def summary(records, samples):
    tcs = box_tcs(records)
    supplies = sorted(set(records["vdd_v"]))
    lines = ["# KEDRI model records", "",
             "Written by make records (kedri/records.py), with records.csv (the model's mean output",
             "current) and samples.csv (the points also run on transistors) beside it. The model is",
             "fitted at tt by the model bench's block runs, drawn blocks extracted. Every figure below",
             "comes from the model, except the transistor box TC and the differences of the second",
             "table, which come from the whole circuit on transistors at the same points.",
             "", "The box TC of the output over -40 to 85 C, for opposite sheet skew (res_generic_po up",
             "by the skew and res_high_po down by it) and supply, is given in the table below.", "",
             "| Skew (%) | " + " | ".join(f"{vdd:.2f} V (ppm/C)" for vdd in supplies) + " |",
             "| ---: | " + " | ".join("---:" for _ in supplies) + " |"]
    for skew_pct in sorted(set(records["skew_pct"])):
        lines.append(f"| {skew_pct:+.0f} | " + " | ".join(f"{tcs[skew_pct, vdd]:.1f}" for vdd in supplies) + " |")
    lines += ["", "The points that were also simulated on transistors, and the worst difference of the",
              "model from them over -40 to 85 C, are listed in the table below.", "",
              "| Skew (%) | Supply (V) | Worst difference (%) | Transistor box TC (ppm/C) | Model box TC (ppm/C) |",
              "| ---: | ---: | ---: | ---: | ---: |"]
    points = sorted(set(zip(samples["skew_pct"], samples["vdd_v"])))
    for skew_pct, vdd in points:
        chosen = (samples["skew_pct"] == skew_pct) & (samples["vdd_v"] == vdd)
        temps = samples["temp_c"][chosen]
        order = np.argsort(temps)
        worst = float(np.max(np.abs(samples["difference_pct"][chosen])))
        transistor_tc = measure.box_tc_ppm(temps[order], samples["transistor_ua"][chosen][order])
        lines.append(f"| {skew_pct:+.0f} | {vdd:.2f} | {worst:.3f} | {transistor_tc:.1f} | {tcs[skew_pct, vdd]:.1f} |")
    return "\n".join(lines) + "\n"


def plot(records, samples, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    tcs = box_tcs(records)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.5, 3.5), dpi=100)
    for vdd in sorted(set(records["vdd_v"])):
        skews = sorted(set(records["skew_pct"]))
        left.plot(skews, [tcs[s, vdd] for s in skews], marker=".", label=f"model, {vdd:.2f} V")
    for skew_pct, vdd in sorted(set(zip(samples["skew_pct"], samples["vdd_v"]))):
        chosen = (samples["skew_pct"] == skew_pct) & (samples["vdd_v"] == vdd)
        temps = samples["temp_c"][chosen]
        order = np.argsort(temps)
        value = measure.box_tc_ppm(temps[order], samples["transistor_ua"][chosen][order])
        left.plot([skew_pct], [value], "kx")
    left.plot([], [], "kx", label="transistors")
    left.set_xlabel("opposite sheet skew (%)")
    left.set_ylabel("box TC (ppm/C)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)

    for skew_pct in (-30, 0, 30):
        chosen = (records["skew_pct"] == skew_pct) & (records["vdd_v"] == 1.8)
        right.plot(records["temp_c"][chosen], records["iout_ua"][chosen], label=f"model, {skew_pct:+d} %")
    right.set_xlabel("temperature (C)")
    right.set_ylabel("output current (uA)")
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    figure.suptitle("make records: model fitted at tt, 1.80 V, transistor points marked", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.records")
    parser.add_argument("what", choices=("run", "report"))
    parser.add_argument("--runs", help="folder of records.csv and samples.csv (report)")
    parser.add_argument("--table", help="summary file to write (report)")
    parser.add_argument("--plot", help="PNG file to write (report)")
    args = parser.parse_args(argv)
    try:
        if args.what == "run":
            run(*command.bench_inputs())
        else:
            if not (args.runs and args.table and args.plot):
                print("records report: give --runs, --table and --plot", file=sys.stderr)
                return 2
            records = read_csv(Path(args.runs) / "records.csv", RECORD_COLUMNS)
            samples = read_csv(Path(args.runs) / "samples.csv", SAMPLE_COLUMNS)
            Path(args.table).write_text(summary(records, samples))
            plot(records, samples, args.plot)
    except (command.InputError, RecordError, model.ModelError, DataError, measure.MeasureError, skew.SkewError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
