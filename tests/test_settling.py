# ----------------------------------------------------------------------------
# test_settling.py - settling error, saturation margin, device lookup
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import settling  # noqa: E402
from waveform import WaveformError, read_wrdata  # noqa: E402

CASES = HERE / "cases"
VDD = 1.8


def clock_and_step(tau, initial=-0.4, final=0.4, t_rise=50e-9, t_end=200e-9, step=0.05e-9):
    """phi2 rising at t_rise, falling 47 ns later; the output an exponential from t_rise."""
    time = np.arange(0, t_end, step)
    phi2 = np.where((time >= t_rise) & (time < t_rise + 47e-9), VDD, 0.0)
    out = np.where(time < t_rise, initial, final - (final - initial) * np.exp(-(time - t_rise) / tau))
    return time, phi2, out


# ---- known exponential ------------------------------------------------------

def test_exponential_known_answer():
    tau = 5e-9
    time, phi2, out = clock_and_step(tau)
    start = settling.phase_starts(time, phi2, VDD)[0]
    error = settling.settling_error_pct(time, out, start, 0.4, -0.4)
    assert error == pytest.approx(100 * math.exp(-40e-9 / tau), rel=0.02)


def test_exponential_catches_factor_of_two():
    time, phi2, out = clock_and_step(10e-9)
    start = settling.phase_starts(time, phi2, VDD)[0]
    error = settling.settling_error_pct(time, out, start, 0.4, -0.4)
    assert error == pytest.approx(100 * math.exp(-4), rel=0.02)
    assert error > 2 * 100 * math.exp(-8)


def test_swapped_edge_gives_another_start():
    time, phi2, out = clock_and_step(5e-9)
    assert settling.phase_starts(time, phi2, VDD)[0] == pytest.approx(50e-9, abs=0.1e-9)
    inverted = VDD - phi2
    start = settling.phase_starts(time, inverted, VDD)[0]
    assert start == pytest.approx(97e-9, abs=0.1e-9)
    right = settling.settling_error_pct(time, out, 50e-9, 0.4, -0.4)
    wrong = settling.settling_error_pct(time, out, start, 0.4, -0.4)
    assert wrong < right / 100


def test_swapped_sign_of_step_is_the_same_error():
    time, phi2, out = clock_and_step(5e-9, initial=0.4, final=-0.4)
    error = settling.settling_error_pct(time, out, 50e-9, -0.4, 0.4)
    assert error == pytest.approx(100 * math.exp(-8), rel=0.02)


# ---- ringing that crosses the final value at 40 ns (DR-12) -----------------

def test_ringing_crossing_at_40ns_is_caught():
    time = np.arange(0, 150e-9, 0.01e-9)
    t_rise, final, initial = 50e-9, 0.4, -0.4
    ring = 5e-3 * np.sin(2 * np.pi * 100e6 * (time - t_rise - 40e-9))
    out = np.where(time < t_rise, initial, final + ring)
    assert abs(np.interp(t_rise + 40e-9, time, out) - final) < 1e-6
    error = settling.settling_error_pct(time, out, t_rise, final, initial)
    assert error == pytest.approx(5e-3 / 0.8 * 100, rel=0.01)


def test_window_outside_run_fails():
    time, phi2, out = clock_and_step(5e-9, t_end=80e-9)
    with pytest.raises(WaveformError):
        settling.settling_error_pct(time, out, 50e-9, 0.4, -0.4)


def test_no_step_fails():
    time, phi2, out = clock_and_step(5e-9, initial=0.4, final=0.4)
    with pytest.raises(WaveformError):
        settling.settling_error_pct(time, out, 50e-9, 0.4, 0.4)


# ---- output common mode -----------------------------------------------------

def test_common_mode_known_answer():
    time = np.arange(0, 100e-9, 0.1e-9)
    differential = 0.4 * np.sin(2 * np.pi * 20e6 * time)
    positive, negative = 0.903 + differential / 2, 0.903 - differential / 2
    assert settling.common_mode(time, positive, negative, 37.3e-9) == pytest.approx(0.903, abs=1e-9)


