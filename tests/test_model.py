# ----------------------------------------------------------------------------
# test_model.py - the amplifier model's own arithmetic
# ----------------------------------------------------------------------------

import math
import re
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


def even_cells(c_unit=125e-15, sigma=1e-3):
    """Eight equal cells a side, two flipped at gain 4."""
    side = tuple((c_unit, sigma, index < 2) for index in range(8))
    return (side, side)


def parameters(**changes):
    values = dict(
        temp_k=300.0, c_units=1e-12, c_flip=0.25e-12, cells=even_cells(), c_p=0.3e-12, c_coupling=0.5e-12,
        c_converter=1e-12, r_switch=150.0, gm=3.7e-3, gm_nmos=3.0e-3, coupling=0.7, i_n=200e-6,
        c_a=0.7e-12, tau2=0.3e-9, flip_delay=0.4e-9, gain_poly=linear_ota(3000.0),
        swing=0.45, cmfb_sense=250e-15, cmfb_refresh=50e-15, v_final=0.4)
    values.update(changes)
    for name, zero in (("gm_final", "gm"), ("c_a_final", "c_a"), ("tau2_final", "tau2"), ("r_final", "r_switch")):
        values.setdefault(name, values[zero])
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


def test_the_late_decay_follows_the_settled_output():
    # Gm read at the +FS output 20 % below its value at zero: near the final
    # value the error falls with the time constant of the settled point.
    p = parameters(i_n=1.0, tau2=1e-15, r_switch=1e-3, flip_delay=1e-12, gain_poly=linear_ota(1e9),
                   gm_final=0.8 * 3.7e-3)
    tau = (p.c_a + p.c_converter) / (p.beta * p.gm_final)
    converter = hinro.amplify(p, 0.1, -0.4, until=20 * tau)
    final = hinro.final_value(p, 0.1)
    early, late = 8 * tau, 12 * tau
    slope = math.log(abs(converter(late) - final) / abs(converter(early) - final)) / (late - early)
    assert slope == pytest.approx(-1 / tau, rel=2e-3)


def test_small_signal_values_are_even_in_the_output():
    p = parameters(gm_final=3.0e-3, c_a_final=0.8e-12, tau2_final=0.4e-9, r_final=300.0)
    assert hinro.small_signal(p, 0.0) == pytest.approx((p.gm, p.c_a, p.tau2, p.r_switch))
    assert hinro.small_signal(p, 0.4) == pytest.approx((3.0e-3, 0.8e-12, 0.4e-9, 300.0))
    assert hinro.small_signal(p, -0.2) == pytest.approx(hinro.small_signal(p, 0.2))
    assert hinro.small_signal(p, 0.2)[0] == pytest.approx(3.7e-3 - 0.7e-3 / 4)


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
    _, terms, _, _ = hinro.noise(p, quiet_sim(), 4.0)
    assert terms["sampling"] == pytest.approx(91.0e-6, rel=2e-3)
    p = parameters(c_p=0.5e-12)
    _, terms, _, _ = hinro.noise(p, quiet_sim(), 4.0)
    assert terms["sampling"] == pytest.approx(91.0e-6 * math.sqrt(1.5), rel=2e-3)


def test_restore_noise_follows_the_pmos_share_of_gm():
    p = parameters(c_p=0.0, gm=4e-3, gm_nmos=3e-3, coupling=0.5, c_coupling=0.5e-12)
    _, terms, _, _ = hinro.noise(p, quiet_sim(), 4.0)
    # gate node Cc / k = 1 pF: 91.0 uV differential, times (1 mS / 0.5) / 4 mS
    assert terms["cc_restore"] == pytest.approx(91.0e-6 * 0.5, rel=2e-3)


def test_white_output_noise_is_divided_by_the_gain():
    density = 10e-9
    _, terms, _, _ = hinro.noise(parameters(), quiet_sim(density), 4.0)
    assert terms["ota"] == pytest.approx(density * math.sqrt(1e10 - 100) / 4, rel=1e-6)


def test_gain_sigma_of_the_gain_four_cells():
    # six held cells and two flipped, 0.1 % each: sqrt(6/64 + 2 (1/2 - 1/8)^2) / sqrt(2)
    assert hinro.gain_sigma_pct(parameters()) == pytest.approx(0.1 * math.sqrt(0.375) / math.sqrt(2), rel=1e-9)


def test_gain_sigma_weighs_cells_by_their_share():
    # Flipped cells twice the size of held ones: Cs 8 units, Cf 4, gain 2; a
    # flipped cell of sigma s moves the gain by 2 (1/4 - 1/8) s = s / 4, a
    # held one by s / 8. Each side then gives sqrt(2/16 + 4/64) s.
    side = ((250e-15, 1e-3, True), (250e-15, 1e-3, True)) + ((125e-15, 1e-3, False),) * 4
    p = parameters(cells=(side, side))
    assert hinro.gain_sigma_pct(p) == pytest.approx(0.1 * math.sqrt(2 / 16 + 4 / 64) / math.sqrt(2), rel=1e-9)


def test_converter_sampling_noise_is_its_own():
    # 2 kT / 1 pF at 300 K is 91.0 uV rms at the output, 22.75 uV at gain 4,
    # and the amplifier's total does not carry it
    p = parameters(c_converter=1e-12)
    total, terms, _, converter = hinro.noise(p, quiet_sim(), 4.0)
    assert converter == pytest.approx(91.0e-6 / 4, rel=2e-3)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())), rel=1e-12)
    _, _, _, smaller = hinro.noise(parameters(c_converter=0.5e-12), quiet_sim(), 2.0)
    assert smaller == pytest.approx(converter * 2 * math.sqrt(2), rel=1e-9)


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


