#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py - recorded runs outside CI, written to doc
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/hinro_records.toml"
TARGET = ROOT / "doc" / "records.rst"

RUNS = [
    ("pm_sweep", "tt_025C_1v80", "rswitch=0.01,100,300,1000",
     "Differential loop at gain 1 with the converter switch as a resistor from a short to 1 kOhm (DR-2)."),
    ("pm_sweep", "ss_000C_1v71", "rswitch=0.01,100,300,1000",
     "The same sweep at the slow, cold corner."),
    ("cm_kick", "ff_000C_1v89", None,
     "A 20 mV common-mode kick on the outputs in phase 1 at the fast, cold corner (DR-5)."),
]
LINE = re.compile(r"^(\w+) (\S+)(?: (\w+=\S+))?: (.*)$")


def run(bench, corner, at):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if at:
        command += ["--at", at]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=7200)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    rows = []
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if match and match[1] == bench:
            figures = dict(pair.split("=") for pair in match[4].split(", "))
            rows.append((match[3] or "", figures))
    if not rows:
        raise RuntimeError(f"{' '.join(command)} printed no figures:\n{done.stdout}")
    return " ".join(command), rows


def table(rows):
    names = list(rows[0][1])
    head = ["condition"] * bool(rows[0][0]) + names
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + [[condition] * bool(condition) + [figures[name] for name in names] for condition, figures in rows]:
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def main():
    text = ["=================", "Hinro run records", "=================", "",
            "This file is written by tools/records.py (``make records``), which runs each",
            "bench below through the sign-off's simulation of the schematic. The runs take",
            "too long or are too narrow for CI, so their results are kept here.", ""]
    for number, (bench, corner, at, about) in enumerate(RUNS, 1):
        command, rows = run(bench, corner, at)
        title = f"{number}. {bench} at {corner}"
        text += [title, "=" * len(title), "", about, "The run was ``" + command + "``.", "", *table(rows), ""]
    TARGET.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
