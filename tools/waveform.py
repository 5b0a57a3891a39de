# ----------------------------------------------------------------------------
# waveform.py - ngspice wrdata reader and clock edges
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


# ---- wrdata files -----------------------------------------------------------

def read_wrdata(path, names, t_end=None):
    """Vectors of an ngspice wrdata file, written with one time column for each vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if t_end is not None and time[-1] < t_end * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {time[-1]:.4g} s, before {t_end:.4g} s")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


# ---- edges and samples ------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def window(time, value, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return t, v
