# =============================================================================
# compare.py          bench figures of two runs, side by side
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# largest move of a figure that is not a finding, by the ending of its name:
# a TC in ppm/C, a percentage, a charge in pC and a current in uA
BOUNDS = (("_ppm", "absolute", 1.0, "ppm/C"),
          ("_pct", "absolute", 0.1, "%"),
          ("_pc", "relative", 0.1, "%"),
          ("_ua", "relative", 0.1, "%"))


class CompareError(ValueError):
    pass


def read_figures(folder):
    """Every figure that a run folder's logs print, in order, by name."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise CompareError(f"{folder}: no run.log, post.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise CompareError(f"{log}: {name} = {text} is no number") from None
            figures.setdefault(name, []).append(value)
    if not figures:
        raise CompareError(f"{folder}: no figure printed")
    return figures


def bound(name):
    for ending, kind, limit, unit in BOUNDS:
        if name.endswith(ending):
            return kind, limit, unit
    return None


def change(name, first, second):
    """Largest change of a figure between two runs, and whether it is a finding.

    Values are paired in print order. A relative bound is taken against the
    first run's value.
    """
    if len(first) != len(second):
        raise CompareError(f"{name}: {len(first)} values against {len(second)}")
    worst = max(zip(first, second), key=lambda pair: abs(pair[1] - pair[0]))
    delta = worst[1] - worst[0]
    rule = bound(name)
    if rule is None:
        return delta, None
    kind, limit, _ = rule
    if kind == "relative":
        if worst[0] == 0:
            raise CompareError(f"{name}: relative change from zero")
        return delta, abs(delta / worst[0]) * 100 > limit
    return delta, abs(delta) > limit


def compare(first_root, second_root, benches, corners, skip=()):
    """Rows of (bench, corner, figure, first, second, change, finding).

    A figure named in skip is left out where only one run prints it.
    """
    rows = []
    for bench in benches:
        for corner in corners:
            first = read_figures(Path(first_root) / "spec" / bench / corner)
            second = read_figures(Path(second_root) / "spec" / bench / corner)
            missing = sorted((set(first) ^ set(second)) - set(skip))
            for name in sorted(set(first) & set(second)):
                delta, finding = change(name, first[name], second[name])
                rows.append((bench, corner, name, first[name], second[name], delta, finding))
            for name in missing:
                where = "second" if name in first else "first"
                raise CompareError(f"{bench} {corner}: {name} is missing from the {where} run")
    return rows


def _span(values):
    low, high = min(values), max(values)
    return f"{low:.6g}" if low == high else f"{low:.6g} to {high:.6g}"


def table(rows):
    lines = ["| Bench | Corner | Figure | Leaves | Macro | Largest change | Finding |",
             "|---|---|---|---|---|---|---|"]
    for bench, corner, name, first, second, delta, finding in rows:
        verdict = "no bound" if finding is None else ("yes" if finding else "no")
        lines.append(f"| {bench} | {corner} | {name} | {_span(first)} | {_span(second)} | {delta:+.3g} | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.compare")
    parser.add_argument("--leaves", type=Path, required=True, help="signoff sim output of the leaves")
    parser.add_argument("--macro", type=Path, required=True, help="signoff sim output of the macro")
    parser.add_argument("--benches", required=True, help="comma-separated bench names")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--skip", action="append", default=[], help="a figure that one run alone prints")
    parser.add_argument("--note", action="append", default=[], help="a line above the table")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.leaves, args.macro, args.benches.split(","), args.corners.split(","), args.skip)
    except (OSError, CompareError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    findings = [row for row in rows if row[6]]
    summary = (f"{len(findings)} of {len(rows)} figures moved by more than their bound "
               "(1 ppm/C for a TC, 0.1 % of a current or a charge, 0.1 points of a percentage).")
    args.out.write_text("\n".join(args.note + [summary, "", table(rows)]))
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
