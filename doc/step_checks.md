# Maximum time step of the tone transients

A peak rectifier's level depends on how finely ngspice resolves each peak of the 2.44 GHz tone, so every transient that carries the tone needs a maximum step (TMAX) at which halving it moves no printed figure by more than 0.05 mV, or a tenth of the decisive step where that is smaller. The benches detector, hold_compare and calibration take it from their deck parameter `tmax`. The detector bench runs at its converged step (trap, 15 ps). hold_compare runs at its converged step (trap, 20 ps), calibration still defaults to 100 ps (the step ngspice chose without a TMAX), and bench/bank_step.sp runs at 20 ps (doc/model_checks.md). The runs below were made outside CI to choose the steps.

Every run below is on commit 1565031, with lna_core, bias and cap_bank extracted and the other cells from their schematics. You can repeat each one from a clone after `make all`, for example:

    signoff sim signoff/ampcal.toml hold_compare --corner ff_hot --at tmax=20p -j 1 --out build/runs/w1_hc_ffhot_20p

The runs at the default step gave the same figures as the CI run on commit 1555cf1, digit for digit (detector and hold_compare at tt).

## detector

The deck drives the detector through 50 ohm with a behavioural tone at 300 to 450 mV and reads its levels. With the gear rule the levels kept moving as the step shrank, because gear damps each tone peak a little and the rectifier holds that loss. The trapezoidal rule (`.option method=trap` in the deck) reaches the same levels at a coarser step. The deck now runs trap at 15 ps.

| figure | tt, gear 30 ps | tt, gear 7.5 ps | tt, gear 3.75 ps | tt, trap 15 ps | tt, trap 7.5 ps | ff_hot, trap 15 ps | ff_hot, trap 7.5 ps |
|---|---|---|---|---|---|---|---|
| quiet level (mV) | 153.79 | 153.02 | 152.97 | 153.02 | 152.98 | 185.80 | 185.76 |
| level with 300 mV at the input (mV) | 240.24 | 241.64 | 241.66 | 241.66 | 241.66 | 266.34 | 266.33 |
| DC change for 300 mV (mV) | 86.45 | 88.63 | 88.68 | 88.64 | 88.69 | 80.54 | 80.57 |
| step for 1% more input (mV) | 7.019 | 7.121 | 7.122 | 7.121 | 7.122 | 6.721 | 6.721 |
| settling error 60 ns after that step (mV) | -0.197 | -0.201 | -0.201 | -0.201 | -0.201 | -0.098 | -0.099 |
| gate amplitude at code 15, peak to peak (mV) | | 469.2 | 469.3 | 469.21 | 469.26 | 467.38 | 467.42 |
| run time, one thread (s) | 56 | 181 | 365 | 91 | 182 | | |

From trap 15 ps to 7.5 ps no printed figure moves by more than 0.047 mV at either corner (the gate amplitude at code 15 at ff_hot), and trap at 30 ps still moves the quiet level by 0.18 mV at tt, so 15 ps is the step. The gear runs at tt are scratch copies of the signoff deck, the trap runs `signoff sim signoff/ampcal.toml detector --corner CORNER --at tmax=STEP -j 1` on commit 45baf1b with this deck.

## hold_compare

The bench runs two transients with the tone: the whole path through the all-bits step 7 to 8 (450 ns), and the detector, hold and comparator with the behavioural tone through the codes around the peak (1100 ns). The comparator and hold window walks carry no tone. The deck now integrates with the trapezoidal rule at 20 ps. It reads the residue per strobe 5 ns into the first and second strobes, where the comparator decides with its input switches open, and the carried residue as A's drift from its freeze to the last strobe. Both were read before at times that counted the input switches' opening charge, or the start level's error, into them.

The gear runs are the ones recorded before on commit 1565031, with the old reads. The trap runs are `signoff sim signoff/ampcal.toml hold_compare --corner CORNER --at tmax=STEP -j 1` with this deck on commit eb987cd.

| figure | tt, gear 20 ps | tt, gear 10 ps | tt, trap 40 ps | tt, trap 20 ps | tt, trap 10 ps | ff_hot, gear 20 ps | ff_hot, gear 10 ps | ff_hot, trap 40 ps | ff_hot, trap 20 ps | ff_hot, trap 10 ps |
|---|---|---|---|---|---|---|---|---|---|---|
| decisive step (mV) | 0.906 | 0.937 | 1.079 | 0.944 | 0.943 | 0.813 | 0.804 | 0.684 | 0.800 | 0.803 |
| carried residue (mV) | | | 0.435 | 0.435 | 0.435 | | | 0.359 | 0.365 | 0.361 |
| take error (mV) | 0.832 | 0.840 | 0.872 | 0.845 | 0.843 | 0.844 | 0.837 | 0.859 | 0.835 | 0.830 |
| start level's error (mV) | | | 0.026 | 0.034 | 0.033 | | | 0.046 | 0.036 | 0.033 |
| residue per strobe (mV) | | | 0.028 | 0.026 | 0.015 | | | 0.079 | 0.084 | 0.075 |
| bank kick at the freeze (mV) | 0.157 | 0.162 | 0.167 | 0.167 | 0.169 | 0.467 | 0.462 | 0.441 | 0.453 | 0.456 |
| top level, tone at the peak code (mV) | 290.16 | 290.57 | 290.26 | 290.62 | 290.63 | 332.17 | 332.56 | 332.15 | 332.61 | 332.62 |
| decision margin | 0.366 | 0.374 | 0.489 | 0.433 | 0.435 | 0.258 | 0.256 | 0.265 | 0.310 | 0.313 |
| run time, one thread (s) | | | 500 | 534 | 694 | | | 586 | 631 | 780 |

From trap 20 ps to 10 ps no figure moves by more than 0.011 mV (the residue per strobe), within 0.05 mV and within a tenth of the decisive step. At 40 ps the decisive step moves by 0.14 mV at tt and 0.12 mV at ff_hot, so 20 ps is the step. The comparator figures (trim step, noise, offset, level window) do not change with the tone's step. The run time hardly falls from 20 to 40 ps, since the comparator walks take most of it.

## calibration

The whole-circuit transient already takes about 86 timepoints per tone cycle at its default, so a 20 ps maximum step changes little. The bench prints the held level at each take against the settled level, but not the detector and held levels at every decision, so the check below covers the final code, the clocks and the take error only. A 10 ps run was not made.

| figure | tt, 100 ps | tt, 20 ps | ff_hot, 100 ps | ff_hot, 20 ps |
|---|---|---|---|---|
| final code | 6 | 6 | 9 | 9 |
| clocks | 24.0 | 24.0 | 24.0 | 24.0 |
| held minus settled level at each take (mV) | 0.594 | 0.594 | 0.130, 0.276 | 0.128, 0.276 |
| supply power (mW) | 3.4627 | 3.4624 | 5.5039 | 5.5040 |
| run time, one thread (s) | 1080 | 1395 | 1247 | 1514 |

The 100 ps figures are those of the CI run on commit 1555cf1, whose runs shared the machine with the other benches, as the 20 ps runs did.
