# AMPCAL datasheet

AMPCAL is a 2.44 GHz inductively degenerated cascode LNA on IHP SG13G2 that tunes its own input match at start-up with a 4-bit MIM bank, an output detector, a StrongARM comparator with a two-branch sample-and-hold, and a hill-climb search. Every figure on this page is from a schematic simulation in ngspice (no layout is drawn yet), from the CI run `signoff run signoff/ampcal.toml` on commit 3582d89, in the run folders under build/signoff/ampcal/spec/BENCH/CORNER. Nothing here comes from the model, which is not built yet.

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
| S11 at that code (dB) | | -25.6 | -18.6 | -17.1 | -30.2 | -36.2 |
| voltage gain (dB) | at least 12 | 20.1 | 19.1 | 18.8 | 20.3 | 20.1 |
| NF from .noise (dB) | at most 4 | 1.76 | 1.71 | 2.53 | 1.27 | 1.94 |
| least Rollett K | above 1 | 12.6 | 17.5 | 14.9 | 11.4 | 10.1 |
| largest abs(Delta) | below 1 | 0.942 | 0.948 | 0.948 | 0.935 | 0.933 |
| LNA current (mA) | | 2.28 | 1.37 | 1.66 | 2.96 | 3.51 |
| bias start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 0.994 |

## Capacitor bank

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Cext at code 0 (fF) | 80.4 | 80.0 | 84.6 | 76.2 | 76.4 |
| mean effective step (fF) | 17.5 | 19.8 | 19.4 | 15.6 | 15.6 |
| largest DNL (LSB) | 0.034 | 0.037 | 0.051 | 0.027 | 0.038 |

## Calibration

The calibration bench starts from a 1 us supply ramp with RST_N released at its end and the tone (-25 dBm available, 2.4403 GHz) applied at the same moment, with CAL_EN tied high. In the CI run the calibration transients at ss_cold and ss_hot did not finish within the bench's 60-minute limit of that commit (now 110 minutes). Their figures below come from reruns of the same bench with `signoff sim signoff/ampcal.toml calibration --corner ss_cold` (and ss_hot) on commit e2b3688, whose circuit and logic are those of 3582d89.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S11 minimum code (same deck) | | 7 | 6 | 6 | 9 | 9 |
| final code | | 10 | 11 | 10 | 10 | 10 |
| code error (codes) | at most 1 | 3 | 5 | 4 | 1 | 1 |
| clocks from reset release | at most 40 | 25.0 | 28.0 | 25.0 | 25.0 | 25.0 |
| S11 after calibration (dB) | at most -8 | -14.0 | -8.48 | -9.29 | -23.9 | -23.4 |
| CAL_OK | | 1 | 1 | 1 | 1 | 1 |
| test-tone gain after calibration (dB) | at least 12 | 19.3 | 17.1 | 17.3 | 20.3 | 20.1 |
| supply power (mW) | at most 11 at tt | 3.24 | 1.74 | 2.11 | 4.66 | 5.44 |
| largest held minus settled level at a take (mV) | | -8.5 | -18.7 | -12.4 | -3.5 | -1.7 |

S11 before calibration, at the stored typical code 7, is -25.6 dB at tt, -16.2 dB at ss_cold, -15.0 dB at ss_hot, -18.6 dB at ff_cold and -19.8 dB at ff_hot (ac bench, every code in its log). The search ends on code 10 or 11 at every corner, because the detector level drifts up for several hundred ns after the gate-feed short and the quiet switch are released, so each later challenger wins. This is listed in signoff/pending.

## Comparator

The comparator's offset sigma is not measured yet: it needs the mismatch run, which is listed in signoff/pending. An estimate from the input pair and latch sizes (Pelgrom coefficients of the kit's lv devices) gives 1.1 mV, and a 20-seed trial with the kit's mismatch models during design gave 1.5 mV. The trim step and the noise estimate below are from the comparator bench at tt, ss_cold and ff_hot, run once during design.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim step (mV) | 0.232 | 0.140 | 0.292 |
| trim range, code 0 to 15 (mV) | 3.48 | 2.10 | 4.38 |
| decision time, 0.1 mV (ns) | 0.94 | 1.74 | 0.72 |
| input noise, estimate from .noise (mV rms) | 0.25 | 0.19 | 0.30 |
