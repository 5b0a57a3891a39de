#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py - Icarus run of the gain controller testbench
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "logic")
SOURCES = [os.path.join(ROOT, "rtl", "hinro_ctrl.sv"),
           os.path.join(ROOT, "benches", "hinro_ctrl_tb.sv")]
TOP = "hinro_ctrl_tb"
TIMEOUT = 600

CASES = ["reset_at_zero", "reset_release", "transitions", "near_edge", "skew",
         "glitch", "reset_mid_period", "random"]
REPORTS = 40

# ---- Bench output ----------------------------------------------------------

CASE = re.compile(r"^CASE (\w+)$")
DETAIL = re.compile(r"^(MISMATCH|UNKNOWN) -?\d+\.\d+ .+$")
TALLY = re.compile(r"^TALLY checks=(\d+) mismatches=(\d+) unknown=(\d+) edges=(\d+)$")
END = "END " + TOP


class BenchError(Exception):
    pass


def run(command, log):
    try:
        result = subprocess.run(command, cwd=WORK, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s")
    with open(os.path.join(WORK, log), "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    return result


def compile_bench():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in SOURCES:
        if not os.path.isfile(source):
            raise BenchError(f"{source} is missing")

    # The RTL carries no timescale, so that warning is the one left out.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale",
               "-o", TOP + ".vvp", "-s", TOP] + SOURCES
    result = run(command, "compile.log")
    if result.returncode != 0:
        raise BenchError("compilation failed, see build/logic/compile.log")

    # Icarus reports an ignored construct as "sorry" and still exits 0, so
    # any message fails the run.
    if result.stdout.strip() or result.stderr.strip():
        raise BenchError("the compiler printed warnings, see build/logic/compile.log")


def parse(text):
    lines = text.splitlines()
    if not lines or lines[-1] != END:
        raise BenchError("the simulation did not reach its end marker")

    cases, details, tallies = [], [], []
    for line in lines[:-1]:
        if CASE.match(line):
            cases.append(CASE.match(line).group(1))
        elif DETAIL.match(line):
            details.append(line)
        elif TALLY.match(line):
            tallies.append([int(value) for value in TALLY.match(line).groups()])
        else:
            raise BenchError(f"unparsed line in the simulation output: {line!r}")

    if cases != CASES:
        raise BenchError(f"cases run {cases}, expected {CASES}")
    if len(tallies) != 1:
        raise BenchError("the simulation printed no single tally")
    checks, mismatches, unknowns, edges = tallies[0]
    if checks == 0 or edges == 0:
        raise BenchError("the testbench checked nothing")
    if len(details) != min(mismatches + unknowns, REPORTS):
        raise BenchError("the reported faults do not match the tally")
    return mismatches, unknowns, details


def main():
    os.makedirs(WORK, exist_ok=True)
    try:
        compile_bench()
        result = run(["vvp", "-n", TOP + ".vvp"], "simulation.log")
        if result.returncode != 0:
            raise BenchError(f"vvp exited with {result.returncode}, "
                             f"see build/logic/simulation.log")
        mismatches, unknowns, details = parse(result.stdout.rstrip("\n"))
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1

    for line in details:
        print(line, file=sys.stderr)
    print(f"mismatches = {mismatches}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
