# review_spread_code, attempt 3

Runs, outside CI: a sweep on the model fitted by attempt 2's tt run, and copies of the model bench's path deck (bench/model/path_ac.sp, detector enabled) on the transistors at tt. The peak and the minimum are placed between codes by a parabola through the three codes around each, on the detector level and on 1 - |S11|^2.

| change | what it was for |
|---|---|
| divider gains multiplied by (Ct(code) / Ct(7))^b for b from -0.04 to +0.04, Ct the model's gate capacitance plus the bank bits that are on | a divider law that tracks the input power across the spread |

| b | detector peak minus S11 minimum over the 81 cases (codes) | integer distances -2 / -1 / 0 / +1 / +2 |
|---|---|---|
| -0.04 | -2.23 to +0.42 | 8 / 45 / 25 / 3 / 0 |
| -0.02 | -2.02 to +0.91 | 3 / 28 / 39 / 11 / 0 |
| 0 | -1.81 to +1.46 | 2 / 18 / 39 / 20 / 2 |
| +0.02 | -1.51 to +1.79 | 0 / 11 / 31 / 32 / 7 |
| +0.04 | -1.08 to +2.26 | 0 / 5 / 24 / 38 / 14 |

Across the spread the distance spans 2.6 to 3.3 codes at every b, so no divider law of this family keeps all 81 cases within one code. The spread itself moves them apart. The transistors confirm the size:

| case at tt | transistors, peak / minimum | model, peak / minimum |
|---|---|---|
| nominal | 6.80 / 6.73 | 7.24 / 6.96 |
| pad 17 fF low | 7.51 / 7.51 | 7.65 / 7.76 |
| pad 17 fF high | 6.36 / 6.03 | 6.47 / 6.22 |
| Cgs 9.8 fF high (gate to source) | 6.71 / 6.22 | 7.16 / 6.42 |

Cgs 10% high alone moves the peak 0.42 code further above the minimum on the transistors and 0.47 on the model. A divider that follows the code alone cannot follow the spread of Cgs and pad. A detector law that follows the device (a divider shunt that tracks Cgs, for example) is not designed. review_spread_code stays unmet: 3 of 81 cases (attempt 2).
