# AMPCAL datasheet

AMPCAL is a 2.44 GHz inductively degenerated cascode LNA on IHP SG13G2 that tunes its own input match at start-up with a 4-bit MIM bank, an output detector, a StrongARM comparator with a two-branch sample-and-hold, and a hill-climb search. Every figure on this page comes from ngspice with lna_core, bias and cap_bank simulated from their extracted layouts (capacitance only) and the detector, sample-and-hold and comparator from their schematics, in the CI run `bash .ci/run` (`signoff run signoff/ampcal.toml`) on a clean clone of commit 1b4cbef, with the core's parallel fingers merged into one device each (scripts/merge_fingers.py), unless a line names another run. The figures of the Model and Monte Carlo sections come from the Verilog-A model, fitted in the same run from block simulations of those netlists at each corner. Every other figure comes from the transistors.

## Operating conditions

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | worst case |
| ss_hot | slow | 1.08 V | 85 C | worst case |
| ff_cold | fast | 1.32 V | -40 C | best case |
| ff_hot | fast | 1.32 V | 85 C | best case |

The bench parts are the 50 ohm port, Lg 9.8 nH (Q 30), Ls 2.2 nH (Q 10), Ld 4 nH (Q 10) with Rd 300 ohm, the kit's bondpad and 2 kV ESD pair with a 30 fF plate, and a common-source mixer transconductor (20u) as the load.

## Receive figures

Gain and NF are the worst over the codes within one of the S11 minimum (ac bench). K and abs(Delta) are the worst from 0.1 to 10 GHz over all 16 codes (sparams bench, scikit-rf).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S11 minimum, code | | 7 | 5 | 5 | 9 | 9 |
| S11 at that code (dB) | | -26.3 | -18.7 | -17.5 | -26.6 | -34.9 |
| detector peak, code | within 1 of the S11 minimum | 7 | 5 | 5 | 9 | 9 |
| largest distance with the pad plate at 24 or 36 fF (codes) | | 0 | 0 | 0 | 1 | 0 |
| voltage gain (dB) | at least 12 | 17.8 | 17.0 | 16.8 | 18.2 | 18.1 |
| NF from .noise (dB) | at most 4 | 2.18 | 1.97 | 2.87 | 1.58 | 2.36 |
| least Rollett K | above 1 | 14.1 | 19.0 | 16.4 | 12.6 | 11.1 |
| largest abs(Delta) | below 1 | 0.945 | 0.951 | 0.950 | 0.940 | 0.939 |
| LNA current (mA) | | 2.22 | 1.34 | 1.63 | 2.87 | 3.40 |
| bias start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 0.995 |

## Capacitor bank

The bank is drawn (layout/cap_bank.tcl) and simulated as extracted. Its effective step misses 16 fF at the fast corners, because the MIM's spread over the capacitor corners is wider than the range allows; it is listed in signoff/pending.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Cext at code 0 (fF) | 114.7 | 117.0 | 118.0 | 111.3 | 112.0 |
| mean effective step (fF) | 17.5 | 19.6 | 19.5 | 15.5 | 15.5 |

## Calibration

The calibration bench starts from a 1 us supply ramp with RST_N released at its end and the tone (-16 dBm available, 2.4403 GHz) applied at the same moment, with CAL_EN tied high. The calibration figures hold for that reset timing, so keep RST_N low until VDD is within 1.08 to 1.32 V and for at least 1 us after VDD starts to rise. If you release RST_N right after a fast supply ramp, the search starts while the M1 gate bias is still settling, and it can end more than one code from the S11 minimum, which fails the specification. The search starts at code 7. The transient ends 150 ns after DONE, and the receive figures are taken from 50 to 140 ns after it.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| final code | | 8 | 6 | 6 | 10 | 9 |
| code error against the S11 minimum (codes) | at most 1 | 1 | 1 | 1 | 1 | 0 |
| clocks from reset release | at most 40 | 21.0 | 24.0 | 24.0 | 27.0 | 24.0 |
| S11 before calibration, start code 7 (dB) | | -26.3 | -15.8 | -14.9 | -19.7 | -21.6 |
| S11 after calibration (dB) | at most -8 | -22.2 | -17.8 | -16.6 | -25.7 | -34.9 |
| test-tone gain after calibration (dB) | at least 12 | 17.6 | 16.6 | 16.4 | 18.1 | 18.2 |
| supply power (mW) | at most 11 at tt | 3.50 | 2.12 | 2.38 | 4.86 | 5.55 |
| supply power during calibration, reset release to DONE (mW) | | 3.50 | 2.12 | 2.38 | 4.86 | 5.55 |
| supply power in receive, 50 to 140 ns after DONE (mW) | | 3.24 | 2.00 | 2.25 | 4.47 | 5.17 |

