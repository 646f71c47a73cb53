# =============================================================================
# skew.py          opposite sheet-skew runs of the composite resistor
# =============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kedri import command, measure
from kedri.post import check_settled
from kedri.spicedata import DataError, read_table

ROOT = Path(__file__).resolve().parent.parent

HIGH_SHEET = "sw_sky130_fd_pr__res_high_po_rs"
GENERIC_SHEET = "sw_rp1"
SKEW = 0.20

# generic poly up and high poly down, and the reverse
DIRECTIONS = {
    "generic_up": {GENERIC_SHEET: 1 + SKEW, HIGH_SHEET: 1 - SKEW},
    "generic_down": {GENERIC_SHEET: 1 - SKEW, HIGH_SHEET: 1 + SKEW},
}

OUTPUTS = ("iout1", "iout2", "iout3", "iout4")

# bench loads and the TC code at 0, included by absolute path
HARNESS = (ROOT / "benches" / "harness.spice", ROOT / "benches" / "code.spice", ROOT / "benches" / "en.spice")


class SkewError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Skewed kit parameters
# -----------------------------------------------------------------------------

def scale_sheets(text, factors):
    """Scale each named sheet parameter inside its braces.

    The kit defines these with GAUSS(), so a later .param would be ignored.
    The corner's own offset stays inside the product.
    """
    out = text
    for name, factor in factors.items():
        pattern = re.compile(r"^(\.param\s+" + re.escape(name) + r"\s*=\s*)\{([^}]*)\}", re.M)
        out, count = pattern.subn(lambda m: f"{m.group(1)}{{({m.group(2)})*{factor:.6g}}}", out)
        if count != 1:
            raise SkewError(f"parameter {name} found {count} times, expected once")
    return out


def skewed_header(header_text, folder, direction, factors=None):
    """Header text with the resistor parameter file replaced by a skewed copy.

    The sheets take the factors of the named direction unless factors are given.
    """
    pattern = re.compile(r"^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", re.M)
    found = pattern.findall(header_text)
    if len(found) != 1:
        raise SkewError(f"header includes {len(found)} resistor parameter files, expected one")
    source = Path(found[0])
    if not source.is_file():
        raise SkewError(f"{source}: no such file")
    copy = Path(folder) / f"{source.stem}_{direction}.spice"
    copy.write_text(scale_sheets(source.read_text(), factors or DIRECTIONS[direction]))
    return pattern.sub(lambda m: f".include {copy}", header_text)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

TC_SWEEP = "dc temp -40 85 2.5"


def with_temperature_step(body, step):
    """The tc deck's body with its temperature sweep in other steps."""
    if body.count(TC_SWEEP) != 1:
        raise SkewError(f"the tc deck holds '{TC_SWEEP}' {body.count(TC_SWEEP)} times, expected once")
    return body.replace(TC_SWEEP, f"dc temp -40 85 {step:g}")


def _bench_body(deck):
    """A bench deck without its title and its includes of the project's cells."""
    lines = Path(deck).read_text().splitlines()[1:]
    return "\n".join(line for line in lines
                     if not re.match(r"^\.include\s+(cells|benches)/", line))


def _run(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "spice" / "spiceinit", folder / ".spiceinit")
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise SkewError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SkewError(f"{deck}: ngspice ran past 900 s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)", result.stdout + result.stderr, re.M):
        raise SkewError(f"{deck}: ngspice failed, see {folder / 'run.log'}")


def _header_texts(header, folder):
    texts = {"nominal": header}
    for direction in DIRECTIONS:
        texts[direction] = skewed_header(header, folder, direction)
    return texts


def _sweep(folder, netlist, variant, top_file, direction, header_text, body):
    """One tc sweep of the circuit under one set of sheets.

    top_file is the top level to include, or None where the netlist holds it.
    """
    run = folder / f"{variant}_{direction}"
    header_file = run / "header.spice"
    run.mkdir(parents=True, exist_ok=True)
    header_file.write_text(header_text)
    tops = [f".include {top_file}"] if top_file else []
    _run(run, "\n".join([f"KEDRI output TC, {variant}, {direction}",
                         f".include {header_file}", f".include {netlist}"] + tops
                        + [f".include {path}" for path in HARNESS] + [body, ""]))
    table = read_table(run / "tc.dat", ("temp-sweep",) + OUTPUTS)
    check_settled(run, table["temp-sweep"], table, "temp")
    return table


