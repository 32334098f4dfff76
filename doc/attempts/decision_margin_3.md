# decision_margin, attempt 3

Run: hold_compare bench at tt with `signoff sim`, in a scratch worktree on commit babbac0. Neither change was kept (doc/failures.md, "Held level moves at every strobe").

| change | carried hold residue at tt |
|---|---|
| none (commit babbac0) | 1.03 mV |
| tail-bias capacitor four times larger (40 um against 18 um squares) | 1.01 mV |
| that capacitor, two buffers before evaluation, inputs closed about 7.5 ns after reset through a 40 kohm rppd and a 0.37 pF MIM | 1.00 mV |

The held level still drops about 0.35 mV when the input switches close, because the floating input gates return from evaluation about 10 mV above their inputs and the tail follows them. With the carried residue and the take error at zero, the trim step and 3 sigma of noise over two votes (0.36 and 0.39 mV at tt) would still bound the margin to about 1.1 at tt.
