#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py - recorded runs outside CI, written to doc
# ----------------------------------------------------------------------------

import argparse
import json
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/hinro_records.toml"
SIGNOFF = "signoff/hinro.toml"
TARGET = ROOT / "doc" / "records.rst"
TABLE = ROOT / "doc" / "corners.rst"
LIMITS = ROOT / "signoff" / "hinro.limits.toml"
TIMEOUT = 7200          # seconds for one command

# Every transistor bench of the sign-off at its rows' corners, once on the
# schematic leaves and once on the drawn and extracted leaves; cp, which no row
# reads, and idd, whose row is at tt_025C_1v80 alone, at every sign-off
# corner.
CORNER_BENCHES = ["settle", "gain", "dcgain", "pm_diff", "pm_cmfb", "idd", "func", "startup", "cp", "model"]
SIGNOFF_CORNERS = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
CORNERS_OF = {"cp": ["--corner", ",".join(SIGNOFF_CORNERS)], "idd": ["--corner", ",".join(SIGNOFF_CORNERS)]}
MISMATCH_CORNER = "ss_000C_1v71"
NETLISTS = [("schematic", ["--schematic"]), ("extracted", [])]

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
    ("servo_kick", "tt_025C_1v80", None, 0,
     "The same kick at the typical corner."),
    ("servo_kick", "ss_085C_1v71", None, 0,
     "The same kick at the slow, hot corner."),
    ("servo_kick", "ss_085C_1v71_rclow", None, 0,
     "The same kick at the slow, hot corner with the kit's low resistor and capacitor corner."),
    ("servo_gain", "tt_025C_1v80", None, 0,
     "The CMFB servo's vcmb and the output CM after the gain code changes from 4 to 1 and back, clocked, at "
     "the typical corner (R-11)."),
    ("servo_gain", "ss_085C_1v71", None, 0,
     "The same code changes at the slow, hot corner."),
    ("servo_gain", "ff_000C_1v89", None, 0,
     "The same code changes at the fast, cold corner."),
    ("servo_gain", "ss_000C_1v71", None, 0,
     "The same code changes at the slow, cold corner."),
    ("servo_gain", "ss_085C_1v71_rclow", None, 0,
     "The same code changes at the slow, hot corner with the low resistor and capacitor corner."),
    ("settle", "ss_085C_1v71", None, 30,
     "Settling and saturation margin in 30 mismatch seeds at the slow, hot corner, outside the locked mismatch corner (R-1)."),
    ("settle", "ff_000C_1v89", None, 30,
     "The same 30 seeds at the fast, cold corner, where the servo's offset moves the output CM most (A-1)."),
    ("gm_recycling", "tt_025C_1v80", None, 0,
     "The OTA's Gm at gain 1 in a held phase 2, with the PMOS pair driven through Cc and with its gates at AC "
     "ground at the same bias."),
    ("gm_recycling", "ss_085C_1v71", None, 0,
     "The same two reads at the slow, hot corner."),
    ("gm_recycling", "ff_000C_1v89", None, 0,
     "The same two reads at the fast, cold corner."),
    ("gm_recycling", "ss_000C_1v71", None, 0,
     "The same two reads at the slow, cold corner."),
    ("gm_recycling", "ss_085C_1v71_rclow", None, 0,
     "The same two reads at the slow, hot corner with the low resistor and capacitor corner."),
    ("gain_open", "tt_025C_1v80", None, 0,
     "Gain and offset at gain 4 read 2 ns after phase 2 falls, with the converter switch open, and their shift "
     "from the read before it opens: what the converter's own sampling must cancel (R-3)."),
    ("gain_open", "ss_085C_1v71", None, 0,
     "The same read at the slow, hot corner."),
    ("gain_open", "ff_000C_1v89", None, 0,
     "The same read at the fast, cold corner."),
    ("gain_open", "ss_000C_1v71", None, 0,
     "The same read at the slow, cold corner."),
    ("gain_open", "ss_085C_1v71_rclow", None, 0,
     "The same read at the slow, hot corner with the low resistor and capacitor corner."),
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
    ("model", "model"),
]