def _print_changes(figure, sweeps, directions):
    """TC change of the summed outputs in each skew direction, slope and box."""
    temps = sweeps["nominal"]["temp-sweep"]
    if not all((sweeps[d]["temp-sweep"] == temps).all() for d in directions):
        raise SkewError("sweeps differ in their temperatures")
    total = {d: sum(sweeps[d][name] for name in OUTPUTS) for d in directions}
    changes = measure.skew_changes(temps, total["nominal"], {d: total[d] for d in DIRECTIONS})
    for direction in DIRECTIONS:
        slope, box = changes[direction]
        print(f"{figure} = {slope:.6g}")
        print(f"{figure} = {box:.6g}")


def circuit(folder, header, netlist):
    """Output TC of the whole circuit, nominal and skewed, composite and series pair."""
    top = (ROOT / "cells" / "kedri.spice").read_text()
    series_top = folder / "kedri_series_top.spice"
    swapped, count = re.subn(r"\bkedri_rcomp\b", "kedri_rseries", top)
    if count != 2:
        raise SkewError(f"top level holds {count} composites, expected two")
    series_top.write_text(swapped)

    body = _bench_body(ROOT / "benches" / "tc.sp")
    headers = _header_texts(header, folder)

    # six independent sweeps, three at a time beside the other benches
    with ThreadPoolExecutor(max_workers=3) as pool:
        pending = {(variant, direction): pool.submit(_sweep, folder, netlist, variant, top_file,
                                                     direction, text, body)
                   for variant, top_file in (("rcomp", ROOT / "cells" / "kedri.spice"), ("series", series_top))
                   for direction, text in headers.items()}
        sweeps = {key: future.result() for key, future in pending.items()}

    for variant, figure in (("rcomp", "dtc_ppm"), ("series", "dtc_series_ppm")):
        _print_changes(figure, {d: sweeps[variant, d] for d in headers}, headers)


def macro(folder, header, netlist):
    """Output TC of the whole extracted macro, nominal and skewed.

    The macro's netlist holds its top level, and its composites cannot be
    swapped for the series pair, so only the composite is swept.
    """
    if not re.search(r"^\.subckt\s+kedri\s", Path(netlist).read_text(), re.M | re.I):
        raise SkewError(f"{netlist} holds no subcircuit kedri")
    body = _bench_body(ROOT / "benches" / "tc.sp")
    headers = _header_texts(header, folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        pending = {direction: pool.submit(_sweep, folder, netlist, "macro", None, direction, text, body)
                   for direction, text in headers.items()}
        sweeps = {direction: future.result() for direction, future in pending.items()}
    _print_changes("dtc_ppm", sweeps, headers)


def resistor(folder, header, netlist):
    """TC change of each resistor alone, and the composite against the series pair."""
    headers = _header_texts(header, folder)
    slopes = {}
    for cell in ("kedri_rcomp", "kedri_rseries"):
        sweeps = {}
        for direction, text in headers.items():
            run = folder / f"{cell}_{direction}"
            header_file = run / "header.spice"
            run.mkdir(parents=True, exist_ok=True)
            header_file.write_text(text)
            _run(run, "\n".join([
                f"{cell} alone, {direction}",
                f".include {header_file}", f".include {netlist}",
                "vbias top 0 0.45",
                f"xres top 0 0 {cell}",
                ".options reltol=1e-7",
                ".control",
                "set wr_singlescale", "set wr_vecnames",
                "dc temp -40 85 2.5",
                "let resistance = -v(top)/vbias#branch",
                "wrdata resistor.dat resistance",
                ".endc", ".end", ""]))
            sweeps[direction] = read_table(run / "resistor.dat", ("temp-sweep", "resistance"))
        temps = sweeps["nominal"]["temp-sweep"]
        changes = measure.skew_changes(
            temps, sweeps["nominal"]["resistance"],
            {d: sweeps[d]["resistance"] for d in DIRECTIONS})
        slopes[cell] = {d: changes[d][0] for d in DIRECTIONS}
        label = "rcomp" if cell == "kedri_rcomp" else "rseries"
        print(f"tc_{label}_ppm = {measure.slope_ppm(temps, sweeps['nominal']['resistance']):.6g}")
        for direction in DIRECTIONS:
            print(f"dtc_{label}_ppm = {changes[direction][0]:.6g}")
    print(f"rcomp_skew_ratio = {measure.worst_ratio(slopes['kedri_rcomp'], slopes['kedri_rseries']):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.skew")
    parser.add_argument("what", choices=("circuit", "macro", "resistor"))
    args = parser.parse_args(argv)
    try:
        folder, header_text, netlist = command.bench_inputs()
        {"circuit": circuit, "macro": macro, "resistor": resistor}[args.what](folder, header_text, netlist)
    except (command.InputError, SkewError, DataError, measure.MeasureError) as error:
        print(f"skew {args.what}: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
