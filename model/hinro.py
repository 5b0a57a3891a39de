#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hinro.py - behavioural model of the amplifier at gain 4
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
from blocks import SimulationError  # noqa: E402
import settle  # noqa: E402
import settling  # noqa: E402
from waveform import WaveformError, read_wrdata, value_at  # noqa: E402

BOLTZMANN = 1.380649e-23

# ---- amplifier ----------------------------------------------------------------
FULL_SCALE = 0.8          # V differential peak to peak at the converter
CELLS = 8                 # 185 fF cells a side
FLIP_CELLS = 2            # cells flipped at gain 4
INPUT_STEP = 0.1          # V differential input of a +FS sample at gain 4
UNIT_SIDE = 9.5           # um, one cell
PHASE = 47e-9             # amplification phase, 50 % to 50 %
READ = 40e-9              # settling judged from here to the phase's end
READ_EARLY = 0.2e-9       # converter read before phi2 falls
SWING = 0.44              # V differential, the gain curve's reach past full scale

# ---- model runs ------------------------------------------------------------------
FIT_BAND = (1e6, 5e8)     # Hz, where the loop gain is fitted
TG_BAND = (1e7, 3e8)      # Hz, where the converter switch is read
NOISE_BAND = (100.0, 1e10)
SFDR_SAMPLES = 512
SFDR_CYCLES = 51          # coherent, 0.996 MHz at 10 MS/s
STEP_HOLD = 150e-9        # transistor step: final value from a held phase
STEP_WARM_UP = 6
STEP_CM = 0.9


# ============================================================================
# Parameters
# ============================================================================

@dataclass
class Parameters:
    temp_k: float
    c_units: float        # F a side, every cell
    c_flip: float         # F a side, flipped at gain 4
    c_p: float            # F a side, summing-node parasitic
    c_coupling: float     # F, one Cc
    c_converter: float    # F, the converter's capacitor
    r_switch: float       # ohm, the converter's switch
    gm: float             # S, Gm = gm1 + k gm10 through the cascodes
    gm_nmos: float        # S, the same with the PMOS gates at AC ground
    coupling: float       # k
    i_n: float            # A, NMOS half-tail current, the slewing limit a side
    c_a: float            # F a side, OTA output node with the feedback network
    tau2: float           # s, non-dominant pole
    flip_delay: float     # s, phi2 to the flip switches
    sigma_unit: float     # relative mismatch of one cell
    gain_poly: tuple      # input over output of the open-loop OTA, highest power first
    swing: float          # V, the ramp's reach
    cmfb_sense: float     # F, one sense capacitor
    cmfb_refresh: float   # F, one refresh capacitor

    @property
    def beta(self):
        return self.c_flip / (self.c_units + self.c_p)

    @property
    def ideal_gain(self):
        return self.c_units / self.c_flip


def mim_mismatch(header, area_um2):
    """Relative sigma of one MIM cell from the kit's sw_mm_cmim, per sqrt(um2)."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].endswith("models_global.spice"):
            match = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", Path(words[1]).read_text())
            if match:
                return float(match.group(1)) / math.sqrt(area_um2)
    raise SimulationError("the kit header gives no sw_mm_cmim")


def gain_polynomial(out, inp):
    """Seventh-order polynomial of the OTA's input in its output over the ramp."""
    reach = SWING
    if min(-out.min(), out.max()) < reach:
        raise SimulationError(f"the ramp does not reach +-{reach} V differential")
    inside = np.abs(out) <= reach
    coefficients = np.polyfit(out[inside], inp[inside], 7)
    slope = np.polyval(np.polyder(coefficients), np.linspace(-reach, reach, 41))
    if np.any(slope <= 0):
        raise SimulationError("the OTA's gain changes sign over the ramp")
    return tuple(coefficients), reach


def open_loop_gain(p, v_out):
    """A(v) = dv_out / dv_in from the ramp."""
    v_out = np.clip(v_out, -p.swing, p.swing)
    return 1 / np.polyval(np.polyder(p.gain_poly), v_out)


def ota_input(p, v_out):
    """Input that holds the output at v_out, the static part of the OTA."""
    clipped = np.clip(v_out, -p.swing, p.swing)
    edge = 1 / open_loop_gain(p, clipped)
    return np.polyval(p.gain_poly, clipped) + (v_out - clipped) * edge


