# =============================================================================
# test_xschem.py          xschem testbench netlist and the macro's pin order
# =============================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROJECT_FILES = ("xschem/run.sh", "xschem/xschemrc", "xschem/kedri.sym", "xschem/kedri_tb.sch",
                 "cells/kedri.spice")


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _subckt_ports(spice):
    for line in _logical_lines(spice.read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "kedri":
            return words[2:]
    raise AssertionError(f"no .subckt kedri line in {spice}")


def _kedri_instances(netlist):
    lines = [line.split() for line in _logical_lines(netlist.read_text())]
    return [words for words in lines if words and words[0].lower().startswith("x") and words[-1].lower() == "kedri"]


def _expected_nets(ports):
    return ["0" if port == "vss" else port for port in ports]


def _netlist(root, out, tmp_path, **environment):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home), **environment)
    return subprocess.run(["bash", str(root / "xschem" / "run.sh"), "--netlist-only", str(out)],
                          capture_output=True, text=True, env=env, timeout=300)


def _copy_project(tmp_path):
    root = tmp_path / "project"
    for name in PROJECT_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text((ROOT / name).read_text())
    return root


def _reorder_pins(symbol, order):
    lines = symbol.read_text().splitlines()
    slots = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    pins = order([lines[index] for index in slots])
    for number, slot in enumerate(slots):
        lines[slot] = pins[number] if number < len(pins) else None
    symbol.write_text("\n".join(line for line in lines if line is not None) + "\n")


def _swap(first, second):
    def order(pins):
        pins = list(pins)
        pins[first], pins[second] = pins[second], pins[first]
        return pins
    return order


# -----------------------------------------------------------------------------
# Testbench as drawn
# -----------------------------------------------------------------------------

def test_testbench_instantiates_kedri_in_port_order(tmp_path):
    result = _netlist(ROOT, tmp_path / "out", tmp_path)
    assert result.returncode == 0, result.stderr

    netlist = tmp_path / "out" / "kedri_tb.spice"
    instances = _kedri_instances(netlist)
    assert len(instances) == 1
    ports = _subckt_ports(ROOT / "cells" / "kedri.spice")
    assert len(ports) == 12
    assert instances[0][1:-1] == _expected_nets(ports)


def test_testbench_reads_kedri_and_its_leaves_from_cells(tmp_path):
    result = _netlist(ROOT, tmp_path / "out", tmp_path)
    assert result.returncode == 0, result.stderr

    text = (tmp_path / "out" / "kedri_tb.spice").read_text().lower()
    assert ".subckt kedri " not in text

    leaves = {line.split()[-1] for line in _logical_lines((ROOT / "cells" / "kedri.spice").read_text())
              if line[:1].lower() == "x"}
    included = {Path(line.split()[1]).stem for line in text.splitlines() if line.strip().startswith(".include")}
    assert included == leaves | {"kedri"}

    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert f".lib {kit} tt".lower() in text


# -----------------------------------------------------------------------------
# Faults that the check must catch
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [
    _swap(0, 1),
    _swap(3, 6),
    _swap(2, 7),
    lambda pins: pins[::-1],
], ids=["vdd_vss", "iout1_iout4", "vref_en", "reversed"])
def test_symbol_in_another_order_is_caught(tmp_path, order):
    root = _copy_project(tmp_path)
    _reorder_pins(root / "xschem" / "kedri.sym", order)

    result = _netlist(root, tmp_path / "out", tmp_path)
    assert result.returncode != 0
    assert "kedri is instantiated on" in result.stderr
    ports = _subckt_ports(root / "cells" / "kedri.spice")
    nets = _kedri_instances(tmp_path / "out" / "kedri_tb.spice")[0][1:-1]
    assert nets != _expected_nets(ports)


def test_port_order_is_read_from_the_subckt_line(tmp_path):
    root = _copy_project(tmp_path)
    spice = root / "cells" / "kedri.spice"
    lines = spice.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "kedri"]:
            words[9], words[10] = words[10], words[9]
            lines[number] = " ".join(words)
    spice.write_text("\n".join(lines) + "\n")
    assert _subckt_ports(spice)[7:9] == ["tc0", "en"]

    result = _netlist(root, tmp_path / "out", tmp_path)
    assert result.returncode != 0
    assert "kedri is instantiated on" in result.stderr


def test_symbol_missing_a_pin_is_caught(tmp_path):
    root = _copy_project(tmp_path)
    _reorder_pins(root / "xschem" / "kedri.sym", lambda pins: pins[:-1])

    result = _netlist(root, tmp_path / "out", tmp_path)
    assert result.returncode != 0


def test_symbol_that_writes_its_own_subckt_is_caught(tmp_path):
    root = _copy_project(tmp_path)
    symbol = root / "xschem" / "kedri.sym"
    symbol.write_text("".join(line for line in symbol.read_text().splitlines(keepends=True)
                              if not line.startswith("spice_sym_def=")))

    result = _netlist(root, tmp_path / "out", tmp_path)
    assert result.returncode != 0
    assert "defines a .subckt kedri of its own" in result.stderr


def test_missing_symbol_is_caught(tmp_path):
    root = _copy_project(tmp_path)
    (root / "xschem" / "kedri.sym").unlink()

    result = _netlist(root, tmp_path / "out", tmp_path)
    assert result.returncode != 0
    assert "Symbol not found" in result.stderr


# -----------------------------------------------------------------------------
# Inputs that leave nothing to check
# -----------------------------------------------------------------------------

def test_cells_without_the_subckt_line_fail(tmp_path):
    root = _copy_project(tmp_path)
    (root / "cells" / "kedri.spice").write_text("* no subcircuit here\n")

    result = _netlist(root, tmp_path / "out", tmp_path)
    assert result.returncode != 0
    assert "no .subckt kedri line" in result.stderr


def test_wrong_kit_fails(tmp_path):
    result = _netlist(ROOT, tmp_path / "out", tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "check PDK_ROOT" in result.stderr
    assert not (tmp_path / "out" / "kedri_tb.spice").exists()
