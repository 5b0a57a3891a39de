# ----------------------------------------------------------------------------
# test_model.py - the amplifier model's own arithmetic
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import hinro  # noqa: E402
from waveform import WaveformError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def linear_ota(gain):
    """Input over output of an OTA with one gain everywhere."""
    return (0.0,) * 6 + (1 / gain, 0.0)


def parameters(**changes):
    values = dict(
        temp_k=300.0, c_units=1e-12, c_flip=0.25e-12, c_p=0.3e-12, c_coupling=0.5e-12,
        c_converter=1e-12, r_switch=150.0, gm=3.7e-3, gm_nmos=3.0e-3, coupling=0.7, i_n=200e-6,
        c_a=0.7e-12, tau2=0.3e-9, flip_delay=0.4e-9, sigma_unit=1e-3, gain_poly=linear_ota(3000.0),
        swing=0.45, cmfb_sense=250e-15, cmfb_refresh=50e-15)
    values.update(changes)
    return hinro.Parameters(**values)


# ---- one pole ---------------------------------------------------------------------

def test_one_pole_decays_with_its_time_constant():
    # No slewing, no second pole, a switch of 1 mOhm and a very large gain:
    # the error falls as exp(-t / tau) with tau = (C_a + C_conv) / (beta Gm).
    p = parameters(i_n=1.0, tau2=1e-15, r_switch=1e-3, flip_delay=1e-12, gain_poly=linear_ota(1e9))
    tau = (p.c_a + p.c_converter) / (p.beta * p.gm)
    converter = hinro.amplify(p, 0.1, -0.4, until=20 * tau)
    final = hinro.final_value(p, 0.1)
    early, late = 4 * tau, 9 * tau
    slope = math.log(abs(converter(late) - final) / abs(converter(early) - final)) / (late - early)
    assert slope == pytest.approx(-1 / tau, rel=1e-3)


def test_final_value_of_a_finite_gain():
    p = parameters(gain_poly=linear_ota(1000.0))
    loop = p.beta * 1000.0
    assert hinro.final_value(p, 0.1) == pytest.approx(0.1 * p.ideal_gain * loop / (1 + loop), rel=1e-9)
    assert hinro.gain_error_pct(p) == pytest.approx(100 / (1 + loop), rel=1e-6)


def test_slewing_is_limited_at_twice_the_half_tail():
    p = parameters()
    assert hinro.slewing_current(p, 1.0) == pytest.approx(2 * p.i_n, rel=1e-6)
    assert hinro.slewing_current(p, -1.0) == pytest.approx(-2 * p.i_n, rel=1e-6)
    assert hinro.slewing_current(p, 1e-6) == pytest.approx(p.gm * 1e-6, rel=1e-6)


# ---- settling figures ------------------------------------------------------------

def test_settling_error_and_instants_of_an_exponential():
    tau = 3e-9
    time = np.linspace(0, hinro.PHASE, 47001)
    value = 0.4 - 0.8 * np.exp(-time / tau)
    error = hinro.error_curve(time, value, 0.4, -0.4)
    assert hinro.settling_error(time, error) == pytest.approx(100 * math.exp(-40e-9 / tau), rel=1e-6)
    assert hinro.instant(time, error, 1.0) == pytest.approx(tau * math.log(100), rel=1e-4)
    assert hinro.instant(time, error, 0.1) == pytest.approx(tau * math.log(1000), rel=1e-4)


def test_an_error_that_never_falls_fails():
    time = np.linspace(0, hinro.PHASE, 101)
    with pytest.raises(hinro.SimulationError):
        hinro.instant(time, np.full(101, 5.0), 1.0)


# ---- noise and mismatch ----------------------------------------------------------

def quiet_sim(onoise=0.0):
    frequency = np.logspace(2, 10, 161)
    return SimpleNamespace(noise_frequency=frequency, onoise=np.full(161, onoise))


def test_sampling_noise_of_one_picofarad():
    # 2 kT / C at 300 K and 1 pF is 91.0 uV rms, differential
    p = parameters(c_p=0.0, gm_nmos=3.7e-3 - 1e-12)
    _, terms, _ = hinro.noise(p, quiet_sim(), 4.0)
    assert terms["sampling"] == pytest.approx(91.0e-6, rel=2e-3)
    p = parameters(c_p=0.5e-12)
    _, terms, _ = hinro.noise(p, quiet_sim(), 4.0)
    assert terms["sampling"] == pytest.approx(91.0e-6 * math.sqrt(1.5), rel=2e-3)


