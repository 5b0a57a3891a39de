# ----------------------------------------------------------------------------
# blocks.py - block simulations that give the model its parameters
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import settling  # noqa: E402
from waveform import read_wrdata  # noqa: E402

TIMEOUT = 1800
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Held phi2 at gain 4: u0a and u0b flip, u1 to u3 hold
GAIN4_FLIPS = {"vflip4": True, "vflip3": False, "vflip2": False, "vflip1": False}

# OTA roles whose operating point the model reads
ROLES = {
    "n_tail":  {"d": "xota_ntail", "s": "vss"},
    "n_input": {"s": "xota_ntail", "g": ("inp", "inn")},
    "p_input": {"s": "xota_ptail", "d": ("xota_cnp", "xota_cnn")},
    "p_tail":  {"d": "xota_ptail", "s": "vdd"},
}


class SimulationError(Exception):
    pass


# ============================================================================
# Deck text
# ============================================================================

def core_is_flat(netlist_text):
    """True for an extracted core, whose OTA nets are xota_NAME inside hinro_core."""
    cells = settling.read_subcircuits(netlist_text)
    if "hinro_core" not in cells:
        raise SimulationError("the netlist has no subcircuit hinro_core")
    return "hinro_ota" not in cells


def inner_nets(text, flat):
    """Inner nets of the core as the simulated netlist names them."""
    if not flat:
        return text
    return re.sub(r"xcore\.xota\.(\w+)", r"xcore.xota_\1", text)


def held_loop(flat):
    """benches/held_loop.inc with its includes made absolute and the leaf cells left to the netlist."""
    lines = []
    for line in (ROOT / "benches" / "held_loop.inc").read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            if words[1].startswith("../spice/") and words[1].endswith(".spice"):
                continue
            line = f".include {ROOT / 'benches' / words[1]}"
        lines.append(line)
    return inner_nets("\n".join(lines), flat)


def ota_devices(netlist_text):
    """{role: [ngspice names]} of the OTA devices, found by their nets."""
    devices = settling.flat_devices(settling.read_subcircuits(netlist_text), "hinro_core")
    found = {}
    for role, want in ROLES.items():
        chosen = settling.find_devices(devices, want)
        if not chosen:
            raise SimulationError(f"no OTA device for the role {role}")
        found[role] = [settling.ngspice_name(["xcore"], path, model) for path, _, model in chosen]
    return found


def loop_gain(file):
    """Control lines: loop gain by double injection at the core's inputs, converter and core ratios, into file."""
    return f"""* ---- loop gain, double injection at the core's inputs ----
alter vzp acmag=0.5
alter vzn acmag=0.5
alter @vzn[acphase]=180
ac dec 20 1k 10g
let voltage_ratio = -(v(sump) - v(sumn)) / (v(breakp) - v(breakn))
let converter = (v(cp) - v(cn)) / (v(outp) - v(outn))
let core_gain = (v(outp) - v(outn)) / (v(breakn) - v(breakp))
set voltage_run = $curplot
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
alter @izn[acphase]=180
ac dec 20 1k 10g
let current_ratio = -(0.5 + i(vzp)) / i(vzp)
let tv = {{$voltage_run}}.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
let converter_re = real({{$voltage_run}}.converter)
let converter_im = imag({{$voltage_run}}.converter)
let core_re = real({{$voltage_run}}.core_gain)
let core_im = imag({{$voltage_run}}.core_gain)
wrdata {file} loop_re loop_im converter_re converter_im core_re core_im
alter izp acmag=0
alter izn acmag=0
"""


