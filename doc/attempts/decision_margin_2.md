# decision_margin, attempt 2

Run: hold_compare bench at tt and ff_hot, `signoff sim signoff/ampcal.toml hold_compare --corner CORNER -j 1` on a scratch copy of commit 1b4cbef whose comparator input pair M1 and M2 is 12 um wide in two fingers against 24 um in four (the drain and source areas left at the 24 um values, and the bench's preamplifier copy for .noise changed with it). Trapezoidal rule at 20 ps; lna_core, bias and cap_bank extracted, other cells schematic. Not kept.

| change | what it was for |
|---|---|
| input pair at half its width | half the gate capacitance that each swap hands from one hold to the other, against the carried residue |

| figure (mV unless stated) | tt, 24 um | tt, 12 um | ff_hot, 24 um | ff_hot, 12 um |
|---|---|---|---|---|
| decisive step | 1.276 | 1.276 | 0.887 | 0.887 |
| carried residue | 0.372 | 0.247 | 0.262 | 0.141 |
| take error | 0.190 | 0.153 | 0.204 | 0.152 |
| residue per strobe | 0.021 | 0.012 | 0.136 | 0.087 |
| trim step at the detector level | 0.297 | 0.406 | 0.355 | 0.487 |
| comparator noise (mV rms) | 0.192 | 0.230 | 0.231 | 0.276 |
| bank kick at the freeze | 0.056 | 0.055 | 0.222 | 0.220 |
| decision margin (ratio) | 0.949 | 0.937 | 0.532 | 0.531 |

The carried residue falls by a third to a half, as the gate capacitance does, but the trim step grows by 37% (the same trim units against a smaller pair) and the noise by 20%, so the margin does not move. A smaller pair needs smaller trim units with it, and the noise then stays as the largest term at tt and ff_hot.
