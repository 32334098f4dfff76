# Maximum time step of the tone transients

A peak rectifier's level depends on how finely ngspice resolves each peak of the 2.44 GHz tone, so every transient that carries the tone needs a maximum step (TMAX) at which halving it moves no printed figure by more than 0.05 mV, or a tenth of the decisive step where that is smaller. The benches detector, hold_compare, calibration and bank_step take it from their deck parameter `tmax`, and the model fit's detector decks from scripts/model_bench.py. The runs below were made outside CI to choose the steps. Each record names its run folder under build/runs/ and the commit of its deck.

| bench | rule | maximum step | halving checked |
|---|---|---|---|
| detector | trap | 15 ps | yes, tt and ff_hot |
| calibration | trap | 10 ps | 10 against 6 ps at tt and ff_hot, not met (the bench stops at 5 ps) |
| bank_step | trap | 10 ps | yes for its errors and steps, tt and ff_hot; its absolute levels do not converge |
| model fit, detector_tone.sp | trap | 7.5 ps | yes, tt and ff_hot |
| model fit, detector_law.sp (Monte Carlo) | trap | 15 ps | yes, two ss_cold samples |
| model fit, model_iip3.sp (two tones on the model) | trap | 2 ps | yes, tt and ff_hot; 4 ps meets the rule too |
| hold_compare | trap | 20 ps | yes, tt and ff_hot |

A bench selects the trapezoidal rule with `.option method=trap` after its includes, which overrides the header's gear. Gear damps each tone peak a little and the rectifier holds that loss, so its levels keep moving as the step shrinks.

Where the tone passes through the LNA (calibration, bank_step and the whole-path part of hold_compare), the levels converge far more slowly than in the decks that drive the detector from a behavioural tone. In bank_step at tt the rms output swing itself moves by 0.26% from 20 to 10 ps and by 0.06% from 10 to 5 ps, which points at the resonant input network and load tank. A second-order rule shifts a resonance by an amount that falls with the square of the step. At tt the moves of bank_step shrink by about that ratio, but at ff_hot its detector levels move nearly as much from 10 to 5 ps as from 20 to 10 ps, so the cause is not settled.

You can repeat each run from a clone after `make all`, for example:

    signoff sim signoff/ampcal.toml hold_compare --corner ff_hot --at tmax=20p -j 1 --out build/runs/w1_hc_ffhot_20p

Every run here has lna_core, bias and cap_bank extracted and the other cells from their schematics. The runs at the default step gave the same figures as the CI run on commit 1555cf1, digit for digit (detector and hold_compare at tt).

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

The bench runs the whole circuit from the supply ramp with cal_search through d_cosim. Besides the final code, the clocks from reset release to DONE, the held level against the settled level at each take and the supply power, it prints a line for every strobe of the tone check and the search: the code on the bank, whether the comparator inputs are swapped, the detector level and the two held levels (A and B). Strobes 1 and 2 are the tone check, with the start level held on A against the quiet level on B. After that every code is decided by two strobes, the second with the inputs swapped, and the held difference A minus B is what the comparator resolves.

    signoff sim signoff/ampcal.toml calibration --corner tt --at tmax=20p -j 1 --out build/runs/w1_cal_tt_trap20p

| figure | tt, 20 ps | tt, 10 ps | tt, 6 ps | ff_hot, 20 ps | ff_hot, 10 ps | ff_hot, 6 ps |
|---|---|---|---|---|---|---|
| final code | 6 | 6 | 6 | 9 | 9 | 9 |
| clocks | 24.0236 | 24.0235 | 24.0235 | 24.0232 | 24.0232 | 24.0230 |
| held minus settled level at each take (mV) | 0.660 | 0.694 | 0.691 | 0.101, 0.238 | 0.123, 0.231 | 0.121, 0.242 |
| supply power (mW) | 3.4626 | 3.4656 | 3.4664 | 5.5001 | 5.5027 | 5.5036 |
| test-tone gain (dB) | 18.160 | 18.246 | 18.245 | 18.206 | 18.231 | 18.221 |
| CPU seconds, one thread | 743 | 982 | 1585 | 833 | 1013 | 1622 |