def block_deck(header, netlist, flat, devices, vdd, final_input):
    """Held phi2 at gain 4: operating point, loop gain, ramp, noise, Gm and Cp."""
    flips = "\n".join(f"{name} {name[1:]} 0 {vdd if high else 0}" for name, high in GAIN4_FLIPS.items())
    gm_lines = []
    for role, names in devices.items():
        gm_lines.append(f"let gm_{role} = " + " + ".join(f"@{name}[gm]" for name in names))
        gm_lines.append(f"let id_{role} = " + " + ".join(f"abs(@{name}[id])" for name in names))
        gm_lines.append(f'echo "gm_{role} = $&gm_{role}"')
        gm_lines.append(f'echo "id_{role} = $&id_{role}"')
    save_devices = " ".join(f"@{name}[gm] @{name}[id]" for names in devices.values() for name in names)
    return inner_nets(f"""* model blocks, gain 4 held in phi2
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'converter_load.inc'}
{flips}

* ---- clock edges of the clocked run, for the flip delay ----
.control
save v(phi2_r) v(p2)
.endc
{held_loop(flat)}

* ---- PMOS-pair gates to AC ground, switched in for the last Gm ----
Cgatep xcore.xota.pgp 0 1e-18
Cgaten xcore.xota.pgn 0 1e-18

* ---- output AC ground and its current sense, switched in late ----
Cgroundp outp groundp 1e-18
Vgroundp groundp 0 0
Cgroundn outn groundn 1e-18
Vgroundn groundn 0 0

.control
save v(breakp) v(breakn) v(vocm_r) v(cp) v(cn) i(vzp) i(vzn) i(vgroundp) i(vgroundn)
save {save_devices}
* the clocked run of held_loop.inc is the current plot
let half = @vsupply[dc]/2
meas tran flip_delay trig v(phi2_r) val=$&half rise=5 targ v(p2) val=$&half rise=5
echo "flip_delay = $&flip_delay"
op
let vocm_err_mv = 1000*((v(outp) + v(outn))/2 - v(vocm_r))
echo "vocm_err_mv = $&vocm_err_mv"
let held_out = v(outp) - v(outn)
set held_out = "$&held_out"
{chr(10).join(gm_lines)}

{loop_gain('loop.txt')}
* ---- OTA noise at the outputs, input-referred at the core's pins ----
* A save list leaves .noise with no plot at all, so it is cleared first. Each
* noise run leaves its spectrum in the plot before the current one.
delete all
noise v(outp,outn) vzp dec 20 100 10g
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
save v(outp) v(outn) v(breakp) v(breakn) v(sump) v(sumn) v(xcore.xota.pgp) v(xcore.xota.pgn) i(vgroundp) i(vgroundn)

* ---- Gm and Cp with the outputs at AC ground ----
alter cgroundp = 1
alter cgroundn = 1
alter vzp acmag=0.5
alter vzn acmag=0.5
alter @vzn[acphase]=180
ac lin 1 1meg 1meg
let gm_s = (i(vgroundp) - i(vgroundn)) / (v(breakn) - v(breakp))
let gm_re = real(gm_s)
let gm_im = imag(gm_s)
let coupling = abs((v(xcore.xota.pgp) - v(xcore.xota.pgn)) / (v(breakp) - v(breakn)))
echo "gm_re = $&gm_re"
echo "gm_im = $&gm_im"
echo "coupling = $&coupling"
alter cgatep = 1
alter cgaten = 1
ac lin 1 1meg 1meg
let gm_nmos = real((i(vgroundp) - i(vgroundn)) / (v(breakn) - v(breakp)))
echo "gm_nmos = $&gm_nmos"
alter cgatep = 1e-18
alter cgaten = 1e-18
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
alter @izn[acphase]=180
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let node_f = real(imag(1/(v(sump) - v(sumn)))/omega)
echo "node_f = $&node_f"
alter izp acmag=0
alter izn acmag=0

* ---- the same at the settled +FS output ----
* The sense paths hold the outputs {FINAL_SWING:g} V apart and the series sources
* give the core the input that the ramp needs there, so the paths carry only
* the small rest and every device sits where the step settles. The paths move
* the output from the held operating point's own differential level, which an
* unequal pair of summing nodes can leave tens of millivolts from zero.
save v(cp) v(cn) i(vzp) i(vzn)
alter cgroundp = 1e-18
alter cgroundn = 1e-18
let sensep_final = @vsensep[dc] + ({FINAL_SWING:g} - $held_out)/2
let sensen_final = @vsensen[dc] - ({FINAL_SWING:g} - $held_out)/2
alter vsensep dc = $&sensep_final
alter vsensen dc = $&sensen_final
alter vzp dc = {-final_input / 2:.9g}
alter vzn dc = {final_input / 2:.9g}
op
let final_out = v(outp) - v(outn)
echo "final_out = $&final_out"
{loop_gain('loop_final.txt')}
alter cgroundp = 1
alter cgroundn = 1
alter vzp acmag=0.5
alter vzn acmag=0.5
alter @vzn[acphase]=180
ac lin 1 1meg 1meg
let gm_final = real((i(vgroundp) - i(vgroundn)) / (v(breakn) - v(breakp)))
echo "gm_final = $&gm_final"
.endc
.end
""", flat)


# ---- gain against swing ----------------------------------------------------------

