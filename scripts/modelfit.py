"""Model fit from block simulations"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

FREQ = 2.44e9
OMEGA = 2 * math.pi * FREQ
ROOT = pathlib.Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


# Running ngspice

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench(main, what):
    try:
        main()
    except FitError as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        sys.exit(1)


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"not set: {' '.join(missing)} (run through signoff)")
    return {name: os.environ[name] for name in names}


def run_deck(text, name, folder):
    """Write a deck into the folder, run ngspice on it, and return its log; any error raises."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                             r"interrupted due to error|no such command", line)]
    if done.returncode != 0 or problems:
        raise FitError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(problems[:3])}")
    return done.stdout


def read_values(text):
    """{name: value} of the lines 'name = number'; a line 'name = ' with no number raises."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(\s.*)?$", line)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise FitError(f"unreadable value: {line.strip()}")
        found[match[1].lower()] = float(match[2])
    return found


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise FitError(f"missing figures: {' '.join(missing)}")
    return [values[name] for name in names]


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


# Fits on measured figures

def two_port_bank(y_gs):
    """Floor and per-bit increment of a complex admittance that follows the code, by least squares over 16 codes."""
    y_gs = np.asarray(y_gs, complex)
    if y_gs.shape != (16,) or not np.all(np.isfinite(y_gs)):
        raise FitError("a code table needs 16 finite values")
    design = np.array([[1] + code_bits(code) for code in range(16)], float)
    solution, *_ = np.linalg.lstsq(design, y_gs, rcond=None)
    residue = np.max(np.abs(design @ solution - y_gs)) / np.max(np.abs(y_gs))
    return solution, residue


def divider_ratios(gains):
    """Series over shunt capacitance of the detector divider per bit, from its gain at each code."""
    gains = np.asarray(gains, float)
    if gains.shape != (16,) or not np.all((gains > 0) & (gains < 1)):
        raise FitError("divider gains must be 16 values between 0 and 1")
    solution, residue = two_port_bank(gains / (1 - gains))
    return solution.real, residue


def series_inductor(z, omega=OMEGA):
    """Inductance and Q of a series R-L from its impedance at one frequency."""
    if not (z.imag > 0 and z.real > 0):
        raise FitError(f"not a lossy inductor: {z}")
    return z.imag / omega, z.imag / z.real


def tank(y1, y2, omega1=OMEGA, omega2=2 * OMEGA):
    """Series R-L in parallel with R from the admittance at two frequencies: (L, Q at omega1, parallel R)."""
    # -omega / Im(Y) = R^2 / L + omega^2 L for the R-L branch alone, since the parallel R is real
    if not (y1.imag < 0 and y2.imag < 0):
        raise FitError("the load is not inductive at both frequencies")
    x1, x2 = -omega1 / y1.imag, -omega2 / y2.imag
    inductance = (x2 - x1) / (omega2 ** 2 - omega1 ** 2)
    offset = x1 - omega1 ** 2 * inductance
    if inductance <= 0 or offset < 0:
        raise FitError("the load does not fit a series R-L with a parallel R")
    series = math.sqrt(offset * inductance)
    branch = 1 / (series + 1j * omega1 * inductance)
    parallel = y1.real - branch.real
    if parallel <= 0:
        raise FitError("the load's parallel conductance is not positive")
    return inductance, omega1 * inductance / series, 1 / parallel


def core_two_port(y, omega=OMEGA):
    """Model elements of the core from its nodal admittance matrix over pad, gate, source and output."""
    y = np.asarray(y, complex)
    if y.shape != (4, 4) or not np.all(np.isfinite(y)):
        raise FitError("the core needs a finite 4 by 4 admittance matrix")
    pad, gate, source, out = range(4)
    block = -(y[pad, gate] + y[gate, pad]) / 2
    gate_source = -y[gate, source]
    gate_drain = -y[gate, out]
    transconductance = y[out, gate] + gate_drain
    if transconductance.real <= 0:
        raise FitError(f"the core has no positive transconductance: {transconductance}")
    body = -y[out, source] - transconductance
    cross = y[source, gate] + gate_source + transconductance
    elements = {
        "in": y[pad, pad] - block,
        "dc": block,
        "gate": y[gate, gate] - block - gate_source - gate_drain,
        "gs": gate_source,
        "gd": gate_drain,
        "m": transconductance,
        "mb": body,
        "sg": cross,
        "so": y[source, out],
        "src": y[source, source] - gate_source - transconductance - body,
        "out": y[out, out] - gate_drain,
    }
    names = {"m": ("gm", "cm"), "mb": ("gmb", "cmb")}
    parameters = {}
    for key, value in elements.items():
        conductance, capacitance = names.get(key, (f"g{key}", f"c{key}"))
        parameters[conductance] = value.real
        parameters[capacitance] = value.imag / omega
    return parameters


def transconductance_curve(vgs, current):
    """gm and the ratios k2 = gm2/gm, k3 = gm3/gm at the centre of a drain current sweep."""
    vgs = np.asarray(vgs, float)
    current = np.asarray(current, float)
    if vgs.shape != current.shape or vgs.size < 7 or not np.all(np.isfinite(current)):
        raise FitError("the gm sweep needs at least 7 finite points")
    if not np.all(np.diff(vgs) > 0):
        raise FitError("the gm sweep must rise in voltage")
    centre = vgs[vgs.size // 2]
    coefficients = np.polynomial.polynomial.polyfit(vgs - centre, current, 5)
    gm1, gm2, gm3 = coefficients[1:4]
    if gm1 <= 0:
        raise FitError("drain current does not rise with the gate")
    return gm1, gm2 / gm1, gm3 / gm1


def detector_law(amplitudes, levels, quiet):
    """kd1 and kd2 of level = quiet + kd1 A + kd2 A^2, by least squares."""
    amplitudes = np.asarray(amplitudes, float)
    levels = np.asarray(levels, float)
    if amplitudes.size < 3 or amplitudes.shape != levels.shape:
        raise FitError("the detector law needs at least three levels")
    design = np.column_stack([amplitudes, amplitudes ** 2])
    (kd1, kd2), *_ = np.linalg.lstsq(design, levels - quiet, rcond=None)
    if kd1 + 2 * kd2 * amplitudes.max() <= 0:
        raise FitError("the detector level does not rise with the amplitude")
    return kd1, kd2


def settling_time(delay, start, final, value):
    """Time constant of a first-order approach from start to final that reads value after delay."""
    if (final - start) == 0:
        raise FitError("no step to settle")
    # A level that has crossed its final value by a little is taken as settled to that fraction
    left = (final - value) / (final - start)
    if not -0.2 < left < 1:
        raise FitError(f"settling left {left:.3g} of the step, not between -0.2 and 1")
    return delay / -math.log(max(abs(left), 1e-3))


def gate_kick(before, early, late, step, early_time=5e-9, late_time=75e-9):
    """Gate shift per farad of bank change and its recovery time, from the gate before a code step and at two
    times after it, for a first-order recovery."""
    if step == 0:
        raise FitError("the code step changes no capacitance")
    first, second = early - before, late - before
    if first == 0 or second / first <= 0 or abs(second) >= abs(first):
        raise FitError(f"the gate does not recover from the step: {1e3 * first:.4g} mV, then {1e3 * second:.4g} mV")
    recovery = (late_time - early_time) / math.log(first / second)
    return first * math.exp(early_time / recovery) / step, recovery


def write_card(parameters, path, name="ampcal_fit"):
    """A model card for ngspice, one parameter a line."""
    lines = [f"* Model card written by scripts/modelfit.py", f".model {name} ampcal_model"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {key} is not finite")
        lines.append(f"+ {key}={value:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# Block decks and their figures

def fill(template, env, **extra):
    """A bench/model deck with the header, netlist, project root and supply filled in."""
    text = (ROOT / "bench" / "model" / template).read_text()
    return text.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
                       vdd=env["SIGNOFF_VDD"], **extra)


def complex_value(values, name):
    real, imag = need(values, f"{name}_re", f"{name}_im")
    return complex(real, imag)


def table(values, prefix):
    """16 complex values named PREFIX_re_CODE and PREFIX_im_CODE."""
    return np.array([complex(*need(values, f"{prefix}_re_{code}", f"{prefix}_im_{code}")) for code in range(16)])


def linear_fit(values, omega=OMEGA):
    """Model parameters of the core, bank, detector input and bench parts from the ac block run."""
    names = ("pad", "gate", "source", "out")
    y = np.array([[complex_value(values, f"y_{row}_{column}") for column in names] for row in names])
    core = core_two_port(y, omega)
    lg, qlg = series_inductor(complex_value(values, "zl"), omega)
    ls, qls = series_inductor(complex_value(values, "zs"), omega)
    ld, qld, rd = tank(complex_value(values, "yl1"), complex_value(values, "yl2"), omega, 2 * omega)
    pad = complex_value(values, "yp")
    mixer = complex_value(values, "ym")

    # Bank: the gate-source element and the parts to ground at each end, per bit
    bank_gs = table(values, "yc")
    bank, bank_residue = two_port_bank(bank_gs)
    bank_gate, _ = two_port_bank(table(values, "ycg") - bank_gs)
    bank_source, _ = two_port_bank(table(values, "ycs") - bank_gs)

    # Detector input: load per bit in the calibration state, divider ratio per bit
    load, load_residue = two_port_bank(table(values, "yd"))
    drive = np.array(need(values, *[f"drive_{code}" for code in range(16)]))
    ratios, divider_residue = divider_ratios(drive)

    parameters = {
        "lg": lg, "qlg": qlg, "ls": ls, "qls": qls, "ld": ld, "qld": qld, "rd": rd,
        "cpad": pad.imag / omega, "gpad": pad.real, "cmix": mixer.imag / omega, "gmix": mixer.real,
    }
    parameters.update(core)
    for bit in range(5):
        parameters[f"cb{bit}"] = bank[bit].imag / omega
        parameters[f"gb{bit}"] = bank[bit].real
        parameters[f"cbg{bit}"] = bank_gate[bit].imag / omega
        parameters[f"gbg{bit}"] = bank_gate[bit].real
        parameters[f"cbs{bit}"] = bank_source[bit].imag / omega
        parameters[f"gbs{bit}"] = bank_source[bit].real
        parameters[f"cdi{bit}"] = load[bit].imag / omega
        parameters[f"gdi{bit}"] = load[bit].real
        parameters[f"xd{bit}"] = ratios[bit]
    for code in range(16):
        parameters[f"dg{code}"] = drive[code]
    residues = {"bank_fit_residue": bank_residue, "load_fit_residue": load_residue,
                "divider_fit_residue": divider_residue}
    return parameters, residues, drive


def read_columns(path, columns):
    """Time and value columns of an ngspice wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: expected rows of {2 * columns} finite numbers")
    return data[:, 0], data[:, 1::2]


def tone_amplitude(time, signal, frequency, start, period=None):
    """Amplitude of one tone in a signal on a uniform time grid, over whole periods (default: the tone's) from start.
    With several tones, pass the period after which all of them repeat, or the others leak in."""
    period = period or 1 / frequency
    window = time >= start
    if window.sum() < 16:
        raise FitError("too few points in the tone window")
    t = time[window]
    count = math.floor((t[-1] - t[0]) / period + 1e-3)
    if count < 1:
        raise FitError("the window holds no whole period")
    keep = t <= t[0] + count * period * (1 + 1e-9)
    t, x = t[keep], signal[window][keep]
    phasor = np.exp(-2j * math.pi * frequency * t)
    return 2 * abs(np.trapezoid(x * phasor, t)) / (t[-1] - t[0])


def iip3_dbm(tone_dbm, fundamental, third):
    """Input intercept from one tone's output amplitude and the third-order product's."""
    if fundamental <= 0 or third <= 0:
        raise FitError("the fundamental and the third-order product must be positive")
    return tone_dbm + 10 * math.log10(fundamental / third)


def transistor_gain_error(model_gain_db, path_gain_db):
    return abs(model_gain_db - path_gain_db)
