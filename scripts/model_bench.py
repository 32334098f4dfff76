"""Model bench: fit the Verilog-A model from block simulations, run it, and compare it with the transistors"""

import itertools
import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import modelfit as fit  # noqa: E402

TONE_DBM = -16
IIP3_TONE_DBM = -30

# Maximum steps of the detector tone decks (doc/step_checks.md); a step check passes another one with `--at tmax=STEP`
# The full fit reads the quiet level with the tone on, which needs the finer step; the sample's law reads it at rest.
TONE_TMAX = os.environ.get("SIGNOFF_TMAX", "7.5p")
LAW_TMAX = os.environ.get("SIGNOFF_TMAX", "15p")

# Spread cases of the second review: relative changes of gm, Cgs, pad and MIM
SPREAD = {"gm": 0.10, "cgs": 0.10, "pad": 0.20, "mim": 0.10}


def tone_volts(dbm):
    """Open-circuit amplitude of a 50 ohm source that makes this available power."""
    return 2 * math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))


def cpu_seconds():
    """CPU time of this script and of every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Clock:
    """CPU seconds spent in each named part."""

    def __init__(self):
        self.parts = []
        self.last = cpu_seconds()

    def mark(self, name):
        now = cpu_seconds()
        self.parts.append((name, now - self.last))
        self.last = now

    def report(self):
        for name, seconds in self.parts:
            print(f"cpu {name} {seconds:.1f} s")
        return sum(seconds for _, seconds in self.parts)


def loop_file(folder):
    """The model loop with the project root filled in, for ngspice to include."""
    path = pathlib.Path(folder) / "model_loop.spice"
    path.write_text((fit.ROOT / "spice" / "model_loop.spice").read_text().replace("$ROOT", str(fit.ROOT)))
    return path


def compile_model(folder):
    osdi = pathlib.Path(folder) / "ampcal.osdi"
    done = subprocess.run(["openvaf", str(fit.ROOT / "model" / "ampcal.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise fit.FitError(f"openvaf failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    return osdi


def preamplifier_copy(netlist, vcm):
    """Bias, tail and input pair of the comparator, copied from the netlist with their outputs held, for .noise."""
    text = pathlib.Path(netlist).read_text()
    start = text.lower().find(".subckt comparator ")
    if start < 0:
        raise fit.FitError("the netlist has no comparator")
    body = text[start:text.lower().find(".ends", start)].replace("\n+", " ").splitlines()
    rename = {"VB": "nvb", "NB": "nnb", "TAIL": "ntail", "DA": "npa", "DB": "npb", "GA": "nga", "GB": "ngb",
              "VDD": "vdd", "VSS": "0"}
    lines = []
    for name in ("XMB", "XRB", "XMT", "XM1", "XM2"):
        found = [line.split() for line in body if line.split() and line.split()[0].upper() == name]
        if len(found) != 1:
            raise fit.FitError(f"comparator device {name} not found once in the netlist")
        words = found[0]
        count = 4 if name != "XRB" else 3
        nodes = [rename.get(node.upper()) for node in words[1:1 + count]]
        if None in nodes:
            raise fit.FitError(f"comparator device {name} has an unexpected node: {words[1:1 + count]}")
        lines.append(" ".join(["XN" + name[1:]] + nodes + words[1 + count:]))
    lines += ["vnb nnb 0 0", f"vncm ngb 0 {vcm}", "vnin nga ngb dc 0 ac 1", "vnpa npa 0 0.2", "vnpb npb 0 0.2",
              "hna nouta 0 vnpa 1k", "hnb noutb 0 vnpb 1k"]
    return "* Preamplifier copy for .noise, outputs held at 0.2 V\n" + "\n".join(lines)


def decision_terms(env, folder, vcm=0.25, nbisect=6, nother=6, lsb=0.28e-3, period=50e-9, window=1.5e-3):
    """Comparator threshold and trim step, hold pedestals and residues, and decision noise, at this corner.
    The comparator strobes once a period, as the logic's clock does. With nother = 0 the trim step is not
    measured and lsb stands in for it; the bisection at the trimmed code spans +-window."""
    stop_time = f"{80e-9 + period * (6 + nbisect + nother) + 20e-9:.4g}"
    text = fit.fill("decision.sp", env, vcm=vcm, nbisect=nbisect, nother=nother, lsb=lsb, stop_time=stop_time,
                    period=f"{period:.4g}", window=f"{window:.4g}",
                    noise_copy=preamplifier_copy(env["SIGNOFF_NETLIST"], vcm))
    values = fit.read_values(fit.run_deck(text, "decision", folder))

    # Hold cells in a deck of their own, since two comparators in one transient share every time step
    values.update(fit.read_values(fit.run_deck(fit.fill("hold.sp", env, vcm=vcm, vcm_low=vcm - 1e-3), "hold",
                                                     folder)))
    names = ("trim_code", "threshold_32_v", "threshold_v", "lsb_v", "pedestal_a_v", "pedestal_b_v",
             "residue_a_v", "residue_b_v", "hold_residue_mv", "coupling", "swap_ratio", "noise_v", "integration_s")
    return dict(zip(names, fit.need(values, *names)))


def fit_blocks(env, folder):
    """Linear model parameters from the ac block run, the gm curve and the core noise."""
    values = fit.read_values(fit.run_deck(fit.fill("blocks_ac.sp", env), "blocks_ac", folder))

    # Bank and detector input per code in a deck of their own, since every ac point also solved both cores
    gate_v, = fit.need(values, "gate_v")
    text = fit.fill("bank_ac.sp", env, gate_v=f"{gate_v:.9g}")
    values.update(fit.read_values(fit.run_deck(text, "bank_ac", folder)))
    parameters, residues, drive = fit.linear_fit(values)
    vgs, current = fit.read_columns(pathlib.Path(folder) / "gm.txt", 1)
    _, k2, k3 = fit.transconductance_curve(vgs, current[:, 0])
    drain_noise, gate_noise = fit.need(values, "drain_noise", "gate_noise")
    parameters.update({"k2": k2, "k3": k3, "ind": (drain_noise / 10) ** 2, "ing": gate_noise ** 2})
    return parameters, residues, drive, fit.table(values, "yd")


def fit_kick(env, folder, parameters):
    """Gate kick of the all-bits step (7 to 8) from the core, bank and bias without the tone."""
    values = fit.read_values(fit.run_deck(fit.fill("bank_kick.sp", env), "bank_kick", folder))
    before, early, late = fit.need(values, "gate_before_v", "gate_5_v", "gate_75_v")
    step = parameters["cb4"] - parameters["cb1"] - parameters["cb2"] - parameters["cb3"]
    kickv, taukick = fit.gate_kick(before, early, late, step)
    parameters.update({"kickv": kickv, "taukick": taukick})
    return 1e3 * (early - before), 1e3 * (late - before)


def receive_figures(env, folder, card, osdi, temp):
    """S11, gain and NF of the model at every code."""
    model = fit.read_values(fit.run_deck(fit.fill("model_ac.sp", env, card=card, osdi=osdi, temp=temp),
                                         "model_ac", folder))
    return [np.array(fit.need(model, *[f"model_{name}_{code}" for code in range(16)]))
            for name in ("s11_db", "gain_db", "nf_db")]


def fit_detector(env, folder, parameters, gain_db, drive, load, code, tmax=TONE_TMAX):
    """Detector law and settling at one code, driven with the LNA output amplitude that the model gives there."""
    vdd = float(env["SIGNOFF_VDD"])
    amplitude = tone_volts(TONE_DBM) * 10 ** (gain_db / 20) / 2
    source = amplitude * abs(1 + 50 * load)
    bits = fit.code_bits(code)
    steps = {"a1": source, "a2": 1.01 * source, "a4": 1.08 * source}
    text = fit.fill("detector_tone.sp", env, tmax=tmax, **{f"b{bit}": bits[bit] * vdd for bit in range(4)},
                    **{key: f"{value:.6g}" for key, value in steps.items()})
    levels = fit.read_values(fit.run_deck(text, "detector_tone", folder))
    quiet, level1, up75, level2, down75, level1b, level4 = fit.need(
        levels, "quiet_v", "level1_v", "up75_v", "level2_v", "down75_v", "level1b_v", "level4_v")
    at_gate = np.array([1, 1.01, 1, 1.08]) * amplitude * drive
    kd1, kd2 = fit.detector_law(at_gate, [level1, level2, level1b, level4], quiet)
    tauup = fit.settling_time(75e-9, level1, level2, up75)
    taudown = fit.settling_time(75e-9, level2, level1b, down75)
    parameters.update({"vquiet": quiet, "kd1": kd1, "kd2": kd2, "taufilter": 1e-9,
                       "tauup": max(tauup - 1e-9, 1e-10), "taudown": max(taudown - 1e-9, 1e-10)})
    return tauup, taudown


def fit_detector_law(env, folder, parameters, gain_db, drive, load, code, tmax=LAW_TMAX):
    """Shorter detector fit for a Monte Carlo sample: the level without the tone, at the LNA output amplitude and
    8% above it. The rise after the step gives both time constants."""
    vdd = float(env["SIGNOFF_VDD"])
    amplitude = tone_volts(TONE_DBM) * 10 ** (gain_db / 20) / 2
    source = amplitude * abs(1 + 50 * load)
    bits = fit.code_bits(code)
    text = fit.fill("detector_law.sp", env, tmax=tmax, a1=f"{source:.6g}", a4=f"{1.08 * source:.6g}",
                    **{f"b{bit}": bits[bit] * vdd for bit in range(4)})
    levels = fit.read_values(fit.run_deck(text, "detector_law", folder))
    quiet, level1, up75, level4 = fit.need(levels, "quiet_v", "level1_v", "up75_v", "level4_v")
    at_gate = np.array([1, 1.08]) * amplitude * drive
    kd1, kd2 = fit.detector_law(np.r_[0, at_gate], [quiet, level1, level4], quiet)
    tau = fit.settling_time(75e-9, level1, level4, up75)
    parameters.update({"vquiet": quiet, "kd1": kd1, "kd2": kd2, "taufilter": 1e-9,
                       "tauup": max(tau - 1e-9, 1e-10), "taudown": max(tau - 1e-9, 1e-10)})
    return tau


def kick_check(env, folder, card, osdi, temp):
    """Detector error of the model 75 ns after the steps of bench/bank_step.sp (7 to 8 and back), in mV."""
    text = fit.fill("model_kick.sp", env, card=card, osdi=osdi, temp=temp, tone=tone_volts(TONE_DBM))
    values = fit.read_values(fit.run_deck(text, "model_kick", folder))
    return fit.need(values, "model_up_error_mv", "model_down_error_mv", "model_level_step_mv")


def gate_capacitances(terms, hold=1e-12):
    """Comparator gate capacitance that the swap hands between the holds, and the coupling between them, that give
    the measured fraction of A - B left after one swap and A's share of B's step."""
    ratio = min(max(terms["swap_ratio"], 0.0), 1.0)
    flying = hold * (1 - ratio) / (1 + ratio)
    coupling = min(max(terms["coupling"], 0.0), 0.5)
    return {"cflying": f"{flying:.4g}", "ccouple": f"{coupling * (hold + flying) / (1 - coupling):.4g}"}


def search(env, folder, card, osdi, temp, terms, noise=0.0, seed=1, shift=0.0, name="model_search"):
    """One search of the model loop; returns the final code, clocks, CAL_OK, and the level and S11 per code."""
    vdd = float(env["SIGNOFF_VDD"])
    text = fit.fill("model_search.sp", env, card=card, osdi=osdi, loop=loop_file(folder), temp=temp,
                    tone=tone_volts(TONE_DBM), shift=shift, threshold=terms["threshold_32_v"], lsb=terms["lsb_v"],
                    noise=noise, pedestal_a=terms["pedestal_a_v"], pedestal_b=terms["pedestal_b_v"],
                    residue_a=terms["residue_a_v"], residue_b=terms["residue_b_v"], half=vdd / 2, step="1n",
                    seed=seed, **gate_capacitances(terms))
    values = fit.read_values(fit.run_deck(text, name, folder))
    final, clocks, cal_ok = fit.need(values, "model_final_code", "model_clocks", "model_cal_ok")
    if abs(final - round(final)) > 0.05:
        raise fit.FitError(f"the model search ended on no code: {final}")
    levels = np.array(fit.need(values, *[f"model_level_v_{code}" for code in range(16)]))
    s11 = np.array(fit.need(values, *[f"model_s11_db_{code}" for code in range(16)]))
    return int(round(final)), clocks, cal_ok, levels, s11


def spread_card(parameters, case):
    """Parameters of one spread case: each of gm, Cgs, pad and MIM low, nominal or high."""
    changed = dict(parameters)
    scale = {name: 1 + step * SPREAD[name] for name, step in zip(SPREAD, case)}
    for key in ("gm", "cm", "gmb", "cmb"):
        changed[key] *= scale["gm"]
    changed["cgs"] *= scale["cgs"]
    changed["cpad"] *= scale["pad"]
    for bit in range(5):
        changed[f"cb{bit}"] *= scale["mim"]
    return changed


def main():
    clock = Clock()
    env = fit.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # Fit the core, bank, detector input and bench parts
    print("fitting the blocks at 2.44 GHz", flush=True)
    parameters, residues, drive, load = fit_blocks(env, folder)
    clock.mark("blocks")

    # Gate kick of the all-bits step, without the tone
    print("fitting the gate kick of a code step", flush=True)
    kick_early_mv, kick_late_mv = fit_kick(env, folder, parameters)
    clock.mark("kick")

    # Compile the model and take its receive figures per code
    print("compiling and running the model per code", flush=True)
    osdi = compile_model(folder)
    card = folder / "ampcal_fit.spice"
    fit.write_card(parameters, card)
    s11, gain, nf = receive_figures(env, folder, card, osdi, temp)
    s11_min_code = int(np.argmin(s11))
    clock.mark("model_ac")

    # Detector law and settling at the model's S11 minimum
    print("fitting the detector law and settling", flush=True)
    tauup, taudown = fit_detector(env, folder, parameters, gain[s11_min_code], drive[s11_min_code],
                                  load[s11_min_code], s11_min_code)
    fit.write_card(parameters, card)
    clock.mark("detector")

    # Detector error after the bank step, with and without the kick, as bench/bank_step.sp reads it
    print("running the bank step on the model", flush=True)
    up_error, down_error, level_step = kick_check(env, folder, card, osdi, temp)
    plain_card = folder / "ampcal_nokick.spice"
    fit.write_card({**parameters, "kickv": 0}, plain_card)
    plain_up_error, plain_down_error, _ = kick_check(env, folder, plain_card, osdi, temp)
    print(f"bank step on the model: up {up_error:.4f} mV, down {down_error:.4f} mV, step {level_step:.4f} mV; "
          f"without the kick: up {plain_up_error:.4f} mV, down {plain_down_error:.4f} mV", flush=True)
    clock.mark("kick_check")

    # Comparator, hold and noise terms of this corner
    print("measuring the comparator and hold terms", flush=True)
    terms = decision_terms(env, folder)
    clock.mark("decision")

    # One search without mismatch or noise
    print("running the model search", flush=True)
    final, clocks, cal_ok, levels, _ = search(env, folder, card, osdi, temp, terms)
    clock.mark("search")

    # Two-tone IIP3 at the final code
    print("running the two-tone IIP3", flush=True)
    bits = fit.code_bits(final)
    text = fit.fill("model_iip3.sp", env, card=card, osdi=osdi, temp=temp, amplitude=tone_volts(IIP3_TONE_DBM),
                    **{f"b{bit}": bits[bit] for bit in range(4)})
    fit.run_deck(text, "model_iip3", folder)
    times, out = fit.read_columns(folder / "iip3.txt", 1)
    fundamental = fit.tone_amplitude(times, out[:, 0], 2.435e9, 100e-9, period=100e-9)
    third = fit.tone_amplitude(times, out[:, 0], 2.425e9, 100e-9, period=100e-9)
    iip3 = fit.iip3_dbm(IIP3_TONE_DBM, fundamental, third)
    clock.mark("iip3")

    # Whole path as transistors, a separate run, for the gain at the model's final code
    print("running the whole path as transistors", flush=True)
    path = fit.read_values(fit.run_deck(fit.fill("path_ac.sp", env), "path_ac", folder))
    path_s11 = np.array(fit.need(path, *[f"path_s11_db_{code}" for code in range(16)]))
    path_gain = np.array(fit.need(path, *[f"path_gain_db_{code}" for code in range(16)]))
    path_min = int(np.argmin(path_s11))
    clock.mark("path")

    # Spread cases at the typical corner: the search with its errors and seeded noise, each against its own S11 minimum
    spread_misses = None
    if corner == "tt":
        print("running the 81 spread cases", flush=True)
        spread_misses = 0
        worst = 0
        # A trim step of 1 uV leaves no threshold after the loop's own trim; with the real step a zero threshold sits on
        # a trim boundary and leaves up to one step
        ideal = {**terms, "threshold_32_v": 0.0, "lsb_v": 1e-6, "pedestal_a_v": 0.0, "pedestal_b_v": 0.0,
                 "residue_a_v": 0.0, "residue_b_v": 0.0, "coupling": 0.0, "swap_ratio": 1.0}
        for index, case in enumerate(itertools.product((-1, 0, 1), repeat=4)):
            case_card = folder / "spread_card.spice"
            fit.write_card(spread_card(parameters, case), case_card)
            case_final, _, _, case_levels, case_s11 = search(env, folder, case_card, osdi, temp, terms,
                                                             noise=terms["noise_v"], seed=index + 1,
                                                             name="spread_search")
            error = abs(case_final - int(np.argmin(case_s11)))
            worst = max(worst, error)
            label = " ".join(f"{name}{step:+d}" for name, step in zip(SPREAD, case))
            print(f"spread {index + 1} {label} final {case_final} s11_min {int(np.argmin(case_s11))} "
                  f"detector_peak {int(np.argmax(case_levels))} error {error} s11_db {case_s11[case_final]:.2f}",
                  flush=True)
            if error > 1:
                spread_misses += 1

                # Rerun a miss with an ideal decision chain, and print the levels around the start code
                ideal_final, _, _, _, _ = search(env, folder, case_card, osdi, temp, ideal, name="spread_ideal")
                steps = " ".join(f"{1e3 * (case_levels[code] - case_levels[7]):+.3f}" for code in range(4, 12))
                print(f"spread {index + 1} miss: final {ideal_final} with no offset, pedestal, residue, sharing or "
                      f"noise; levels of codes 4 to 11 against code 7 (mV): {steps}", flush=True)
        clock.mark("spread")

    # Report
    for code in range(16):
        print(f"code {code} model_s11_db {s11[code]:.3f} path_s11_db {path_s11[code]:.3f} "
              f"model_gain_db {gain[code]:.3f} path_gain_db {path_gain[code]:.3f} model_nf_db {nf[code]:.3f} "
              f"model_level_v {levels[code]:.6f}")
    total = clock.report()
    figures = {
        "final_code": final, "clocks": clocks, "cal_ok": cal_ok,
        "s11_min_code": s11_min_code, "code_error": abs(final - s11_min_code),
        "detector_peak_code": int(np.argmax(levels)),
        "path_s11_min_code": path_min, "path_code_error": abs(final - path_min),
        "s11_db": s11[final], "path_s11_db": path_s11[final],
        "gain_db": gain[final], "path_gain_db": path_gain[final],
        "gain_error_db": abs(gain[final] - path_gain[final]),
        "gain_error_all_db": float(np.max(np.abs(gain - path_gain))),
        "nf_db": nf[final], "iip3_dbm": iip3,
        "detector_step_mv": 1e3 * (levels[final] - levels[max(final - 1, 0)]),
        "trim_code": terms["trim_code"], "threshold_mv": 1e3 * terms["threshold_v"],
        "lsb_mv": 1e3 * terms["lsb_v"], "noise_mv": 1e3 * terms["noise_v"],
        "hold_residue_mv": terms["hold_residue_mv"], "swap_ratio": terms["swap_ratio"], "coupling": terms["coupling"],
        "tau_up_ns": 1e9 * tauup, "tau_down_ns": 1e9 * taudown,
        "kick_gate_5ns_mv": kick_early_mv, "kick_gate_75ns_mv": kick_late_mv,
        "kick_tau_ns": 1e9 * parameters["taukick"],
        "step_up_error_mv": up_error, "step_down_error_mv": down_error,
        "bank_fit_residue": residues["bank_fit_residue"], "divider_fit_residue": residues["divider_fit_residue"],
        "load_fit_residue": residues["load_fit_residue"],
        "cpu_s": total,
    }
    if spread_misses is not None:
        figures["spread_misses"] = spread_misses
        figures["spread_worst_error"] = worst
    fit.report(figures)


if __name__ == "__main__":
    fit.run_bench(main, "model bench")