RAMP_START = 2.6e-6     # s, the ramp runs from here
RAMP_END = 12.6e-6
RAMP_DRIVE = 0.06       # V on each series source, past full scale at gain 4
FINAL_SWING = 0.4       # V differential, the settled +FS output where the loop is read again
PATHS = ["sump", "sumn", "gatep", "gaten", "sensep", "sensen", "hold4", "hold3", "hold2", "hold1"]


def held_clocks(vdd, periods=6, period=100e-9, edge=0.2e-9):
    """PWL clocks of held_loop.inc that stop in the last period's phi2."""
    phi1, phi2 = [(0.0, vdd)], [(0.0, 0.0)]
    for k in range(periods):
        start = k * period
        if k:
            phi1 += [(start - edge / 2, 0.0), (start + edge / 2, vdd)]
        phi1 += [(start + 47e-9 - edge / 2, vdd), (start + 47e-9 + edge / 2, 0.0)]
        phi2 += [(start + 50e-9 - edge / 2, 0.0), (start + 50e-9 + edge / 2, vdd)]
        if k < periods - 1:
            phi2 += [(start + 97e-9 - edge / 2, vdd), (start + 97e-9 + edge / 2, 0.0)]
    text = lambda points, flip: " ".join(f"{time * 1e9:.2f}n {vdd - level if flip else level:g}" for time, level in points)
    return (f"vphi1   phi1  0   pwl({text(phi1, False)})",
            f"vphi2   phi2  0   pwl({text(phi2, False)})",
            f"vphi2b  phi2b 0   pwl({text(phi2, True)})")


def ramp_deck(header, netlist, flat, vdd):
    """Six clocked periods, then phi2 held while the output is ramped across its swing.

    One transient with the DC paths open through 1 GOhm and 1 uH, as in the
    clocked run of held_loop.inc. Ramped from an operating point with the
    paths closed through 1 GH, the run stopped on "Timestep too small" within
    10 ps of its start at some corners and on unequal summing nodes.
    """
    flips = "\n".join(f"{name} {name[1:]} 0 {vdd if high else 0}" for name, high in GAIN4_FLIPS.items())
    loop = held_loop(flat)
    loop = loop[:loop.index("* Clocked run and held phi2")]
    clocks = held_clocks(vdd)
    lines = []
    for line in loop.splitlines():
        words = line.split()
        if words[:1] and words[0] in ("vphi1", "vphi2", "vphi2b"):
            line = clocks[("vphi1", "vphi2", "vphi2b").index(words[0])]
        elif words[:1] and words[0].lower().startswith("l") and words[-1] == "1g":
            line = line[: line.rindex("1g")] + "1u"
        lines.append(line)
    alters = "\n".join(f"alter v{path} dc = v({node})" for path, node in zip(PATHS, [
        "sump", "sumn", "xcore.xota.pgp", "xcore.xota.pgn", "outp", "outn",
        "xsamp.bottom_p0b", "xsamp.bottom_p3", "xsamp.bottom_p2", "xsamp.bottom_p1"]))
    alters = alters.replace("alter vsensep dc = v(outp)", "alter vsensep dc = v(outp) - v(xcore.cmc)")
    alters = alters.replace("alter vsensen dc = v(outn)", "alter vsensen dc = v(outn) - v(xcore.cmc)")
    drive = f"0 0 {RAMP_START * 1e6 - 2:g}u 0 {RAMP_START * 1e6:g}u {{0}} {RAMP_END * 1e6:g}u {{1}}"
    return inner_nets(f"""* model ramp, gain 4 held in phi2
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'converter_load.inc'}
{flips}
{chr(10).join(lines)}

.control
save v(outp) v(outn) v(breakp) v(breakn) v(sump) v(sumn) v(xcore.xota.pgp) v(xcore.xota.pgn) v(xcore.cmc)
save v(xsamp.bottom_p0b) v(xsamp.bottom_p3) v(xsamp.bottom_p2) v(xsamp.bottom_p1)
option gshunt=1e-12
op
{alters}
alter @vzp[pwl] = [ {drive.format(RAMP_DRIVE, -RAMP_DRIVE)} ]
alter @vzn[pwl] = [ {drive.format(-RAMP_DRIVE, RAMP_DRIVE)} ]
tran 0.2n {RAMP_END * 1e6:g}u {RAMP_START * 1e6:g}u 1n
let vod = v(outp) - v(outn)
let vid = v(breakn) - v(breakp)
wrdata ramp.txt vod vid
.endc
.end
""", flat)