Detector level and held difference at each strobe, tt (mV):

| strobe | code | swap | detector, 20 ps | detector, 10 ps | detector, 6 ps | A minus B, 20 ps | A minus B, 10 ps | A minus B, 6 ps |
|---|---|---|---|---|---|---|---|---|
| 1 | 7 | 0 | 162.886 | 162.927 | 162.979 | 123.145 | 123.443 | 123.506 |
| 2 | 7 | 1 | 161.131 | 161.208 | 161.238 | 108.660 | 108.922 | 108.980 |
| 3 | 8 | 0 | 288.938 | 289.484 | 289.627 | 0.221 | 0.005 | 0.000 |
| 4 | 8 | 1 | 289.117 | 289.669 | 289.804 | 0.162 | -0.033 | -0.035 |
| 5 | 6 | 0 | 289.388 | 289.705 | 289.768 | -0.264 | -0.241 | -0.170 |
| 6 | 6 | 1 | 289.133 | 289.445 | 289.496 | -0.263 | -0.248 | -0.184 |
| 7 | 5 | 0 | 287.515 | 287.656 | 287.673 | -1.814 | -2.001 | -2.050 |
| 8 | 5 | 1 | 287.291 | 287.443 | 287.445 | -1.567 | -1.729 | -1.774 |

Detector level and held difference at each strobe, ff_hot (mV):

| strobe | code | swap | detector, 20 ps | detector, 10 ps | detector, 6 ps | A minus B, 20 ps | A minus B, 10 ps | A minus B, 6 ps |
|---|---|---|---|---|---|---|---|---|
| 1 | 7 | 0 | 195.783 | 195.743 | 195.721 | 132.083 | 131.889 | 131.706 |
| 2 | 7 | 1 | 195.584 | 195.490 | 195.460 | 114.507 | 114.337 | 114.180 |
| 3 | 8 | 0 | 333.444 | 333.028 | 332.849 | -1.762 | -1.660 | -1.694 |
| 4 | 8 | 1 | 333.570 | 333.248 | 333.067 | -1.541 | -1.473 | -1.503 |
| 5 | 9 | 0 | 334.064 | 333.828 | 333.657 | 0.786 | 0.905 | 0.933 |
| 6 | 9 | 1 | 334.173 | 333.969 | 333.821 | 0.701 | 0.814 | 0.843 |
| 7 | 10 | 0 | 334.121 | 333.891 | 333.752 | -0.092 | -0.130 | -0.157 |
| 8 | 10 | 1 | 334.224 | 334.064 | 333.947 | -0.091 | -0.141 | -0.170 |

The final code, the clocks, the take error and the power keep their meaning at every step and agree with the CI run at 100 ps with gear (code 6 and 9 after 24.0 clocks, 3.46 and 5.50 mW). The levels do not converge. From 20 to 10 ps the detector and held levels move by up to 0.56 mV, and the held differences of the search by up to 0.22 mV (0.30 mV in the tone check, whose margin is over 100 mV). At tt the decision of code 8 against the held code 7 goes from 0.22 mV in favour of code 7 to a tie (0.005 and -0.033 mV), and both steps end on code 6. The 20 ps step fails the rule at both corners.

