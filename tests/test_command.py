# =============================================================================
# test_command.py          inputs of the command benches
# =============================================================================

import pytest

from kedri import command


def _environment(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_bench_inputs_read_environment(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path)
    folder, header_text, netlist = command.bench_inputs()
    assert folder == (tmp_path / "run").resolve() and folder.is_dir()
    assert header_text == ".temp 27\n"
    assert netlist == (tmp_path / "cells.spice").resolve()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_inputs_fail_without_variable(monkeypatch, tmp_path, name):
    _environment(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(command.InputError):
        command.bench_inputs()


@pytest.mark.parametrize("missing", ["header.spice", "cells.spice"])
def test_bench_inputs_fail_without_file(monkeypatch, tmp_path, missing):
    _environment(monkeypatch, tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(command.InputError):
        command.bench_inputs()
