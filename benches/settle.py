#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py - gain-4 step settling and OTA saturation margin
# ----------------------------------------------------------------------------
# One transient steps the output from -FS to +FS at each input CM, the +FS
# amplification phase held for 250 ns to give its final value. The OTA's
# devices are found by their nets in the simulated netlist, so the same bench
# serves the schematic and the extracted core.

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import settling  # noqa: E402
from waveform import WaveformError, read_wrdata, value_at  # noqa: E402

# ---- stimulus ---------------------------------------------------------------

INPUT_CMS = (0.85, 0.90, 0.95)
STEP_IN = 0.1           # V differential at the input, FS/2 at gain 4
PERIOD = 100e-9
PHASE = 47e-9           # 50 % to 50 %
PHI2_DELAY = 50e-9      # phi2 rise after phi1 rise
FIRST_RISE = 1e-9
EDGE = 0.2e-9
WARM_UP = 6             # periods at -FS: reset releases and gain 4 is adopted on the fifth edge
STEP_OUT = 0.8          # V differential at the converter, -FS to +FS
HOLD = 250e-9           # final value within 1e-5 % of the step of a longer hold
VOCM = 0.9              # V, the bench's output CM reference
CM_READ = 40e-9         # into the judged amplification phase
JUDGED_FROM = 3         # saturation read from this period on
INPUT_CHANGE = 60e-9    # into the period before, while phi2 holds the bottom plates


def schedule():
    """(phi1 rise, phi2 width, input CM, sign of the input, judged step) of every period.

    After the warm-up each input CM gets a -FS sample and then a +FS sample
    whose amplification phase is held, so one run covers the three CMs.
    """
    periods, rise = [], FIRST_RISE
    for index, cm in enumerate(INPUT_CMS):
        for _ in range(WARM_UP if index == 0 else 1):
            periods.append((rise, PHASE, cm, -1, False))
            rise += PERIOD
        periods.append((rise, HOLD, cm, +1, True))
        rise += PERIOD + HOLD - PHASE
    return periods


# ---- OTA devices by their nets ----------------------------------------------
# Nets are those of the flat core: a net inside the OTA is xota_NAME, as an
# extracted layout names it.

CORE = "hinro_core"
PREFIX = ["xpga", "xcore"]
ROLES = {
    "n_tail":    {"d": "xota_ntail", "s": "vss"},
    "n_input":   {"s": "xota_ntail", "g": ("inp", "inn")},
    "n_cascode": {"s": ("xota_cnp", "xota_cnn"), "d": ("outp", "outn")},
    "p_cascode": {"s": ("xota_plp", "xota_pln"), "d": ("outp", "outn")},
    "p_load":    {"d": ("xota_plp", "xota_pln"), "s": "vdd"},
    "p_input":   {"s": "xota_ptail", "d": ("xota_cnp", "xota_cnn")},
    "p_tail":    {"d": "xota_ptail", "s": "vdd"},
}


def ota_devices(netlist):
    devices = settling.flat_devices(settling.read_subcircuits(Path(netlist).read_text(errors="replace")), CORE)
    chosen = {}
    for role, want in ROLES.items():
        found = settling.find_devices(devices, want)
        if not found:
            raise WaveformError(f"no OTA device for the role {role} ({want}) in {netlist}")
        for path, _, model in found:
            chosen[settling.ngspice_name(PREFIX, path, model)] = role
    return chosen


# ---- deck -------------------------------------------------------------------

def clock(rise_times, widths, vdd, inverted=False, starts_high=False):
    """PWL points of a clock; starts_high holds the first pulse from time zero."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, high if starts_high else low)]
    for index, (rise, width) in enumerate(zip(rise_times, widths)):
        start = rise - EDGE / 2
        stop = rise + width - EDGE / 2
        if index or not starts_high:
            points += [(start, low), (start + EDGE, high)]
        points += [(stop, high), (stop + EDGE, low)]
    return " ".join(f"{time * 1e9:.4f}n {level:.4g}" for time, level in points)


def input_wave(periods, side):
    """Each period's level, set INPUT_CHANGE into the period before."""
    level = lambda cm, sign: cm + side * sign * STEP_IN / 2
    points = [(0.0, level(*periods[0][2:4]))]
    for (before, _, cm0, sign0, _), (_, _, cm, sign, _) in zip(periods, periods[1:]):
        change = before + INPUT_CHANGE
        points += [(change, level(cm0, sign0)), (change + 1e-9, level(cm, sign))]
    return " ".join(f"{time * 1e9:.4f}n {value:.4f}" for time, value in points)