The halving of 10 ps could not be run. At 5 ps the bench stops 1.4 ns after the second clock edge past reset release, with trap at both corners (build/runs/w1_cal_tt_trap5p and w1_cal_ffhot_trap5p) and with gear at tt (build/runs/w1_cal_tt_gear5p), so the step and not the rule is the obstacle (doc/failures.md). A run at 6 ps passes that edge at both corners (build/runs/w1_cal_tt_trap6p and w1_cal_ffhot_trap6p, commit 3c548c4), and from 10 to 6 ps, a little less than a halving, the detector levels still move by up to 0.14 mV at tt and 0.18 mV at ff_hot, the held levels by up to 0.21 mV, and the held differences of the search by up to 0.071 mV (code 6 against the held code 7 at tt) and 0.034 mV at ff_hot. The take error moves by at most 0.011 mV, and the code, the clocks and the power do not change.

Trap at 10 ps therefore does not meet the rule either. The deck defaults to it all the same, because five corners at 10 ps cost about 83 CPU-minutes, near the calibration's share of 80, where 6 ps would cost about 135 and still not be shown to converge. The step that meets the rule, and a way to pay for it, are open. At ss_cold the deck at its default (build/runs/w1_cal_sscold_trap10p, commit 3c548c4, 969 CPU-seconds) ends on code 6, one from the S11 minimum at 5, after 24.02 clocks at 2.06 mW, as the CI run with gear at 100 ps did. Code 5 against the held code 6 is nearly a tie there (A minus B -0.059 and -0.015 mV at strobes 7 and 8), so a small change of the levels can turn it, as in the copy of the bench with gear at 20 ps that ended on code 5 (W1 of the design review).

