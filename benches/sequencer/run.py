#!/usr/bin/env python3
"""Verilator testbench of the sequencer against ansca.calibrate, and its Icarus reset test."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / "sequencer.sv"]
BENCH = ROOT / "benches" / "sequencer" / "sequencer_tb.sv"
RESET_BENCH = ROOT / "benches" / "sequencer" / "sequencer_reset_tb.sv"
GENERATOR = ROOT / "tests" / "cases" / "sequencer_cases.py"
CASES = ROOT / "tests" / "cases"
TIMEOUT = 900


class BenchError(RuntimeError):
    pass


def run(command, log, cwd):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    with open(log, "w") as output:
        try:
            result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=output,
                                    stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]}: {error}") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {log}\n{text[-2000:]}")
    return text


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} lines of '{name} = N'")
    return int(found[0])


def fresh_cases(work):
    """Regenerate the cases and require the committed ones to match, so the bench never checks stale estimates."""
    generated = work / "cases"
    run([sys.executable, GENERATOR, "--out", generated], work / "generate.log", ROOT)
    names = sorted(path.name for path in generated.glob("sequencer_*.txt"))
    if not names:
        raise BenchError("the case generator wrote no cases")
    stale = [name for name in names if not (CASES / name).is_file()
             or (CASES / name).read_bytes() != (generated / name).read_bytes()]
    if stale:
        raise BenchError(f"committed cases differ from the generator's output: {', '.join(stale)}; "
                         f"run python3 tests/cases/sequencer_cases.py")
    return [CASES / name for name in names]


def verilator_bench(work, cases):
    build = work / "verilator"
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "sequencer_tb", "-Mdir", build, "-o", "sequencer_tb", *RTL, BENCH],
        work / "verilator.log", work)

    failures = 0
    for case in cases:
        text = run([build / "sequencer_tb", f"+case={case}"], work / f"{case.stem}.log", work)
        count = figure(text, "failures", case.name)
        print(f"{case.stem}: {count} failed checks")
        failures += count
    return failures


def icarus_reset(work):
    image = work / "reset.vvp"
    run(["iverilog", "-g2012", "-o", image, *RTL, RESET_BENCH], work / "iverilog.log", work)
    text = run(["vvp", "-n", image], work / "reset.log", work)
    return figure(text, "unknown_outputs", "the reset test")


def main():
    sys.dont_write_bytecode = True
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "sequencer" if signoff_dir else ROOT / "build" / "sequencer"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        failures = verilator_bench(work, fresh_cases(work))
        unknown = icarus_reset(work)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
