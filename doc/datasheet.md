# AMPCAL datasheet

AMPCAL is a 2.44 GHz inductively degenerated cascode LNA on IHP SG13G2 that tunes its own input match at start-up with a 4-bit MIM bank, an output detector, a StrongARM comparator with a two-branch sample-and-hold, and a hill-climb search. Every figure on this page is from a schematic simulation in ngspice (no layout is drawn yet), from the CI run `bash .ci/run` (`signoff run signoff/ampcal.toml`) on a clean clone of commit d49415d, in the run folders under build/signoff/ampcal/spec/BENCH/CORNER, unless a line names another run. Nothing here comes from the model, which is not built yet.

## Operating conditions

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | worst case |
| ss_hot | slow | 1.08 V | 85 C | worst case |
| ff_cold | fast | 1.32 V | -40 C | best case |
| ff_hot | fast | 1.32 V | 85 C | best case |

The bench parts are the 50 ohm port, Lg 11 nH (Q 30), Ls 1.4 nH (Q 10), Ld 4 nH (Q 10) with Rd 300 ohm, the kit's bondpad and 2 kV ESD pair with a 30 fF plate, and a common-source mixer transconductor (20u) as the load.

## Receive figures

Gain and NF are the worst over the codes within one of the S11 minimum (ac bench). K and abs(Delta) are the worst from 0.1 to 10 GHz over all 16 codes (sparams bench, scikit-rf).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S11 minimum, code | | 7 | 6 | 6 | 9 | 9 |
| S11 at that code (dB) | | -26.5 | -18.9 | -17.4 | -29.0 | -32.9 |
| detector peak, code (R1) | within 1 of the S11 minimum | 7 | 6 | 6 | 10 | 10 |
| largest distance with the pad plate at 24 or 36 fF (codes) | | 0 | 0 | 1 | 2 | 2 |
| voltage gain (dB) | at least 12 | 20.2 | 18.9 | 18.6 | 20.7 | 20.5 |
| NF from .noise (dB) | at most 4 | 1.78 | 1.72 | 2.56 | 1.29 | 1.96 |
| least Rollett K | above 1 | 12.6 | 17.3 | 14.9 | 11.4 | 10.1 |
| largest abs(Delta) | below 1 | 0.941 | 0.947 | 0.946 | 0.934 | 0.933 |
| LNA current (mA) | | 2.28 | 1.37 | 1.66 | 2.96 | 3.51 |
| bias start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 0.994 |

## Capacitor bank

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Cext at code 0 (fF) | 80.4 | 80.0 | 84.6 | 76.2 | 76.4 |
| mean effective step (fF) | 17.5 | 19.8 | 19.4 | 15.6 | 15.6 |
| largest DNL (LSB) | 0.034 | 0.037 | 0.051 | 0.027 | 0.038 |

## Calibration

The calibration bench starts from a 1 us supply ramp with RST_N released at its end and the tone (-25 dBm available, 2.4403 GHz) applied at the same moment, with CAL_EN tied high. The search starts at code 7.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S11 minimum code (same deck) | | 7 | 6 | 6 | 9 | 9 |
| final code | | 7 | 7 | 7 | 7 | 9 |
| code error (codes) | at most 1 | 0 | 1 | 1 | 2, not met | 0 |
| clocks from reset release | at most 40 | 21.0 | 21.0 | 21.0 | 21.0 | 24.0 |
| S11 after calibration (dB) | at most -8 | -26.5 | -16.4 | -15.2 | -18.9 | -32.9 |
| CAL_OK | | 1 | 1 | 1 | 1 | 1 |
| test-tone gain after calibration (dB) | at least 12 | 20.5 | 18.7 | 18.5 | 21.6 | 20.8 |
| supply power (mW) | at most 11 at tt | 3.26 | 1.76 | 2.13 | 4.67 | 5.46 |
| largest held minus settled level at a take (mV) | | no take | no take | no take | no take | 1.62 |

At ff_cold code 8 lost against code 7 although it drives the detector about 0.8% harder, so the search turned and ended two codes from the S11 minimum; this is listed in signoff/pending. With the tone off or at -45 dBm the tone check fails and the logic applies code 7 with CAL_OK low (doc/calibration_runs.md). The largest blocker allowed during calibration is not stated yet: the blocker case is not run.

## Detector

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| DC change for 100 mV at its input, code 7 (mV) | 11.3 | 12.6 | 11.3 | 10.8 | 9.0 |
| change for a one-code step (mV) | 1.00 | 1.08 | 0.87 | 1.01 | 0.88 |
| tone ripple at the comparator input (%) | 0.018 | 0.009 | 0.006 | 0.025 | 0.027 |
| level 75 ns after a bank step minus settled (mV) | 0.24 | 0.74 | 0.42 | 0.05 | 0.09 |

The plan's first-cut target of 60 mV of DC change is not met; it is listed in signoff/pending.

## Comparator

The comparator's offset sigma is not measured yet: it needs the mismatch run, which is listed in signoff/pending. An estimate from the input pair and latch sizes (Pelgrom coefficients of the kit's lv devices) gives 1.1 mV, and a 20-seed trial with the kit's mismatch models during design gave 1.5 mV. The trim step, the decision time and the noise estimate below are from the comparator bench in the same CI run.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trim step (mV) | 0.232 | 0.140 | 0.192 | 0.252 | 0.292 |
| trim range, code 0 to 15 (mV) | 3.48 | 2.10 | 2.88 | 3.78 | 4.38 |
| decision time, 0.1 mV (ns) | 0.94 | 1.74 | 1.53 | 0.64 | 0.72 |
| input noise, estimate from .noise (mV rms) | 0.25 | 0.18 | 0.27 | 0.22 | 0.30 |