RESULT = re.compile(r"^(\w+) (\S+)(?: (\w+=\S+))?: (.*)$")
MISMATCH = re.compile(r"^(\w+) (\S+) mismatch: (.*)$")
SPREAD = re.compile(r"^(\w+)=(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")
FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ROW = re.compile(r"^row (\w+), (.*?)(?: at \S+)?$")


# ---- signoff output -----------------------------------------------------------

def parse(text, bench, by_corner=False):
    """Figures, row verdicts and failures that `signoff sim` printed for one bench.

    Returns (runs, rows, failures): runs is [(condition, {name: value})], rows
    is [(row, verdict)], failures is [(condition, message)]. The condition is
    the swept setting; with by_corner it starts with the corner.
    """
    runs, rows, failures = [], [], []
    for line in text.splitlines():
        spread = MISMATCH.match(line)
        if spread and spread[1] == bench:
            condition = f"{spread[2]} mismatch" if by_corner else "mismatch"
            items = [SPREAD.match(item) for item in re.split(r", (?=\w+=)", spread[3])]
            if all(items):
                runs.append((condition, {match[1]: f"{match[2]} to {match[3]}" for match in items}))
            else:
                failures.append((condition, spread[3]))
            continue
        result = RESULT.match(line)
        if result and result[1] == bench:
            condition = " ".join(part for part in (result[2] * by_corner, result[3] or "") if part)
            items = result[4].split(", ")
            figures = [FIGURE.match(item) for item in items]
            if all(figures):
                runs.append((condition, {match[1]: match[2] for match in figures}))
            else:
                failures.append((condition, result[4]))
            continue
        row = ROW.match(line)
        if row:
            rows.append((row[1], row[2]))
    if not runs and not failures:
        raise ValueError(f"no result of the bench {bench} in the output")
    return runs, rows, failures


class Runner:
    """Runs signoff commands on threads, at most `cores` cores at a time, in the order given.

    Each command leaves KEY.log (its output) and KEY.json (command, seconds,
    cores) in the output folder. With reuse, those files stand in for the
    runs that left them, and only the others are run.
    """

    def __init__(self, cores, out, reuse=False):
        self.cores, self.out, self.reuse = cores, Path(out), reuse
        self.folder = ROOT / self.out
        self.folder.mkdir(parents=True, exist_ok=True)
        self.free = cores
        self.queue = []
        self.done = {}
        self.turn = threading.Condition()
        self.threads = []

    def add(self, key, arguments, cores):
        """Queue `signoff sim ARGUMENTS -j CORES --out FOLDER` under key."""
        cores = min(cores, self.cores)
        command = ["signoff", "sim"] + arguments + ["-j", str(cores), "--out", str(self.out / key)]
        if self.reuse and (self.folder / f"{key}.json").exists():
            run = json.loads((self.folder / f"{key}.json").read_text())
            self.done[key] = (run["command"], (self.folder / f"{key}.log").read_text(), run["seconds"], run["cores"])
            return
        self.queue.append(key)
        thread = threading.Thread(target=self._run, args=(key, command, cores))
        self.threads.append(thread)
        thread.start()

    def _run(self, key, command, cores):
        with self.turn:
            self.turn.wait_for(lambda: self.queue[0] == key and self.free >= cores)
            self.queue.pop(0)
            self.free -= cores
            self.turn.notify_all()
        start = time.monotonic()
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
            output = done.stdout + done.stderr
        except subprocess.TimeoutExpired:
            output = f"records.py: the command had not finished after {TIMEOUT} s"
        seconds = time.monotonic() - start
        (self.folder / f"{key}.log").write_text(output)
        (self.folder / f"{key}.json").write_text(json.dumps({"command": " ".join(command), "seconds": seconds,
                                                          "cores": cores}))
        with self.turn:
            self.free += cores
            self.done[key] = (" ".join(command), output, seconds, cores)
            self.turn.notify_all()

    def wait(self):
        for thread in self.threads:
            thread.join()
        return self.done


def results(done, key, bench, by_corner=False):
    """The command, its parsed output, seconds and cores; output with no result of the bench is a failure."""
    command, output, seconds, cores = done[key]
    try:
        parsed = parse(output, bench, by_corner)
    except ValueError as problem:
        parsed = ([], [], [("", f"{problem}: {output.strip()[:300]}")])
    return command, parsed, seconds, cores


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