S11 before calibration is read on the ac bench at the start code 7; the calibration bench reads S11 after calibration at the final code. The search ends within one code of the S11 minimum at every corner. At four corners it ends one code above it, where the detector curve is flat near its peak and the decision margin below is small. The bench prints the detector level and both held levels at every strobe; at tt code 8 wins over code 7 by 0.23 mV of held difference.

### Without a tone, and with a blocker

If the tone is missing or too weak, the tone check fails, and the logic applies the stored code 7 and raises DONE with CAL_OK low. With the tone off and with the tone at -45 dBm this happens after 12.0 clocks, and S11 at code 7 is -26.3 dB.

The largest blocker allowed during calibration is -40 dBm at 2.2 GHz (available power at the port, with the -16 dBm test tone). With it the run ends like the run without a blocker (code 6, CAL_OK high, 24.0 clocks, S11 -24.6 dB, test-tone gain 18.1 dB), and the beat between blocker and tone moves a held level by at most 0.19 mV. A -20 dBm blocker also ended on code 6, but only because the beat is nearly locked to the 20 MHz clock in the bench. At an adverse beat phase two held levels can differ by up to 2.1 mV, about twice the decisive step, so -20 dBm is not allowed. These figures come from runs at tt on commit 6c77b51 with the core cells extracted, each on an uncommitted copy of the calibration bench with its parameters set (`blocker_on=1 blocker_dbm=-40` for the limit: `signoff sim build/ampcal_blocker_40.toml calibration --corner tt -j 1 --out /work/runs/r6_blocker_40`). doc/calibration_runs.md lists every run. The limit is shown at tt only. The blocker was not run at -30 dBm or at the other corners, and at ff_hot the decisive step (0.89 mV in hold_compare) leaves little room beside the 0.37 mV that a -40 dBm beat can put between two held levels at tt.

## Decision chain

The hold_compare bench finds the detector peak from an ac sweep, steps the whole path with the tone through the all-bits step 7 to 8, then steps the detector, hold and comparator through the two codes on each side of the peak at the LNA output amplitudes of the ac sweep. Its tone transients run the trapezoidal rule at a 20 ps maximum step, where halving the step moves no figure by more than 0.011 mV (doc/step_checks.md). The decision margin is the decisive step over the sum of the errors. It must be at least 3 and is not met at any corner. The row's former out-of-reach records rested on an unconverged step and are superseded (doc/attempts/decision_margin_superseded.md), and three new attempts are recorded in doc/attempts/decision_margin_1.md to _3.md.

| figure (mV unless stated) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| decisive step (codes two and one from the peak, worse side) | 1.28 | 1.81 | 1.75 | 1.02 | 0.89 |
| bank kick at the freeze of the all-bits step | 0.06 | 0.09 | 0.08 | 0.19 | 0.22 |
| incumbent's drift from its freeze to its last strobe (carried residue) | 0.37 | 0.60 | 0.52 | 0.42 | 0.26 |
| held minus settled level at a take, like with like | 0.19 | 0.27 | 0.31 | 0.22 | 0.20 |
| start level against its settled value | 0.01 | 0.00 | 0.00 | 0.00 | 0.01 |
| residue per strobe, read inside two strobes | 0.02 | 0.09 | 0.11 | 0.13 | 0.14 |
| trim step at the detector level | 0.30 | 0.20 | 0.27 | 0.31 | 0.36 |
| comparator noise, estimate from .noise (mV rms) | 0.19 | 0.14 | 0.20 | 0.18 | 0.23 |
| decision margin (ratio) | 0.95 | 1.17 | 1.02 | 0.62 | 0.53 |

