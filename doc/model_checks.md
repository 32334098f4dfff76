# Model checks

The Verilog-A model carries the settling of a code change as a shift of the M1 gate that is proportional to the change of bank capacitance and recovers through the gate feed. The model bench fits it at every corner from bench/model/bank_kick.sp, which holds the port, the input network, the core, the bank and the bias without the tone, releases the gate feed short at 50 ns and steps the code from 7 to 8 at 700 ns, so the release has settled to under 0.01 mV. The gate 5 ns and 75 ns after the step gives the shift and its time constant. The figures below come from `signoff sim signoff/ampcal.toml model --corner tt` and `--corner ff_hot` on commit a28bb65 (model fitted from the extracted core, bias and bank and the other cells' schematics).

| corner | gate 5 ns after the step | gate 75 ns after | recovery | kickv |
|---|---|---|---|---|
| tt | -0.056 mV | -0.034 mV | 140 ns | -2.6e9 V/F |
| ff_hot | -0.279 mV | -0.144 mV | 106 ns | -1.4e10 V/F |

## Against the tone bench

bench/bank_step.sp runs the whole path as transistors with the -16 dBm tone: code 15, then 7 from 100 ns, 8 from 300 ns and 7 again from 600 ns, with the gate feed shorted until 250 ns. It reads the detector level 75 ns after each step against its settled value. You can run it outside CI with `signoff sim sweeps/model_checks.toml bank_step --corner tt,ff_hot -j 2`. The model bench runs the same sequence on the model (bench/model/model_kick.sp) with and without the kick. The transistor figures are from the schematic detector and the extracted core on commit a28bb65, with gear at a 20 ps maximum step. The deck now runs the trapezoidal rule at 10 ps (doc/step_checks.md), which moves the settled step between codes 7 and 8 to -0.29 mV at tt and 2.13 mV at ff_hot, so the table below is a record of that commit.

| figure | tt, transistors | tt, model | ff_hot, transistors | ff_hot, model |
|---|---|---|---|---|
| detector error 75 ns after 7 to 8 | -1.484 mV | +0.018 mV | +0.697 mV | -0.052 mV |
| detector error 75 ns after 8 to 7 | -0.121 mV | +0.018 mV | +0.228 mV | +0.103 mV |
| settled level, code 8 minus code 7 | -0.571 mV | -0.112 mV | +1.909 mV | +2.576 mV |
| gate 75 ns after 7 to 8, against settled | -2.341 mV | | +1.217 mV | |
| gate 75 ns after 8 to 7, against settled | -0.440 mV | | -0.087 mV | |

Without the kick the model reads +0.001 and -0.001 mV at tt and -0.070 and +0.045 mV at ff_hot, so the fitted kick moves the model's error by 0.02 to 0.06 mV.

The model does not follow the tone bench. Most of the error after the 7 to 8 step is not the code change. The gate feed short ends only 50 ns before that step, and with the tone on the gate then drifts by several millivolts (at tt from 650.6 mV over 250 to 300 ns to 656.8 mV settled), so the detector still recovers from the release when it is read. The step from 8 to 7 comes 350 ns after the release and is the closer comparison. There the transistors still read -0.12 mV at tt and +0.23 mV at ff_hot against +0.02 and +0.10 mV on the model. The tone also moves the settled gate with the code (code 7 sits 0.65 mV above code 8 at tt and 0.17 mV below it at ff_hot), which a run without the tone cannot show. That shift and the release drift are not in the model. The model's settled step between codes 7 and 8 is 0.46 mV smaller than the transistors' at tt and 0.67 mV larger at ff_hot.

Halving the maximum step to 10 ps at tt (`signoff sim sweeps/model_checks.toml bank_step --corner tt --at tmax=10p`) moved the two errors by 0.03 mV and the settled step by 0.047 mV, but every settled level by about 2 mV (285.35 against 287.35 mV at code 8). The differences above therefore hold at 20 ps, and the absolute levels do not. With the trapezoidal rule the errors and the settled step move by at most 0.044 mV from 10 to 5 ps at tt and ff_hot, while the absolute levels still move by 0.12 to 0.25 mV (doc/step_checks.md).

## Monte Carlo cost

The montecarlo bench prints the CPU-seconds of each part of a sample. A sample runs the core with its bias, the bank and detector input per code, the gate kick, the model's S11 per code, a shorter detector law with the tone (220 ns, now under the trapezoidal rule at a 15 ps maximum step), the comparator trim and bisection, the hold and the search.

`signoff sim signoff/ampcal.toml montecarlo --corner ss_cold,ss_hot -j 3` on commit a28bb65 ran the 40 samples of each corner in 13.5 minutes on three cores, shared with another worker's runs. The CPU-seconds per part come from the samples' logs.

| part | ss_cold mean | ss_hot mean | what runs |
|---|---|---|---|
| blocks | 7.1 s | 5.8 s | core admittance, gm curve and noise, bank and detector input at 16 codes and the bank from its source side at 2 (about 2 s, most of it the operating point of each code, in scratch runs of one ss_cold sample), gate kick (about 2 s), OpenVAF and the model's 16 codes (about 1 s) |
| detector | 11.5 s | 9.5 s | 220 ns of tone, gear at a 20 ps maximum step |
| decision | 12.3 s | 9.9 s | 6 trim and 4 bisection strobes 50 ns apart, hold deck with 2 strobes, .noise |
| search | 0.25 s | 0.23 s | model loop |
| sample | 24.9 to 41.0 s, mean 31.1 s | 22.2 to 32.1 s, mean 25.4 s | |

A sample took 65 to 71 s before. It still takes about twice the 13 s that the plan allows, so the 80 samples cost 38 CPU-minutes against 18. The detector law and the comparator are the two large parts. The law now runs trap at 15 ps, where gear at 20 ps read its tone levels 0.50 to 0.64 mV low, and two ss_cold samples then took 25.7 and 26.2 s against 24.7 and 25.6 s with gear (build/runs/w1_mc_sscold_trap15p and w1_mc_sscold_before, doc/step_checks.md). The law needs the tone, because the follower's level depends on how the tone's peaks are resolved. The comparator needs a strobe for each trim and bisection step, and each strobe costs about 0.6 s at the header's reltol of 1e-4. Samples 1 and 2 at ss_hot took 25.5 and 26.2 s when run alone (`--samples 2 -j 1`) and 27.8 and 25.6 s in the full run, so the shared machine moves the figure by a few seconds.

## Monte Carlo results

| figure | ss_cold | ss_hot |
|---|---|---|
| samples with S11 <= -8 dB (s11_pass) | 40 of 40 | 40 of 40 |
| code error 0 / 1 / 2 or more | 25 / 15 / 0 | 28 / 12 / 0 |
| S11 at the final code | -27.3 to -16.6 dB, mean -21.2 dB | -22.0 to -17.0 dB, mean -19.6 dB |
| threshold after trim | -0.375 to -0.075 mV | -0.225 to -0.075 mV |
| pedestal difference | 0.085 to 0.181 mV | 0.075 to 0.167 mV |
| decision noise | 0.141 to 0.151 mV rms | 0.199 to 0.211 mV rms |

These figures are from the model with each sample's own block runs. The bisection reads the threshold after trim to 0.15 mV, so its values lie on a grid of odd multiples of 0.075 mV.

## Held levels pulled together by the swap

The model's hold deck (bench/model/hold.sp) runs a second time with B tracking 1 mV below A, and prints A's share of B's step (coupling) and the fraction of A minus B left after one swap (swap_ratio). At tt these are 0.0174 and 0.881 (`signoff sim signoff/ampcal.toml model --corner tt`, schematic hold and comparator). The model loop turns them into a capacitance that each swap hands from one hold to the other (64 fF against the 1 pF holds) and a coupling capacitance between the holds (19 fF). Every Monte Carlo sample measures both for its own seed. With them the 81 spread cases at tt end as before (3 misses, the same cases).