def limits_of(path=LIMITS):
    """{(bench.figure, mismatch): (rows, bound)} of the locked rows, bound as text such as 'at most 0.1 %'.

    Rows that read one figure, such as function_tt and function, are named
    together; their bounds are the same.
    """
    found = {}
    for row in tomllib.loads(Path(path).read_text())["spec"]:
        bound = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        key = (row["figure"], "samples" in row)
        names = found[key][0] + ", " if key in found else ""
        found[key] = (names + row["name"], f"{bound} {row.get('unit', '')}".strip())
    return found


def corner_table(corner_runs, corners=SIGNOFF_CORNERS, limits=None):
    """Schematic / extracted figures of every bench at every corner, one row a figure.

    corner_runs maps (bench, netlist, condition) to {figure: value}; the
    mismatch runs are under the bench "mismatch" with the condition
    "CORNER mismatch" and figures of settle.
    """
    limits = limits_of() if limits is None else limits
    body = []
    for bench in ["mismatch"] + CORNER_BENCHES:
        mismatch = bench == "mismatch"
        names = []
        for (each, _, _), figures in corner_runs.items():
            if each == bench:
                names += [name for name in figures if name not in names]
        for name in names:
            figure = f"settle.{name}" if mismatch else f"{bench}.{name}"
            row, bound = limits.get((figure, mismatch), ("", ""))
            label = figure + (", 30 seeds" if mismatch else "") + (f" ({row})" if row else "")
            cells = []
            for corner in corners:
                condition = f"{corner} mismatch" if mismatch else corner
                values = [corner_runs.get((bench, netlist, condition), {}).get(name) for netlist, _ in NETLISTS]
                cells.append(" / ".join(short(value) for value in values) if any(values) else "")
            body.append([label, bound, *cells])
    return ([".. This table is written by tools/records.py (make records) from the runs",
             ".. of doc/records.rst section 1. Each cell is schematic / extracted.", ""]
            + list_table(["Figure", "Limit", *corners], body))


def short(value):
    """A printed figure to four significant digits; a spread 'a to b' each; a missing one as a dash."""
    if value is None:
        return "-"
    return " to ".join(f"{float(part):.4g}" for part in value.split(" to "))