The carried residue is the largest term at ss_cold, ss_hot and ff_cold, and three sigma of the noise over two votes at tt and ff_hot. Each input swap hands the comparator's gates from one hold to the other, which pulls the two held levels together by about 12% of their difference per strobe (doc/failures.md).

## Level window

The same bench walks a comparator copy's common mode and the hold switches' level outward from the detector's range in 25 mV steps. The comparator passes where it decides 2 mV either side of its threshold within 2 ns of the strobe; a hold switch passes up to 10.9 kohm, so 1 pF settles to a thousandth of a step in the 75 ns track phase. The downward walks stop at -0.1 V, so the space below the quiet level is at least the figure given.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| quiet level, no tone (V) | | 0.138 | 0.131 | 0.139 | 0.132 | 0.139 |
| top level, test tone at the peak code (V) | | 0.288 | 0.262 | 0.255 | 0.308 | 0.299 |
| comparator, highest passing level (V) | | 0.675 | 0.400 | 0.500 | 0.850 | 0.925 |
| hold switches, highest passing level (V) | | 0.600 | 0.400 | 0.450 | 1.025 or more | 1.025 or more |
| space to the nearest limit (mV) | at least 100 | 238 | 138 | 195 | 232 | 239 |

## Detector

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| DC change for 300 mV at its input, code 7 (mV) | 90.0 | 92.2 | 82.6 | 93.8 | 83.8 |
| follower current (uA, 9 by design) | 8.90 | 8.00 | 8.53 | 9.24 | 9.36 |
| DET 75 ns after a code step of about 7 mV, against its level 100 to 120 ns after (mV) | -0.055 | -0.105 | -0.123 | -0.019 | -0.031 |
| tone ripple on DET over five tone periods (% of the level) | 0.027 | 0.018 | 0.018 | 0.042 | 0.042 |
| tone ripple on the tracking hold node (uV peak to peak) | 4.3 | 3.6 | 4.2 | 9.2 | 7.7 |
| DET still settling from 160 to 180 ns, 100 to 120 ns after the quiet switch opens (mV) | 0.14 | 0.27 | 0.31 | 0.04 | 0.06 |
| detector supply current (uA) | 65.9 | 61.0 | 62.3 | 69.7 | 63.0 |

The follower's current comes from M15's Vgs across 114 kohm of rppd, so it does not follow the supply, and the replica that sets the follower gate's bias runs at 48 uA so that a code change settles within 75 ns. The detector bench runs the trapezoidal rule at 15 ps.

## Comparator

The offset sigma is from ten fixed-seed mismatch samples of the comparator_offset bench, which trims each sample as the logic does (six bits from code 32) and bisects its threshold before and after. Every sample ends within 0.30 mV after trim. Codes 32 to 63 switch trim units onto DB and codes 0 to 31 onto DA, so no unit loads the preamplifier at the centre code.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset sigma before trim (mV) | 1.73 | 1.42 | 1.70 | | |
| mean trim step (mV) | 0.28 | 0.20 | 0.25 | 0.30 | 0.33 |
| trim range, code 0 to 63 (mV) | 17.4 | 12.6 | 15.8 | 19.0 | 21.0 |
| held difference lost per input swap (%) | 6.5 | 6.1 | 5.9 | 6.9 | 6.8 |
| decision time, 1 mV (ns) | 0.97 | 1.53 | 1.46 | 0.68 | 0.74 |
| input noise, estimate from .noise (mV rms) | 0.20 | 0.15 | 0.21 | 0.18 | 0.24 |

On its narrower side the trim range spans 5.0 sigma of the offset at tt, 4.4 sigma at ss_cold and 4.6 sigma at ss_hot, more than the 4 sigma required. The step is still larger than a fifth of the decisive step at tt, ff_cold and ff_hot, which is listed in signoff/pending.