The 20 ps runs are on commit 76dbb06. The 10 ps runs are on commit 2080bd5, whose strobe loop ended on a failed measure, so signoff reported no figure for them (doc/failures.md). Their logs (spec/calibration/*/run.log) had printed every figure by then, and the deck differs from 76dbb06 in that loop alone, so the table takes its 10 ps figures from those logs. Every run shared the machine with other workers' runs.

## bank_step

The bench (sweeps/model_checks.toml, outside CI) runs the whole path as transistors with the -16 dBm tone through the codes 15, 7, 8 and 7, and reads the detector level, the M1 gate and the output swing 75 ns after each step against their settled values (doc/model_checks.md). It ran with gear at 20 ps before. The runs below use trap with the deck of commit 49c9e1b, for example:

    signoff sim sweeps/model_checks.toml bank_step --corner ff_hot --at tmax=5p -j 1 --out build/runs/w1_bank_ffhot_trap5p

| figure | tt, 20 ps | tt, 10 ps | tt, 5 ps | ff_hot, 20 ps | ff_hot, 10 ps | ff_hot, 5 ps |
|---|---|---|---|---|---|---|
| detector error 75 ns after 7 to 8 (mV) | -1.520 | -1.534 | -1.534 | 0.676 | 0.717 | 0.714 |
| detector error 75 ns after 8 to 7 (mV) | -0.156 | -0.149 | -0.148 | 0.231 | 0.237 | 0.237 |
| settled level, code 8 minus code 7 (mV) | -0.426 | -0.290 | -0.247 | 2.198 | 2.127 | 2.164 |
| gate shift at the step (mV) | 3.152 | 3.167 | 3.168 | -2.268 | -2.284 | -2.294 |
| gate 75 ns after 7 to 8, against settled (mV) | -2.388 | -2.385 | -2.428 | 1.271 | 1.223 | 1.191 |
| gate 75 ns after 8 to 7, against settled (mV) | -0.453 | -0.467 | -0.466 | -0.074 | -0.080 | -0.078 |
| output swing 75 ns after 7 to 8, against settled (%) | -0.635 | -0.688 | -0.686 | 0.197 | 0.192 | 0.192 |
| output swing, code 8 against code 7 (%) | -3.919 | -3.846 | -3.822 | -2.922 | -2.872 | -2.850 |
| settled detector level, code 8 (mV) | 288.876 | 289.406 | 289.565 | 333.856 | 333.519 | 333.304 |
| settled rms output swing, code 8 (mV) | 266.832 | 267.534 | 267.685 | 299.299 | 298.452 | 298.078 |
| CPU seconds, one thread | 323 | 355 | 704 | 362 | 375 | 716 |

From 10 to 5 ps every error, step and swing figure of the bench moves by at most 0.044 mV (the settled step at tt) and 0.024 points of a percent, within the rule at both corners, where 20 to 10 ps moved the settled step by 0.136 mV at tt. The deck therefore defaults to trap at 10 ps. The absolute levels that the bench also prints from its measures do not converge: from 10 to 5 ps the settled detector levels still move by 0.12 to 0.16 mV at tt and 0.21 to 0.25 mV at ff_hot, and the output swing by 0.09 to 0.46 mV. At ff_hot these moves hardly shrink with the step, so no step run here makes them meet the rule, and the bench's absolute levels should not be quoted. A run at 2.5 ps at tt (build/runs/w1_bank_tt_trap2p5, 1423 CPU-seconds) moves every absolute level and swing by at most 0.038 mV from 5 ps, but the gate 75 ns after the 7 to 8 step by 0.057 mV, so at tt a 5 ps step meets the rule except for that gate figure. ff_hot was not run at 2.5 ps.

## Detector decks of the model fit

The model bench fits the detector law (quiet level, kd1, kd2) and the settling time constants at the model's S11 minimum from bench/model/detector_tone.sp, once per corner. Each Monte Carlo sample fits a shorter law from bench/model/detector_law.sp, which reads its quiet level from the operating point. Both decks drive the detector from a behavioural tone through 50 ohm, as the detector bench does, and both now integrate with the trapezoidal rule. scripts/model_bench.py sets their maximum steps (`TONE_TMAX` and `LAW_TMAX`), and `--at tmax=STEP` passes one step to both:

    signoff sim signoff/ampcal.toml model --corner tt --at tmax=7.5p -j 1 --out build/runs/w1_model_tt_trap7p5

The runs below use the decks of commit 49c9e1b, with the extracted core, bias and bank and the other cells from their schematics. The levels are those of the tone deck's log, the law and the time constants those of the fitted card, and the model levels those that the bench prints per code.

| figure | tt, 15 ps | tt, 7.5 ps | tt, 3.75 ps | ff_hot, 15 ps | ff_hot, 7.5 ps | ff_hot, 3.75 ps |
|---|---|---|---|---|---|---|
| quiet level (mV) | 166.078 | 165.992 | 165.971 | 202.701 | 202.619 | 202.599 |
| level at the tone amplitude (mV) | 300.010 | 300.011 | 300.011 | 344.158 | 344.173 | 344.177 |
| level 8% above it (mV) | 316.715 | 316.721 | 316.722 | 361.920 | 361.948 | 361.955 |
| kd1 | 0.24962 | 0.25005 | 0.25016 | 0.21393 | 0.21400 | 0.21403 |
| kd2 | 0.89282 | 0.89244 | 0.89233 | 0.88058 | 0.88144 | 0.88158 |
| tau_up_ns | 16.608 | 16.608 | 16.594 | 22.504 | 22.503 | 22.535 |
| tau_down_ns | 16.936 | 16.935 | 16.918 | 16.165 | 16.178 | 16.146 |
| final code | 7 | 7 | 7 | 9 | 9 | 9 |
| detector step at the final code (mV) | 0.268 | 0.268 | 0.268 | 0.582 | 0.583 | 0.584 |
| largest move of a model level from the step before (mV) | | 0.013 | 0.003 | | 0.028 | 0.006 |
| CPU seconds of the detector fit | 24.3 | 47.3 | 89.5 | 24.7 | 48.4 | 9PU |
| CPU seconds of the run | 67.6 | 87.7 | 130.1 | 50.5 | 74.9 | 115.8 |

From 15 to 7.5 ps the quiet level moves by 0.086 mV at tt and 0.082 mV at ff_hot, more than the rule allows, while every other figure moves by at most 0.028 mV (a model level at ff_hot) and the final code and the decisive step do not change. From 7.5 to 3.75 ps the quiet level moves by 0.021 and 0.020 mV, and every model level by at most 0.006 mV, so the full fit runs at 7.5 ps. The quiet window (56 to 60 ns) is the only one read with the quiet switch on and the tone present, and it is the figure that needs the finer step. The time constants move by up to 0.03 ns from 7.5 to 3.75 ps at ff_hot. The 7.5 ps step costs about 24 CPU-seconds more per corner than 15 ps, about 2 CPU-minutes over five corners. The ff_hot runs report no spread_misses, since the bench runs the spread cases at tt only, and signoff marks that row not measured there.

Each Monte Carlo sample reads its quiet level from the operating point, so its law deck was checked on its own with `signoff sim signoff/ampcal.toml montecarlo --corner ss_cold --samples 2 --at tmax=STEP -j 1` (commit 49c9e1b). The run before the change (gear at 20 ps) is build/runs/w1_mc_sscold_before.

| figure, sample 1 / sample 2 | gear, 20 ps | trap, 30 ps | trap, 15 ps | trap, 7.5 ps |
|---|---|---|---|---|
| level at the tone amplitude (mV) | 238.496 / 248.505 | 238.977 / 248.929 | 238.997 / 249.052 | 239.000 / 249.057 |
| level 8% above it (mV) | 251.039 / 261.776 | 251.461 / 262.138 | 251.588 / 262.412 | 251.593 / 262.419 |
| level 75 ns after the step (mV) | 251.052 / 261.800 | 251.474 / 262.160 | 251.601 / 262.435 | 251.605 / 262.443 |
| rise time constant (ns) | 9.902 / 10.852 | 9.921 / 10.690 | 9.871 / 10.856 | 9.858 / 10.863 |
| final code | 5 / 5 | 5 / 5 | 5 / 5 | 5 / 5 |
| CPU seconds of the detector law | 8.2 / 9.6 | 6.2 / 6.4 | 10.5 / 10.8 | 20.0 / 20.2 |
| CPU seconds of the sample (cpu_s) | 24.7 / 25.6 | 21.3 / 21.6 | 25.7 / 26.2 | 35.3 / 35.5 |

From 15 to 7.5 ps no level moves by more than 0.007 mV, and from 30 to 15 ps the level 8% above moves by 0.13 and 0.27 mV, so the law runs at 15 ps. Gear at 20 ps read every tone level 0.50 to 0.64 mV low. A sample now costs about 1 CPU-second more than with gear at 20 ps (25.7 and 26.2 s against 24.7 and 25.6 s), and still about twice the 13 s planned.

## model_iip3

The model bench's two-tone deck (bench/model/model_iip3.sp) drives the Verilog-A model with two tones 10 MHz apart at -30 dBm each and reads the fundamental and the third-order product at the output. Copies of the deck that the model bench wrote in the CI run on commit 1b4cbef were rerun outside CI with the step changed.

| figure | tt, 4 ps | tt, 2 ps | tt, 1 ps | ff_hot, 4 ps | ff_hot, 2 ps | ff_hot, 1 ps |
|---|---|---|---|---|---|---|
| fundamental at the output (mV) | 82.746 | 82.770 | 82.776 | 85.230 | 85.239 | 85.241 |
| third-order product (mV) | 0.04185 | 0.04170 | 0.04175 | 0.02629 | 0.02622 | 0.02626 |
| IIP3 (dBm) | 2.960 | 2.978 | 2.972 | 5.108 | 5.120 | 5.114 |
| run time, one thread (s) | 1.7 | 4.2 | 7.4 | 2.2 | 4.5 | 6.6 |

From 2 to 1 ps and from 4 to 2 ps no figure moves by more than 0.024 mV, so 4 ps would meet the rule as well. The deck keeps the 2 ps it ran at in CI, about 2 CPU-seconds a corner more than 4 ps would take.