def reference_deck(header, sizes):
    """One kit MIM of each size the netlists use, and one poly resistor."""
    cells, measures = [], []
    for index, (width, length) in enumerate(sizes):
        cells += [f"icap{index}  0 cap{index}  dc 0 ac 1",
                  f"XCcap{index} cap{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}",
                  f"Lcap{index}  cap{index} 0 1g"]
        measures += [f"let cap{index}_f = real(imag(1/v(cap{index}))/omega)", f'echo "cap{index}_f = $&cap{index}_f"']
    return f"""* model reference cells
.include {header}

* ---- capacitors, each on 1 GH for its DC ----
{chr(10).join(cells)}

* ---- a poly resistor, to see that it makes noise ----
vground vss 0 0
ipoly  0 poly dc 10u ac 0
XRpoly poly 0 vss sky130_fd_pr__res_high_po w=0.35 l=1.3

.control
op
let poly_ohm = v(poly)/10u
echo "poly_ohm = $&poly_ohm"
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
{chr(10).join(measures)}
noise v(poly) ipoly lin 2 1k 2k
setplot previous
let poly_noise = onoise_spectrum[0]
echo "poly_noise = $&poly_noise"
.endc
.end
"""


# ============================================================================
# Running and reading
# ============================================================================

def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"\berror\b|Timestep too small|singular matrix", output, re.IGNORECASE):
        raise SimulationError(f"ngspice failed; see {folder / (name + '.log')}")
    return output


def figures(log, names):
    """Named values echoed by a deck; every one must be there once, as a finite number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the simulation printed no {', '.join(missing)}")
    if not all(np.isfinite(list(found.values()))):
        raise SimulationError("a printed value is not finite")
    return found



# ============================================================================
# Capacitors of the netlist
# ============================================================================

MIM = "sky130_fd_pr__cap_mim"
SAMPLING_SIDES = (("sump", "outp", "vinp"), ("sumn", "outn", "vinn"))

# Gates of the switches that join a cell's bottom plate to the output at gain 4
FLIP_GATES = {"p2", "p2b"} | {f"{prefix}{name[-1]}" for name, high in GAIN4_FLIPS.items() if high
                               for prefix in ("fl", "flb")}


def _number(word, instance):
    try:
        return float(word)
    except ValueError:
        raise SimulationError(f"{instance}: {word!r} is not a plain number") from None


def flat_elements(netlist_text, top):
    """Every kit device under top: (instance path, flat nets, model, {name: value})."""
    cells = settling.read_subcircuits(netlist_text, parameters=True)
    if top not in cells:
        raise SimulationError(f"the netlist has no subcircuit {top}")
    found = []

    def walk(name, nets, prefix):
        for instance, nodes, model, values in cells[name][1]:
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(nodes):
                    raise SimulationError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                outer = dict(zip(ports, (nets(node) for node in nodes)))
                inner = f"{prefix}{instance}_"
                walk(model, lambda node, outer=outer, inner=inner: outer.get(node, inner + node), inner)
            else:
                found.append((prefix + instance, tuple(nets(node) for node in nodes), model, values))

    walk(top, lambda node: node, "")
    return found


def mim_size(instance, values):
    """(w, l) in um of one MIM capacitor, with its multiplier as a count."""
    if "w" not in values or "l" not in values:
        raise SimulationError(f"{instance}: a MIM capacitor without w and l")
    count = _number(values.get("m", "1"), instance)
    if count < 1 or count != int(count):
        raise SimulationError(f"{instance}: a MIM capacitor with m={values['m']}")
    return (_number(values["w"], instance), _number(values["l"], instance)), int(count)


def mims(elements):
    """[(nets, (w, l))] of every MIM, a copy a line."""
    found = []
    for instance, nets, model, values in elements:
        if model.startswith(MIM):
            if len(nets) != 2:
                raise SimulationError(f"{instance}: a MIM capacitor with {len(nets)} nodes")
            size, count = mim_size(instance, values)
            found += [(nets, size)] * count
    return found


def core_capacitors(netlist_text):
    """Every MIM capacitor under hinro_core: (flat nets, w, l)."""
    return [(nets, *size) for nets, size in mims(flat_elements(netlist_text, "hinro_core"))]


def sampling_cells(netlist_text):
    """[[((w, l), flipped at gain 4)] for each side] of the sampling network's cells.

    A cell is a MIM from the summing node to a bottom plate that a switch
    joins to that side's input; any other MIM on the summing node is part of
    its parasitic. A cell flips when a switch gated by a gain-4 flip phase
    joins its bottom plate to that side's output.
    """
    elements = flat_elements(netlist_text, "hinro_samp")
    switches = [(set(nets[0:3:2]), nets[1]) for _, nets, model, _ in elements
                if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model)]
    sides = []
    for summing, output, source in SAMPLING_SIDES:
        cells = []
        for nets, size in mims(elements):
            if summing not in nets:
                continue
            bottom = nets[1] if nets[0] == summing else nets[0]
            if not any(ends == {bottom, source} for ends, _ in switches):
                continue
            flipped = any(ends == {bottom, output} and gate in FLIP_GATES for ends, gate in switches)
            cells.append((size, flipped))
        if not cells:
            raise SimulationError(f"hinro_samp has no MIM cell on {summing}")
        if not any(flipped for _, flipped in cells) or all(flipped for _, flipped in cells):
            raise SimulationError(f"the cells on {summing} do not split into flipped and held ones at gain 4")
        sides.append(cells)
    counts = [(len(side), sum(flipped for _, flipped in side)) for side in sides]
    if counts[0] != counts[1]:
        raise SimulationError(f"the sides have {counts[0]} and {counts[1]} cells and flipped cells")
    return sides


def coupling_capacitors(netlist_text):
    """(w, l) of the Cc pair, between each core input and its PMOS-pair gate."""
    found = {}
    for nets, size in mims(flat_elements(netlist_text, "hinro_core")):
        for pins in ({"inp", "xota_pgp"}, {"inn", "xota_pgn"}):
            if set(nets) == pins:
                found.setdefault(tuple(sorted(pins)), []).append(size)
    if len(found) != 2:
        raise SimulationError("no Cc between inp and xota_pgp and between inn and xota_pgn")
    return [sizes for _, sizes in sorted(found.items())]


def converter_capacitors(load_text):
    """(w, l) of the converter's capacitors, from cp and cn to vss."""
    elements = flat_elements(f".subckt load\n{load_text}\n.ends load\n", "load")
    found = [[size for nets, size in mims(elements) if set(nets) == {node, "vss"}] for node in ("cp", "cn")]
    if not all(found):
        raise SimulationError("the converter load has no MIM from cp and from cn to vss")
    return found