def model_loop(p, frequency, c_a=None, tau2=None):
    """Loop gain of the held phi2 at gain 4: beta Gm over the output admittance."""
    c_a = p.c_a if c_a is None else c_a
    tau2 = p.tau2 if tau2 is None else tau2
    s = 2j * np.pi * frequency
    converter = s * p.c_converter / (1 + s * p.r_switch * p.c_converter)
    admittance = s * c_a + p.gm / open_loop_gain(p, 0.0) + converter
    return p.beta * p.gm / (1 + s * tau2) / admittance


def switch_resistance(frequency, ratio, c_converter):
    """R of the converter switch from v(converter) / v(output) = 1 / (1 + s R C)."""
    band = (frequency >= TG_BAND[0]) & (frequency <= TG_BAND[1])
    if band.sum() < 3:
        raise SimulationError("too few points to read the converter switch")
    omega = 2 * np.pi * frequency[band]
    values = np.imag(1 / ratio[band]) / (omega * c_converter)
    if np.any(values <= 0):
        raise SimulationError("the converter ratio does not fall like a switch into a capacitor")
    return float(np.median(values))


def fit_poles(p, frequency, loop):
    """C_a and tau2 that bring the model's loop gain onto the simulated one."""
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if band.sum() < 10:
        raise SimulationError("too few loop-gain points in the fitted band")
    f, measured = frequency[band], loop[band]
    guess_ca = p.beta * p.gm / (2 * np.pi * f[np.argmin(np.abs(np.abs(measured) - 1))]) - p.c_converter

    def residual(x):
        ratio = model_loop(p, f, x[0] * 1e-12, x[1] * 1e-9) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    fit = least_squares(residual, [max(guess_ca, 0.1e-12) * 1e12, 0.2], bounds=([0.01, 0.001], [10.0, 10.0]))
    if not fit.success:
        raise SimulationError(f"the loop-gain fit failed: {fit.message}")
    worst = float(np.max(np.abs(fit.fun)))
    return fit.x[0] * 1e-12, fit.x[1] * 1e-9, worst


def parameters(sim, header, netlist_text):
    c_unit = sim.unit_f
    c_units = CELLS * c_unit
    sense, refresh = blocks.cmfb_capacitors(netlist_text, c_unit, UNIT_SIDE ** 2)
    gain_poly, swing = gain_polynomial(sim.ramp_out, sim.ramp_in)
    gm_ratio = sim.id_devices["n_input"] / sim.gm_devices["n_input"]
    p = Parameters(
        temp_k=sim.temp_k, c_units=c_units, c_flip=FLIP_CELLS * c_unit, c_p=sim.node_f - c_units,
        c_coupling=sim.coup_f, c_converter=sim.conv_f, r_switch=0.0,
        gm=sim.gm, gm_nmos=sim.gm_nmos, coupling=sim.coupling,
        # per device, gm with the PMOS gates grounded times Id/gm of the NMOS pair
        i_n=sim.gm_nmos * gm_ratio,
        c_a=0.0, tau2=0.0, flip_delay=sim.flip_delay,
        sigma_unit=mim_mismatch(header, UNIT_SIDE ** 2), gain_poly=gain_poly, swing=swing,
        cmfb_sense=sense, cmfb_refresh=refresh)
    if p.c_p <= 0 or not 0 < p.coupling < 1 or p.gm_nmos >= p.gm:
        raise SimulationError(f"unphysical block figures: Cp {p.c_p:.3g} F, k {p.coupling:.3g}, "
                              f"Gm {p.gm:.4g} S against {p.gm_nmos:.4g} S")
    p.r_switch = switch_resistance(sim.frequency, sim.converter, p.c_converter)
    p.c_a, p.tau2, residual = fit_poles(p, sim.frequency, sim.loop)
    return p, residual


# ============================================================================
# Amplification phase
# ============================================================================

def slewing_current(p, drive):
    """Differential OTA current: Gm drive, limited at 2 I_N."""
    limit = 2 * p.i_n
    return limit * np.tanh(p.gm * drive / limit)


def final_value(p, v_in):
    """Settled output: the OTA's static input equals the summing-node error."""
    target = lambda v: p.beta * (p.ideal_gain * v_in - v) - ota_input(p, v)
    reach = 2 * abs(p.ideal_gain * v_in) + 0.5
    return brentq(target, -reach, reach, xtol=1e-12)


