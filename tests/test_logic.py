# =============================================================================
# test_logic.py          controller bench logs read into figures
# =============================================================================

from pathlib import Path

import pytest

from kedri import logic

CASES = Path(__file__).parent / "cases" / "logic"


def _log(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Self-checking bench
# -----------------------------------------------------------------------------

def test_bench_counts_failures():
    assert logic.bench_failures(_log("bench_three_failures.log")) == (3, 21423)


def test_bench_clean():
    assert logic.bench_failures(_log("bench_clean.log")) == (0, 21423)


@pytest.mark.parametrize("case", ["bench_no_summary.log", "bench_two_summaries.log", "bench_missing_case.log",
                                  "bench_short_random.log", "bench_garbled.log"])
def test_bench_log_that_cannot_count_fails(case):
    with pytest.raises(logic.LogicError):
        logic.bench_failures(_log(case))


def test_bench_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_failures("")


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

def test_reset_counts_unknown_bits():
    assert logic.reset_unknown(_log("reset_five_unknown.log")) == (5, 42)


def test_reset_clean():
    assert logic.reset_unknown(_log("reset_clean.log")) == (0, 42)


@pytest.mark.parametrize("case", ["reset_no_samples.log", "reset_garbled.log"])
def test_reset_log_that_cannot_count_fails(case):
    with pytest.raises(logic.LogicError):
        logic.reset_unknown(_log(case))


# -----------------------------------------------------------------------------
# Simulator runs
# -----------------------------------------------------------------------------

def test_rtl_passes_both_benches(tmp_path):
    failures, cycles = logic.bench_failures(logic.simulate(logic.BENCH, tmp_path, "bench"))
    unknown, _ = logic.reset_unknown(logic.simulate(logic.RESET_BENCH, tmp_path, "reset"))
    assert (failures, unknown) == (0, 0)
    assert cycles >= logic.RANDOM_LEAST


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="not on PATH"):
        logic.simulate(logic.BENCH, tmp_path, "bench")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin undefined_task(); end\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(broken, tmp_path, "broken")
