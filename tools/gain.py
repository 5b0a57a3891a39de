#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain.py - sampled gain, offset and function error
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveform import WaveformError, crossings, read_wrdata, value_at  # noqa: E402

FULL_SCALE = 0.8        # V, differential peak to peak at the converter
READ_EARLY = 0.2e-9     # s before phi2's 50 % fall, as its edge begins
READ_OPEN = 2e-9        # s after phi2's 50 % fall, the converter switch open
OPEN_LEVEL = 0.1        # of the supply, the highest phi2 at an open read
GAIN_CODES = {(0, 0): 1, (0, 1): 2, (1, 0): 4, (1, 1): 4}


# ---- sampling instants ------------------------------------------------------

def periods(waves, vdd):
    """(phi1 rise, phi1 fall, phi2 fall) of every whole period in the run.

    The output is read on the converter capacitor as phi2 begins to fall,
    while the converter switch is still closed. The charge that the switch
    injects as it opens belongs to the converter, whose own sampling must
    cancel it, and is left out of the amplifier's figures. gain_open reads
    it again once the switch has opened, to record what that charge does.
    """
    half = vdd / 2
    rise1 = crossings(waves["time"], waves["phi1"], half, rising=True)
    fall1 = crossings(waves["time"], waves["phi1"], half, rising=False)
    fall2 = crossings(waves["time"], waves["phi2"], half, rising=False)
    found = []
    for start in rise1:
        after1 = fall1[fall1 > start]
        after2 = fall2[fall2 > start]
        if len(after1) and len(after2):
            found.append((start, after1[0], after2[0]))
    if not found:
        raise WaveformError("no whole clock period in the run")
    return found


def samples(waves, vdd, gate_open=False):
    """(input at the end of sampling, output at the end of amplification) per period, differential.

    With gate_open the output is read READ_OPEN after phi2's fall, and
    phi2 must have fallen below OPEN_LEVEL of the supply by then.
    """
    time = waves["time"]
    pairs = []
    for _, sample_end, amplify_end in periods(waves, vdd):
        vin = value_at(time, waves["ip"], sample_end) - value_at(time, waves["in"], sample_end)
        read = amplify_end + READ_OPEN if gate_open else amplify_end - READ_EARLY
        if gate_open and value_at(time, waves["phi2"], read) > OPEN_LEVEL * vdd:
            raise WaveformError(f"phi2 is still above {OPEN_LEVEL:g} of the supply at {read:.4g} s")
        vout = value_at(time, waves["cp"], read) - value_at(time, waves["cn"], read)
        pairs.append((vin, vout))
    return pairs


# ---- gain bench -------------------------------------------------------------

def gain_figures(pairs, nominal):
    """Gain from the last positive and the last negative sample, its error and the output offset."""
    positive = [pair for pair in pairs if pair[0] > 0]
    negative = [pair for pair in pairs if pair[0] < 0]
    if not positive or not negative:
        raise WaveformError("the gain needs a positive and a negative input sample")
    (vin_p, vout_p), (vin_n, vout_n) = positive[-1], negative[-1]
    gain = (vout_p - vout_n) / (vin_p - vin_n)
    return {"gain": gain, "err_pct": abs(gain / nominal - 1) * 100, "offset_mv": (vout_p + vout_n) / 2 * 1e3}


def open_gate_figures(waves, vdd, nominal):
    """Gain figures read after the converter switch opens, with their shift from the closed-switch read."""
    closed = gain_figures(samples(waves, vdd), nominal)
    opened = gain_figures(samples(waves, vdd, gate_open=True), nominal)
    return {**opened,
            "gain_shift_pct": (opened["gain"] / closed["gain"] - 1) * 100,
            "offset_shift_mv": opened["offset_mv"] - closed["offset_mv"]}


# ---- function bench ---------------------------------------------------------

def pin_codes(waves, vdd):
    """The gain pins (g1, g0) read at every phi1 rise."""
    half = vdd / 2
    time = waves["time"]
    return [(int(value_at(time, waves["g1"], start) > half), int(value_at(time, waves["g0"], start) > half))
            for start, _, _ in periods(waves, vdd)]


def expected_gains(codes, reset_gain=1):
    """The gain in force in each period: a code is adopted at the third phi1 rise that reads it."""
    gains, current = [], reset_gain
    for index in range(len(codes)):
        if index >= 2 and codes[index - 1] == codes[index - 2]:
            current = GAIN_CODES[codes[index - 2]]
        gains.append(current)
    return gains


def function_error_pct(pairs, gains, skip):
    """Worst |output - gain x input| over the judged periods, in percent of full scale."""
    if len(pairs) != len(gains) or len(pairs) <= skip:
        raise WaveformError(f"{len(pairs)} samples for {len(gains)} gains, {skip} of them skipped")
    errors = [abs(vout - gain * vin) / FULL_SCALE * 100 for (vin, vout), gain in zip(pairs[skip:], gains[skip:])]
    return max(errors)


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("gain", "gain_open", "func"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--nominal", type=float, default=4.0)
    parser.add_argument("--skip", type=int, default=3)
    args = parser.parse_args(argv)
    if math.isnan(args.vdd):
        parser.error("no supply given (--vdd or SIGNOFF_VDD)")
    try:
        if args.bench == "gain":
            waves = read_wrdata(Path(args.dir) / "gain.txt", ["phi1", "phi2", "ip", "in", "cp", "cn"])
            figures = gain_figures(samples(waves, args.vdd), args.nominal)
        elif args.bench == "gain_open":
            waves = read_wrdata(Path(args.dir) / "gain.txt", ["phi1", "phi2", "ip", "in", "cp", "cn"])
            figures = open_gate_figures(waves, args.vdd, args.nominal)
        else:
            waves = read_wrdata(Path(args.dir) / "func.txt", ["phi1", "phi2", "g1", "g0", "ip", "in", "cp", "cn"])
            pairs = samples(waves, args.vdd)
            figures = {"err_pct": function_error_pct(pairs, expected_gains(pin_codes(waves, args.vdd)), args.skip)}
    except WaveformError as error:
        print(f"gain.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