def amplify(p, v_in, v_held, until=PHASE):
    """Converter voltage through one phase, from t = 0 at phi2's rise.

    The switch to the converter closes at t = 0 and shares the converter's
    held charge with the output, which the p1 tie left at zero. The flip
    switches close flip_delay later and move the output by charge
    conservation at the output and summing nodes. States: output, converter,
    delayed OTA drive.
    """
    c_feedback = p.c_flip * (1 - p.beta)
    c_out = p.c_a - c_feedback
    if c_out <= 0:
        raise SimulationError(f"the fitted output capacitance {p.c_a:.3g} F is below the feedback network's")
    eta = p.c_units / (p.c_units + p.c_p)

    def before_flip(_, y):
        v_out, v_conv, drive = y
        current = slewing_current(p, drive - ota_input(p, v_out)) - (v_out - v_conv) / p.r_switch
        return [current / c_out, (v_out - v_conv) / (p.r_switch * p.c_converter), -drive / p.tau2]

    def after_flip(_, y):
        v_out, v_conv, drive = y
        error = p.beta * (p.ideal_gain * v_in - v_out)
        current = slewing_current(p, drive - ota_input(p, v_out)) - (v_out - v_conv) / p.r_switch
        return [current / p.c_a, (v_out - v_conv) / (p.r_switch * p.c_converter), (error - drive) / p.tau2]

    options = dict(method="LSODA", rtol=1e-10, atol=1e-13, dense_output=True)
    first = solve_ivp(before_flip, (0, p.flip_delay), [0.0, v_held, 0.0], **options)
    v_out, v_conv, drive = first.y[:, -1]
    v_out = (c_out * v_out + p.c_flip * (1 - eta) * v_in) / (c_out + c_feedback)
    second = solve_ivp(after_flip, (p.flip_delay, until), [v_out, v_conv, drive], **options)
    if not (first.success and second.success):
        raise SimulationError("the phase's integration failed")

    def converter(time):
        time = np.asarray(time, float)
        return np.where(time < p.flip_delay, first.sol(np.minimum(time, p.flip_delay))[1],
                        second.sol(np.maximum(time, p.flip_delay))[1])
    return converter


def error_curve(time, value, final, initial):
    """|value - final| in % of the step."""
    return np.abs(value - final) / abs(final - initial) * 100


def step(p):
    """-FS then +FS at gain 4: times, converter voltage, final and held values."""
    held = final_value(p, -INPUT_STEP)
    final = final_value(p, INPUT_STEP)
    converter = amplify(p, INPUT_STEP, held)
    time = np.linspace(0, PHASE, 9401)
    return time, converter(time), final, held


def settling_error(time, error):
    window = (time >= READ) & (time <= PHASE)
    return float(np.max(error[window]))


def instant(time, error, level):
    """Last time the error is at or above level."""
    above = np.nonzero(error >= level)[0]
    if not len(above) or above[-1] + 1 >= len(time):
        raise SimulationError(f"the error never falls below {level} %")
    k = above[-1]
    return float(time[k] + (level - error[k]) * (time[k + 1] - time[k]) / (error[k + 1] - error[k]))


# ============================================================================
# Gain, mismatch and distortion
# ============================================================================

def gain_error_pct(p):
    return abs(final_value(p, INPUT_STEP) / INPUT_STEP / p.ideal_gain - 1) * 100


def gain_sigma_pct(p):
    """Gain at 4 is all cells over two. Six held cells and two flipped ones,
    each with sigma_unit, give 0.612 sigma_unit a side; the sides average."""
    cells, flips = CELLS, FLIP_CELLS
    per_side = p.sigma_unit * math.sqrt((cells - flips) / cells ** 2 + flips * (1 / flips - 1 / cells) ** 2)
    return per_side / math.sqrt(2) * 100


def sfdr(p):
    """Full-scale sine, coherently sampled, every sample one phase of the model."""
    k = np.arange(SFDR_SAMPLES)
    inputs = INPUT_STEP * np.sin(2 * np.pi * SFDR_CYCLES * k / SFDR_SAMPLES)
    held = final_value(p, inputs[-1])
    outputs = np.empty(SFDR_SAMPLES)
    read = PHASE - READ_EARLY
    for index, v_in in enumerate(inputs):
        held = float(amplify(p, v_in, held, until=read)(read))
        outputs[index] = held
    spectrum = np.abs(np.fft.rfft(outputs)) ** 2
    spectrum[0] = 0
    fundamental = spectrum[SFDR_CYCLES]
    spurs = np.delete(spectrum, SFDR_CYCLES)
    return 10 * np.log10(fundamental / np.max(spurs)), outputs, spectrum


