# decision_margin, attempt 2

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
