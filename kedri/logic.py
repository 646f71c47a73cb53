# =============================================================================
# logic.py          controller bench and reset test in Icarus
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kedri_ctrl.sv"
BENCH = ROOT / "benches" / "logic" / "kedri_ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "kedri_ctrl_reset_tb.sv"

# directed cases that the bench must report, and the random sequence's floor
CASES = ("reset", "enable", "load_while_on", "load_while_off", "load_while_settling",
         "en_drop_mid_count", "settle_zero", "count_20us_50mhz", "largest_count",
         "reset_while_on", "random")
RANDOM_LEAST = 10000

# A hung simulation is a failure, never a pass. Both benches end in well
# under a second.
SIMULATION_SECONDS = 300

BENCH_LINE = re.compile(r"^logic_bench cases=(\d+) cycles=(\d+) random=(\d+) failures=(\d+)$")
RESET_LINE = re.compile(r"^logic_reset samples=(\d+) unknown=(\d+)$")
CASE_LINE = re.compile(r"^case (\w+)$")


class LogicError(RuntimeError):
    pass


def _summary(text, pattern, what):
    found = [pattern.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogicError(f"{what}: {len(found)} summary lines, expected exactly one")
    return tuple(int(value) for value in found[0].groups())


def bench_failures(text):
    """Failures of the self-checking bench, from its printed log."""
    cases, cycles, random_cycles, failures = _summary(text, BENCH_LINE, "logic bench")
    ran = [match.group(1) for match in map(CASE_LINE.match, text.splitlines()) if match]
    missing = [name for name in CASES if name not in ran]
    if missing:
        raise LogicError(f"logic bench: cases not run: {', '.join(missing)}")
    if cases != len(ran):
        raise LogicError(f"logic bench: summary counts {cases} cases, the log names {len(ran)}")
    if random_cycles < RANDOM_LEAST:
        raise LogicError(f"logic bench: random sequence of {random_cycles} cycles, at least {RANDOM_LEAST} wanted")
    if cycles < random_cycles:
        raise LogicError(f"logic bench: {cycles} cycles checked, fewer than the random sequence")
    return failures, cycles


def reset_unknown(text):
    """Unknown output bits counted by the reset test, from its printed log."""
    samples, unknown = _summary(text, RESET_LINE, "reset test")
    if samples == 0:
        raise LogicError("reset test: no output was sampled")
    return unknown, samples


def _run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SIMULATION_SECONDS)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{' '.join(command)} did not finish in {SIMULATION_SECONDS} s") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def simulate(bench, folder, name):
    image = folder / f"{name}.vvp"
    _run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(bench), str(RTL)], folder, f"{name}_compile.log")
    return _run(["vvp", "-n", str(image)], folder, f"{name}.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures, cycles = bench_failures(simulate(BENCH, folder, "bench"))
        unknown, samples = reset_unknown(simulate(RESET_BENCH, folder, "reset"))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cycles = {cycles}")
    print(f"reset_unknown = {unknown}")
    print(f"reset_samples = {samples}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