def deck(periods, vdd, devices, t_end):
    rises1 = [period[0] for period in periods]
    rises2 = [rise + PHI2_DELAY for rise in rises1]
    widths2 = [period[1] for period in periods]
    vectors = [f"@{name}[{quantity}]" for name in devices for quantity in ("vds", "vdsat")]
    # phi1 is high from time zero, so the run starts from the operating point
    # of a long sampling phase, with the CMFB servo settled. From one with phi1
    # low, where cmc and the summing nodes float, some mismatch seeds took five
    # periods to bring the output CM back and put the tail in triode meanwhile.
    lines = [
        "* settle at every input CM",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'benches' / 'pga_supply.inc'}",
        f".include {ROOT / 'benches' / 'pga_load.inc'}",
        f"vphi1  phi1  0 pwl({clock(rises1, [PHASE] * len(rises1), vdd, starts_high=True)})",
        "rphi1  phi1  phi1_r 100",
        f"vphi2  phi2  0 pwl({clock(rises2, widths2, vdd)})",
        "rphi2  phi2  phi2_r 100",
        f"vphi2b phi2b 0 pwl({clock(rises2, widths2, vdd, inverted=True)})",
        "rphi2b phi2b phi2b_r 100",
        f"vinp   ips   0 pwl({input_wave(periods, +1)})",
        f"vinn   ins   0 pwl({input_wave(periods, -1)})",
        "rinp   ips   inp_r 1k",
        "rinn   ins   inn_r 1k",
        f"vg1    g1s   0 {vdd}",
        "vg0    g0s   0 0",
        f"vrst   rsts  0 pwl(0n 0 20n 0 21n {vdd})",
        "rg1    g1s   g1_r 1k",
        "rg0    g0s   g0_r 1k",
        "rrst   rsts  rstn_r 1k",
        # KLU gave the default solver's figures in two thirds of the time.
        ".options klu",
        f".tran 0.2n {t_end * 1e9:.1f}n",
        ".save v(phi1) v(phi2) v(cp) v(cn) v(outp) v(outn) " + " ".join(vectors),
        ".control",
        "run",
        "wrdata settle.txt v(phi1) v(phi2) v(cp) v(cn) v(outp) v(outn)",
    ]
    if vectors:
        lines.append("wrdata devices.txt " + " ".join(vectors))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- run and figures ---------------------------------------------------------

def run(vdd, devices, folder):
    """Worst settling error, least saturation margin and lowest output."""
    periods = schedule()
    t_end = periods[-1][0] + PHI2_DELAY + HOLD + 2e-9
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settle.sp").write_text(deck(periods, vdd, devices, t_end))
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=3600)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "Timestep too small" in text:
        raise WaveformError(f"ngspice failed; see {folder / 'ngspice.log'}")

    waves = read_wrdata(folder / "settle.txt", ["phi1", "phi2", "cp", "cn", "outp", "outn"], t_end - 1e-9)
    time = waves["time"]
    out = waves["cp"] - waves["cn"]
    starts = settling.phase_starts(time, waves["phi2"], vdd)
    if len(starts) != len(periods):
        raise WaveformError(f"{len(starts)} amplification phases, expected {len(periods)}")

    errors, lows = [], []
    for start, (_, width, cm, _, judged) in zip(starts, periods):
        if not judged:
            continue
        output_cm = settling.common_mode(time, waves["outp"], waves["outn"], start + CM_READ)
        print(f"output CM {output_cm:.5f} V, {(output_cm - VOCM) * 1e3:+.2f} mV from vocm, at input CM {cm:.2f} V,"
              f" {CM_READ * 1e9:.0f} ns into phi2 at {(start + CM_READ) * 1e9:.1f} ns")
        initial = value_at(time, out, start - 1e-9)
        final = value_at(time, out, start + width - 1e-9)
        if abs(final - initial) < 0.9 * STEP_OUT:
            raise WaveformError(f"the step at {start * 1e9:.0f} ns is {final - initial:.3f} V, not a gain-4 step of {STEP_OUT} V")
        errors.append(settling.settling_error_pct(time, out, start, final, initial))
        phase = (time >= start) & (time <= start + PHASE)
        lows.append(float(min(waves["outp"][phase].min(), waves["outn"][phase].min())))

    names = [f"{name}_{quantity}" for name in devices for quantity in ("vds", "vdsat")]
    params = read_wrdata(folder / "devices.txt", names, t_end - 1e-9)
    instants = [start + 40e-9 for start in starts[JUDGED_FROM:]]
    instants += [period[0] + PHASE - 0.5e-9 for period in periods[JUDGED_FROM:]]
    margins = []
    for name, role in devices.items():
        vds = [value_at(params["time"], params[f"{name}_vds"], when) for when in instants]
        vdsat = [value_at(params["time"], params[f"{name}_vdsat"], when) for when in instants]
        each = [settling.saturation_margin_mv([d], [s]) for d, s in zip(vds, vdsat)]
        least = min(range(len(each)), key=each.__getitem__)
        margins.append(each[least])
        print(f"margin {each[least]:8.2f} mV  {role:9s}  {name}  at {instants[least] * 1e9:.1f} ns")
    slewing(params, starts, periods, devices)
    return settling.worst(errors), settling.worst(margins, larger_is_worse=False), settling.worst(lows, larger_is_worse=False)


def slewing(params, starts, periods, devices):
    """Log each role's least margin in the first 40 ns of every judged phi2.

    Both pairs are steered while the output slews, so no row reads these
    instants (DR-7); the joined hold units move the summing nodes' CM there,
    which takes headroom from the tails, so the log shows it.
    """
    time = params["time"]
    for role in dict.fromkeys(devices.values()):
        least, where, name = None, None, None
        for device in (device for device, each in devices.items() if each == role):
            vds, vdsat = np.abs(params[f"{device}_vds"]), np.abs(params[f"{device}_vdsat"])
            for start, period in zip(starts, periods):
                window = (time >= start) & (time <= start + 40e-9)
                if not period[4] or not window.any():
                    continue
                margin = (vds[window] - vdsat[window]) * 1e3
                index = int(np.argmin(margin))
                if least is None or margin[index] < least:
                    least, where, name = float(margin[index]), float(time[window][index]), device
        if least is not None:
            print(f"slewing margin {least:8.2f} mV  {role:9s}  {name}  at {where * 1e9:.1f} ns")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        devices = ota_devices(os.environ["SIGNOFF_NETLIST"])
        error, margin, vout_min = run(vdd, devices, folder / "run")
    except (WaveformError, subprocess.TimeoutExpired, KeyError) as problem:
        print(f"settle.py: {problem}", file=sys.stderr)
        return 1
    print(f"err_pct = {error:.6g}")
    print(f"sat_margin_mv = {margin:.6g}")
    print(f"vout_min_v = {vout_min:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
