# =============================================================================
# taps.py          nets that a bench taps, checked against its netlist
# =============================================================================

import re
from pathlib import Path


class TapError(ValueError):
    pass


# nodes of each element kind, by the leading letter of its name
NODE_COUNTS = {"m": 4, "q": 3, "d": 2, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2,
               "e": 4, "g": 4, "f": 2, "h": 2, "b": 2, "n": None}


def _logical_lines(text):
    """Netlist lines with continuations joined, comments and control dropped."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s;\s", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if line.startswith("+"):
            if not lines:
                raise TapError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _nodes(tokens):
    """Node names of one element line, and the subcircuit of an instance."""
    kind = tokens[0][0]
    plain = [token for token in tokens[1:] if "=" not in token]
    if kind == "x":
        if len(plain) < 2:
            raise TapError(f"instance {tokens[0]} names no subcircuit")
        return plain[:-1], plain[-1]
    if kind in ("e", "g") and len(plain) >= 3 and plain[2] in ("value", "vol", "cur", "poly", "table"):
        return plain[:2], None
    count = NODE_COUNTS.get(kind, 2)
    if count is None:
        return plain[:-1], None
    return plain[:count], None


def parse(text):
    """Subcircuits and the top level of a netlist.

    Each scope maps "ports" to its port list, "nets" to every node named on
    its element lines, and "instances" to the subcircuit of each instance.
    """
    scopes = {}
    top = {"ports": [], "nets": set(), "instances": {}}
    current = top
    for line in _logical_lines(text.lower()):
        tokens = line.split()
        word = tokens[0]
        if word == ".subckt":
            if current is not top:
                raise TapError(f"subcircuit {tokens[1]} opens inside another")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = {"ports": ports, "nets": set(ports), "instances": {}}
            scopes[tokens[1]] = current
        elif word == ".ends":
            if current is top:
                raise TapError(".ends outside a subcircuit")
            current = top
        elif word.startswith(".") or word in ("end",):
            continue
        else:
            nodes, subckt = _nodes(tokens)
            current["nets"].update(nodes)
            if subckt:
                current["instances"][word] = subckt
    if current is not top:
        raise TapError("a subcircuit is not closed")
    return top, scopes


def resolve(path, top, scopes):
    """True when a node path such as xdut.xmirror.mid1 names a net."""
    parts = path.lower().split(".")
    scope = top
    for instance in parts[:-1]:
        subckt = scope["instances"].get(instance)
        if subckt is None:
            return False
        scope = scopes.get(subckt)
        if scope is None:
            return False
    return parts[-1] in scope["nets"]


def tapped_nodes(top_text):
    """Every hierarchical node on the element lines of the deck's top level."""
    found = []
    current_depth = 0
    for line in _logical_lines(top_text.lower()):
        tokens = line.split()
        if tokens[0] == ".subckt":
            current_depth += 1
            continue
        if tokens[0] == ".ends":
            current_depth -= 1
            continue
        if current_depth or tokens[0].startswith("."):
            continue
        nodes, _ = _nodes(tokens)
        found += [node for node in nodes if "." in node]
    return found


def check_run(folder):
    """Every net that the run's deck taps must exist in the netlist it ran.

    signoff writes the deck as run.sp with the cells in cells.spice beside it.
    A tap of a missing net would only add a floating node, so it fails here.
    """
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise TapError(f"{deck}: no such file")
    texts = [deck.read_text()]
    for include in re.findall(r"^\.include\s+(\S+)", texts[0], re.M | re.I):
        path = Path(include.strip("'\""))
        path = path if path.is_absolute() else folder / path
        if path.name == "cells.spice":
            if not path.is_file():
                raise TapError(f"{path}: no such file")
            texts.append(path.read_text())
    top, scopes = parse("\n".join(texts))
    taps = tapped_nodes(texts[0])
    if not taps:
        raise TapError(f"{deck}: taps no inner net")
    missing = [node for node in taps if not resolve(node, top, scopes)]
    if missing:
        raise TapError(f"{deck}: no such net in the netlist: {', '.join(missing)}")
    return taps


# -----------------------------------------------------------------------------
# Flat tap map
# -----------------------------------------------------------------------------
# Extraction of the whole macro flattens every leaf, so a net x1/n of the
# top level's instance x1 becomes x1_n. The flat map is written from the
# hierarchical one, so that both benches tap the same nets.

FLAT_HEADER = """\
* =============================================================================
* taps_flat.spice          tap map for the flattened macro
* =============================================================================
* Written by python3 -m kedri.taps flat from benches/taps.spice. Edit that
* file and write this one again.
"""


def flat_node(node):
    """xdut.x1.x2.n as the flattened macro names it, xdut.x1_x2_n."""
    parts = node.split(".")
    if len(parts) <= 2:
        return node
    if any(not part for part in parts):
        raise TapError(f"garbled node {node}")
    return parts[0] + "." + "_".join(parts[1:])


def flatten(text):
    """The tap map with every hierarchical node flattened below the top instance.

    The map's own banner is replaced by the flat map's header, and every other
    line is kept, with its columns where they were.
    """
    lines = text.splitlines()
    start = 0
    while start < len(lines) and lines[start].startswith("*"):
        start += 1
    if start == 0:
        raise TapError("tap map has no banner")
    out = [FLAT_HEADER.rstrip("\n")]
    taps = 0
    for line in lines[start:]:
        if not line.strip() or line.startswith("*"):
            out.append(line)
            continue
        tokens = line.split()
        if not tokens[0].lower().startswith("e") or len(tokens) != 6:
            raise TapError(f"not a tap: {line}")
        node = tokens[3]
        start = line.index(" " + node + " ") + 1
        end = start + len(node)
        while end < len(line) and line[end] == " ":
            end += 1
        field = flat_node(node).ljust(end - start - 1) + " "
        out.append(line[:start] + field + line[end:])
        taps += 1
    if not taps:
        raise TapError("tap map holds no tap")
    return "\n".join(out) + "\n"


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m kedri.taps")
    parser.add_argument("command", choices=["flat"])
    parser.add_argument("--source", type=Path, default=Path("benches/taps.spice"))
    parser.add_argument("--out", type=Path, default=Path("benches/taps_flat.spice"))
    parser.add_argument("--check", action="store_true", help="fail if the written map differs")
    args = parser.parse_args(argv)
    try:
        text = flatten(args.source.read_text())
    except (OSError, TapError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    if args.check:
        if not args.out.is_file() or args.out.read_text() != text:
            print(f"taps: {args.out} is not the flat map of {args.source}", file=sys.stderr)
            return 1
        return 0
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
