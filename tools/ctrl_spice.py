#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_spice.py - hinro_ctrl netlist from Yosys JSON to SPICE
# ----------------------------------------------------------------------------

import json
import os
import re
import sys

TOP = "hinro_ctrl"
LIBRARY = "sky130_fd_sc_hd"
PORTS = ["ck", "rst_n", "g1", "g0", "f4", "f3", "f2", "f1", "VPWR", "VGND"]
BUSES = {"ck": (None, "input"), "rst_n": (None, "input"),
         "g": ((1, 0), "input"), "f": ((4, 1), "output")}
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CONSTANTS = {"0": "VGND", "1": "VPWR"}


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what}: {error}")


# ---- Kit cells -------------------------------------------------------------

def kit_file(view, name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.ref", LIBRARY, view, name)


def kit_outputs():
    path = kit_file("verilog", LIBRARY + "__blackbox.v")
    text = read_text(path, "the kit's cell views")

    outputs = {}
    for match in re.finditer(r"^module\s+(\w+)(.*?)^endmodule", text, re.M | re.S):
        outputs[match.group(1)] = set(
            re.findall(r"^\s*output\s+(\w+)\s*;", match.group(2), re.M))
    if not outputs:
        raise NetlistError(f"no module found in {path}")
    return outputs


def read_subckts(path):
    text = read_text(path, "the kit's cell netlists")

    # Continuation lines are joined first, because a long port list may wrap.
    text = re.sub(r"\n\+", " ", text)
    subckts = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            subckts[words[1]] = [w for w in words[2:] if "=" not in w]
    if not subckts:
        raise NetlistError(f"no .subckt found in {path}")
    return subckts


# ---- Yosys netlist ---------------------------------------------------------

def read_module(path):
    text = read_text(path, path)
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} holds no Yosys modules")
    module = design["modules"].get(TOP)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {TOP}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {TOP} in {path} has no '{key}' section")
    return module


def port_nets(module):
    ports = module["ports"]
    if set(ports) != set(BUSES):
        raise NetlistError(f"ports of {TOP} are {sorted(ports)}, "
                           f"expected {sorted(BUSES)}")

    names = {}
    for name, (span, direction) in BUSES.items():
        port = ports[name]
        bits = port.get("bits")
        if port.get("direction") != direction or not isinstance(bits, list):
            raise NetlistError(f"port {name} is not a {direction}")
        if span is None:
            indices = [None]
        else:
            high, low = span
            offset = port.get("offset", 0)
            indices = [offset + i for i in range(len(bits))]
            if sorted(indices) != list(range(low, high + 1)):
                raise NetlistError(f"port {name} is not {name}[{high}:{low}]")
        for index, bit in zip(indices, bits):
            net = name if index is None else f"{name}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {net} is tied to the constant {bit!r} "
                                   f"and needs a driver cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {net} share one net "
                                   f"and need a buffer between them")
            names[bit] = net
    return names


def net_names(module):
    names = port_nets(module)
    taken = set(names.values()) | set(SUPPLIES.values())

    # Named wires next, then numbered nets for what synthesis left anonymous.
    for name, entry in sorted(module["netnames"].items()):
        if entry.get("hide_name", 0):
            continue
        bits = entry.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            net = re.sub(r"\W", "_", name)
            if len(bits) > 1:
                net = f"{net}_{index + entry.get('offset', 0)}"
            if net in taken:
                continue
            names[bit] = net
            taken.add(net)
    return names


# ---- Netlist ---------------------------------------------------------------

def instances(module, subckts, outputs, names):
    lines = []
    for number, (name, cell) in enumerate(module["cells"].items(), 1):
        kind = cell.get("type", "")
        if kind not in subckts or not kind.startswith(LIBRARY + "__"):
            raise NetlistError(f"cell {name} is of unknown type {kind!r}")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {name} has no connections")
        for pin in connections:
            if pin not in subckts[kind]:
                raise NetlistError(f"cell {name} ({kind}) has no pin {pin}")

        nodes = []
        for pin in subckts[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None or bits == []:
                if pin not in outputs.get(kind, ()):
                    raise NetlistError(f"input {pin} of cell {name} is open")
                nodes.append(f"open_{number}_{pin.lower()}")
                continue
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {name} is not one bit")
            bit = bits[0]
            if isinstance(bit, int):
                nodes.append(names.setdefault(bit, f"n{bit}"))
            elif bit in CONSTANTS:
                nodes.append(CONSTANTS[bit])
            else:
                raise NetlistError(f"pin {pin} of cell {name} is tied to {bit!r}")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    if not lines:
        raise NetlistError(f"module {TOP} has no cells")
    return lines


def write(path, source, body):
    header = [
        f"* {os.path.basename(path)} - {TOP} as {LIBRARY} cells",
        f"* Generated by tools/ctrl_spice.py from {source}, do not edit.",
        f"* The kit's cell subcircuits are not included here.",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
    ]
    text = "\n".join(header + body + [".ends", ""])
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    partial = path + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, path)


def main(argv):
    if len(argv) != 3:
        print("usage: ctrl_spice.py NETLIST.json OUTPUT.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        module = read_module(source)
        subckts = read_subckts(kit_file("spice", LIBRARY + ".spice"))
        names = net_names(module)
        body = instances(module, subckts, kit_outputs(), names)
        write(target, source, body)
    except NetlistError as error:
        print(f"ctrl_spice.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