def test_restore_noise_follows_the_pmos_share_of_gm():
    p = parameters(c_p=0.0, gm=4e-3, gm_nmos=3e-3, coupling=0.5, c_coupling=0.5e-12)
    _, terms, _ = hinro.noise(p, quiet_sim(), 4.0)
    # gate node Cc / k = 1 pF: 91.0 uV differential, times (1 mS / 0.5) / 4 mS
    assert terms["cc_restore"] == pytest.approx(91.0e-6 * 0.5, rel=2e-3)


def test_white_output_noise_is_divided_by_the_gain():
    density = 10e-9
    _, terms, _ = hinro.noise(parameters(), quiet_sim(density), 4.0)
    assert terms["ota"] == pytest.approx(density * math.sqrt(1e10 - 100) / 4, rel=1e-6)


def test_gain_sigma_of_the_gain_four_cells():
    # six held cells and two flipped, 0.1 % each: sqrt(6/64 + 2 (1/2 - 1/8)^2) / sqrt(2)
    assert hinro.gain_sigma_pct(parameters()) == pytest.approx(0.1 * math.sqrt(0.375) / math.sqrt(2), rel=1e-9)


def test_a_silent_poly_resistor_fails():
    sim = SimpleNamespace(temp_k=300.0, poly_ohm=2000.0, poly_noise=0.0)
    with pytest.raises(hinro.SimulationError):
        hinro.check_poly_noise(sim)
    sim.poly_noise = math.sqrt(4 * hinro.BOLTZMANN * 300.0 * 2000.0)
    hinro.check_poly_noise(sim)


# ---- simulation results ----------------------------------------------------------

def test_a_missing_figure_fails():
    log = "gm_re = 3.6e-3\nnode_f = 1.38e-12\n"
    assert blocks.figures(log, ["gm_re", "node_f"]) == {"gm_re": 3.6e-3, "node_f": 1.38e-12}
    with pytest.raises(blocks.SimulationError):
        blocks.figures(log, ["gm_re", "node_f", "unit_f"])


def test_a_figure_printed_twice_fails():
    with pytest.raises(blocks.SimulationError):
        blocks.figures("gm_re = 1\ngm_re = 2\n", ["gm_re"])


def test_a_garbled_loop_file_fails():
    with pytest.raises(WaveformError):
        blocks.read_wrdata(CASES / "model_loop_garbled.txt", ["loop_re", "loop_im"])


def test_a_ramp_short_of_the_swing_fails():
    out = np.linspace(-0.3, 0.3, 200)
    with pytest.raises(blocks.SimulationError):
        hinro.gain_polynomial(out, out / 3000)


def test_a_ramp_that_covers_the_swing_gives_its_gain():
    out = np.linspace(-0.49, 0.49, 400)
    coefficients, reach = hinro.gain_polynomial(out, out / 3000 + 1e-5 * out ** 3)
    p = parameters(gain_poly=coefficients, swing=reach)
    assert hinro.open_loop_gain(p, 0.0) == pytest.approx(3000, rel=1e-6)
    assert hinro.open_loop_gain(p, 0.4) == pytest.approx(1 / (1 / 3000 + 3e-5 * 0.16), rel=1e-6)


def test_the_extracted_core_names_its_inner_nets_flat():
    text = ".subckt hinro_core vdd vss\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends hinro_core\n"
    assert blocks.core_is_flat(text)
    assert blocks.inner_nets("v(xcore.xota.pgp)", True) == "v(xcore.xota_pgp)"
    assert blocks.inner_nets("v(xcore.xota.pgp)", False) == "v(xcore.xota.pgp)"


def test_cmfb_capacitors_are_found_by_their_nets_in_either_netlist():
    schematic = """.subckt hinro_cmfb outp outn cmc
XCSP cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRP rtp rbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends hinro_cmfb
.subckt hinro_core outp outn
xcmfb outp outn cmc hinro_cmfb
.ends hinro_core
"""
    flat = """.subckt hinro_core outp outn
X7 xcmfb_rtp xcmfb_rbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X8 outp cmc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends hinro_core
"""
    for text in (schematic, flat):
        sense, refresh = blocks.cmfb_capacitors(text, 125e-15, 25.0)
        assert sense == pytest.approx(500e-15) and refresh == pytest.approx(125e-15)
    with pytest.raises(blocks.SimulationError):
        blocks.cmfb_capacitors(flat.replace("xcmfb_rtp", "other"), 125e-15, 25.0)
