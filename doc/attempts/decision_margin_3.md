# decision_margin, attempt 3

Run: hold_compare bench at tt and ff_hot, `signoff sim signoff/ampcal.toml hold_compare --corner CORNER -j 1` on a scratch copy of commit 1b4cbef (the repaired detector) whose sample_hold carries 2 pF hold capacitors (MIMs C1 and C11 at 36.5 um square against 25.8 um). Trapezoidal rule at 20 ps; lna_core, bias and cap_bank extracted, other cells schematic. Not kept.

| change | what it was for |
|---|---|
| hold capacitors of 2 pF with the detector's repaired bias | attempt 1 lost its gain to the start level and the take, which the detector's slow tail set before its repair |

| figure (mV unless stated) | tt, 1 pF | tt, 2 pF | ff_hot, 1 pF | ff_hot, 2 pF |
|---|---|---|---|---|
| decisive step | 1.276 | 1.276 | 0.887 | 0.887 |
| carried residue | 0.372 | 0.137 | 0.262 | 0.120 |
| take error | 0.190 | 0.242 | 0.204 | 0.226 |
| start level's error | 0.006 | 0.272 | 0.005 | 0.104 |
| residue per strobe | 0.021 | 0.045 | 0.136 | 0.084 |
| bank kick at the freeze | 0.056 | 0.106 | 0.222 | 0.357 |
| decision margin (ratio) | 0.949 | 1.009 | 0.532 | 0.544 |

The carried residue falls to about 0.13 mV, but the start level, the take and the kick grow with the larger load on the detector, and the margin moves from 0.95 to 1.01 at tt and from 0.53 to 0.54 at ff_hot. With every error but the noise at zero, three sigma of the noise over two votes (0.49 mV at ff_hot) would still hold the ff_hot margin to 1.8. None of the three attempts worked on the noise or on the decisive step (a larger tone within the LNA's linear range, more detector change per percent of drive), so the row does not carry out_of_reach.
