Design review
=============

The plan was reviewed before design work, and the design was reviewed again as it was built. Each row gives the failing case, its severity, the fix or the reason for none, and the bench or test that covers it. A row marked *open* is listed in ``signoff/pending``.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The ESD pair adds about 55 fF at the pad, so the output-power maximum sits 3 to 5 codes below the S11 minimum and moves with the corner.
     - serious
     - The detector's input divider is switched by the code, so its gain rises close to the square root of the code's Ct and the detector follows the input power. Built as series-switched matched units against a fixed shunt (D4). The ac bench puts the detector peak on the S11-minimum code at tt, ss_cold and ss_hot and one code above it at ff_cold and ff_hot; with the pad plate at 24 and 36 fF the distance is at most 1 at tt, ss_cold and ss_hot and 2 at ff_cold and ff_hot (36 fF moves the S11 minimum to code 8 there).
     - ac bench (detector_peak_code, detector_peak_distance, detector_peak_distance_plate) at every corner; cal_code row.
   * - R2
     - The detector curve is flat at the top, so an untrimmed comparator offset decides the search.
     - serious
     - Start-up offset trim, two votes per step with the inputs swapped, a tie ends the search in that direction, matched hold branches.
     - hold_compare and comparator benches; cal_code row; the montecarlo bench on the model, whose every sample carries its own offset after trim.
   * - R3
     - Ripple of the tone on the detector output, strobed at a fixed RF phase in a deck whose tone is a multiple of the clock.
     - serious
     - Two RC poles after the rectifier; the calibration bench runs the tone at 2.4403 GHz.
     - detector bench (ripple_pct); calibration bench; the 90-degree run on commit d49415d ends on the same code 7 as phase 0 (doc/calibration_runs.md).
   * - R4
     - In a two-clock step ``take`` stores the next code's level.
     - moderate
     - Three-clock step. The held level is the tracking capacitor frozen 75 ns after the code change, so the stored level is exactly the level that was compared (see D1 below).
     - calibration bench (take_error_mv, printed after every take).
   * - R5
     - Each bank step kicks the M1 gate bias, and after a fast supply ramp the gate is still rising when the search starts.
     - moderate
     - Off branches sit at the DC potential of S: the logic applies code 15 until the first settle clock, so every off node starts there (D6). The gate feed is shorted for 7 clocks after reset and for the first half clock of every step (D2), and the first strobe comes 75 ns after a code change.
     - bank_step bench; calibration bench from a 1 us ramp.
   * - R6
     - Without a tone, or with a weak tone, every new level wins and DONE is raised on code 15.
     - moderate
     - Tone check against the detector's quiet level before the search, CAL_OK output, stored typical code on failure. The check demands a clear win (D3).
     - enable-sequence test (no tone); calibration bench at tt with the tone off, at -45 dBm, and with a 2.2 GHz blocker at -20 and -40 dBm, recorded in doc/calibration_runs.md (commit 6c77b51, core cells extracted): the first two end on code 7 with CAL_OK low, both blocker runs on code 6, one from the S11 minimum, with CAL_OK high. *Open*: the -20 dBm run passes only because the blocker's beat with the tone is nearly locked to the clock in the bench, and at an adverse phase the beat alone can put 2.1 mV between two held levels; the datasheet allows -40 dBm, shown at tt only. The logic bench runs the tone check on the model with the tone off, at half and at twice the check's margin (CAL_OK low after 13 clocks on the stored code 7 for the first two).
   * - R7
     - The bank could not be centred: switch capacitance raises the floor and shrinks the step.
     - moderate
     - Bank sized by its effective step and floor; the search starts at the typical S11-minimum code.
     - ac bench (bank_step_ff, bank_floor_ff, bank_dnl_lsb, s11_min_code) at every corner.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Comparator noise of 0.3 mV rms against a 0.4 mV decision stops about one search in five two codes short, and no transistor row can see it.
     - serious
     - Closed on the model. The comparator's noise is estimated from .noise in every Monte Carlo sample (0.14 to 0.21 mV rms at ss_cold and ss_hot) and put on every decision of the model's search as seeded noise. Every one of the 80 samples ends within one code of its S11 minimum (CI run on commit 1555cf1).
     - review_noise_code row (montecarlo bench, 40 samples at ss_cold and at ss_hot).
   * - C2
     - The one-code allowance is spent twice, by the detector maximum and by a search that stops one code short.
     - serious
     - *open* for the spread, out of reach after three recorded attempts (doc/attempts/review_spread_code_1.md to _3.md). The divider puts the detector peak on the S11-minimum code at all five corners (ac bench), and the calibration bench meets the one-code total there. The model bench runs the 81 spread cases at tt with the search and its errors (trim residue, pedestals, strobe residues, seeded noise). With the strobe residue read where the next strobe decides and the model's bank and detector load fitted per bit, 3 cases end 2 codes from their S11 minimum, each on its detector peak. Cgs 10% high alone moves the peak 0.42 code above the minimum on the transistors, and no divider law that follows the code alone holds all 81 cases within one code (attempt 3).
     - review_spread_code row (model bench at tt), listed in signoff/pending; model_code row at every corner; ac and calibration benches.
   * - C3
     - The comparator is trimmed at the quiet level and decides 60 mV higher.
     - moderate
     - The trim runs with the tone on at the start code, with both comparator inputs on the live detector level, right before the decisions.
     - calibration bench.
   * - C4
     - CAL_EN is both an edge and a level, so a pin tied high may never calibrate and a short pulse hands the bank to CODE_EXT in mid-search.
     - moderate
     - CAL_EN high at reset release, or a later rise, runs the whole sequence. It must stay high to keep the result, and a fall aborts and clears DONE and CAL_OK.
     - enable-sequence test (tests/logic/cal_enable_tb.sv): all three cases pass.

