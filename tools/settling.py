# ----------------------------------------------------------------------------
# settling.py - settling error and OTA saturation margin
# ----------------------------------------------------------------------------

import re

import numpy as np

from waveform import WaveformError, crossings, value_at, window

WINDOW = (40e-9, 47e-9)


# ---- settling ---------------------------------------------------------------

def phase_starts(time, phi2, vdd):
    """Rising 50 % crossings of the amplification phase."""
    starts = crossings(time, phi2, vdd / 2, rising=True)
    if not len(starts):
        raise WaveformError("phi2 never rises in the run")
    return starts


def settling_error_pct(time, value, t_phase, final, initial, span=WINDOW):
    """Largest error from span[0] to span[1] after t_phase, in percent of the step."""
    step = final - initial
    if abs(step) < 1e-6:
        raise WaveformError(f"step of {step:.3g} V is too small to judge settling")
    _, v = window(time, value, t_phase + span[0], t_phase + span[1])
    return float(np.max(np.abs(v - final)) / abs(step) * 100)


def common_mode(time, positive, negative, when):
    """(positive + negative) / 2 at one instant."""
    level = (value_at(time, positive, when) + value_at(time, negative, when)) / 2
    if not np.isfinite(level):
        raise WaveformError(f"the common mode at {when:.4g} s is not a number")
    return level


def worst(values, larger_is_worse=True):
    """The worst of several figures; every one must be a number."""
    values = list(values)
    if not values:
        raise WaveformError("no figure to pick the worst of")
    if any(not np.isfinite(item) for item in values):
        raise WaveformError("a figure is not a number")
    return max(values) if larger_is_worse else min(values)


# ---- saturation margin ------------------------------------------------------

def saturation_margin_mv(vds, vdsat):
    """Least |Vds| - |Vdsat| over the given samples, in mV."""
    vds, vdsat = np.asarray(vds, float), np.asarray(vdsat, float)
    if vds.shape != vdsat.shape or vds.size == 0:
        raise WaveformError("vds and vdsat samples do not pair up")
    return float(np.min(np.abs(vds) - np.abs(vdsat)) * 1e3)


# ---- device lookup ----------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text, parameters=False):
    """{name: (ports, [(instance, nodes, model)])} of a SPICE netlist, names in lower case.

    With parameters, each instance also carries its {name: value} words.
    """
    found, inside = {}, None
    for line in _logical_lines(text):
        words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if word.lower() != "params:"]
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise WaveformError(f"unreadable line: {line[:60]}")
            inside = words[1].lower()
            found[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            inside = None
        elif inside and first[0] == "x":
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise WaveformError(f"unreadable instance: {line[:60]}")
            entry = (first, plain[:-1], plain[-1])
            if parameters:
                entry += (dict(word.lower().split("=", 1) for word in words[1:] if "=" in word),)
            found[inside][1].append(entry)
    return found


def flat_devices(subcircuits, top, kind=r"sky130_fd_pr__[np]fet_\w+"):
    """Every transistor under top: (instance path, {d, g, s, b: net}, model), nets as a flat layout names them."""
    if top not in subcircuits:
        raise WaveformError(f"the netlist has no subcircuit {top}")
    devices = []

    def walk(name, path, nets):
        for instance, nodes, model in subcircuits[name][1]:
            if re.fullmatch(kind, model):
                if len(nodes) != 4:
                    raise WaveformError(f"{'.'.join(path + [instance])}: a transistor with {len(nodes)} nodes")
                devices.append((path + [instance], dict(zip("dgsb", (nets(node) for node in nodes))), model))
            elif model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(nodes):
                    raise WaveformError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                outer = dict(zip(ports, (nets(node) for node in nodes)))
                prefix = "_".join(path + [instance])
                walk(model, path + [instance], lambda node, outer=outer, prefix=prefix: outer.get(node, f"{prefix}_{node}"))

    walk(top, [], lambda node: node)
    return devices


def find_devices(devices, role):
    """Devices whose terminals sit on the nets that role gives (d, g, s as net names, a tuple for either)."""
    chosen = []
    for path, nets, model in devices:
        if all(nets[terminal] in ((want,) if isinstance(want, str) else want) for terminal, want in role.items()):
            chosen.append((path, nets, model))
    return chosen


def ngspice_name(prefix, path, model):
    """The name ngspice gives the transistor inside a kit device subcircuit."""
    return "m." + ".".join(prefix + path) + ".m" + model