# ---- main ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the recorded benches and write doc/records.rst.")
    parser.add_argument("--out", default="build/records", help="folder for the runs, relative to the project's root")
    parser.add_argument("--cores", type=int, default=7, help="cores for all runs together")
    parser.add_argument("--reuse", action="store_true", help="take the runs already in --out and run only the missing ones")
    args = parser.parse_args(argv)
    runner = Runner(args.cores, args.out, args.reuse)
    failed = []

    # The mismatch runs first, as they are the longest, with the one-core runs
    # beside them and the runs at every corner after.
    for netlist, flag in NETLISTS:
        runner.add(f"mismatch_{netlist}", [SIGNOFF, "settle", "--corner", MISMATCH_CORNER,
                                           "--samples", "30"] + flag, 3)
    for number, (bench, corner, at, samples, _) in enumerate(RUNS):
        arguments = [CONFIG, bench, "--corner", corner, "--samples", str(samples)]
        runner.add(f"run{number}_{bench}_{corner}", arguments + (["--at", at] if at else []), min(samples, 3) or 1)
    for corner, _ in CROSSINGS:
        for _, bench in CROSSING_BENCHES:
            runner.add(f"crossing_{bench}_{corner}", [CONFIG, bench, "--corner", corner, "--samples", "0"], 1)
    for bench in CORNER_BENCHES:
        for netlist, flag in NETLISTS:
            runner.add(f"{bench}_{netlist}", [SIGNOFF, bench, "--samples", "0"] + CORNERS_OF.get(bench, []) + flag, 4)
    done = runner.wait()
    times = []

    text = ["=================", "Hinro run records", "=================", "",
            "This file is written by tools/records.py (``make records``), which runs each",
            "bench below through the sign-off's simulation (``signoff sim``), several",
            f"commands at once on at most {args.cores} cores in all. Unless a run says",
            "otherwise, the OTA core, the sampling network and the clock generator are",
            "simulated as drawn and extracted (build/layout/CELL/CELL.mag, wiring",
            "capacitance) and the controller from its netlist. The runs take too long",
            "or are too narrow for CI, so",
            "their results are kept here. A run that failed is listed with its message.",
            "The sign-off's row lines read \"met on the schematic\" for every run here;",
            "the cells each run took from their netlists are those its last line names",
            "(\"Schematic of ...\"), and in the runs of the extracted leaves only",
            "hinro_ctrl is among them.", ""]

    corner_runs = {}
    text += section(f"1. Schematic and extracted leaves at the {len(SIGNOFF_CORNERS)} corners", "=")
    text += ["Each bench of the sign-off runs at its rows' corners twice: with the leaves'",
             "schematics (``--schematic``) and with the leaves extracted, as CI runs it; cp,",
             "which no row reads, and idd run at every sign-off corner. The",
             f"mismatch rows are 30 seeds of settle at {MISMATCH_CORNER}, each time on both",
             "netlists. Each table gives the figures the bench printed and what the",
             "sign-off found against the locked rows.", ""]
    for index, bench in enumerate(["mismatch"] + CORNER_BENCHES, 1):
        text += section(f"1.{index} {bench}", "-")
        for netlist, _ in NETLISTS:
            key = f"{bench}_{netlist}"
            command, (runs, rows, failures), seconds, cores = results(done, key, "settle" if bench == "mismatch"
                                                                     else bench, by_corner=True)
            times.append((bench, netlist, seconds, cores))
            for condition, figures in runs:
                corner_runs[(bench, netlist, condition)] = figures
            text += [f"{netlist.capitalize()}: ``{command}``, {seconds:.0f} s on {cores} cores.", ""]
            if runs:
                text += figure_table(runs) + [""]
            text += [f"- {row}: {verdict}" for row, verdict in rows] + [""]
            for condition, message in failures:
                text += [f"The run {condition or 'itself'} failed: {message}", ""]
                failed.append(command)

    for number, (bench, corner, at, samples, about) in enumerate(RUNS):
        command, (runs, rows, failures), seconds, cores = results(done, f"run{number}_{bench}_{corner}", bench)
        text += section(f"{number + 2}. {bench} at {corner}" + (f", {samples} seeds" if samples else ""), "=")
        text += [about, f"The run was ``{command}``, {seconds:.0f} s on {cores} cores.", ""]
        if runs:
            text += figure_table(runs) + [""]
        if samples:
            text += [f"- {row}: {verdict}" for row, verdict in rows] + [""]
        for condition, message in failures:
            text += [f"The run {condition or 'itself'} failed: {message}", ""]
            failed.append(command)

    number = len(RUNS) + 2
    text += section(f"{number}. Crossings", "=")
    text += ["Each block's shortest bench is run once at each crossing of the",
             "specification's ranges that the sign-off corners leave out. Each table",
             "gives the figures and what the sign-off found against the locked rows.", ""]
    for index, (corner, about) in enumerate(CROSSINGS, 1):
        text += section(f"{number}.{index} {corner}", "-")
        text += [about + " The runs were:", ""]
        body = []
        for block, bench in CROSSING_BENCHES:
            command, (runs, rows, failures), seconds, _ = results(done, f"crossing_{bench}_{corner}", bench)
            text.append(f"- ``{command}``, {seconds:.0f} s")
            figures = ", ".join(f"{name} {value}" for name, value in runs[0][1].items()) if runs else ""
            problems = "; ".join(f"failed: {message}" for _, message in failures)
            verdicts = "; ".join(f"{row} {verdict}" for row, verdict in rows) or "no locked row"
            body.append([block, bench, figures or problems, verdicts])
            if failures:
                failed.append(command)
        text += [""] + list_table(["Block", "Bench", "Figures", "Locked rows"], body) + [""]

    text += section(f"{number + 1}. Bench times", "=")
    text += ["Wall time of each bench of section 1 at its rows' corners, each corner or",
             "seed one ngspice process on one core, with other records runs sharing the",
             "machine. A time is that of the whole command, netlisting included.", ""]
    text += list_table(["Bench", "Netlist", "Seconds", "Cores"],
                       [[bench, netlist, f"{seconds:.0f}", str(cores)] for bench, netlist, seconds, cores in times])
    text.append("")

    TARGET.write_text("\n".join(text))
    TABLE.write_text("\n".join(corner_table(corner_runs)) + "\n")
    for command in failed:
        print(f"records.py: failed: {command}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