def cmfb_capacitors(netlist_text, farads):
    """One sense and one refresh capacitor of the CMFB, in F, farads giving each size's value."""
    sense, refresh = [], []
    for nets, width, length in core_capacitors(netlist_text):
        if set(nets) == {"cmc", "outp"}:
            sense.append(farads((width, length)))
        elif set(nets) == {"xcmfb_rtp", "xcmfb_rbp"}:
            refresh.append(farads((width, length)))
    if not sense or not refresh:
        raise SimulationError("no CMFB sense or refresh capacitor between cmc and outp or rtp and rbp")
    return sum(sense), sum(refresh)


@dataclass
class Blocks:
    """What the block simulations give, in SI units."""

    temp_k: float
    gm_devices: dict = field(default_factory=dict)     # S, per role, both devices
    id_devices: dict = field(default_factory=dict)     # A, per role
    vocm_err_mv: float = 0.0
    flip_delay: float = 0.0        # phi2 to the flip switches' phase p2
    gm: float = 0.0                # core transconductance, differential current over differential input
    gm_nmos: float = 0.0           # the same with the PMOS-pair gates at AC ground
    coupling: float = 0.0          # k, PMOS gate over core input
    node_f: float = 0.0            # summing node to AC ground, per side
    mim_f: dict = field(default_factory=dict)      # F of one kit MIM, per (w, l) in um
    sampling: list = None          # [((w, l), flipped)] of each side's cells
    coupling_sizes: list = None    # [(w, l)] of each Cc
    converter_sizes: list = None   # [(w, l)] of each side's converter capacitor
    poly_ohm: float = 0.0
    poly_noise: float = 0.0        # V/rtHz of the lone poly resistor
    frequency: np.ndarray = None
    loop: np.ndarray = None        # loop gain at gain 4
    converter: np.ndarray = None   # converter capacitor over OTA output
    core_gain: np.ndarray = None   # OTA output over its input
    final_out: float = 0.0         # V differential, where the loop is read again
    gm_final: float = 0.0          # S, Gm there
    loop_final: np.ndarray = None
    converter_final: np.ndarray = None
    noise_frequency: np.ndarray = None
    onoise: np.ndarray = None      # V/rtHz at the outputs
    inoise: np.ndarray = None      # V/rtHz at the core's input
    ramp_out: np.ndarray = None
    ramp_in: np.ndarray = None