## Model

model/ampcal.va holds the port, Lg, the pad, the core as nodal admittances at 2.44 GHz, the bank and its parts to ground per bit, Ls, the output load with the detector input's capacitance and conductance per bit, the core's noise and its gm2 and gm3, and the detector level per code at envelope level. The model bench (scripts/model_bench.py) fits it at each corner from block runs of the same netlists, searches on it with cal_search through d_cosim (Verilator) and the fitted decision errors, and runs the whole path apart as transistors at the model's calibrated code.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain, model against transistors at the model's code (dB) | at most 1 | 0.25 | 0.23 | 0.22 | 0.27 | 0.26 |
| largest gain difference over all 16 codes (dB) | | 0.27 | 0.25 | 0.25 | 0.27 | 0.26 |
| gain on the model (dB) | | 18.4 | 17.6 | 17.4 | 18.8 | 18.6 |
| NF on the model (dB) | | 1.82 | 1.63 | 2.36 | 1.34 | 1.98 |
| IIP3 on the model (dBm) | at least -12 (stretch) | 3.0 | 0.1 | 0.1 | 5.3 | 5.1 |

IIP3 comes from the gm2 and gm3 of the core's drain-current curve. The model has no output compression, and no two-tone transistor run has checked it.

The model's search without mismatch or noise is set beside the calibration bench on transistors. They end within one code of each other at every corner, so the model carries the yield row. The transistors end one code higher than the model at four corners.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S11 minimum, model | 7 | 5 | 5 | 10 | 9 |
| S11 minimum, transistors | 7 | 5 | 5 | 9 | 9 |
| detector peak on the model | 7 | 5 | 5 | 9 | 9 |
| final code, model | 7 | 5 | 5 | 9 | 9 |
| final code, transistors | 8 | 6 | 6 | 10 | 9 |
| code error, model | 0 | 0 | 0 | 1 | 0 |
| code error, transistors | 1 | 1 | 1 | 1 | 0 |
| clocks, model | 21.2 | 27.2 | 27.2 | 24.2 | 24.2 |
| clocks, transistors | 21.0 | 24.0 | 24.0 | 27.0 | 24.0 |

The model's hold carries the pedestals, the residue per strobe and the comparator gates that each swap hands from one hold to the other, all measured by the hold deck at the corner (swap_ratio 0.868 to 0.918 over the Monte Carlo samples).

The model carries the gate kick of a code change fitted without the tone. It does not carry the gate's drift after the feed short is released with the tone on, nor the tone's gate shift per code, so its level 75 ns after a code change differs from the transistors' in bench/bank_step.sp by up to 0.14 mV after the step from 8 to 7, and by up to 1.5 mV after the step from 7 to 8, which that bench makes only 50 ns after the release (doc/model_checks.md, at tt and ff_hot).

Over 81 spread cases at tt (gm 10%, Cgs 10%, pad 20% and MIM 10% either way, with the search and its errors), 78 end within one code of their S11 minimum and 3 end two codes from it (cases 27, 55 and 64), each on its detector peak. Cgs 10% high alone moves the detector peak 0.42 code above the S11 minimum on the transistors, and no divider law that follows the code alone holds every case within one code (doc/attempts/review_spread_code_3.md).

## Monte Carlo

The montecarlo bench runs 40 fixed-seed mismatch samples at ss_cold and at ss_hot. Every sample reruns the block runs, the comparator trim and bisection, the hold and the noise estimate with its own seed at its own corner, and then searches once on the model with seeded noise on every decision.

| figure | limit | ss_cold | ss_hot |
|---|---|---|---|
| samples with S11 at most -8 dB after calibration | at least 38 of 40 | 40 | 40 |
| S11 after calibration, worst / mean / best (dB) | | -14.9 / -19.4 / -22.8 | -15.3 / -18.0 / -20.2 |
| samples ending 0 / 1 / 2 or more codes from their S11 minimum | | 36 / 4 / 0 | 39 / 1 / 0 |
| CPU time per sample, least / mean / most (s) | | 29.5 / 31.7 / 38.5 | 28.5 / 30.3 / 34.6 |

