# AMPCAL

AMPCAL is a 2.44 GHz inductively degenerated cascode LNA on IHP SG13G2 for the receiver of a low-voltage IoT radio. It tunes its own input resonance at start-up. A 4-bit switched MIM bank (Cext, in parallel with the input device's Cgs) steps through codes while a test tone is applied, a source-follower detector on the output turns each code's output level into a DC level, a StrongARM comparator compares it with the best level held on a two-branch sample-and-hold, and a SystemVerilog hill-climb keeps the better code. When the search ends, the detector and comparator are switched off and the code is held for reception.

```
 50 ohm port - Lg (Q 30) - RFIN pad -+- ESD pair, plate       (bench parts: Lg, Ls, Ld with Rd, pad model, mixer)
                                      |
                              DC block - G -+- M1 - M2 (cascode) - OUT -+- Ld || Rd to VDD
                                            |  |S                        +- mixer transconductor
                              cap_bank (G to S)  Ls to ground            +- detector - sample_hold - comparator
                              bias: constant gm, feed short                                   |
                                                              cal_search (SystemVerilog) <----+
```

## Cells

| cell | source | contents |
|---|---|---|
| lna_core | xschem/lna_core.sch; layout/lna_core.tcl | M1 and M2 (70u each, 35 fingers), the VB replica beside M1, 4 pF DC block, 30 kohm rppd gate feed, 0.79 pF tank capacitor |
| cap_bank | xschem/cap_bank.sch, written by cap_bank.py; layout/cap_bank.tcl | 15 unit branches of 22.8 fF MIM with a 6u switch to S and a 0.3u tail switch that opens later through a kit delay cell, binary-grouped, kit buffers as drivers |
| bias | xschem/bias.sch; layout/bias.tcl | beta multiplier with rppd and start-up, mirror to the replica, feed short, cascode gate filter |
| detector | xschem/detector.sch | capacitive divider with code-switched series units, source follower at 9 uA near cut-off as a peak rectifier, RC filter, quiet switch, quiet level near 0.1 V |
| sample_hold | xschem/sample_hold.sch | two matched branches of 1 pF with complementary switches and dummies |
| comparator | xschem/comparator.sch | swap switches that open during each strobe, pMOS preamplifier, StrongARM latch, NOR latch, 6-bit sign-and-magnitude capacitive trim (units onto DA below code 32, onto DB above it) |
| ampcal | spice/ampcal.spice | top level: the cells, the bridges to the logic, output buffers |
| cal_search | logic/cal_search.sv | bank precharge, 7-clock settle with a 6-bit trim, tone check, three-clock hill-climb |

## Ports

| port | direction | meaning |
|---|---|---|
| RFIN | in | pad node after the off-chip Lg |
| SRC | inout | M1 source, to the off-chip Ls |
| OUT | out | cascode drain, to Ld and the mixer input |
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | 20 MHz calibration clock |
| RST_N | in | asynchronous reset, low active. Keep it low until VDD is within 1.08 to 1.32 V and for at least 1 us after VDD starts to rise, the timing of the calibration bench |
| CAL_EN | in | high at reset release, or a later rise, runs a calibration; must stay high to keep the result; low selects CODE_EXT |
| CODE_EXT[3:0] | in | bank code when CAL_EN is low |
| CODE[3:0], DONE | out | code in use (15 during reset and the first settle clock, so the bank starts discharged), calibration finished |
| CAL_OK | out | high when the tone check passed; low with DONE means the stored typical code (7) is in use |

## Results

Every figure below is from the CI run `bash .ci/run` on a clean clone of commit 1b4cbef, at tt, with lna_core, bias and cap_bank simulated from their extracted layouts (capacitance only, parallel fingers merged) and the other cells from their schematics. The calibration figures come from the calibration bench (whole circuit from a 1 us supply ramp, tone at -16 dBm and 2.4403 GHz, logic through d_cosim), the model and Monte Carlo figures from the Verilog-A model fitted in the same run, the others from the ac, sparams, startup, hold_compare, comparator_offset, logic and flow benches. doc/datasheet.md has the other corners. What is not met is listed in signoff/pending, and `.ci/run` prints that list; the run ended SIGNOFF OPEN for both configurations.

| figure | limit | tt |
|---|---|---|
| S11 after calibration at 2.44 GHz (dB) | at most -8 | -22.2 (code 8) |
| calibration code against the S11 minimum (codes) | at most 1 | 1 (0 or 1 at all five corners) |
| calibration clocks from reset release | at most 40 | 21.0 (27.0 at most over the corners) |
| test-tone gain after calibration (dB) | at least 12 | 17.6 |
| supply power, larger of calibration and receive (mW) | at most 11 | 3.50 |
| gain, worst code within one of the S11 minimum (dB) | at least 12 | 17.8 |
| NF from .noise, same codes (dB) | at most 4 | 2.18 |
| least Rollett K, 0.1 to 10 GHz, all codes | above 1 | 14.1 |
| largest abs(Delta), same range | below 1 | 0.945 |
| bias current after a ramp over a started run | 0.95 to 1.05 | 1.000 |
| decision margin (project row) | at least 3 | 0.95, not met (0.53 to 1.17 over the corners; three new attempts recorded) |
| space between the detector's levels and the chain's limits (project row, mV) | at least 100 | 238 (138 at ss_cold) |
| comparator offset sigma before trim, 10 samples (mV) | | 1.73 |
| comparator trim range over offset sigma, narrower side | at least 4 | 5.0 (4.4 at ss_cold) |
| model against transistors on gain (dB) | at most 1 | 0.25 (0.27 at most over the corners) |
| Monte Carlo samples with S11 at most -8 dB after calibration, on the model | at least 38 of 40 at ss_cold and ss_hot | 40 and 40 |
| IIP3 on the model (dBm, stretch) | at least -12 | 3.0 (0.1 at ss_cold and ss_hot) |
| spread cases ending more than one code from their S11 minimum, on the model (project row) | 0 of 81 | 3, not met (out of reach after three recorded attempts) |
| search logic: failed checks, unknown outputs after reset, longest search (clocks) | 0, 0, at most 40 | 0, 0, 40 |
| routed search logic: violations, setup and hold slack at the slow and fast corners with a 5% derate (ns) | 0, at least 0, at least 0 | 0, 12.52, 0.10 |

## Use

You need the tools of the `chip` machine (xschem, Magic, ngspice 45 with OSDI and d_cosim, Icarus Verilog, Verilator, OpenVAF, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`) with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, scikit-rf, klayout and pytest (matplotlib only for the datasheet curves), and **signoff**, the sign-off tool installed on the machine. Only a verdict whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

Run the whole-circuit calibration at typical (netlists, logic, then the transient; it prints the final code, the clocks and S11):

    make calibrate

Draw the core cells (build/layout/), write their pictures, check the two measured layout rules, and judge the drawn core alone:

    make layout pictures rulecheck
    signoff run signoff/core.toml

Run the tests:

    python3 -m pytest -q tests

`make signoff` runs every bench at the five corners, and signoff/core.toml on the drawn core. `.ci/run` does all of it from a clean clone. On this machine (8 cores) the CI run on commit 88203b2 took 32.2 minutes and 225 CPU-minutes (user 13266 s, system 230 s; `/usr/bin/time -v bash .ci/run` with an empty HOME and CI=true in a fresh clone with shared/ beside it, nothing else running). Both configurations ended SIGNOFF OPEN, and the four planted faults were caught. The table gives each bench's CPU-minutes from the run logs (from the start of each ngspice run or command to the end of its log, summed over corners and samples; every ngspice run has one thread, while the logic bench runs two searches at a time and the flow uses two cores, so those two read low) against its share of the 150 CPU-minutes that the whole run aims at. The tone benches now run the trapezoidal rule at their converged steps (doc/step_checks.md), the calibration at 10 ps.

| bench | CPU-minutes | share |
|---|---|---|
| calibration, five corners | 86.1 | 80 |
| hold_compare, comparator_offset (35 runs), comparator | 43.7 + 12.0 + 9.5 = 65.2 | 28 |
| ac, sparams, match, startup, detector | 6.1 + 1.2 + 2.7 + 2.1 + 7.3 = 19.4 | 10 |
| montecarlo, 80 samples of 24 to 31 s | 37.5 | 18 |
| model, five corners | 6.2 | 5 |
| logic and flow | 0.2 + 1.9 | 6 |
| the three planted faults of signoff/ampcal.toml | 12.6 | |
| build, tests, rule check, drawn core | about 3 | 3 |
| whole run (time) | 225 | 150 |

The run is over its aim by 75 CPU-minutes, and on a 2-core machine it would take about 115 to 120 minutes against CI's 120, so the cost stays in signoff/pending. The same benches took 251 CPU-minutes in the CI run on commit 1b4cbef. Between the two commits they differ only by a moved comment in bench/hold_compare.sp and a wrapped line in scripts/model_bench.py, so the difference is the machine's spread from run to run. The earlier CI runs on commits 1555cf1, 9f3ac9a and 993927c took 273 to 274 CPU-minutes with the tone benches at gear and their old steps (hold_compare and calibration at 100 ps).

The crossings are set up in sweeps/crossings.toml, outside signoff/ so that CI does not run them; for example `signoff sim sweeps/crossings.toml startup --corner ss_cold_bcs`. doc/crossings.md records their one run: every row of the specification that the short benches print is met there, and the misses (bank step at best-case capacitors, hold residue and offset sigma at ff_hot_wcs, one peak-distance sample at ff_hot_low) are listed in signoff/pending.

## Model

model/ampcal.va is a Verilog-A model of the LNA and its detector, compiled with OpenVAF (`make model`). It holds the 50 ohm port, Lg, the pad, the core as nodal admittances at 2.44 GHz (DC block, gate, Cgs, Cgd, gm with its phase, body transconductance, source and output), the bank between gate and source and its parts to ground at both ends, each with a floor and one increment per bit, Ls, the output load (Ld with Rd, the mixer input and the detector input's capacitance and conductance per bit), the drain and gate noise of the core, and gm2 and gm3 from the drain current curve. The same network is solved as phasors inside the model, so the detector level follows each code at envelope level: the divider gain per code, a quadratic law of the amplitude at the follower gate, a charge and a discharge time constant, and a 1 ns filter. A code change moves the M1 gate by a shift proportional to the change of bank capacitance (kickv), which recovers through the gate feed (taukick) and scales gm through gm2. The tone amplitude and a Ct offset (shift, in fF) are inputs, and the instance parameter rf = 0 leaves the RF branches out. The divider gain is a table of 16 values (dg0 to dg15) because the ratio of its series and shunt capacitance is not linear in the bits. A per-bit fit was up to 3% off at the codes around the peak (29% at code 0). When dg15 is 0, the per-bit ratios xd0 to xd4 are used instead, as the logic bench does.

Every parameter is fitted at the corner by scripts/model_bench.py from block runs through signoff's header and netlist (bench/model/): the core with its bias (a 4 by 4 admittance matrix, the gm curve and .noise), the bank and the detector input at every code, the bench parts, the M1 gate after a code step from 7 to 8 without the tone (bench/model/bank_kick.sp), the detector alone with a tone stepped by 1% (trapezoidal rule, 7.5 ps maximum step), the comparator strobed every 50 ns as the logic's clock does for the trim threshold, the trim step and the decision noise, and the hold cells for the pedestals, the strobe residues, and the share of the comparator gates that each swap hands from one hold to the other. The comparator and the hold each run in their own deck, because two comparators in one transient share every time step and the joint run took twice as long as the two apart. The model's own equations then combine them with the port, pad, Lg, Ls, Ld and the mixer load. The whole path as transistors is run apart (bench/model/path_ac.sp) for the gain at the model's calibrated code.

spice/model_loop.spice places the model in a loop with a behavioural hold (two 1 pF branches that follow TRKA and TRKB, with a pedestal at the freeze, a residue at every strobe, and the comparator gate capacitance that each swap hands from one branch to the other), a behavioural comparator (threshold set by the trim code, seeded trrandom noise, decided 2 ns after STROBE with SWAP) and cal_search through d_cosim (the Verilator build). A search takes about 0.2 CPU-seconds.

| bench | command | prints |
|---|---|---|
| model | `signoff sim signoff/ampcal.toml model --corner tt` | gain_error_db, iip3_dbm, final_code, code_error, path_s11_min_code, path_code_error, and at tt the 81 spread cases (spread_misses) |
| montecarlo | `signoff sim signoff/ampcal.toml montecarlo --corner ss_cold,ss_hot -j 3` | s11_pass, code_error, offset_mv and the other terms of each sample, and the CPU-seconds of each part |
| bank_step | `signoff sim sweeps/model_checks.toml bank_step --corner tt,ff_hot -j 2` | the transistor bank step with the tone that the model's kick is checked against, run outside CI |

The Monte Carlo sample reruns the block runs and the gate kick with its own seed at its corner, a shorter detector law (the level without the tone, at the LNA output amplitude and 8% above it, 220 ns of tone), the comparator trim as the logic does it with four bisection steps over +-1.2 mV (0.15 mV), the hold with its pedestals, residues and swap handoff, and the noise estimate, then searches once with seeded noise on every decision. A sample took 28 to 39 CPU-seconds in the CI run on commit 1b4cbef against the 13 that the plan allows, and all 80 samples meet S11 <= -8 dB (doc/model_checks.md).

## Layout

lna_core, bias and cap_bank are drawn by Magic Tcl scripts with the kit's device generators, and `make layout` (part of `make all`) writes their GDS to build/layout/. M1 and M2 are 35-finger devices, M1 has a substrate guard ring, and the VB replica MN3 sits beside M1. In bias the beta-multiplier pair and the pMOS mirror are interdigitated. The bank's 15 units are placed in a 4 by 4 common centroid (one place spare) inside a ring of 20 dummy MIMs tied to VSS, and every tile has its switch, its tail switch and a substrate tie. Lg, Ls and Ld stay off chip.

signoff/core.toml judges the three cells alone (figures below from the same CI run): DRC, LVS, and one testbench each (bench/core_lna.sp, bench/core_bias.sp, bench/core_bank.sp). signoff/ampcal.toml simulates their extracted netlists (capacitance only) in every bench. `make merged` (part of `make all`) has signoff extract each cell with Magic and then joins every group of parallel fingers into one device with their count as m (scripts/merge_fingers.py, into build/merged/), and ampcal.toml names those netlists as the cells' extraction, which signoff matches against the schematic and against Magic's capacitance. The kit's device passes m to the model as its multiplier, so the figures stay the same while the core has 93 transistors in place of 224: the ac bench at tt gave the same gain, S11 and bank figures in 100 s against 137 s (signoff sim on commit 879b958 and its parent). `make rulecheck` measures two of the kit's rules on the same GDS with scripts/rule_check.py: every part of an N+ area outside a well within 20 um of a substrate tie (LU.b), and the space beside wide Metal1 to Metal5 and TopMetal2 lines. The kit's own deck passed a 0.22 um space between two wide Metal3 straps in lna_core that the rule as stated forbids; the straps are now 0.24 um apart, and the planted fault tests/faults/strap_spacing.patch puts the old space back.

| cell | area (um2) | figure alone, extracted | limit |
|---|---|---|---|
| lna_core | 9132 | gain with a fixed 150 fF MIM as Cext: 17.0 dB at tt, 16.3 dB at ss_hot | at least 12 dB |
| bias | 4937 | current after a ramp over a started run: 1.000 at every corner | 0.95 to 1.05 |
| cap_bank | 7973 | effective step 17.5 fF at tt, 15.5 fF at ff (not met), 19.6 fF at ss; DNL at most 0.044 LSB | 16 to 20 fF, below 0.5 LSB |

The extracted core moved the S11 minimum: simulating M1 and M2 finger by finger, as the extracted netlist does, and the drawn wiring put it at code 4 at tt (ac bench, signoff sim on commit b854c4c, lna_core and bias extracted), and the drawn bank's floor (115 fF extracted against 80 fF on the schematic) moved it further. Lg 9.8 nH and Ls 2.2 nH (11 and 1.4 nH before) put the S11 minimum on code 7 at tt again (CI run on commit 8c6bbf5, all three cells extracted). The divider has five fixed 2.5 um units against a 10 fF shunt, and its code lines are driven by inverters sized with their units, so the detector peak sits on the S11 minimum at all five corners (ac bench, signoff run on commit 565cd32; doc/failures.md tells why the inverters matter).

The pictures doc/layout_lna_core.png, doc/layout_bias.png and doc/layout_cap_bank.png are written by layout/snapshot.py (`make pictures`).

## Search logic

cal_search is verified on its own in three ways, each a command bench with no corners in signoff/ampcal.toml. The figures below are from `signoff sim signoff/ampcal.toml logic --corner tt` and `signoff sim signoff/ampcal.toml flow --corner tt` on commit 055257c, with model/ampcal.va and spice/model_loop.spice of commit 27342f9 (the model's first cut) in place.

| bench | what it runs | figure | result |
|---|---|---|---|
| logic | the reset testbench bench/logic/reset_tb.sv in Icarus | reset_unknowns | 0 |
| logic | 23 searches of the model loop (model, behavioural hold and comparator, cal_search through d_cosim with Verilator), 70 check windows | failures | 0 |
| logic | the same searches, from reset release and from a rise of CAL_EN | longest_clocks | 40 (at most 40) |
| logic | the same searches, from the enable of detector and comparator to the first trim strobe | enable_lead_ns | 125.0 |
| flow | the kit's stock OpenROAD flow, routed | route_violations | 0 |
| flow | the routed block timed at the slow and the fast Liberty corner alone, 5% derate | setup_slack_ns, hold_slack_ns | 12.518 (slow), 0.103 (fast) |

The reset test holds RST_N low while every combination of CLK (0, 1, X, Z or running), CAL_EN, CMP (0, 1, X, Z) and CODE_EXT (0, 15, all X, all Z, mixed) drives its own instance of the logic, starting from unknown registers, and counts every output bit that is ever X or Z from reset on. It then releases reset with defined inputs and runs two calibrations.

scripts/logic_bench.py sets each case by the model's inputs and the loop's parameters. The model card flattens the detector divider, so the S11-minimum shift walks the detector peak across every code. The bench first reads the model's detector level per code over a grid of shifts, then works out the expected trim code, tone check, trial codes and votes of the specified search from those levels (a step wins when the challenger's level exceeds the held one by more than the residual threshold, and a loss or a tie ends that direction). Every calibration is compared with that expectation clock by clock: CODE, DONE, CAL_OK, TAKE, TRIM, QUIET and the detector and comparator enables. A case whose decision lies too close to its boundary stops the bench rather than pass.

| runs | set by | covers |
|---|---|---|
| peak_0 to peak_15 | shift | wins and losses both ways, every final code, the longest searches (codes 0, 1, 14 and 15) |
| tie_both | threshold 12 mV, beyond the trim range | a tie upward and a tie downward at the start code |
| tie_up, tie_down | a residual threshold between two steps of the climb | a tie after wins, in each direction |
| tone_off, tone_weak, tone_near | tone of 0, half and twice the tone-check margin | CAL_OK low on the stored code 7 after 13 clocks, and a pass near the margin |
| enable_sequence | CAL_EN low at reset release | CODE_EXT through all 16 codes, a fall of CAL_EN mid-search, then a whole search |

Every run but enable_sequence calibrates after reset release with CAL_EN high, drops CAL_EN for six clocks (CODE must follow CODE_EXT) and calibrates again from a rise of CAL_EN. A calibration started by that rise now takes exactly as many clocks as one started by reset release. IDLE is left straight into the first trim clock, CODE is 15 for the last synchroniser clock to precharge the bank, and the detector and comparator are enabled from the first synchroniser stage. After reset release with CAL_EN high the logic behaves as before, clock for clock: tests/test_reset_release.py compares every output with the logic of commit 3fec958 over 400 reset-release calibrations with random comparator decisions.

The flow reads logic/cal_search.sv with the settings in flow/ (CORNERS slow fast, a hold margin of 0.1 ns, STROBE as a generated clock of CLK, since it is CLK gated by the state). Run it and draw the routed block (doc/flow_cal_search.png, from the flow's GDS) with:

    make flow

The planted fault tests/faults/turn_after_win.patch lets the search turn down after a win. The logic bench catches it with 80 failed checks and a longest search of 43 clocks.

The same logic run took 28 CPU-seconds and the flow run 152 (user and system time of the whole command, with two ngspice runs or two flow cores at a time and other work on the machine).

## Layout of the repository

| folder | what it holds |
|---|---|
| xschem/ | leaf schematics, and the script that writes the regular bank |
| layout/ | Magic Tcl scripts that draw lna_core, bias and cap_bank into build/layout/ (`make layout`) |
| spice/ | top level and bench parts |
| logic/ | calibration search and its d_cosim wrapper |
| bench/ | ngspice benches named in signoff/ampcal.toml |
| scripts/ | measurement code (S-parameters, Rollett K), the finger merge of the extracted core, the own check of two layout rules, the datasheet curves, and the netgen setup that compares schematics |
| tests/ | pytest tests, their inputs in tests/cases/, the enable-sequence testbench in tests/logic/, planted faults in tests/faults/ |
| signoff/ | configurations (the whole IP, and the drawn core alone), the locked limits, and the pending list |
| sweeps/ | the crossings configuration and the datasheet-curve configuration with its sweep deck, run outside CI |
| doc/ | datasheet, design review, failure log, calibration records, schematic notes (doc/schematics.md) |