Changes made while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A step of three clocks has no room for a separate ``take`` phase: 60 ns of settling, two strobes with a reset between them and a take need seven half periods.
     - serious
     - The sample-and-hold is two matched branches used in turn. The branch that tracks the live level is frozen 75 ns after the code change, both branches float while the comparator decides, and on a win the two swap roles. ``take`` is that swap.
     - calibration bench (take_error_mv, clocks); hold_compare bench.
   * - D2
     - The bank_step bench at tt showed the detector level 75 ns after a step from code 7 to 8 still 0.39 mV from its settled value, more than the 0.34 mV between the codes. Switching a unit injects charge into the gate, and the 30 kohm feed with the 4 pF DC block recovers in about 120 ns.
     - serious
     - The logic shorts the gate feed for the first half clock of every step, and the bank starts with every off node at the potential of S (D6). The gate moves by less than 0.7 mV at tt, ss_cold and ss_hot; the detector level 75 ns after the step is 0.24 mV (tt), 0.74 mV (ss_cold) and 0.42 mV (ss_hot) from its settled value, against steps of 0.70, 1.41 and 1.27 mV between the codes. *Open* against the 0.3 mV budget.
     - bank_step bench (worst_error_mv) at every corner.
   * - D3
     - A comparator that only gives the sign passes the tone check on pedestal and kick differences when there is no tone, and the search then climbs on settling errors (seen in a tone-off run of the calibration deck).
     - moderate
     - During the tone check the logic raises the comparator's trim by 4 steps (about 0.9 mV at tt), so the start level must beat the quiet level by that margin. The quiet switch also kicked the level down by far more than that (D6); with that fixed, the tone-off and -45 dBm runs fail the check as they should.
     - calibration bench with the tone off and at -45 dBm, recorded in doc/calibration_runs.md.
   * - D4
     - The detector drive is nearly flat over the codes, and a divider whose 1/gain is linear in the code is convex where the square root of Ct is concave. Unit steps at the bit boundaries (about 0.5%) are larger than the 0.3% that separates neighbouring codes near the top, so the peak lands anywhere from code 4 to 15 as the unit size changes.
     - serious
     - Fixed. Five fixed and fifteen binary-weighted matched 6 fF units, each behind its own pMOS switch from the LNA output, against a 15 fF shunt at the rectifier gate. An off unit floats at VDD, so a code change moves no charge into the gate.
     - ac bench (detector_peak_distance, detector_peak_distance_plate).
   * - D5
     - The comparator's 4-bit trim covers about 1.2 sigma of its estimated offset at tt (plus or minus 1.7 mV against sigma near 1.5 mV), and its 120 fF input capacitance moves a held level by about 11% of the difference to the other branch at every swap.
     - serious
     - *Open*. A trim referred to a voltage (small auxiliary pair on a resistor ladder) or a fifth bit, and a smaller input pair ahead of the swap, are the candidates. Not built yet.
     - comparator bench (trim_range_mv, share_pct).
   * - D6
     - The detector level drifted after the quiet switch and the gate-feed short, and every challenger frozen later won: the search ended three codes up at tt, ff_cold and ff_hot (held minus settled level -8.5 mV at the first take at tt, commit 3582d89).
     - serious
     - Three causes, all fixed: the quiet capacitor's bottom plate floated and kicked the rectifier gate by 0.38 V when M9 closed (now held at 0 V by a 50 kohm rppd); the tone check's input swaps pulled the held start level toward the quiet level (the start level is now held again after the check); the bank's off nodes floated at about 0.55 V and kicked the M1 gate by up to 13 mV (code 15 at start-up). At tt the search now ends on code 7, the S11 minimum, after 21.0 clocks (commit 457d13a).
     - calibration bench (code_error, take_error_mv); bank_step bench.

