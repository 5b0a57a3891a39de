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
            if words[1].startswith("../spice/"):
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


def block_deck(header, netlist, flat, devices, vdd):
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
{chr(10).join(gm_lines)}

* ---- loop gain, double injection at the core's inputs ----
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
wrdata loop.txt loop_re loop_im converter_re converter_im core_re core_im
alter izp acmag=0
alter izn acmag=0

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
.endc
.end
""", flat)


# ---- gain against swing ----------------------------------------------------------

RAMP_START = 2.6e-6     # s, the ramp runs from here
RAMP_END = 12.6e-6
RAMP_DRIVE = 0.06       # V on each series source, past full scale at gain 4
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


def reference_deck(header):
    """The kit's capacitors of the unit, Cc and converter sizes, and one poly resistor."""
    return f"""* model reference cells
.include {header}

* ---- capacitors, each on 1 GH for its DC ----
iunit  0 unit  dc 0 ac 1
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
Lunit  unit 0 1g
iconv  0 conv  dc 0 ac 1
XCconv conv 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Lconv  conv 0 1g
icoup  0 coup  dc 0 ac 1
XCcoup coup 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
Lcoup  coup 0 1g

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
let unit_f = real(imag(1/v(unit))/omega)
let conv_f = real(imag(1/v(conv))/omega)
let coup_f = real(imag(1/v(coup))/omega)
echo "unit_f = $&unit_f"
echo "conv_f = $&conv_f"
echo "coup_f = $&coup_f"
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



def core_capacitors(netlist_text):
    """Every MIM capacitor under hinro_core: (flat nets, w, l)."""
    cells = settling.read_subcircuits(netlist_text, parameters=True)
    if "hinro_core" not in cells:
        raise SimulationError("the netlist has no subcircuit hinro_core")
    found = []

    def walk(name, nets, prefix):
        for instance, nodes, model, values in cells[name][1]:
            if model.startswith("sky130_fd_pr__cap_mim"):
                try:
                    found.append((tuple(nets(node) for node in nodes), float(values["w"]), float(values["l"])))
                except (KeyError, ValueError):
                    raise SimulationError(f"{instance}: a MIM capacitor without w and l") from None
            elif model in cells:
                outer = dict(zip(cells[model][0], (nets(node) for node in nodes)))
                inner = f"{prefix}{instance}_"
                walk(model, lambda node, outer=outer, inner=inner: outer.get(node, inner + node), inner)

    walk("hinro_core", lambda node: node, "")
    return found


def cmfb_capacitors(netlist_text, c_unit, unit_area):
    """One sense and one refresh capacitor of the CMFB, scaled by area from the unit cell."""
    sense, refresh = [], []
    for nets, width, length in core_capacitors(netlist_text):
        if set(nets) == {"cmc", "outp"}:
            sense.append(width * length)
        elif set(nets) == {"xcmfb_rtp", "xcmfb_rbp"}:
            refresh.append(width * length)
    if not sense or not refresh:
        raise SimulationError("no CMFB sense or refresh capacitor between cmc and outp or rtp and rbp")
    return sum(sense) * c_unit / unit_area, sum(refresh) * c_unit / unit_area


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
    unit_f: float = 0.0            # one 185 fF cell
    conv_f: float = 0.0            # converter capacitor
    coup_f: float = 0.0            # one coupling capacitor
    poly_ohm: float = 0.0
    poly_noise: float = 0.0        # V/rtHz of the lone poly resistor
    frequency: np.ndarray = None
    loop: np.ndarray = None        # loop gain at gain 4
    converter: np.ndarray = None   # converter capacitor over OTA output
    core_gain: np.ndarray = None   # OTA output over its input
    noise_frequency: np.ndarray = None
    onoise: np.ndarray = None      # V/rtHz at the outputs
    inoise: np.ndarray = None      # V/rtHz at the core's input
    ramp_out: np.ndarray = None
    ramp_in: np.ndarray = None


def simulate_blocks(folder, header, netlist, vdd, temp_c):
    text = Path(netlist).read_text(errors="replace")
    flat = core_is_flat(text)
    devices = ota_devices(text)
    log = run_ngspice(folder, "blocks", block_deck(header, netlist, flat, devices, vdd))
    names = ["vocm_err_mv", "flip_delay", "gm_re", "gm_im", "coupling", "gm_nmos", "node_f"]
    names += [f"{kind}_{role}" for role in devices for kind in ("gm", "id")]
    values = figures(log, names)
    run_ngspice(folder, "ramp", ramp_deck(header, netlist, flat, vdd))
    log = run_ngspice(folder, "reference", reference_deck(header))
    values.update(figures(log, ["poly_ohm", "poly_noise", "unit_f", "conv_f", "coup_f"]))
    blocks = Blocks(temp_k=temp_c + 273.15)
    blocks.gm_devices = {role: values[f"gm_{role}"] for role in devices}
    blocks.id_devices = {role: values[f"id_{role}"] for role in devices}
    for name in ("coupling", "gm_nmos", "vocm_err_mv", "flip_delay", "poly_ohm", "poly_noise", "node_f", "unit_f", "conv_f", "coup_f"):
        setattr(blocks, name, values[name])
    blocks.gm = float(np.hypot(values["gm_re"], values["gm_im"]))
    if values["gm_re"] <= 0 or abs(values["gm_im"]) > 0.05 * values["gm_re"]:
        raise SimulationError(f"Gm at 1 MHz is {values['gm_re']:.4g} {values['gm_im']:+.4g}j S, not a real transconductance")

    loop = read_wrdata(folder / "loop.txt", ["loop_re", "loop_im", "conv_re", "conv_im", "core_re", "core_im"])
    blocks.frequency = loop["time"]
    blocks.loop = loop["loop_re"] + 1j * loop["loop_im"]
    blocks.converter = loop["conv_re"] + 1j * loop["conv_im"]
    blocks.core_gain = loop["core_re"] + 1j * loop["core_im"]
    noise = read_wrdata(folder / "noise.txt", ["onoise", "inoise"])
    blocks.noise_frequency, blocks.onoise, blocks.inoise = noise["time"], noise["onoise"], noise["inoise"]
    ramp = read_wrdata(folder / "ramp.txt", ["vod", "vid"])
    blocks.ramp_out, blocks.ramp_in = ramp["vod"], ramp["vid"]
    return blocks
