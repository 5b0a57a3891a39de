#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py - datasheet curves from the typical-corner runs
# ----------------------------------------------------------------------------
# Reads what `signoff run signoff/hinro.toml` leaves under build/signoff and
# writes small PNGs to doc/plots. Each plot names the run that made it.

import argparse
import json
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
    upper.set_title(f"signoff run, settle bench, gain 4, -FS to +FS, extracted leaves, {CORNER}", fontsize=9)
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
    upper.set_title(f"signoff run, pm_diff bench, gain 1, converter load, extracted leaves, {CORNER}", fontsize=9)
    lower.semilogx(frequency, waves["phase"])
    lower.axhline(-180, color="k", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "loop.png", dpi=90)


# ============================================================================
# Model
# ============================================================================

MODEL_TITLE = "{run}, model bench, gain 4, extracted leaves, " + CORNER


def model_run(runs, name):
    global MODEL_TITLE
    MODEL_TITLE = MODEL_TITLE.format(run=name)
    return json.loads((runs / "model" / CORNER / "model" / "model.json").read_text())


def model_step_plot(run):
    step = run["step"]
    model_time, model = np.array(step["time"]), np.array(step["model"])
    tran_time, tran = np.array(step["tran_time"]), np.array(step["tran"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    upper.plot(tran_time * 1e9, tran, label="transistors")
    upper.plot(model_time * 1e9, model, "--", label="model")
    upper.set_ylabel("converter input, differential (V)")
    upper.set_title(MODEL_TITLE + ", input CM 0.9 V", fontsize=9)
    step_size = abs(step["tran_final"] - step["tran_initial"])
    lower.semilogy(tran_time * 1e9, np.maximum(np.abs(tran - step["tran_final"]) / step_size * 100, 1e-6),
                   label="transistors")
    lower.semilogy(model_time * 1e9, np.maximum(np.abs(model - step["final"]) / abs(step["final"] - step["held"]) * 100,
                                                1e-6), "--", label="model")
    lower.axhline(0.1, color="k", linestyle="--", linewidth=0.8)
    lower.axvspan(40, 47, color="0.9")
    lower.set_xlabel("time from phi2 rise (ns)")
    lower.set_ylabel("error (% of step)")
    lower.set_ylim(1e-6, 200)
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_settle.png", dpi=90)


def model_gain_plot(run):
    gain = run["gain"]
    figure, axes = plt.subplots(figsize=(7, 3.5))
    axes.plot(gain["swing"], 20 * np.log10(gain["model"]))
    axes.axhline(60, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("open-loop gain (dB)")
    axes.set_title(MODEL_TITLE + ", held-phi2 ramp", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_gain_swing.png", dpi=90)


def model_loop_plot(run):
    loop = run["loop"]
    frequency = np.array(loop["frequency"])
    simulated = np.array(loop["re"]) + 1j * np.array(loop["im"])
    model = np.array(loop["model_re"]) + 1j * np.array(loop["model_im"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.semilogx(frequency, 20 * np.log10(np.abs(simulated)), label="transistors, .ac")
    upper.semilogx(frequency, 20 * np.log10(np.abs(model)), "--", label="model, two poles")
    upper.axhline(0, color="k", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(MODEL_TITLE + ", loop gain in a held phi2", fontsize=9)
    lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(simulated))))
    lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(model))), "--")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylim(-270, 10)
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    upper.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_loop.png", dpi=90)


def model_noise_plot(run):
    noise = run["noise"]
    frequency = np.array(noise["frequency"])
    density = np.array(noise["output"]) / noise["closed_gain"]
    figure, axes = plt.subplots(figsize=(7, 3.5))
    axes.loglog(frequency, density * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/rtHz)")
    terms = ", ".join(f"{name} {value * 1e6:.0f}" for name, value in noise["terms"].items())
    axes.set_title(MODEL_TITLE + ", OTA in phi2 by .noise\n"
                   f"estimate {noise['total'] * 1e6:.0f} uV rms ({terms} uV)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_noise.png", dpi=90)


def model_sfdr_plot(run):
    spectrum = np.array(run["sfdr"]["spectrum"])
    bins = np.arange(len(spectrum))
    level = 10 * np.log10(np.maximum(spectrum, 1e-30) / spectrum.max())
    figure, axes = plt.subplots(figsize=(7, 3.5))
    axes.plot(bins * 10 / (2 * (len(spectrum) - 1)), level)
    axes.set_xlabel("frequency (MHz), 10 MS/s")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    axes.set_title(MODEL_TITLE + f", full-scale 0.996 MHz sine, SFDR {run['sfdr']['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_sfdr.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the typical-corner runs.")
    parser.add_argument("--model-runs", default=str(RUNS), help="spec folder of the run that holds the model bench")
    parser.add_argument("--model-run-name", default="signoff run", help="the run's name for the model plots' titles")
    args = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    settle_plot()
    loop_plot()
    run = model_run(Path(args.model_runs), args.model_run_name)
    model_step_plot(run)
    model_gain_plot(run)
    model_loop_plot(run)
    model_noise_plot(run)
    model_sfdr_plot(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
