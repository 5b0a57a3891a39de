# ----------------------------------------------------------------------------
# test_gain.py - sampled gain, latency model and function error
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import gain  # noqa: E402

VDD = 1.8
PERIOD = 100e-9


def write_run(path, inputs, outputs, codes=None, step=0.1e-9, kick=0.0):
    """A clocked run as wrdata writes it: phi1 1-47 ns, phi2 50-97 ns, the new output from phi2's rise."""
    count = len(inputs)
    time = np.arange(0, count * PERIOD + 5e-9, step)
    phase = np.mod(time, PERIOD)
    index = np.minimum((time // PERIOD).astype(int), count - 1)
    phi1 = np.where((phase >= 1e-9) & (phase < 47e-9), VDD, 0.0)
    phi2 = np.where((phase >= 50e-9) & (phase < 97e-9), VDD, 0.0)
    vin = np.array(inputs)[index]
    held = np.where(phase >= 50e-9, np.array(outputs)[index], np.array([0.0] + list(outputs[:-1]))[index])
    kick = np.asarray(kick)[index] if np.ndim(kick) else kick
    held = held + np.where(phase >= 97.3e-9, kick, 0.0)
    columns = [phi1, phi2]
    if codes is not None:
        columns += [np.array([c[0] * VDD for c in codes])[index], np.array([c[1] * VDD for c in codes])[index]]
    columns += [0.9 + vin / 2, 0.9 - vin / 2, 0.9 + held / 2, 0.9 - held / 2]
    with open(path, "w") as file:
        for row in range(len(time)):
            file.write(" ".join(f"{time[row]:.6e} {column[row]:.9e}" for column in columns) + "\n")


# ---- gain bench -------------------------------------------------------------

def test_gain_known_answer(tmp_path):
    inputs = [0.1, -0.1, 0.1, -0.1]
    outputs = [3.96 * v + 0.004 for v in inputs]
    write_run(tmp_path / "gain.txt", inputs, outputs)
    assert gain.main(["gain", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    pairs = gain.samples(gain.read_wrdata(tmp_path / "gain.txt", ["phi1", "phi2", "ip", "in", "cp", "cn"]), VDD)
    figures = gain.gain_figures(pairs, 4)
    assert figures["gain"] == pytest.approx(3.96, rel=1e-4)
    assert figures["err_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(4.0, rel=1e-3)


def test_gain_catches_factor_of_two_and_sign():
    pairs = [(0.1, 0.2), (-0.1, -0.2)]
    assert gain.gain_figures(pairs, 4)["err_pct"] == pytest.approx(50)
    inverted = [(0.1, -0.4), (-0.1, 0.4)]
    assert gain.gain_figures(inverted, 4)["gain"] == pytest.approx(-4)
    assert gain.gain_figures(inverted, 4)["err_pct"] == pytest.approx(200)


def test_gain_reads_this_sample_not_the_previous(tmp_path):
    inputs = [0.1, -0.1]
    write_run(tmp_path / "gain.txt", inputs, [0.4, -0.4])
    pairs = gain.samples(gain.read_wrdata(tmp_path / "gain.txt", ["phi1", "phi2", "ip", "in", "cp", "cn"]), VDD)
    assert pairs == [pytest.approx((0.1, 0.4)), pytest.approx((-0.1, -0.4))]


def test_gain_ignores_the_converter_switch_opening(tmp_path):
    write_run(tmp_path / "gain.txt", [0.1, -0.1], [0.4, -0.4], kick=0.009)
    pairs = gain.samples(gain.read_wrdata(tmp_path / "gain.txt", ["phi1", "phi2", "ip", "in", "cp", "cn"]), VDD)
    assert pairs == [pytest.approx((0.1, 0.4)), pytest.approx((-0.1, -0.4))]


def test_gain_needs_both_signs():
    with pytest.raises(gain.WaveformError):
        gain.gain_figures([(0.1, 0.4), (0.1, 0.4)], 4)


def test_truncated_and_garbled_runs_fail(tmp_path):
    write_run(tmp_path / "gain.txt", [0.1, -0.1], [0.4, -0.4])
    text = (tmp_path / "gain.txt").read_text()
    (tmp_path / "gain.txt").write_text(text[: len(text) // 2].rsplit(" ", 3)[0] + "\n")
    assert gain.main(["gain", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    (tmp_path / "gain.txt").write_text(text.replace("e-", "x-", 1))
    assert gain.main(["gain", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


# ---- read after the converter switch opens -----------------------------------

def test_open_gate_known_answer(tmp_path, capsys):
    inputs = [0.1, -0.1, 0.1, -0.1]
    outputs = [3.96 * v + 0.004 for v in inputs]
    kicks = [0.002 + 0.02 * v for v in outputs]
    write_run(tmp_path / "gain.txt", inputs, outputs, kick=kicks)
    waves = gain.read_wrdata(tmp_path / "gain.txt", ["phi1", "phi2", "ip", "in", "cp", "cn"])
    figures = gain.open_gate_figures(waves, VDD, 4)
    assert figures["gain"] == pytest.approx(3.96 * 1.02, rel=1e-4)
    assert figures["err_pct"] == pytest.approx(0.98, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(6.08, rel=1e-3)
    assert figures["gain_shift_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["offset_shift_mv"] == pytest.approx(2.08, rel=1e-3)
    assert gain.main(["gain_open", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"gain", "err_pct", "offset_mv", "gain_shift_pct", "offset_shift_mv"}
    assert float(printed["gain_shift_pct"]) == pytest.approx(2.0, rel=1e-3)


def test_open_gate_leaves_the_closed_read_alone(tmp_path):
    write_run(tmp_path / "gain.txt", [0.1, -0.1], [0.4, -0.4], kick=0.009)
    waves = gain.read_wrdata(tmp_path / "gain.txt", ["phi1", "phi2", "ip", "in", "cp", "cn"])
    assert gain.samples(waves, VDD) == [pytest.approx((0.1, 0.4)), pytest.approx((-0.1, -0.4))]
    assert gain.samples(waves, VDD, gate_open=True) == [pytest.approx((0.1, 0.409)), pytest.approx((-0.1, -0.391))]


def test_open_gate_run_ending_before_the_read_fails(tmp_path):
    write_run(tmp_path / "gain.txt", [0.1, -0.1], [0.4, -0.4])
    lines = (tmp_path / "gain.txt").read_text().splitlines()
    kept = [line for line in lines if float(line.split()[0]) <= PERIOD + 98e-9]
    (tmp_path / "gain.txt").write_text("\n".join(kept) + "\n")
    assert gain.main(["gain", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert gain.main(["gain_open", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_open_gate_garbled_run_fails(tmp_path):
    write_run(tmp_path / "gain.txt", [0.1, -0.1], [0.4, -0.4])
    text = (tmp_path / "gain.txt").read_text()
    (tmp_path / "gain.txt").write_text(text.replace("e-", "x-", 1))
    assert gain.main(["gain_open", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_open_gate_needs_phi2_down(tmp_path):
    write_run(tmp_path / "gain.txt", [0.1, -0.1], [0.4, -0.4])
    waves = gain.read_wrdata(tmp_path / "gain.txt", ["phi1", "phi2", "ip", "in", "cp", "cn"])
    phase = np.mod(waves["time"], PERIOD)
    waves["phi2"] = np.where((phase >= 97e-9) & (phase < 100e-9), 0.3 * VDD, waves["phi2"])
    with pytest.raises(gain.WaveformError):
        gain.samples(waves, VDD, gate_open=True)


# ---- latency model ----------------------------------------------------------

def test_code_adopted_on_third_edge():
    codes = [(0, 0)] * 3 + [(1, 0)] * 4
    assert gain.expected_gains(codes) == [1, 1, 1, 1, 1, 4, 4]


def test_code_seen_once_is_not_adopted():
    codes = [(0, 0)] * 3 + [(1, 1)] + [(0, 0)] * 3
    assert gain.expected_gains(codes) == [1] * 7


def test_code_eleven_is_gain_four():
    codes = [(1, 1)] * 4
    assert gain.expected_gains(codes) == [1, 1, 4, 4]


# ---- function error ---------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_function_error_worst_any_order(order):
    pairs = [(0.1, 0.4), (0.1, 0.392), (0.05, 0.2004)][::order]
    gains = [4, 4, 4]
    assert gain.function_error_pct(pairs, gains, 0) == pytest.approx(1.0)


def test_function_error_skips_warm_up():
    pairs = [(0.1, 0.0), (0.1, 0.4)]
    assert gain.function_error_pct(pairs, [4, 4], 1) == pytest.approx(0.0, abs=1e-12)
    assert gain.function_error_pct(pairs, [4, 4], 0) == pytest.approx(50.0)


def test_function_end_to_end(tmp_path):
    codes = [(0, 0)] * 4 + [(0, 1)] * 4 + [(1, 0)] * 4
    inputs = [0.2, -0.3, 0.1, 0.4, -0.2, 0.1, 0.05, -0.1, 0.1, -0.05, 0.08, 0.02]
    gains = gain.expected_gains(codes)
    outputs = [g * v for g, v in zip(gains, inputs)]
    outputs[-1] += 0.008
    write_run(tmp_path / "func.txt", inputs, outputs, codes)
    waves = gain.read_wrdata(tmp_path / "func.txt", ["phi1", "phi2", "g1", "g0", "ip", "in", "cp", "cn"])
    assert gain.pin_codes(waves, VDD) == codes
    pairs = gain.samples(waves, VDD)
    assert gain.function_error_pct(pairs, gains, 3) == pytest.approx(1.0, rel=1e-3)
    assert gain.main(["func", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
