"""Monte Carlo sample on the model: mismatch terms from short transistor runs with this sample's seed, then one search"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import model_bench as bench  # noqa: E402
import modelfit as fit  # noqa: E402

S11_LIMIT_DB = -8
BISECT_STEPS = 4
BISECT_WINDOW_V = 1.2e-3


def main():
    clock = bench.Clock()
    env = fit.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise fit.FitError("SIGNOFF_SEED is not set: the Monte Carlo bench runs one mismatch sample at a time")

    # Core, bank and divider of this sample
    print(f"sample {seed}: fitting the blocks", flush=True)
    parameters, _, drive, load = bench.fit_blocks(env, folder)
    bench.fit_kick(env, folder, parameters)
    osdi = bench.compile_model(folder)
    card = folder / "ampcal_fit.spice"
    fit.write_card(parameters, card)
    s11, gain, _ = bench.receive_figures(env, folder, card, osdi, temp)
    s11_min_code = int(np.argmin(s11))
    clock.mark("blocks")

    # Detector law at this sample's S11 minimum
    print(f"sample {seed}: detector law", flush=True)
    bench.fit_detector_law(env, folder, parameters, gain[s11_min_code], drive[s11_min_code],
                           load[s11_min_code], s11_min_code)
    fit.write_card(parameters, card)
    clock.mark("detector")

    # Comparator offset after trim, hold pedestals and residues, decision noise
    print(f"sample {seed}: comparator and hold", flush=True)
    terms = bench.decision_terms(env, folder, nbisect=BISECT_STEPS, nother=0, window=BISECT_WINDOW_V)
    if abs(terms["threshold_v"]) > BISECT_WINDOW_V * (1 - 2 ** -BISECT_STEPS) - 1e-6:
        raise fit.FitError(f"threshold after trim at the edge of the bisection: {terms['threshold_v']:.3g} V")
    clock.mark("decision")

    # Search with seeded noise on every decision
    print(f"sample {seed}: search", flush=True)
    final, clocks, cal_ok, _, search_s11 = bench.search(env, folder, card, osdi, temp, terms,
                                                         noise=terms["noise_v"], seed=int(seed))
    clock.mark("search")

    total = clock.report()
    s11_final = search_s11[final]
    search_min_code = int(np.argmin(search_s11))
    figures = {
        "s11_pass": 1 if s11_final <= S11_LIMIT_DB else 0,
        "s11_db": s11_final,
        "final_code": final,
        "s11_min_code": search_min_code,
        "code_error": abs(final - search_min_code),
        "clocks": clocks,
        "cal_ok": cal_ok,
        "offset_mv": 1e3 * terms["threshold_v"],
        "trim_code": terms["trim_code"],
        "pedestal_difference_mv": 1e3 * (terms["pedestal_a_v"] - terms["pedestal_b_v"]),
        "residue_difference_mv": 1e3 * (terms["residue_a_v"] - terms["residue_b_v"]),
        "hold_residue_mv": terms["hold_residue_mv"],
        "swap_ratio": terms["swap_ratio"],
        "noise_mv": 1e3 * terms["noise_v"],
        "bank_step_ff": 1e15 * np.mean([parameters[f"cb{bit + 1}"] / 2 ** bit for bit in range(4)]),
        "cpu_s": total,
    }
    fit.report(figures)


if __name__ == "__main__":
    fit.run_bench(main, "montecarlo sample")