def simulate_blocks(folder, header, netlist, vdd, temp_c):
    text = Path(netlist).read_text(errors="replace")
    flat = core_is_flat(text)
    devices = ota_devices(text)
    blocks = Blocks(temp_k=temp_c + 273.15)
    blocks.sampling = sampling_cells(text)
    blocks.coupling_sizes = coupling_capacitors(text)
    blocks.converter_sizes = converter_capacitors((ROOT / "benches" / "converter_load.inc").read_text())
    sizes = {size for side in blocks.sampling for size, _ in side}
    sizes |= {size for side in blocks.coupling_sizes + blocks.converter_sizes for size in side}
    sizes |= {(width, length) for _, width, length in core_capacitors(text)}
    sizes = sorted(sizes)

    run_ngspice(folder, "ramp", ramp_deck(header, netlist, flat, vdd))
    ramp = read_wrdata(folder / "ramp.txt", ["vod", "vid"])
    blocks.ramp_out, blocks.ramp_in = ramp["vod"], ramp["vid"]
    order = np.argsort(blocks.ramp_out)
    if not blocks.ramp_out.min() < FINAL_SWING < blocks.ramp_out.max():
        raise SimulationError(f"the ramp does not reach {FINAL_SWING} V differential")
    final_input = float(np.interp(FINAL_SWING, blocks.ramp_out[order], blocks.ramp_in[order]))

    log = run_ngspice(folder, "blocks", block_deck(header, netlist, flat, devices, vdd, final_input))
    names = ["vocm_err_mv", "flip_delay", "gm_re", "gm_im", "coupling", "gm_nmos", "node_f", "final_out", "gm_final"]
    names += [f"{kind}_{role}" for role in devices for kind in ("gm", "id")]
    values = figures(log, names)
    if abs(values["final_out"] - FINAL_SWING) > 0.01:
        raise SimulationError(f"the held deck's output reads {values['final_out']:.4f} V, not {FINAL_SWING} V")
    log = run_ngspice(folder, "reference", reference_deck(header, sizes))
    values.update(figures(log, ["poly_ohm", "poly_noise"] + [f"cap{index}_f" for index in range(len(sizes))]))
    blocks.mim_f = {size: values[f"cap{index}_f"] for index, size in enumerate(sizes)}
    if min(blocks.mim_f.values()) <= 0:
        raise SimulationError("a kit MIM capacitor reads zero or negative")
    blocks.gm_devices = {role: values[f"gm_{role}"] for role in devices}
    blocks.id_devices = {role: values[f"id_{role}"] for role in devices}
    for name in ("coupling", "gm_nmos", "vocm_err_mv", "flip_delay", "poly_ohm", "poly_noise", "node_f",
                 "final_out", "gm_final"):
        setattr(blocks, name, values[name])
    blocks.gm = float(np.hypot(values["gm_re"], values["gm_im"]))
    if values["gm_re"] <= 0 or abs(values["gm_im"]) > 0.05 * values["gm_re"]:
        raise SimulationError(f"Gm at 1 MHz is {values['gm_re']:.4g} {values['gm_im']:+.4g}j S, not a real transconductance")

    loop = read_wrdata(folder / "loop.txt", ["loop_re", "loop_im", "conv_re", "conv_im", "core_re", "core_im"])
    blocks.frequency = loop["time"]
    blocks.loop = loop["loop_re"] + 1j * loop["loop_im"]
    blocks.converter = loop["conv_re"] + 1j * loop["conv_im"]
    blocks.core_gain = loop["core_re"] + 1j * loop["core_im"]
    loop = read_wrdata(folder / "loop_final.txt", ["loop_re", "loop_im", "conv_re", "conv_im", "core_re", "core_im"])
    if len(loop["time"]) != len(blocks.frequency) or not np.allclose(loop["time"], blocks.frequency):
        raise SimulationError("the two loop-gain runs have different frequencies")
    blocks.loop_final = loop["loop_re"] + 1j * loop["loop_im"]
    blocks.converter_final = loop["conv_re"] + 1j * loop["conv_im"]
    noise = read_wrdata(folder / "noise.txt", ["onoise", "inoise"])
    blocks.noise_frequency, blocks.onoise, blocks.inoise = noise["time"], noise["onoise"], noise["inoise"]
    return blocks