def test_common_mode_is_the_mean_not_the_sum_or_difference():
    time = np.array([0.0, 1e-9])
    positive, negative = np.array([1.0, 1.0]), np.array([0.7, 0.7])
    assert settling.common_mode(time, positive, negative, 0.5e-9) == pytest.approx(0.85)
    assert settling.common_mode(time, negative, positive, 0.5e-9) == pytest.approx(0.85)


def test_common_mode_outside_run_fails():
    time = np.array([0.0, 1e-9])
    with pytest.raises(WaveformError):
        settling.common_mode(time, np.ones(2), np.ones(2), 2e-9)


def test_common_mode_not_a_number_fails():
    time = np.array([0.0, 1e-9])
    with pytest.raises(WaveformError):
        settling.common_mode(time, np.array([0.9, np.nan]), np.ones(2), 0.9e-9)


# ---- worst of several, both orders ------------------------------------------

@pytest.mark.parametrize("values", [[0.02, 0.3, 0.1], [0.3, 0.1, 0.02], [0.1, 0.02, 0.3]])
def test_worst_error_any_order(values):
    assert settling.worst(values) == 0.3


@pytest.mark.parametrize("values", [[55.0, -3.0], [-3.0, 55.0]])
def test_worst_margin_any_order(values):
    assert settling.worst(values, larger_is_worse=False) == -3.0


def test_worst_refuses_nan():
    with pytest.raises(WaveformError):
        settling.worst([0.1, float("nan")])


@pytest.mark.parametrize("order", [1, -1])
def test_saturation_margin_least(order):
    vds = np.array([0.30, -0.25, 0.20])[::order]
    vdsat = np.array([0.10, -0.12, 0.18])[::order]
    assert settling.saturation_margin_mv(vds, vdsat) == pytest.approx(20.0)


def test_saturation_margin_negative_in_triode():
    assert settling.saturation_margin_mv([0.05], [0.12]) == pytest.approx(-70.0)


# ---- waveform files ---------------------------------------------------------

def test_truncated_file_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "truncated.txt", ["a", "b"])


def test_short_file_fails_at_its_end():
    read_wrdata(CASES / "short.txt", ["a", "b"])
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "short.txt", ["a", "b"], t_end=10e-9)


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "garbled.txt", ["a", "b"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.txt", ["a"])


# ---- device lookup on a renumbered netlist (DR-7) --------------------------

ROLES = {
    "tail": {"g": "vbn", "s": "vss", "d": "xota_tail"},
    "input": {"s": "xota_tail", "g": ("inp", "inn")},
    "cascode": {"g": "vbnc"},
}


def lookup(name):
    devices = settling.flat_devices(settling.read_subcircuits((CASES / name).read_text()), "core_cut")
    return {role: sorted((nets["d"], nets["g"], nets["s"]) for _, nets, _ in settling.find_devices(devices, want))
            for role, want in ROLES.items()}


def test_lookup_same_devices_after_renumbering():
    schematic, extracted = lookup("core_schematic.spice"), lookup("core_renumbered.spice")
    assert schematic == extracted
    assert [len(schematic[role]) for role in ROLES] == [1, 2, 2]
    assert schematic["input"] == [("xota_xn", "inp", "xota_tail"), ("xota_xp", "inn", "xota_tail")]


def test_lookup_gives_ngspice_names():
    devices = settling.flat_devices(settling.read_subcircuits((CASES / "core_schematic.spice").read_text()), "core_cut")
    path, _, model = settling.find_devices(devices, ROLES["tail"])[0]
    assert settling.ngspice_name(["xpga", "xcore"], path, model) == "m.xpga.xcore.xota.xm0.msky130_fd_pr__nfet_01v8"


def test_lookup_missing_subcircuit_fails():
    with pytest.raises(WaveformError):
        settling.flat_devices(settling.read_subcircuits((CASES / "core_schematic.spice").read_text()), "nokit_core")
