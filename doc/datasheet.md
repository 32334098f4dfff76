# AMPCAL datasheet

AMPCAL is a 2.44 GHz inductively degenerated cascode LNA on IHP SG13G2 that tunes its own input match at start-up with a 4-bit MIM bank, an output detector, a StrongARM comparator with a two-branch sample-and-hold, and a hill-climb search. Every figure on this page comes from ngspice with lna_core, bias and cap_bank simulated from their extracted layouts (capacitance only) and the detector, sample-and-hold and comparator from their schematics, in the CI run `bash .ci/run` (`signoff run signoff/ampcal.toml`) on a clean clone of commit 8c6bbf5, unless a line names another run. Nothing here comes from the model, which is not built yet.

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
| S11 at that code (dB) | | -26.2 | -18.7 | -17.4 | -26.6 | -34.8 |
| detector peak, code | within 1 of the S11 minimum | 7 | 6 | 6 | 10 | 10 |
| largest distance with the pad plate at 24 or 36 fF (codes) | | 1 | 1 | 1 | 1 | 1 |
| voltage gain (dB) | at least 12 | 17.6 | 16.9 | 16.7 | 18.0 | 17.9 |
| NF from .noise (dB) | at most 4 | 2.20 | 1.98 | 2.88 | 1.59 | 2.38 |
| least Rollett K | above 1 | 14.1 | 19.0 | 16.4 | 12.6 | 11.1 |
| largest abs(Delta) | below 1 | 0.945 | 0.952 | 0.951 | 0.938 | 0.937 |
| LNA current (mA) | | 2.22 | 1.34 | 1.63 | 2.87 | 3.40 |
| bias start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 0.995 |

## Capacitor bank

The bank is drawn (layout/cap_bank.tcl) and simulated as extracted. Its effective step misses 16 fF at the fast corners, because the MIM's spread over the capacitor corners is wider than the range allows; it is listed in signoff/pending.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Cext at code 0 (fF) | 114.7 | 117.0 | 118.0 | 111.3 | 112.0 |
| mean effective step (fF) | 17.5 | 19.6 | 19.5 | 15.5 | 15.5 |

## Calibration

The calibration bench starts from a 1 us supply ramp with RST_N released at its end and the tone (-16 dBm available, 2.4403 GHz) applied at the same moment, with CAL_EN tied high. The search starts at code 7. The transient ends 150 ns after DONE, and the receive figures are taken from 50 to 140 ns after it.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| code error against the S11 minimum (codes) | at most 1 | 0 | 2, not met | 2, not met | 1 | 1 |
| clocks from reset release | at most 40 | 21.0 | 21.0 | 21.0 | 27.0 | 27.0 |
| S11 after calibration (dB) | at most -8 | -26.2 | -15.8 | -14.9 | -25.7 | -28.0 |
| test-tone gain after calibration (dB) | at least 12 | 17.7 | 15.8 | 15.7 | 17.9 | 17.7 |
| supply power (mW) | at most 11 at tt | 3.33 | | | | |

S11 before calibration is the S11 at the start code 7: -26.2 dB at tt (it is the S11 minimum there). At ss_cold and ss_hot code 6 loses to code 7 although the detector peak is at code 6, and the search ends two codes above the S11 minimum at code 5; at ff_cold and ff_hot it climbs to code 10, one above the S11 minimum at 9. The decision margin below explains why; the row is listed in signoff/pending. The tone-off, -45 dBm and blocker cases were not rerun on this circuit.

## Decision chain

The hold_compare bench finds the detector peak from an ac sweep, steps the whole path with the tone through the all-bits step 7 to 8, then steps the detector, hold and comparator through the two codes on each side of the peak at the LNA output amplitudes of the ac sweep. The decision margin is the decisive step over the sum of the errors; it must be at least 3 and is not met at any corner.

| figure (mV unless stated) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| decisive step (codes two and one from the peak, worse side) | 0.85 | 1.40 | 1.04 | 0.69 | 0.58 |
| bank kick at the freeze of the all-bits step | 1.52 | 4.63 | 2.54 | 0.23 | 0.37 |
| held level carried through four decisions | 1.03 | 0.67 | 0.14 | 0.37 | 0.66 |
| held minus settled level at a take | 0.70 | 0.43 | 0.50 | 0.50 | 0.69 |
| residue per strobe | 0.11 | 0.17 | 0.14 | 0.17 | 0.13 |
| trim step at the detector level | 0.36 | 0.25 | 0.33 | 0.38 | 0.44 |
| comparator noise, estimate from .noise (mV rms) | 0.19 | 0.14 | 0.20 | 0.17 | 0.23 |
| decision margin (ratio) | 0.21 | 0.22 | 0.25 | 0.34 | 0.21 |
| highest detector level (V) | 0.278 | 0.228 | 0.224 | 0.319 | 0.318 |

## Detector

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| DC change for 300 mV at its input, code 7 (mV) | 84.1 | 88.6 | 78.3 | 85.6 | 76.0 |

## Comparator

The offset sigma is from ten fixed-seed mismatch samples of the comparator_offset bench, which trims each sample as the logic does (five bits from code 16) and bisects its threshold before and after. Every sample ends within 0.36 mV after trim.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset sigma before trim (mV) | 1.63 | 1.37 | 1.66 | | |
| trim step (mV) | 0.38 | 0.25 | 0.33 | 0.39 | 0.46 |
| trim range, code 0 to 31 (mV) | 11.8 | 7.8 | 10.2 | 12.2 | 14.2 |
| held difference lost per input swap (%) | 6.5 | 6.1 | 5.9 | 6.9 | 6.8 |
| decision time, 1 mV (ns) | 1.03 | 1.64 | 1.54 | 0.72 | 0.77 |
| input noise, estimate from .noise (mV rms) | 0.19 | 0.14 | 0.20 | 0.17 | 0.23 |

The trim range spans 3.6 sigma at tt, 2.8 sigma at ss_cold and 3.1 sigma at ss_hot, short of the 4 sigma aimed at; it is listed in signoff/pending.