def by_area(size):
    """2 fF/um2, a stand-in for the kit's MIM."""
    return 2e-15 * size[0] * size[1]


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
        sense, refresh = blocks.cmfb_capacitors(text, by_area)
        assert sense == pytest.approx(200e-15) and refresh == pytest.approx(50e-15)
    with pytest.raises(blocks.SimulationError):
        blocks.cmfb_capacitors(flat.replace("xcmfb_rtp", "other"), by_area)


# ---- capacitors read from the netlist (R-9) ---------------------------------------

SAMPLING = ROOT / "spice" / "hinro_samp.spice"
LARGE_UNIT = CASES / "model_samp_large_unit.spice"


def sim_of(text):
    """The capacitor part of the block simulations, the kit's MIM taken by area."""
    sampling = blocks.sampling_cells(text)
    sizes = {size for side in sampling for size, _ in side}
    return SimpleNamespace(sampling=sampling, mim_f={size: by_area(size) for size in sizes})


def test_the_project_sampling_network_gives_gain_four():
    sides = blocks.sampling_cells(SAMPLING.read_text())
    for side in sides:
        assert len(side) == 8 and sum(flipped for _, flipped in side) == 2
    cells = hinro.sampling_cells(sim_of(SAMPLING.read_text()), 0.01)
    assert hinro.per_side(cells) / hinro.per_side(cells, flipped_only=True) == pytest.approx(4.0, rel=1e-12)


def test_a_larger_unit_is_read_from_the_netlist():
    text = LARGE_UNIT.read_text()
    sides = blocks.sampling_cells(text)
    for side in sides:
        assert [size for size, _ in side] == [(9.5, 9.5)] * 8
        assert sum(flipped for _, flipped in side) == 2
    cells = hinro.sampling_cells(sim_of(text), 0.01)
    c_cell = by_area((9.5, 9.5))
    assert hinro.per_side(cells) == pytest.approx(8 * c_cell, rel=1e-12)
    assert hinro.per_side(cells, flipped_only=True) == pytest.approx(2 * c_cell, rel=1e-12)
    assert cells[0][0][1] == pytest.approx(0.01 / 9.5, rel=1e-12)
    assert blocks.coupling_capacitors(text) == [[(17.0, 17.0)], [(17.0, 17.0)]]
    sense, refresh = blocks.cmfb_capacitors(text, by_area)
    assert sense == pytest.approx(by_area((11.05, 11.05))) and refresh == pytest.approx(by_area((4.85, 4.85)))


def test_a_capacitor_on_the_summing_node_alone_is_no_cell():
    # a dummy whose top plate joins sump while its bottom plate stays on vss
    text = SAMPLING.read_text().replace(
        ".ends hinro_samp", "XC_DUMMY sump vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5\n.ends hinro_samp")
    sides = blocks.sampling_cells(text)
    assert [len(side) for side in sides] == [8, 8]
    assert [sum(flipped for _, flipped in side) for side in sides] == [2, 2]


def test_a_smaller_cell_on_one_side_moves_that_side_only():
    # the N side's u0b cell typed with three quarters of its length
    text = SAMPLING.read_text()
    line = re.search(r"^XC_N0B .*$", text, re.MULTILINE).group(0)
    width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
    length = float(re.search(r"\bl=([0-9.]+)", line).group(1))
    text = text.replace(line, line.replace(f"l={length:g}", f"l={0.75 * length:g}"))
    cells = hinro.sampling_cells(sim_of(text), 0.01)
    unit, small = by_area((width, length)), by_area((width, 0.75 * length))
    assert hinro.per_side(cells) == pytest.approx(8 * unit - (unit - small) / 2, rel=1e-12)
    assert hinro.per_side(cells, flipped_only=True) == pytest.approx((2 * unit + unit + small) / 2, rel=1e-12)


def test_the_converter_capacitors_are_read_from_its_load():
    found = blocks.converter_capacitors((ROOT / "benches" / "converter_load.inc").read_text())
    assert found == [[(22.21, 22.21)], [(22.21, 22.21)]]
    with pytest.raises(blocks.SimulationError):
        blocks.converter_capacitors("XCcp cp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21\n")


@pytest.mark.parametrize("change", [
    ("w=9.5 l=9.5", "w=9.5x l=9.5"),                                # garbled size
    ("w=9.5 l=9.5", "l=9.5"),                                       # no width
    ("w=9.5 l=9.5", "w=9.5 l=9.5 m=0.5"),                           # a broken multiplier
    (".subckt hinro_samp", ".subckt hinro_sample"),                 # no sampling network
    ("b_p0b fl4 flb4", "b_p0b fl3 flb3"),                           # one side flips one cell
    ("xcn0a sumn  b_n0a samp_cell", "xcn0a sumx  b_n0a samp_cell"),  # a cell off its summing node
    ("xfp0a outp b_p0a p2 ", "xfp0a outx b_p0a p2 "),               # a flip switch to no output
])
def test_a_garbled_or_missing_capacitor_fails(change):
    text = LARGE_UNIT.read_text().replace(*change)
    with pytest.raises(blocks.SimulationError):
        blocks.sampling_cells(text)


def test_a_missing_coupling_capacitor_fails():
    text = LARGE_UNIT.read_text().replace("X1 xota_pgn inn", "X1 xota_pgn inx")
    with pytest.raises(blocks.SimulationError):
        blocks.coupling_capacitors(text)
