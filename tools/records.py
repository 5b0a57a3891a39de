#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py - recorded runs outside CI, written to doc
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/hinro_records.toml"
TARGET = ROOT / "doc" / "records.rst"

RUNS = [
    ("pm_sweep", "tt_025C_1v80", "rswitch=0.01,100,300,1000", 0,
     "Differential loop at gain 1 with the converter switch as a resistor from a short to 1 kOhm (DR-2)."),
    ("pm_sweep", "ss_000C_1v71", "rswitch=0.01,100,300,1000", 0,
     "The same sweep at the slow, cold corner."),
    ("cm_kick", "ff_000C_1v89", None, 0,
     "A common-mode charge kick on the outputs in phase 1 at the fast, cold corner (DR-5)."),
    ("servo_kick", "ff_000C_1v89", None, 0,
     "A 20 fC kick on the CMFB servo's vcmb in a held phase 1, fast and cold: undershoot shows the servo loop's margin."),
    ("servo_kick", "ss_000C_1v71", None, 0,
     "The same kick at the slow, cold corner."),
    ("settle", "ss_085C_1v71", None, 30,
     "Settling and saturation margin in 30 mismatch seeds at the slow, hot corner, outside the locked mismatch corner (R-1)."),
    ("settle", "ff_000C_1v89", None, 30,
     "The same 30 seeds at the fast, cold corner, where the servo's offset moves the output CM most (A-1)."),
]

CROSSINGS = [
    ("ff_085C_1v71", "Fast devices, hot, low supply, low passives."),
    ("ss_000C_1v71_rclow", "Slow devices, cold, low supply, low passives."),
    ("ff_000C_1v89_rchigh", "Fast devices, cold, high supply, high passives."),
]
CROSSING_BENCHES = [
    ("core", "dcgain"),
    ("core", "pm_cmfb"),
    ("loop", "pm_diff"),
    ("sampling network and clocks", "gain"),
    ("whole amplifier", "func"),
]

RESULT = re.compile(r"^(\w+) (\S+)(?: (\w+=\S+))?: (.*)$")
MISMATCH = re.compile(r"^(\w+) (\S+) mismatch: (.*)$")
SPREAD = re.compile(r"^(\w+)=(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")
FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ROW = re.compile(r"^row (\w+), (.*?)(?: at \S+)?$")


# ---- signoff output -----------------------------------------------------------

def parse(text, bench):
    """Figures, row verdicts and failures that `signoff sim` printed for one bench.

    Returns (runs, rows, failures): runs is [(condition, {name: value})], rows
    is [(row, verdict)], failures is [(condition, message)].
    """
    runs, rows, failures = [], [], []
    for line in text.splitlines():
        spread = MISMATCH.match(line)
        if spread and spread[1] == bench:
            items = [SPREAD.match(item) for item in re.split(r", (?=\w+=)", spread[3])]
            if all(items):
                runs.append(("mismatch", {match[1]: f"{match[2]} to {match[3]}" for match in items}))
            else:
                failures.append(("mismatch", spread[3]))
            continue
        result = RESULT.match(line)
        if result and result[1] == bench:
            items = result[4].split(", ")
            figures = [FIGURE.match(item) for item in items]
            if all(figures):
                runs.append((result[3] or "", {match[1]: match[2] for match in figures}))
            else:
                failures.append((result[3] or "", result[4]))
            continue
        row = ROW.match(line)
        if row:
            rows.append((row[1], row[2]))
    if not runs and not failures:
        raise ValueError(f"no result of the bench {bench} in the output")
    return runs, rows, failures


def run(bench, corner, at, out, samples=0):
    """The command as typed and what it printed."""
    folder = Path(out) / f"{bench}_{corner}_{samples}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(min(samples, 4) or 1), "--out", str(folder)]
    if at:
        command += ["--at", at]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=7200)
    return " ".join(command), done.stdout + done.stderr


def results(bench, corner, at, out, samples=0):
    """The command and its parsed output; output with no result of the bench is a failure."""
    command, output = run(bench, corner, at, out, samples)
    try:
        return command, parse(output, bench)
    except ValueError as problem:
        return command, ([], [], [("", f"{problem}: {output.strip()[:300]}")])


# ---- reStructuredText ---------------------------------------------------------

def list_table(head, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + body:
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def figure_table(runs):
    names = list(runs[0][1])
    conditioned = bool(runs[0][0])
    head = ["condition"] * conditioned + names
    body = [[condition] * conditioned + [figures.get(name, "") for name in names] for condition, figures in runs]
    return list_table(head, body)


def section(title, character):
    return [title, character * len(title), ""]


# ---- main ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the recorded benches and write doc/records.rst.")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"), help="folder for the runs")
    args = parser.parse_args(argv)
    failed = []

    text = ["=================", "Hinro run records", "=================", "",
            "This file is written by tools/records.py (``make records``), which runs each",
            "bench below through the sign-off's simulation of the schematic. The runs take",
            "too long or are too narrow for CI, so their results are kept here. Every",
            "figure is from the schematic.", ""]

    for number, (bench, corner, at, samples, about) in enumerate(RUNS, 1):
        command, (runs, rows, failures) = results(bench, corner, at, args.out, samples)
        text += section(f"{number}. {bench} at {corner}" + (f", {samples} seeds" if samples else ""), "=")
        text += [about, "The run was ``" + command + "``.", ""]
        if runs:
            text += figure_table(runs) + [""]
        if samples:
            text += [f"- {row}: {verdict}" for row, verdict in rows] + [""]
        for condition, message in failures:
            text += [f"The run {condition or 'itself'} failed: {message}", ""]
            failed.append(command)

    number = len(RUNS) + 1
    text += section(f"{number}. Crossings", "=")
    text += ["Each block's shortest bench is run once at each crossing of the",
             "specification's ranges that the four sign-off corners leave out. Each table",
             "gives the figures and what the sign-off found against the locked rows. A run",
             "that failed is listed with its message.", ""]
    for index, (corner, about) in enumerate(CROSSINGS, 1):
        text += section(f"{number}.{index} {corner}", "-")
        text += [about + " The runs were:", ""]
        body = []
        for block, bench in CROSSING_BENCHES:
            command, (runs, rows, failures) = results(bench, corner, None, args.out)
            text.append(f"- ``{command}``")
            figures = ", ".join(f"{name} {value}" for name, value in runs[0][1].items()) if runs else ""
            problems = "; ".join(f"failed: {message}" for _, message in failures)
            verdicts = "; ".join(f"{row} {verdict}" for row, verdict in rows) or "no locked row"
            body.append([block, bench, figures or problems, verdicts])
            if failures:
                failed.append(command)
        text += [""] + list_table(["Block", "Bench", "Figures", "Locked rows"], body) + [""]

    TARGET.write_text("\n".join(text))
    for command in failed:
        print(f"records.py: failed: {command}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
