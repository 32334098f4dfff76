# Maximum time step of the tone transients

A peak rectifier's level depends on how finely ngspice resolves each peak of the 2.44 GHz tone, so every transient that carries the tone needs a maximum step (TMAX) at which halving it moves no printed figure by more than 0.05 mV, or a tenth of the decisive step where that is smaller. The benches detector, hold_compare and calibration take it from their deck parameter `tmax`. The detector bench runs at its converged step (trap, 15 ps). hold_compare and calibration still default to 100 ps (the step ngspice chose without a TMAX), and bench/bank_step.sp runs at 20 ps (doc/model_checks.md). The runs below were made outside CI to choose the steps.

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

The bench runs two transients with the tone: the whole path through the all-bits step 7 to 8 (450 ns), and the detector, hold and comparator with the behavioural tone through the codes around the peak (1100 ns). The comparator and hold window walks carry no tone and keep their own steps.

| figure | tt, 100 ps | tt, 20 ps | tt, 10 ps | ff_hot, 100 ps | ff_hot, 20 ps | ff_hot, 10 ps |
|---|---|---|---|---|---|---|
| decisive step (mV) | 1.221 | 0.906 | 0.937 | 0.168 | 0.813 | 0.804 |
| carried residue (mV) | 0.743 | 0.685 | 0.692 | 0.763 | 0.833 | 0.827 |
| take error (mV) | 0.793 | 0.832 | 0.840 | 0.816 | 0.844 | 0.837 |
| residue per strobe (mV) | 0.100 | 0.100 | 0.109 | 0.163 | 0.160 | 0.165 |
| bank kick at the freeze (mV) | 0.157 | 0.157 | 0.162 | 0.467 | 0.467 | 0.462 |
| top level, tone at the peak code (mV) | 285.63 | 290.16 | 290.57 | 328.21 | 332.17 | 332.56 |
| decision margin | 0.489 | 0.366 | 0.374 | 0.055 | 0.258 | 0.256 |

At 100 ps the decisive step at ff_hot reads 0.17 mV against 0.80 to 0.81 mV at 20 and 10 ps, so the flat top over codes 8 to 10 that the decision margin's out-of-reach record names is mostly the step error. From 20 to 10 ps every difference moves by at most 0.031 mV (the decisive step at tt), within 0.05 mV and within a tenth of the decisive step. The top level still moves by 0.4 mV, which matters only to the level window (space of 240 mV or more), and a 5 ps run was not made. With the converged step the margin is 0.37 at tt and 0.26 at ff_hot, against 0.49 and 0.06 in CI.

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
