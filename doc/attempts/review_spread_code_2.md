# review_spread_code, attempt 2

Run: `signoff sim signoff/ampcal.toml model --corner tt` on the working tree after each change (lna_core, bias and cap_bank extracted, other cells schematic).

| change | what it was for |
|---|---|
| strobe residue read where the next strobe decides: strobes 25 ns high, one per 50 ns clock, as the logic makes them (bench/model/hold.sp) | the residue was read 4 ns after the reset, while the comparator's tail still recovered, and the loop added it at every strobe |
| bank parts to ground at the gate and source ends fitted per bit, in place of their mean (model/ampcal.va, scripts/modelfit.py) | the gate part falls from 97 to 22 fF and the source part rises from 104 to 243 fF over the codes |
| detector input conductance fitted per bit, in place of the floor alone | it rises from 154 to 515 uS over the codes and loads the output tank |

| figure at tt | before | residue only | all three |
|---|---|---|---|
| strobe residue, A and B | 0.220 and 0.223 mV | 0.008 and 0.011 mV | 0.008 and 0.011 mV |
| model gain against the transistor path, worst code | 0.78 dB | 0.78 dB | 0.27 dB |
| spread misses | 4 (24, 26, 52, 54) | 2 (26, 52) | 3 (27, 55, 64) |

The two decision-chain misses (24 and 54) are gone. Each of the three misses left ends on its detector peak with an ideal decision chain, 2 codes from its S11 minimum: case 27 (gm -10%, Cgs +10%, pad +20%, MIM +10%) has its peak at 6 and its minimum at 4, cases 55 and 64 (gm +10%, pad -20%, MIM -10%) their peak at 8 and minimum at 10. With the corrected model the transistor path and the model agree within 0.27 dB of gain at every code and corner (model bench at all five corners).
