# decision_margin, attempt 1

Run: CI run `bash .ci/run` on a clean clone of commit 8c6bbf5; hold_compare bench at the five corners; lna_core, bias and cap_bank extracted, other cells schematic.

| change | what it was for |
|---|---|
| follower at 9 uA near cut-off as a peak rectifier, test tone -16 dBm | more DC change per percent of drive |
| comparator input switches open while STROBE is high | keep the latch's kickback off the held levels |
| 5-bit trim in settle clocks 1 to 5 | smaller trim residue |
| delayed 0.3 um tail switch on every bank unit | smaller bank kick at the freeze |

| figure | result |
|---|---|
| decisive step | 0.58 to 1.40 mV |
| bank kick at the all-bits freeze | 0.23 to 4.6 mV |
| carried hold residue | up to 1.03 mV |
| error at a take | up to 0.70 mV |
| decision margin | 0.21 to 0.34 (at least 3 asked) |
