# Crossings

You find here the one run of each block's shortest bench at three crossing corners, outside CI. The corners are in sweeps/crossings.toml, which includes signoff/ampcal.toml, so CI does not run them:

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
