# =============================================================================
# tcode.py          TC slope and output at each of the 16 codes
# =============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kedri import command, measure, skew
from kedri.post import OUTPUTS, check_settled
from kedri.spicedata import DataError, read_table

ROOT = Path(__file__).resolve().parent.parent
TC_DECK = ROOT / "benches" / "tc.sp"

# The least-squares slope of a smooth curve hardly depends on the grid: at
# tt, code 0 reads 4.75 ppm/C on a 25 C grid against 5.09 on the tc bench's
# 2.5 C grid, where the steps between codes are 35 to 53 ppm/C. So the 16
# codes run on a 25 C grid at a reltol of 1e-5 to stay short.
CODE_STEP = 25.0
CODE_OPTIONS = ("option reltol=1e-6", "option reltol=1e-5")

# The power-up check of each code, as of the tc bench, ends at 40 us, 30 us
# after the supply ramp, and reads its settled value over the last 10 us.
CODE_TRAN = "tran 200n 40u"
TNOM = 27.0


class CodeError(RuntimeError):
    pass


def code_deck(code, header_file, netlist):
    """The tc bench's deck at one code, on a 25 C grid."""
    body = skew.with_temperature_step(skew._bench_body(TC_DECK), CODE_STEP)
    if body.count(CODE_OPTIONS[0]) != 1:
        raise CodeError(f"{TC_DECK} sets '{CODE_OPTIONS[0]}' {body.count(CODE_OPTIONS[0])} times, expected once")
    body = body.replace(*CODE_OPTIONS)
    if body.count(CODE_TRAN) != 1:
        raise CodeError(f"{TC_DECK} runs '{CODE_TRAN}' {body.count(CODE_TRAN)} times, expected once")
    lines = [f"KEDRI output TC at code {code:+d}", f".include {header_file}", f".include {netlist}",
             f".include {ROOT / 'cells' / 'kedri.spice'}"]
    lines += [f".include {path}" for path in skew.HARNESS]
    lines += [f".param tcode={code}", body, ""]
    return "\n".join(lines)


def run_code(folder, code, header_file, netlist):
    run = folder / f"code_{code + 8:02d}"
    skew._run(run, code_deck(code, header_file, netlist))
    table = read_table(run / "tc.dat", ("temp-sweep",) + OUTPUTS)
    check_settled(run, table["temp-sweep"], table, "temp")
    return table


def workers():
    """Runs at once: half the cores, since signoff runs corners side by side."""
    return max(1, min(4, (os.cpu_count() or 2) // 2))


def sweep_codes(folder, header_text, netlist):
    header_file = folder / "header.spice"
    header_file.write_text(header_text)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {code: pool.submit(run_code, folder, code, header_file, netlist)
                   for code in measure.CODES}
        return {code: future.result() for code, future in futures.items()}


def figures(tables):
    """Figures of the tcode bench from each code's sweep, output by output."""
    temps = tables[0]["temp-sweep"]
    for code, table in tables.items():
        if not (table["temp-sweep"].shape == temps.shape and (table["temp-sweep"] == temps).all()):
            raise CodeError(f"code {code:+d} swept other temperatures")
    slopes = {name: {code: measure.slope_ppm(temps, tables[code][name], TNOM) for code in measure.CODES}
              for name in OUTPUTS}
    currents = {name: {code: measure.value_at(temps, tables[code][name], TNOM) for code in measure.CODES}
                for name in OUTPUTS}
    result = {"slope_low_ppm": [], "slope_high_ppm": [], "step_min_ppm": [], "step_max_ppm": [],
              "iout_spread_pct": []}
    for name in OUTPUTS:
        steps = measure.code_steps(slopes[name])
        result["slope_low_ppm"].append(slopes[name][-8])
        result["slope_high_ppm"].append(slopes[name][7])
        result["step_min_ppm"].append(min(steps))
        result["step_max_ppm"].append(max(steps))
        result["iout_spread_pct"].append(measure.code_spread_pct(currents[name]))
    return result, slopes, currents


def write_table(path, slopes, currents):
    """Mean slope and 27 C output of the four outputs, code by code."""
    lines = ["code slope_ppm iout27_ua"]
    for code in measure.CODES:
        slope = sum(slopes[name][code] for name in OUTPUTS) / len(OUTPUTS)
        current = sum(currents[name][code] for name in OUTPUTS) / len(OUTPUTS)
        lines.append(f"{code} {slope:.6g} {current * 1e6:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.tcode")
    parser.parse_args(argv)
    try:
        folder, header_text, netlist = command.bench_inputs()
        tables = sweep_codes(folder, header_text, netlist)
        result, slopes, currents = figures(tables)
        write_table(folder / "codes.dat", slopes, currents)
    except (command.InputError, CodeError, skew.SkewError, DataError, measure.MeasureError) as error:
        print(f"tcode: {error}", file=sys.stderr)
        return 1
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