Review of the first circuit: repairs
------------------------------------

The first circuit was read from its netlists and from the calibration waveforms at ff_cold. Each finding below was repaired at its cause or is listed in ``signoff/pending`` as open, and no limit was eased. Figures are from lna_core, bias and cap_bank extracted and the other cells as schematics, in the CI run on commit 8c6bbf5, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The decisive step (the detector difference between the codes two and one away from its peak) is smaller than the errors at the decision. At ff_cold codes 7 and 8 settled only 0.3 mV apart and the search ended two codes short. The first comparison switches all four bank bits, and the bank kick scales like the step.
     - serious
     - The follower now runs near cut-off (9 uA, weak inversion) as a peak rectifier, and the test tone is -16 dBm, which keeps the LNA's compression well below 0.5 dB (schematic of the first circuit, commit 243b1fd, in a scratch compression deck run with signoff sim, not committed; at ss_cold and code 7: 0.05 dB at -16 dBm, 0.57 dB at -12 dBm; at ff_cold 0.07 dB at -16 dBm). The detector bench reads 76 to 89 mV of DC change for 300 mV at its input over the corners, against 9 to 12.6 mV for 100 mV before. Each bank unit has a delayed tail switch that leaves only its own charge on the off node. The gate-feed short at every step rectified the tone and left the M1 gate 30 mV low for about 150 ns; the feed is now shorted only while RST_N is low, and the kick at the freeze fell from 1.52 to 0.07 mV at tt and from 4.6 to 0.08 mV at ss_cold (commit babbac0). The divider's code inverters are sized with their units (inv_1 to inv_8): the inv_1 on bit 3 could not hold eight switch gates at RF ground, so code 8 drove the detector about 1% less than a smooth curve and code 7 was a local peak at ff_hot; with a fifth fixed unit the detector peak now sits on the S11 minimum at all five corners (commit 565cd32). *Open*: the margin is 0.08 (ff_hot) to 1.45 (ss_cold); the decisive step is 0.24 mV at ff_hot, where the curve is flat over three codes, and the carried residue, the take error, the trim step and the noise are each of that order. Its three records no longer stand (W2 below, doc/attempts/decision_margin_superseded.md). The search ends within one code of the S11 minimum at all five corners (cal_code met).
     - decision_margin row (hold_compare bench) at every corner, gating; cal_code row.
   * - V2
     - Every strobe lifts both held levels by about 100 mV and leaves an unequal residue; each input swap shares charge between the held levels through the comparator's input.
     - serious
     - The comparator's input switches open while STROBE is high and close two buffer delays after it falls, so the latch's kickback stays on its own gates and returns there at reset. The input pair is W 24u L 0.26u (half the gate area) and the hold capacitors are 1 pF, so a swap moves a held level by 6.5% of the difference (12.4% before, comparator bench at tt).
     - hold_compare bench (strobe_residue_mv, carried_residue_mv, take_error_mv) in the decision margin; comparator bench (share_pct).
   * - V3
     - At ss_cold the detector output (0.41 V) sat at the hold switches' limit (0.42 V) and near the comparator's (0.47 V).
     - serious
     - The detector's quiet level is set by a 25 kohm rppd, so its levels run from about 0.11 V (quiet, ss_cold) to 0.33 V (test tone at the peak code, ff). The hold_compare bench sweeps the comparator copy's common mode (2 mV either side of its threshold decided within 2 ns of the strobe) and the hold switches' level (at most 10.9 kohm, so 1 pF settles to a thousandth of a step in the 75 ns track phase), and prints the space between each end of the detector's range and the nearest limit.
     - level_window row (hold_compare bench, level_margin_mv at least 100 mV) at every corner, gating.
   * - V4
     - The 4-bit trim covered 0.7 to 1.2 sigma of the offset, and the longest search path was already 39 of 40 clocks.
     - serious
     - A 6-bit sign-and-magnitude trim: codes 32 to 63 switch 0.28 um units onto DB and codes 0 to 31 onto DA, so no unit loads the preamplifier at the centre and the comparator decides faster than with the 5-bit trim (1.53 against 1.64 ns at ss_cold). The logic trims in settle clocks 1 to 6 and holds the start level one clock after the last trim decision, so the longest search still ends within 40 clocks (enable-sequence testbench). The tone-check margin is seven trim codes. In the CI run on commit 3575b1c the range is 17.4, 12.6, 15.8, 19.0 and 21.0 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, the offset sigma from ten fixed-seed samples 1.73, 1.42 and 1.70 mV at tt, ss_cold and ss_hot, so the narrower side spans 5.0, 4.4 and 4.6 sigma, and every sample ends within 0.30 mV after trim. *Open*: the trim step at the detector level (0.21 to 0.36 mV) is within a fifth of the decisive step only at ss_cold and ss_hot; at ff_hot the decisive step is 0.17 mV. A first 6-bit trim with a fixed half on DA slowed the comparator and closed the level window at ss_cold (doc/failures.md).
     - comparator_offset bench with samples (comparator_offset_sigma, comparator_offset_trimmed) and its nominal row at every corner; comparator bench (trim_range_mv).
   * - V5
     - At ss_cold every operating point failed gmin and source stepping and was taken by ngspice's transient fallback.
     - moderate
     - The detector's off divider units have keepers, both hold branches track the detector (held at 0 V while off) in receive, and the benches enable the comparator after the operating point, because its output latch holds either state. The remaining failures came from internal nodes of the kit's logic stacks held between off devices by far less than a femtoampere at -40 C; a 1 Tohm shunt on every node (rshunt=1e12, 1 pA at 1 V) stands for that leakage. The CI run printed no fallback note.
     - no fallback note in the CI run.
   * - V6
     - CI cost 227 CPU-minutes, about 40 for each calibration transient.
     - moderate
     - The calibration transient ends 150 ns after DONE. ngspice lowered trtol from 7 to 1 for the whole deck because of the logic's XSPICE devices; the calibration bench now sets xtrtol=7, the time-step control of every other bench, which took 167 000 timepoints against 296 000 and 1515 s against 2720 s at tt with the same code and clocks (test-tone gain 0.14 dB lower; scratch copies of the calibration bench run with signoff sim on commit ea508d5). The comparator bisections cap their step at 1 ns (3.4 times faster, same thresholds). Trapezoidal integration was tried and not kept (doc/failures.md). The extracted core is simulated with each group of parallel fingers merged into one device with m (scripts/merge_fingers.py), which leaves the figures unchanged and cut the calibration transient at tt from 32.6 to 21.3 CPU-minutes (signoff sim on commit 879b958 and its parent, other runs on the machine). Merging into one device with ng changed the figures and was not kept. *Open*: the CI run on commit 3575b1c took 35.2 minutes and 238 CPU-minutes on 8 cores (calibration 101, hold_compare 72), against 350 on commit 6862e4b, still over the 150 aimed at; README.md has the split.
     - CPU-minutes recorded from the CI run.
   * - V7
     - Benches share no results, so a Monte Carlo run at ss_hot cannot use mismatch figures made at ss_cold or tt.
     - moderate
     - The montecarlo bench reruns, for every sample with its own seed at its own corner, the core and bias, the bank and the detector input per code, the gate kick, a short detector law with the tone, the comparator trim with its bisection, the hold with its pedestals and strobe residues, and the .noise estimate, then searches once on the model with seeded noise on every decision. No figure is carried from another corner or run. *Open*: a sample costs 22 to 41 CPU-seconds against the 13 planned (doc/model_checks.md).
     - mc_yield and review_noise_code rows (40 samples at ss_cold and at ss_hot).
   * - V8
     - A model whose gain table is the whole-path gain agrees with the transistors by construction and catches no fault.
     - moderate
     - The model is fitted from the blocks alone (the core's admittance matrix with its bias, the bank and the detector input per code, the bench parts) and its own equations combine them with the port, pad, Lg, Ls, Ld and the mixer load. The whole path is run apart as transistors at the model's calibrated code. The planted fault detector_shunt (a 100 fF shunt at the follower gate) moves the model's detector peak, so the model's search ends 2 codes from the S11 minimum and model_code fails, while model_gain still passes.
     - model_gain and model_code rows at every corner; the fault detector_shunt.

Review of the drawn core
------------------------

The drawn core was read from a clean-clone CI run on commit 31e3abd, from its netlists, benches and logic, and from copies of the hold_compare deck at ff_hot. W3, W4 and W5 are repaired and W1 partly; W2 has its first new attempt, W9's table is in the datasheet, and W6 to W8 and W10 are not repaired yet. The step-halving runs of W1 are recorded in doc/step_checks.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W5
     - A calibration started by a rise of CAL_EN passed through IDLE and took 41 clocks at the longest, and the detector and comparator were enabled only when IDLE was left, 75 ns before the first trim strobe, with their bias starting from 0 V.
     - moderate
     - IDLE is left straight into the first trim clock, CODE is 15 for the last synchroniser clock so the bank is precharged as after reset, and the detector and comparator are enabled from the first synchroniser stage, 125 ns before the first trim strobe. After reset release the logic is unchanged clock for clock (400 reset-release calibrations with random comparator decisions against the logic of commit 3fec958). A calibration bench run at ss_cold from a CAL_EN rise ended as the reset-release run does (code 6, 24.0 clocks, doc/calibration_runs.md). The bias at the first trim strobe was not read, and 125 ns is short of the 160 to 240 ns that the review gives for it to charge. With the detector's new reference (W4) a scratch run at ss_cold has the detector's bias settled about 80 ns after EN rises and DET still 3.5 mV low 180 ns after it, well before the first take at the end of the settle clocks; the old bias was not compared.
     - logic bench (longest_clocks from reset release and from a CAL_EN rise, at most 40; enable_lead_ns); tests/test_reset_release.py; the recorded calibration run.
   * - W2
     - The out-of-reach record of decision_margin rested on a flat detector top at ff_hot that is mostly the step error of W1, and its largest error term at the fast corners, the take error, was never attempted.
     - serious
     - *open*. The row no longer carries out_of_reach, and its three records stand in doc/attempts/decision_margin_superseded.md. hold_compare's strobe residue is read at 449 ns, inside the second strobe while the input switches are open, so it holds the switches' opening charge that their closing takes back; the model's hold deck read at the next strobe gives 0.008 mV per strobe at tt (doc/failures.md). At the converged step (trap, 20 ps) the strobe residue is 0.026 mV at tt and 0.084 mV at ff_hot when read inside two strobes, and the carried residue (0.44 and 0.36 mV) comes from the swap handing the comparator's input gates between the two holds, which pulls the incumbent towards each challenger by about 12% of their difference per strobe (doc/failures.md). The margin was 0.43 at tt and 0.31 at ff_hot at the converged step (doc/step_checks.md), and with W3's repair and the take error read like with like it is 0.95 and 0.53 (0.53 to 1.17 over the corners, CI run on commit 1b4cbef). Three attempts against the carried residue (hold capacitors of 2 and 4 pF before W3's repair, an input pair at half its width, 2 pF after the repair) are recorded and not kept (doc/attempts/decision_margin_1.md to _3.md). The noise alone holds the ff_hot margin to 1.8, and no attempt on the noise or the decisive step is made yet, so the row does not carry out_of_reach.
     - decision_margin at every corner (hold_compare), listed in signoff/pending.
   * - W1
     - The tone transients were not converged in time step: hold_compare and calibration took 100 ps steps against a 410 ps tone period, and the detector level moved by millivolts with the step.
     - serious
     - *partly repaired*. The tone benches integrate with the trapezoidal rule, which does not damp the tone's peaks as gear does. At the step where halving it moves no printed figure by more than 0.05 mV run the detector (15 ps), hold_compare (20 ps) and the model fit's detector decks (7.5 ps, and 15 ps for the Monte Carlo law). bench/bank_step.sp meets the rule at 10 ps on its errors and steps but not on its absolute levels. The calibration bench runs at 10 ps, where its levels still move by up to 0.18 mV and its held differences by 0.071 mV at 6 ps, and at 5 ps it stops on a too small time step (doc/step_checks.md, doc/failures.md).
     - the step-halving records in doc/step_checks.md; every tone bench in CI at its recorded step.
   * - W3
     - The take error is the detector still settling after a code change, with a tail near 72 ns, and it favours the next challenger.
     - serious
     - A code change moved the DC level of the switched divider units' X nodes, since an off unit's X rests 29 to 120 mV above IN, and the net charge on G drained through the 33 kohm replica that sets VB. The replica now runs at 48 uA (M5 84 um, R9 2.1 kohm), so VB is about 3 kohm, and the detector is within 0.07 mV of its later level at the freeze at tt and 0.05 mV at ff_hot, against decisive steps of 1.23 and 0.90 mV (doc/failures.md). hold_compare's take error compares B inside the second strobe with DET less the opening charge that A takes at the same strobe, since the decision sees both held levels with it. Open: hold_compare's start level has no quiet period before it, while in the calibration trace at tt the incumbent is retaken 2.5 clocks after the quiet switch opens with DET still rising (doc/datasheet.md, Curves).
     - take_error_mv and start_error_mv in hold_compare; freeze_err_mv in the detector bench; decision_margin.
   * - W4
     - The detector's follower current followed the supply, at 6.4 to 13.2 uA against 9 uA.
     - moderate
     - M15's Vgs across R1 and R2 (114 kohm), held by M14 and M16 with a start-up, gives 4 uA, scaled to 9 uA for the follower. The follower runs at 8.0 to 9.4 uA over the five corners (detector bench, schematic).
     - follower_ua and follower_dev_pct in the detector bench at every corner.
   * - W11
     - RST_N released right after a fast supply ramp starts the search on a settling gate bias, so its code can miss by over one.
     - serious
     - Reset timing stated in the port table and datasheet.
     - calibration bench, at that timing.
