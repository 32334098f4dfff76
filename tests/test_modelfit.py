"""Model fit tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "scripts"))
import modelfit as fit  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
OMEGA = fit.OMEGA


def core_matrix(elements):
    """Nodal matrix over pad, gate, source and output built from known model elements."""
    y = np.zeros((4, 4), complex)
    pad, gate, source, out = range(4)

    def branch(a, b, value):
        y[a, a] += value
        y[b, b] += value
        y[a, b] -= value
        y[b, a] -= value

    y[pad, pad] += elements["in"]
    branch(pad, gate, elements["dc"])
    y[gate, gate] += elements["gate"]
    branch(gate, source, elements["gs"])
    branch(gate, out, elements["gd"])
    # Drain current gm (Vg - Vs) - gmb Vs from output to source
    for row, sign in ((out, 1), (source, -1)):
        y[row, gate] += sign * elements["m"]
        y[row, source] += sign * (-elements["m"] - elements["mb"])
    y[source, gate] += elements["sg"]
    y[source, out] += elements["so"]
    y[source, source] += elements["src"]
    y[out, out] += elements["out"]
    return y


KNOWN = {"in": 1e-6 + 1j * OMEGA * 7e-15, "dc": 2e-4 + 1j * OMEGA * 4e-12, "gate": 5e-5 + 1j * OMEGA * 150e-15,
         "gs": 6e-5 + 1j * OMEGA * 98e-15, "gd": -5e-6 + 1j * OMEGA * 3e-15, "m": 0.019 - 1j * OMEGA * 160e-15,
         "mb": 0.0037 + 1j * OMEGA * 34e-15, "sg": -1.7e-4 - 1j * OMEGA * 99e-15,
         "so": -9e-5 - 1j * OMEGA * 2.6e-15, "src": 4e-4 + 1j * OMEGA * 275e-15, "out": 9e-5 + 1j * OMEGA * 0.86e-12}


def test_core_elements_read_back():
    parameters = fit.core_two_port(core_matrix(KNOWN))
    assert parameters["gm"] == pytest.approx(0.019)
    assert parameters["cm"] == pytest.approx(-160e-15)
    assert parameters["cgs"] == pytest.approx(98e-15)
    assert parameters["cgd"] == pytest.approx(3e-15)
    assert parameters["gmb"] == pytest.approx(0.0037)
    assert parameters["cdc"] == pytest.approx(4e-12)
    assert parameters["csg"] == pytest.approx(-99e-15)
    assert parameters["csrc"] == pytest.approx(275e-15)
    assert parameters["cout"] == pytest.approx(0.86e-12)


def test_core_with_swapped_gate_and_output_is_refused():
    # Driving the output and reading the gate gives no transconductance, so the swap must be caught
    y = core_matrix(KNOWN)
    y[[1, 3]] = y[[3, 1]]
    y[:, [1, 3]] = y[:, [3, 1]]
    with pytest.raises(fit.FitError):
        fit.core_two_port(y)


def test_core_needs_a_full_matrix():
    with pytest.raises(fit.FitError):
        fit.core_two_port(np.ones((3, 3)))
    y = core_matrix(KNOWN)
    y[2, 2] = np.nan
    with pytest.raises(fit.FitError):
        fit.core_two_port(y)


def test_bank_floor_and_bits():
    values = [(20e-15 + 17.5e-15 * code) * 1j * OMEGA for code in range(16)]
    solution, residue = fit.two_port_bank(values)
    steps = solution.imag / OMEGA
    assert steps[0] == pytest.approx(20e-15)
    assert steps[1:] == pytest.approx([17.5e-15, 35e-15, 70e-15, 140e-15])
    assert residue < 1e-9


def test_bank_with_one_wrong_unit_shows_in_its_bit():
    values = np.array([(20e-15 + 17.5e-15 * code) for code in range(16)])
    values[[code for code in range(16) if code & 4]] += 5e-15
    solution, _ = fit.two_port_bank(values)
    assert solution[3] == pytest.approx(75e-15)
    assert solution[1] == pytest.approx(17.5e-15)


def test_bank_needs_sixteen_codes():
    with pytest.raises(fit.FitError):
        fit.two_port_bank(np.ones(15))


def test_divider_ratios():
    ratio = np.array([0.4 + 0.25 * code for code in range(16)])
    gains = ratio / (1 + ratio)
    solution, residue = fit.divider_ratios(gains)
    assert solution == pytest.approx([0.4, 0.25, 0.5, 1.0, 2.0])
    assert residue < 1e-9


def test_divider_refuses_a_gain_above_one():
    gains = np.full(16, 0.5)
    gains[3] = 1.2
    with pytest.raises(fit.FitError):
        fit.divider_ratios(gains)


def test_series_inductor():
    inductance, quality = fit.series_inductor(complex(OMEGA * 9.8e-9 / 30, OMEGA * 9.8e-9))
    assert inductance == pytest.approx(9.8e-9)
    assert quality == pytest.approx(30)
    with pytest.raises(fit.FitError):
        fit.series_inductor(complex(5, -150))


def test_tank_parts_read_back():
    inductance, series, parallel = 4e-9, OMEGA * 4e-9 / 10, 300.0

    def admittance(omega):
        return 1 / (series + 1j * omega * inductance) + 1 / parallel

    found = fit.tank(admittance(OMEGA), admittance(2 * OMEGA))
    assert found == pytest.approx((4e-9, 10, 300))


def test_tank_frequencies_in_the_wrong_order_are_caught():
    inductance, series, parallel = 4e-9, 6.1, 300.0

    def admittance(omega):
        return 1 / (series + 1j * omega * inductance) + 1 / parallel

    with pytest.raises(fit.FitError):
        fit.tank(admittance(2 * OMEGA), admittance(OMEGA))


def test_transconductance_curve():
    vgs = np.linspace(0.6, 0.72, 13)
    centre = vgs[6]
    x = vgs - centre
    current = 2e-3 + 0.019 * x + 0.047 * x ** 2 - 0.004 * x ** 3
    gm, k2, k3 = fit.transconductance_curve(vgs, current)
    assert gm == pytest.approx(0.019)
    assert k2 == pytest.approx(0.047 / 0.019)
    assert k3 == pytest.approx(-0.004 / 0.019)


def test_transconductance_curve_refuses_a_falling_sweep():
    vgs = np.linspace(0.72, 0.6, 13)
    with pytest.raises(fit.FitError):
        fit.transconductance_curve(vgs, 0.019 * vgs)
    with pytest.raises(fit.FitError):
        fit.transconductance_curve(np.linspace(0.6, 0.72, 13), -0.019 * np.linspace(0.6, 0.72, 13))


def test_detector_law():
    amplitudes = np.array([0.2, 0.21, 0.25])
    levels = 0.14 + 0.3 * amplitudes + 0.8 * amplitudes ** 2
    kd1, kd2 = fit.detector_law(amplitudes, levels, 0.14)
    assert (kd1, kd2) == pytest.approx((0.3, 0.8))
    with pytest.raises(fit.FitError):
        fit.detector_law(amplitudes, 0.14 - 0.3 * amplitudes, 0.14)


def test_settling_time():
    tau = 15e-9
    value = 1.0 - math.exp(-75e-9 / tau)
    assert fit.settling_time(75e-9, 0.0, 1.0, value) == pytest.approx(tau)
    # A falling step reads the same
    assert fit.settling_time(75e-9, 1.0, 0.0, 1 - value) == pytest.approx(tau)
    with pytest.raises(fit.FitError):
        fit.settling_time(75e-9, 0.0, 1.0, -0.5)
    with pytest.raises(fit.FitError):
        fit.settling_time(75e-9, 1.0, 1.0, 1.0)


def gate_after_step(kick, recovery, step, before=0.69):
    return [before + kick * step * math.exp(-delay / recovery) for delay in (5e-9, 75e-9)]


def test_gate_kick_reads_back():
    step = 17.5e-15
    for kick in (-1.06e10, 2.5e10):
        early, late = gate_after_step(kick, 160e-9, step)
        assert fit.gate_kick(0.69, early, late, step) == pytest.approx((kick, 160e-9))
    # A kick of half the size on the same step reads half
    early, late = gate_after_step(-0.53e10, 40e-9, step)
    assert fit.gate_kick(0.69, early, late, step) == pytest.approx((-0.53e10, 40e-9))


def test_gate_kick_refuses_a_growing_or_swapped_deviation():
    step = 17.5e-15
    early, late = gate_after_step(-1.06e10, 160e-9, step)
    with pytest.raises(fit.FitError):
        fit.gate_kick(0.69, late, early, step)
    with pytest.raises(fit.FitError):
        fit.gate_kick(0.69, early, 0.69 + (0.69 - late), step)
    with pytest.raises(fit.FitError):
        fit.gate_kick(0.69, early, late, 0)
    with pytest.raises(fit.FitError):
        fit.gate_kick(0.69, 0.69, 0.69, step)


def test_tone_amplitude_and_iip3():
    time = np.arange(0, 300e-9, 2e-12)
    signal = 0.027 * np.cos(2 * np.pi * 2.435e9 * time) + 1.3e-4 * np.sin(2 * np.pi * 2.425e9 * time + 0.3)
    fundamental = fit.tone_amplitude(time, signal, 2.435e9, 100e-9, period=100e-9)
    third = fit.tone_amplitude(time, signal, 2.425e9, 100e-9, period=100e-9)
    assert fundamental == pytest.approx(0.027, rel=1e-3)
    assert third == pytest.approx(1.3e-4, rel=5e-3)
    # Without the common period the large tone leaks into the small one
    leaky = fit.tone_amplitude(time, signal, 2.425e9, 100.3e-9)
    assert abs(leaky - 1.3e-4) > 1e-6
    assert fit.iip3_dbm(-30, fundamental, third) == pytest.approx(-30 + 10 * math.log10(0.027 / 1.3e-4), abs=0.05)
    with pytest.raises(fit.FitError):
        fit.iip3_dbm(-30, fundamental, 0)


def test_read_values():
    text = "gate_v = 0.657471\nDoing analysis at TEMP = 27.000000 and TNOM = 27\nlevel_v = 3.06e-01 from= 1e-7 to= 2e-7\n"
    values = fit.read_values(text)
    assert values == {"gate_v": pytest.approx(0.657471), "level_v": pytest.approx(0.306)}
    with pytest.raises(fit.FitError):
        fit.read_values("level_v = failed\n")


def test_read_columns_from_a_case():
    time, columns = fit.read_columns(CASES / "model_tone.txt", 1)
    assert time.size == 4 and columns.shape == (4, 1)
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "model_tone_garbled.txt", 1)
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "no_such_file.txt", 1)


def test_missing_figure_fails():
    with pytest.raises(fit.FitError):
        fit.need({"gate_v": 0.6}, "gate_v", "drain_noise")
    with pytest.raises(fit.FitError):
        fit.need({"gate_v": math.nan}, "gate_v")


def test_card_refuses_a_value_that_is_not_finite(tmp_path):
    fit.write_card({"gm": 0.019}, tmp_path / "card.spice")
    assert "+ gm=0.019" in (tmp_path / "card.spice").read_text()
    with pytest.raises(fit.FitError):
        fit.write_card({"gm": math.inf}, tmp_path / "bad.spice")
