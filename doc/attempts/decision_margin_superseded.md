# decision_margin: superseded records

These three records stood behind the row's out_of_reach until the review of the drawn core (W1, W2). Their stated cause, a detector curve flat over codes 8 to 10 at ff_hot, is mostly the error of hold_compare's 100 ps step: at 20 ps the decisive step at ff_hot is 0.81 mV against 0.17 mV, and the margin 0.26 against 0.055 (doc/step_checks.md). The row no longer carries out_of_reach. New attempts, on converged figures and starting with the take error and the carried residue, are not made yet. The records are kept below as they were written.

## decision_margin, attempt 1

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

## decision_margin, attempt 2

Run: hold_compare bench, `signoff sim signoff/ampcal.toml hold_compare` at tt and ss_cold on commit babbac0; lna_core, bias and cap_bank extracted.

| change | what it was for |
|---|---|
| gate feed shorted only while RST_N is low, not at every step | the short rectified the tone and left the M1 gate 30 mV low for about 150 ns |

| figure | tt | ss_cold |
|---|---|---|
| bank kick at the freeze | 0.068 mV (1.52 before) | 0.08 mV (4.6 before) |
| strobe residue | 0.063 mV | |
| carried hold residue | 1.03 mV | |
| error at a take | 0.70 mV | |
| trim step | 0.36 mV | |
| comparator noise | 0.18 mV rms | |
| decisive step | | 1.40 mV |
| decision margin | 0.32 | 0.78 |

The kick is gone; the carried residue, the take error, the trim step and the noise remain.

## decision_margin, attempt 3

Run: hold_compare bench at tt with `signoff sim`, in a scratch worktree on commit babbac0. Neither change was kept (doc/failures.md, "Held level moves at every strobe").

| change | carried hold residue at tt |
|---|---|
| none (commit babbac0) | 1.03 mV |
| tail-bias capacitor four times larger (40 um against 18 um squares) | 1.01 mV |
| that capacitor, two buffers before evaluation, inputs closed about 7.5 ns after reset through a 40 kohm rppd and a 0.37 pF MIM | 1.00 mV |

The held level still drops about 0.35 mV when the input switches close, because the floating input gates return from evaluation about 10 mV above their inputs and the tail follows them. With the carried residue and the take error at zero, the trim step and 3 sigma of noise over two votes (0.36 and 0.39 mV at tt) would still bound the margin to about 1.1 at tt.
