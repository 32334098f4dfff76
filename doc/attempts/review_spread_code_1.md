# review_spread_code, attempt 1

Run: `signoff sim signoff/ampcal.toml model ac --corner tt` on scratch copies of commit 34e6368, one for each shunt; the model of that commit (bank parts to ground as averages, one detector conductance, strobe residue read 4 ns after the reset).

| change | what it was for |
|---|---|
| shunt C11 at the follower gate of the detector's divider at 5, 8 and 12 fF against 10 fF | a flatter or steeper divider law, to move the detector peak onto the S11 minimum across the spread |

| shunt C11 | spread misses | ac bench at tt, detector peak against the S11 minimum |
|---|---|---|
| 12 fF | 6 | 7 against 7 |
| 10 fF (kept) | 4 (24, 26, 52, 54) | 7 against 7 |
| 8 fF | 3 (24, 26, 54) | 7 against 7 |
| 5 fF | 3 (24, 26, 54) | 6 against 7 |

No shunt cleared the misses, and 5 fF put the transistor detector peak one code below the S11 minimum at tt. The shunt stays at 10 fF (doc/failures.md, "Divider shunt tried against the spread misses").