# ============================================================================
# Noise, input-referred at gain 4
# ============================================================================

def noise(p, sim, closed_gain):
    """rms terms in V: sampling kT/C, Cc restore, OTA in phi2, and the CMFB's CM."""
    kt = BOLTZMANN * p.temp_k
    refer = (p.c_units + p.c_p) / p.c_units          # OTA input to amplifier input
    terms = {}

    # top plates reset with Cp on them, both sides
    terms["sampling"] = math.sqrt(2 * kt * (p.c_units + p.c_p)) / p.c_units

    # each PMOS gate keeps kT over Cc / k, and reaches the output through gm10
    gm_pmos = (p.gm - p.gm_nmos) / p.coupling
    terms["cc_restore"] = math.sqrt(2 * kt * p.coupling / p.c_coupling) * gm_pmos / p.gm * refer

    # .noise at the outputs over the band, back through the closed gain
    band = (sim.noise_frequency >= NOISE_BAND[0]) & (sim.noise_frequency <= NOISE_BAND[1])
    if band.sum() < 20:
        raise SimulationError("the noise run does not cover its band")
    output = math.sqrt(np.trapezoid(sim.onoise[band] ** 2, sim.noise_frequency[band]))
    terms["ota"] = output / closed_gain

    total = math.sqrt(sum(value ** 2 for value in terms.values()))

    # refresh charge kT Cr a side moves cmc; only the CM of the outputs follows
    cmfb_cm = math.sqrt(kt * p.cmfb_refresh / 2) / (p.cmfb_sense + p.cmfb_refresh)
    return total, terms, cmfb_cm


def check_poly_noise(sim):
    """A poly resistor of the kit must make its thermal noise."""
    expected = math.sqrt(4 * BOLTZMANN * sim.temp_k * sim.poly_ohm)
    if not 0.8 < sim.poly_noise / expected < 1.25:
        raise SimulationError(f"the kit's res_high_po makes {sim.poly_noise:.3g} V/rtHz, "
                              f"4kTR gives {expected:.3g} V/rtHz")


# ============================================================================
# Transistor step
# ============================================================================

def transistor_step(folder, vdd):
    """One -FS to +FS step at one input CM, on the netlist under test."""
    periods, rise = [], settle.FIRST_RISE
    for _ in range(STEP_WARM_UP):
        periods.append((rise, PHASE, STEP_CM, -1, False))
        rise += settle.PERIOD
    periods.append((rise, STEP_HOLD, STEP_CM, +1, True))
    t_end = rise + settle.PHI2_DELAY + STEP_HOLD + 2e-9
    text = settle.deck(periods, vdd, {}, t_end)
    blocks.run_ngspice(folder, "step", text.replace("settle.txt", "step.txt"))
    waves = read_wrdata(folder / "step.txt", ["phi1", "phi2", "cp", "cn", "outp", "outn"], t_end - 1e-9)
    time, out = waves["time"], waves["cp"] - waves["cn"]
    starts = settling.phase_starts(time, waves["phi2"], vdd)
    if len(starts) != len(periods):
        raise WaveformError(f"{len(starts)} amplification phases, expected {len(periods)}")
    start = starts[-1]
    initial = value_at(time, out, start - 1e-9)
    final = value_at(time, out, start + STEP_HOLD - 1e-9)
    if abs(final - initial) < 0.9 * FULL_SCALE:
        raise WaveformError(f"the transistor step is {final - initial:.3f} V, not a gain-4 step")
    inside = (time >= start) & (time <= start + PHASE)
    return time[inside] - start, out[inside], final, initial


# ============================================================================
# Bench
# ============================================================================