## Curves

Each curve below is drawn by scripts/plots.py from the run named under it, so you can repeat it from a clone after `make all`. In every run lna_core, bias and cap_bank are simulated from their extracted layouts and the detector, sample-and-hold and comparator from their schematics, as in the rest of this page.

### S11 against code

![S11 at 2.44 GHz against the bank code at the five corners](curve_s11_code.png)

The circles mark each corner's S11 minimum. The detector is on, as it is during calibration.

    signoff sim signoff/ampcal.toml ac -j 2 --out build/runs/ac
    python3 scripts/plots.py s11 doc/curve_s11_code.png build/runs/ac

Run on commit 97ed518.

### Gain, NF and S11 against frequency

![Gain, NF and S11 from 1.44 to 3.44 GHz at each corner's S11-minimum code](curve_gain_nf.png)

The sweep deck sweeps/ac_sweep.sp finds the S11-minimum code at 2.44 GHz as the ac bench does, then sweeps the receive state (detector off) at that code from 1.44 to 3.44 GHz in 25 MHz steps. At 2.44 GHz it gives the ac bench's gain and NF for that code.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code | 7 | 5 | 5 | 9 | 9 |
| gain at 2.44 GHz (dB) | 18.1 | 17.4 | 17.2 | 18.5 | 18.4 |
| NF at 2.44 GHz (dB) | 2.06 | 1.83 | 2.68 | 1.50 | 2.25 |
| S11 below -10 dB (GHz) | 2.17 to 2.72 | 2.22 to 2.67 | 2.22 to 2.64 | 2.19 to 2.82 | 2.19 to 2.79 |
| gain within 3 dB of its peak (GHz) | 2.09 to 2.79 | 2.07 to 2.72 | 2.07 to 2.69 | 2.12 to 2.89 | 2.12 to 2.89 |

The band edges are read on the 25 MHz grid.

    signoff sim sweeps/curves.toml ac_sweep -j 2 --out build/runs/ac_sweep
    python3 scripts/plots.py gain_nf doc/curve_gain_nf.png build/runs/ac_sweep

Run on commit 7dc375f.

### Calibration at tt

![Detector level, held levels and code against clock during a calibration at tt](curve_calibration_tt.png)

The calibration bench writes this trace when its parameter `trace` is 1 (off by default, so CI writes none). The top panel shows the whole run from two clocks before reset release, the middle one the search enlarged, and the bottom one the bank code. The start code 7 is applied two clocks after reset release. In the tone check from clock 9 to 12 the detector input is shorted and DET falls to its quiet level of 160 mV, which HB follows while HA holds the start level. The input swap before the second strobe pulls HA down by 7 mV, about 6% of the held difference. Both branches then track code 7 again, and HA is frozen at clock 15 at 287.20 mV while DET, recovering from the quiet period, is still rising. Code 8 then wins by 0.23 mV of held difference, code 9 loses by 1.06 mV, and DONE rises at 21.0 clocks on code 8, one code above the S11 minimum (S11 -22.2 dB). Code 7's held level may therefore sit low and lean the search upwards, which was not measured apart. hold_compare reads its start level without a quiet period, so its start error (0.01 mV) cannot show it. The figures of this run equal those of the calibration table above.

    signoff sim signoff/ampcal.toml calibration --corner tt --at trace=1 -j 1 --out build/runs/calibration_trace2
    python3 scripts/plots.py trace doc/curve_calibration_tt.png build/runs/calibration_trace2

Run on commit af1a613, whose benches and cells are those of commit 1b4cbef (about 17 CPU-minutes).

### Core layout

![lna_core](layout_lna_core.png)
![bias](layout_bias.png)
![cap_bank](layout_cap_bank.png)

The pictures of the drawn core cells are written by layout/snapshot.py from the GDS that `make layout` draws (`make layout pictures`, rerun on commit 7dc375f with the same result).
