#!/usr/bin/env python3
"""Logic bench: temtoa_logic against the reference decode in Icarus, its reset test and a Verilator lint."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.temtoa.decode import COUNT_DELAY, STAMP_OFFSET  # noqa: E402
from tb.cases import CaseError, write_cases  # noqa: E402

RTL = ROOT / "rtl" / "temtoa_logic.sv"
COSIM = ROOT / "benches" / "frontend_cosim.sv"
TOOLS = ("iverilog", "vvp", "verilator")


class BenchError(Exception):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


# Icarus

def compile_bench(folder, top, sources, name):
    """A testbench built with the decode's count delay and offset; its warnings come back as failures."""
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-P", f"{top}.COUNT_DELAY={COUNT_DELAY}",
               "-P", f"{top}.STAMP_OFFSET={STAMP_OFFSET}", "-o", f"{name}.vvp"] + [str(path) for path in sources]
    result = run(command, folder, f"{name}_build.log")
    if result.returncode != 0:
        raise BenchError(f"iverilog could not build {top}: {result.stderr.strip()}")
    return [f"iverilog warning in {top}: {line}" for line in result.stderr.splitlines() if line.strip()]


def simulate(folder, name, extra=()):
    result = run(["vvp", "-n", f"{name}.vvp", *extra], folder, f"{name}.log")
    return read_run(name, result.returncode, result.stdout + result.stderr), result.stdout


def read_run(name, returncode, output):
    """Failure and unknown lines of one testbench run, checked against its own summary."""
    lines = output.splitlines()
    if returncode != 0 or f"{name}: done" not in lines:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise BenchError(f"{name} did not finish (exit {returncode}): {tail}")
    summary = None
    for line in lines:
        if match := re.fullmatch(rf"{name}: .*failures (\d+), unknown (\d+)", line):
            summary = int(match.group(1)), int(match.group(2))
    if summary is None:
        raise BenchError(f"{name} printed no summary")
    failed = [line for line in lines if line.startswith(f"{name}: FAIL ")]
    unknown = [line for line in lines if line.startswith(f"{name}: UNKNOWN ")]
    if (len(failed), len(unknown)) != summary:
        raise BenchError(f"{name} counts {summary[0]} failures and {summary[1]} unknowns but lists "
                         f"{len(failed)} and {len(unknown)}")
    return failed + unknown


def cosim_build(folder):
    """The frontend's d_cosim wrapper must still build cleanly around the logic."""
    result = run(["iverilog", "-g2012", "-Wall", "-o", "frontend_cosim.vvp", str(RTL), str(COSIM)],
                 folder, "frontend_cosim_build.log")
    problems = [f"frontend_cosim: {line}" for line in result.stderr.splitlines() if line.strip()]
    if result.returncode != 0 and not problems:
        problems.append(f"frontend_cosim: iverilog exit {result.returncode}")
    return problems


# Verilator

def lint(folder):
    """Verilator -Wall warnings on the RTL; a waiver must sit in the source with its reason."""
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "temtoa_logic", str(RTL)], folder,
                 "lint.log")
    output = (result.stdout + result.stderr).splitlines()
    warnings = [line for line in output if line.startswith("%Warning")]
    errors = [line for line in output if line.startswith("%Error") and
              not re.fullmatch(r"%Error: Exiting due to \d+ warning\(s\)", line)]
    if errors:
        raise BenchError(f"verilator failed: {errors[0]}")
    if result.returncode != 0 and not warnings:
        raise BenchError(f"verilator exit {result.returncode} without a warning")
    return [f"verilator: {line}" for line in warnings]


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found")
    folder = run_folder()

    count = write_cases(folder / "cases.txt")
    print(f"logic: {count} measurements in {folder / 'cases.txt'}", file=sys.stderr)

    problems = compile_bench(folder, "logic_tb", [RTL, ROOT / "tb" / "logic_tb.sv"], "logic_tb")
    problems += compile_bench(folder, "reset_tb", [RTL, ROOT / "tb" / "reset_tb.sv"], "reset_tb")
    problems += cosim_build(folder)

    failed, output = simulate(folder, "logic_tb", ["+cases=cases.txt"])
    problems += failed
    for line in output.splitlines():
        if line.startswith("logic_tb: ") and "_cal_" in line and "FAIL" not in line:
            print(line, file=sys.stderr)
    failed, _ = simulate(folder, "reset_tb")
    problems += failed
    problems += lint(folder)

    for problem in problems:
        print(f"logic: {problem}", file=sys.stderr)
    print(f"failures = {len(problems)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, CaseError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