def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"
        sim = blocks.simulate_blocks(folder / "blocks", header, netlist, vdd, temp_c)
        check_poly_noise(sim)
        p, residual = parameters(sim, header, Path(netlist).read_text(errors="replace"))

        time, model_out, final, held = step(p)
        model_error = error_curve(time, model_out, final, held)
        t_tran, tran_out, tran_final, tran_initial = transistor_step(folder / "step", vdd)
        tran_error = error_curve(t_tran, tran_out, tran_final, tran_initial)
        model_at = lambda when: float(np.interp(when, time, model_error))

        settle_err = settling_error(time, model_error)
        tran_err = settling_error(t_tran, tran_error)
        instants = {}
        for level in (1.0, 0.1):
            try:
                instants[level] = instant(t_tran, tran_error, level)
            except SimulationError as problem:
                print(f"step: {problem} within the phase, so the model is not compared at {level} %")
        closed_gain = final / INPUT_STEP
        noise_total, terms, cmfb_cm = noise(p, sim, closed_gain)
        sfdr_db, sfdr_outputs, sfdr_spectrum = sfdr(p)
    except (SimulationError, WaveformError, KeyError, ValueError, subprocess.TimeoutExpired) as problem:
        print(f"hinro.py: {problem}", file=sys.stderr)
        return 1

    # ---- parameters ----
    print(f"blocks: Gm {p.gm * 1e3:.4f} mS, {p.gm_nmos * 1e3:.4f} mS with the PMOS gates grounded, k {p.coupling:.4f}")
    print(f"blocks: Cs {p.c_units * 1e15:.1f} fF, Cf {p.c_flip * 1e15:.1f} fF, Cp {p.c_p * 1e15:.1f} fF, "
          f"beta {p.beta:.4f}, Cc {p.c_coupling * 1e15:.1f} fF")
    print(f"blocks: A {20 * math.log10(open_loop_gain(p, 0.0)):.2f} dB at zero, "
          f"{20 * math.log10(open_loop_gain(p, 0.4)):.2f} dB at +0.4 V, "
          f"{20 * math.log10(open_loop_gain(p, -0.4)):.2f} dB at -0.4 V")
    print(f"blocks: I_N {p.i_n * 1e6:.1f} uA, converter {p.c_converter * 1e15:.0f} fF through {p.r_switch:.0f} Ohm, "
          f"flip delay {p.flip_delay * 1e9:.3f} ns")
    print(f"fit: C_a {p.c_a * 1e15:.1f} fF, tau2 {p.tau2 * 1e12:.1f} ps, worst residual {residual:.3f} "
          f"(log magnitude or radians), {FIT_BAND[0]:.0e} to {FIT_BAND[1]:.0e} Hz")
    print(f"poly resistor: {sim.poly_noise * 1e9:.3f} nV/rtHz at {sim.poly_ohm:.0f} Ohm")
    print(f"noise terms (uV rms at the input): sampling {terms['sampling'] * 1e6:.1f}, "
          f"Cc restore {terms['cc_restore'] * 1e6:.1f}, OTA in phi2 {terms['ota'] * 1e6:.1f}; "
          f"CMFB {cmfb_cm * 1e6:.1f} uV rms of output CM, none differential")
    for level, when in instants.items():
        print(f"step: the transistors reach {level:g} % at {when * 1e9:.2f} ns, where the model is at {model_at(when):.5f} %")

    # ---- figures ----
    print(f"settle_err_pct = {settle_err:.6g}")
    print(f"tran_err_pct = {tran_err:.6g}")
    print(f"agree_pct = {abs(settle_err - tran_err):.6g}")
    for level, name in ((1.0, "agree_1pct"), (0.1, "agree_01pct")):
        if level in instants:
            print(f"{name} = {abs(model_at(instants[level]) - level):.6g}")
    print(f"noise_in_uv = {noise_total * 1e6:.6g}")
    print(f"sfdr_db = {sfdr_db:.6g}")
    print(f"gain_err_pct = {gain_error_pct(p):.6g}")
    print(f"gain_sigma_pct = {gain_sigma_pct(p):.6g}")

    # ---- curves for the datasheet ----
    swing = np.linspace(-SWING, SWING, 91)
    fitted = model_loop(p, sim.frequency)
    (folder / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "parameters": asdict(p),
        "step": {"time": time[::10].tolist(), "model": model_out[::10].tolist(), "final": final, "held": held,
                 "tran_time": t_tran.tolist(), "tran": tran_out.tolist(),
                 "tran_final": tran_final, "tran_initial": tran_initial},
        "gain": {"swing": swing.tolist(), "model": open_loop_gain(p, swing).tolist()},
        "loop": {"frequency": sim.frequency.tolist(), "re": sim.loop.real.tolist(), "im": sim.loop.imag.tolist(),
                 "model_re": fitted.real.tolist(), "model_im": fitted.imag.tolist()},
        "noise": {"frequency": sim.noise_frequency.tolist(), "output": sim.onoise.tolist(),
                  "closed_gain": closed_gain, "terms": terms, "total": noise_total},
        "sfdr": {"outputs": sfdr_outputs.tolist(), "spectrum": sfdr_spectrum.tolist(), "sfdr_db": sfdr_db},
    }))
    return 0


if __name__ == "__main__":
    sys.exit(main())
