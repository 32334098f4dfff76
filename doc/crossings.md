# Crossings

You find here the runs of each block's short benches at three crossing corners, outside CI: the first on commit babbac0, and a rerun of the detector-related benches after the divider change of commit 565cd32. The corners are in sweeps/crossings.toml, which includes signoff/ampcal.toml, so CI does not run them:

| corner | transistors | passives (res, cap, hbt) | temperature | supply |
|---|---|---|---|---|
| ss_cold_bcs | slow | best case | -40 C | 1.08 V |
| ff_hot_wcs | fast | worst case | 85 C | 1.32 V |
| ff_hot_low | fast | best case | 85 C | 1.08 V |

The run: `signoff sim sweeps/crossings.toml sparams startup detector comparator comparator_offset match ac --corner CORNER -j 1`, one corner per run, on 2026-12-24. The circuits are those of commit babbac0 (lna_core, bias and cap_bank extracted, the other cells schematic). The calibration and hold_compare benches, which need the whole chain with the tone, were not run at these corners. Mismatch rows ran their five or ten fixed-seed samples at each crossing corner as well.

## Rows of the specification

| row | ss_cold_bcs | ff_hot_wcs | ff_hot_low | limit |
|---|---|---|---|---|
| gain (dB) | 16.40 | 18.23 | 17.20 | at least 12 |
| nf (dB) | 1.95 | 2.39 | 2.56 | at most 4 |
| stability_k | 16.7 | 12.4 | 12.2 | at least 1 |
| stability_delta | 0.937 | 0.952 | 0.936 | at most 1 |
| startup (current ratio) | 1.000 | 0.992 | 0.994 | 0.95 to 1.05 |

Every row of the specification that these benches print is met at the three crossings.

## Block figures

| figure | ss_cold_bcs | ff_hot_wcs | ff_hot_low | target |
|---|---|---|---|---|
| S11-minimum code | 8 | 6 | 8 | 2 to 13 |
| detector peak distance (codes) | 1 | 0 | 1 | at most 1 |
| bank step (fF) | 15.41 | 19.69 | 15.45 | 16 to 20 |
| bank DNL (LSB) | 0.044 | 0.038 | 0.044 | below 0.5 |
| detector DC change (mV, 300 mV in) | 84.4 | 81.2 | 72.5 | at least 60 |
| comparator decision delay (ns) | 1.53 | 0.83 | 0.99 | |
| comparator trim step / range (mV) | 0.28 / 8.6 | 0.43 / 13.4 | 0.38 / 11.8 | range 4 sigma |
| comparator noise (mV rms, .noise estimate) | 0.145 | 0.228 | 0.223 | at most 0.3 |
| offset sigma, 10 samples (mV) | 1.39 | 1.98 | 1.96 | at most 1.6 (stretch) |
| offset after trim, worst of 10 (mV) | 0.26 | 0.40 | 0.30 | at most 1 |
| hold residue, worst of 5 (mV) | 0.042 | 0.156 | 0.069 | at most 0.1 (stretch) |
| peak distance, worst of 5 (codes) | 1 | 0 | 2 | at most 1 |

## Misses

- Bank step 15.4 fF at both best-case capacitor crossings, below 16 fF: the same cause as at ff_cold and ff_hot (the MIM is 10% low at cap bcs, and the step spreads by 1.27 where the range allows 1.25). Listed under core:spec:bank_step and crossings in signoff/pending.
- Comparator offset sigma 1.98 mV at ff_hot_wcs and 1.96 mV at ff_hot_low, over the 1.6 mV stretch target; the 5-bit trim still brings every sample within 0.40 mV, but its range (11.8 to 13.4 mV) spans only about 3 sigma there. Listed under trim_range.
- Hold residue 0.156 mV at ff_hot_wcs (three of five samples over 0.1 mV). Listed under crossings.
- Detector peak two codes from the S11 minimum in one of five samples at ff_hot_low (the nominal run gives one code). Listed under crossings.

Nothing stopped working: every bench ran to its end at the three crossings and printed all its figures.

## Rerun after the divider change

The divider's code inverters and its fixed units changed in commit 565cd32, and hold_compare gained the level window in commit d823c9f. On 2026-12-25 the ac, detector, match and hold_compare benches were rerun at the three crossings on commit d823c9f: `signoff sim sweeps/crossings.toml BENCH --corner CORNER -j 1`, one bench and corner per run. The other benches (sparams, startup, comparator, comparator_offset) use no changed cell and were not rerun; their figures above stand. The calibration bench was not run at the crossings.

| figure | ss_cold_bcs | ff_hot_wcs | ff_hot_low | limit or target |
|---|---|---|---|---|
| gain (dB) | 16.64 | 18.29 | 17.44 | at least 12 |
| nf (dB) | 1.93 | 2.39 | 2.54 | at most 4 |
| S11-minimum code | 8 | 6 | 8 | |
| detector peak code | 8 | 5 | 9 | |
| detector peak distance, nominal (codes) | 0 | 1 | 1 | at most 1 |
| largest distance with the pad plate at 24 or 36 fF (codes) | 1 | 1 | 1 | |
| peak distance, worst of 5 samples (codes) | 1 | 1 | 1 | at most 1 |
| bank step, worst of 5 samples (fF) | 15.41 | 19.70 | 15.45 | 16 to 20 |
| hold residue, worst of 5 samples (mV) | 0.027 | 0.149 | 0.066 | at most 0.1 (stretch) |
| detector DC change (mV, 300 mV in) | 86.2 | 83.6 | 74.7 | at least 60 |
| tone ripple (% of the tone) | 0.090 | 0.056 | 0.075 | 0.05 (plan) |
| decisive step (mV) | 1.12 | 1.01 | 0.55 | |
| decision margin | 0.54 | 0.25 | 0.18 | at least 3 |
| quiet and top detector level (V) | 0.104 / 0.235 | 0.180 / 0.330 | 0.136 / 0.266 | |
| comparator / hold switches, highest passing level (V) | 0.400 / 0.400 | 0.900 / 1.025 or more | 0.675 / 0.600 | |
| level window (mV) | 165 | 280 | 236 | at least 100 |

The sample at ff_hot_low that put the detector peak two codes from the S11 minimum before the change now stays within one code. The misses that remain are those listed above: the bank step at the best-case capacitor crossings, the hold residue at ff_hot_wcs, and the decision margin, which is not met at any corner (its out-of-reach records have since been superseded, doc/attempts/decision_margin_superseded.md).
