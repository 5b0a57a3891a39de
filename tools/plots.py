#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py - datasheet curves from the typical-corner runs
# ----------------------------------------------------------------------------
# Reads what `signoff run signoff/hinro.toml` leaves under build/signoff and
# writes small PNGs to doc/plots. Each plot names the run that made it.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
import settling  # noqa: E402
from waveform import read_wrdata, value_at  # noqa: E402

CORNER = "tt_025C_1v80"
VDD = 1.8
RUNS = ROOT / "build" / "signoff" / "hinro" / "spec"
PLOTS = ROOT / "doc" / "plots"


def settle_plot():
    folder = RUNS / "settle" / CORNER / "run"
    waves = read_wrdata(folder / "settle.txt", ["phi1", "phi2", "cp", "cn", "outp", "outn"])
    time, out = waves["time"], waves["cp"] - waves["cn"]
    starts = settling.phase_starts(time, waves["phi2"], VDD)
    periods = settle.schedule()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6))
    for start, (_, width, cm, _, judged) in zip(starts, periods):
        if not judged:
            continue
        final = value_at(time, out, start + width - 1e-9)
        inside = (time >= start - 5e-9) & (time <= start + 60e-9)
        upper.plot((time[inside] - start) * 1e9, out[inside], label=f"input CM {cm:.2f} V")
        error = np.abs(out[inside] - final) / settle.STEP_OUT * 100
        lower.semilogy((time[inside] - start) * 1e9, np.maximum(error, 1e-6), label=f"input CM {cm:.2f} V")
    upper.set_ylabel("converter input, differential (V)")
    upper.set_title(f"signoff run, settle bench, gain 4, -FS to +FS, schematic, {CORNER}")
    lower.axhline(0.1, color="k", linestyle="--", linewidth=0.8)
    lower.axvspan(40, 47, color="0.9")
    lower.set_xlabel("time from phi2 rise (ns)")
    lower.set_ylabel("error (% of step)")
    lower.set_ylim(1e-5, 200)
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "settle.png", dpi=90)


def loop_plot():
    folder = RUNS / "pm_diff" / CORNER
    waves = read_wrdata(folder / "loop.txt", ["magnitude", "phase"])
    frequency = waves["time"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.semilogx(frequency, waves["magnitude"])
    upper.axhline(0, color="k", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(f"signoff run, pm_diff bench, gain 1, converter load, schematic, {CORNER}")
    lower.semilogx(frequency, waves["phase"])
    lower.axhline(-180, color="k", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "loop.png", dpi=90)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    settle_plot()
    loop_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
