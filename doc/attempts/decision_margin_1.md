# decision_margin, attempt 1

Run: hold_compare bench at tt and ff_hot, `signoff sim signoff/ampcal.toml hold_compare --corner CORNER -j 1` on scratch copies of commit e53cced whose sample_hold carries larger hold capacitors (trapezoidal rule at 20 ps, converged; lna_core, bias and cap_bank extracted, other cells schematic). Not kept.

| change | what it was for |
|---|---|
| hold MIMs C1 and C11 at 36.5 um (2 pF) and 51.6 um (4 pF) square, against 25.8 um (1 pF) | the carried residue: each swap hands the comparator's input gates between the holds and pulls the incumbent towards the challenger by about 12% of their difference per strobe (doc/failures.md) |

| figure (mV unless stated) | tt, 1 pF | tt, 2 pF | tt, 4 pF | ff_hot, 1 pF | ff_hot, 2 pF | ff_hot, 4 pF |
|---|---|---|---|---|---|---|
| decisive step | 0.944 | 0.944 | 0.943 | 0.800 | 0.801 | 0.801 |
| carried residue | 0.435 | 0.190 | 0.422 | 0.365 | 0.213 | 0.114 |
| take error | 0.845 | 0.826 | 0.687 | 0.835 | 0.812 | 0.922 |
| start level's error | 0.034 | 0.231 | 4.443 | 0.036 | 0.020 | 1.648 |
| residue per strobe | 0.026 | 0.028 | 0.137 | 0.084 | 0.040 | 0.079 |
| bank kick at the freeze | 0.167 | 0.210 | 0.560 | 0.453 | 0.578 | 0.891 |
| decision margin (ratio) | 0.433 | 0.482 | 0.150 | 0.310 | 0.322 | 0.224 |

At 2 pF the carried residue halves, but the take error is unchanged and the start level and the bank kick grow, so the margin moves only from 0.43 to 0.48 at tt. At 4 pF the detector no longer charges the holds within the bench's track phases (the start level 4.4 mV short at tt). The take error, 0.8 mV at both corners, is the largest term, and the next attempt must start there (W3).
