# Design failures

Each entry is a failure met while designing AMPCAL, with its cause and the fix that was made. Figures are from schematic simulations at tt unless another corner is named.

## Logic stuck in reset under d_cosim
The first co-simulation of the calibration logic never left reset and drove the reset code on the wrong pins. ngspice lists the bits of a d_cosim vector port from the top bit down, so the clock landed on the comparator input. The node lists in spice/ampcal.spice now name the top bit first, and a digital-only deck confirmed that CODE_EXT reaches CODE bit for bit.

## Noise figure of 88 dB
The first ac bench read the input-referred noise as a power density. ngspice gives noise spectra in V/sqrt(Hz), so the bench now squares inoise_spectrum before it divides by 4kT0Rs, with the port resistor made noiseless (noisy=0) so that only the added noise counts.

## Shallow S11 minimum between two codes
With Lg 12 nH and Ls 1.0 nH the S11 minimum fell between codes 4 and 5 and reached only -14.3 dB, because the real part of the input impedance, after the pad capacitance transforms it, was too low. Ls was raised to 1.4 nH and Lg lowered to 11 nH, which moved the minimum to code 7 at -25 dB and kept it at codes 6 to 9 over the five corners (ac bench, stub detector).

## Pad-plate sweep that read nothing
The first version of the ac bench's pad-plate sweep (R1) printed S11-minimum code 0 and detector-peak code 15 for both plates at tt. Its vectors were created after the first analyses, so each per-code value went into the analysis plot that `destroy` then removed, and the first `alterparam` wrote the value with a unit suffix ngspice could not read. The vectors are now created with the others at the top of the deck, and the plate is set from a number; the sweep then gave code 7 for both at tt.

## Figures that signoff never read
The first benches printed names such as `ac.s11_min_code`. signoff takes the bench name from the configuration and reads only a bare name before the equals sign, so every bench now prints `s11_min_code = ...`.

## Detector peak three codes below the S11 minimum
The first ac run of the whole analog path at tt put the detector peak at code 4 and the S11 minimum at code 7. The detector drive over the codes is nearly flat (4.93 to 5.26 in relative units), so small errors decide where it peaks. Binary shunt units make 1/gain a straight line in the code, which is convex where the square root of Ct is concave, and the unit pattern adds steps of about 0.5% at the bit boundaries, more than the 0.3% that separates neighbouring codes near the top. Larger shunt units (2.15, 2.2, 2.25 and 2.38 um squares against 2.0 um) moved the peak to code 4, 15, 15 and 15, so no unit size fixes it.

The fix switches series units instead: five fixed and fifteen binary-weighted matched units from the LNA output to the rectifier gate, against a fixed shunt, so the gain (5 + code)/(5 + code + p) is concave. Two first cuts failed:
- nMOS series switches at the rectifier gate did not conduct, because the gate sits near 0.69 V and the switch gate sees only the supply; at ss_cold the divider gain fell to 0.001. The switches are now pMOS on the output side (at VDD), and an off unit floats at VDD, so a code change moves no charge.
- A 50 fF shunt made the law too steep, and the peak landed on code 11 against 9 at ff. A 15 fF shunt puts the peak on the S11-minimum code at tt, ss_cold and ss_hot and one code above it at ff_cold and ff_hot (ac bench, commit 87a5bfb).

## Quiet switch pulled the rectifier gate down
In a tone-off run of the calibration deck the rectifier gate fell by 0.38 V when QUIET was raised, and the detector output needed about 150 ns to come back. The bottom plate Y of the 1 pF quiet capacitor floated up to the gate level, so M9 pulled Y from 0.68 V to 0 V through the capacitor. The held start level was then 25 mV above the quiet level, which passed the tone check without a tone, and the levels held in the next steps were off by several mV. A 50 kohm rppd from Y to ground keeps Y at 0 V, so closing M9 moves no charge.

## Bank step kicks the gate bias
The bank_step bench at tt showed the detector level 75 ns after a step from code 7 to 8 still 0.39 mV below its settled value, more than the 0.34 mV between the two codes, and the mean gate voltage 3.1 mV low. Switching a unit injects channel charge through its MIM into the gate, and the 30 kohm feed with the 4 pF DC block recovers with a time constant near 120 ns. The logic now shorts the gate feed for the first half clock of every step, so the gate returns to the replica's level within a few ns, and the freeze comes 50 ns after the short ends.

## Search climbs on a drifting detector level
In the CI run on commit 3582d89 the calibration ended on code 10 at tt, ff_cold and ff_hot, three codes up from the start code, whatever the S11 minimum (7 at tt, 9 at ff). The held level at the first take was 8.5 mV below the settled level at tt. Three causes were found and fixed:
- The quiet switch kick above. With it fixed (commit 87a5bfb) the search at tt ended on code 9 (error 2) with -1.0 mV at the first take, and at ss_cold on code 9 against 6 (error 3).
- The tone check compares the held start level with the quiet level, several mV lower, and each input swap of the comparator (120 fF against the 0.70 pF hold capacitor) pulls the start level about 11% of that difference toward it. The logic now holds the start level again for two clocks after a passed tone check.
- The bank's off nodes float, and during start-up they took up about 0.55 V from the gate through their MIMs, so each unit switched on kicked the M1 gate by up to 13 mV at ss_cold (bank_step bench). The logic now applies code 15 until the first settle clock, so every off node starts at the DC potential of S. A keeper transistor on each off node (W 0.15u L 6u) was tried first and rejected: it raised the bank floor from 80 to 117 fF, made the S11 minimum -19.5 dB and added 0.2 dB of NF at tt.

## Search stops short at ff_cold
In the CI run on commit d49415d the search at ff_cold ended on code 7 against the S11 minimum at code 9: code 8 drives the detector about 0.8% harder than code 7 (ac bench), yet it lost the two swapped votes, and the search turned down. The step between neighbouring codes there is about 1 mV at the detector for 100 mV at its input, and the tone gives less; the offset left after trim, the input-swap charge sharing and the held level's settling are of the same order. Not fixed yet; it is listed in signoff/pending with the second-review case on the decision budget.

## Tone check passed without a tone
With the tone off the tone check passed even after a 4-step trim margin was added (commit 3582d89, doc/calibration_runs.md), because the quiet switch lowered the detector level by far more than the margin. With the quiet node fixed (commit 87a5bfb), the tone-off and -45 dBm runs end on the typical code 7 with CAL_OK low after 13.0 clocks.

## Blocker beat on the held levels
In the calibration run with a -20 dBm blocker at 2.2 GHz and the -16 dBm tone (commit 6c77b51, core cells extracted), the level held at the take was 2.85 mV below the detector level read 1 ns earlier. The blocker and the tone beat at 240.3 MHz, the peak detector follows their envelope, and its output poles leave about 1 mV of that beat on the tracking branch of the hold, against a decisive step of 1.10 mV at tt. The run still ended on code 6, within one code of the S11 minimum, because a clock period is almost exactly 12 beat periods in the bench, so every level was frozen at nearly the same beat phase. On silicon two compared levels can differ by up to 2.1 mV from the beat alone. It is not fixed. The datasheet allows a blocker up to -40 dBm at tt, where the beat leaves at most 0.19 mV on a held level, and the case is listed in signoff/pending.

## Calibration transients longer than the bench limit
The CI run on commit 3582d89 stopped the calibration transients at ss_cold and ss_hot after the bench's 60-minute limit, because the tone held the step near 7 ps for 2.15 us of a 300-transistor circuit. The limit is now 110 minutes. Starting the tone at reset release instead of at time zero, and letting the step grow to 100 ps during the ramp, had already cut the run from over 90 minutes.

## Comparator
- A clocked tail under a large input pair gave a 4.7 ns decision, because each strobe had to charge the tail through the pair's gate-source capacitance. The tail now stays biased through reset and only the reset switches are clocked.
- A single-stage pMOS StrongARM needed about 1.0 V on its integration nodes before it regenerated, which a 1.08 V supply at ss_cold does not give (2.3 to 2.8 ns). A pMOS preamplifier now drives an nMOS-input StrongARM latch on the full supply.
- A double-tail latch with pMOS inputs fired before the preamplifier had gain, so the latch offset reached the input. The latch inputs are nMOS in series, which engage after a preamplifier gain near 4.5.
- The trim was not monotonic (code 8 at -4.9 mV, code 7 at +0.07 mV) because the trim units' sources sat on a floating net after a rename. They are tied to their node, and codes 0, 4, 7, 8 and 15 are checked in the bench.
- The first trim unit gave a 0.45 mV step, and 0.35 mV at ff_hot after a first shrink, because the step scales with the input pair's I/gm. The unit is sized for ff_hot (0.29 mV there).
- The tail was drawn with 12 um fingers, beyond the model's range per finger. It now has 8 fingers.

## Detector and sample-and-hold
- A transmission gate from the rectifier gate to its bias left 70 to 90% of the tone on the gate in the quiet state. The gate is now grounded for RF through a 1 pF MIM and an nMOS, with the DC still on the 5 kohm feed.
- A code step kicked the rectifier gate by 5 to 17 mV and left 30 to 60 uV after 60 ns, because floating off-bit nodes kept switch charge. A 5 kohm feed from a stiff stack and rppd holding bits 2 and 3 at 0 V fixed it, without dummies. (This was the shunt divider, since replaced by the series-switched one, whose off units float at VDD.)
- rppd pull-downs on every bit broke the binary weighting (bit 0 fell to 35% of its step) because a long resistor carries its own capacitance. Only bits 2 and 3 had pull-downs, with enlarged units (shunt divider, since replaced).
- Tone leaking through the feed was rectified by the replica on the bias node and cancelled a third of the DC change. The bias node got 0.1 pF, and the follower current has its own reference.
- With a 0.5 pF hold capacitor the output ladder had a 14 ns slow mode. The RC values were retuned and the follower current raised to 12 uA.
- Hold droop was 0.25 mV over 2 us at ff_hot, from gate tunnelling in the nMOS dummy and pMOS junction leakage. Smaller switches and a 0.70 pF capacitor give 0.099 mV.

## Detector follower too slow near cut-off
The first peak-rectifier cut ran the follower at 2 uA (detector bench copy at ss_cold). Its DC change was large, but 60 ns after a 1.7% step in drive the output was still 30% short of its new level, because the follower charges the whole ripple ladder and both hold capacitors (about 3 pF) with a small-signal current near I/(n kT/q). At 6 uA the error was 8%, and the slow part of the response was traced to the follower's own time constant, about 28 ns at ss_cold with both branches tracking, not to the quiet capacitor's bottom node (cutting its resistor from 50 to 10 kohm left the tail unchanged). The follower now runs at 9 uA, only one branch tracks during a search step (about 2 pF), and the logic holds the start level one clock longer after the tone check, where the detector climbs back from its quiet level.

## Comparator input swap shared charge between the held levels
With the input pair at W 24u L 0.5u and 0.7 pF hold capacitors, the comparator bench read 12% of the held difference lost at every swap (tt), which moves a held best level toward each loser. The pair is now W 24u L 0.26u (half the gate area) and the hold capacitors are 1 pF; the same bench reads 6.5% at tt.

## Operating point lost at ss_cold in the comparator
After the input isolation was added, the comparator bench at ss_cold failed even ngspice's transient fallback ("timestep too small"). Bisecting the netlist showed that a chain of six kit buffers, or a kit delay cell, on the strobe path was enough to break it; two buffers converge. With the comparator enabled at time zero its output latch has two stable states, so the benches now enable it after the operating point. The remaining gmin-stepping failures at ss_cold came from internal nodes of the kit's NOR stacks, held between off pMOS devices by leakage far below a femtoampere at -40 C; with every other node given a DC level (hold branches tracking in receive, keepers on the detector's off units) a 1 Tohm shunt on every node (rshunt=1e12, 1 pA at 1 V) lets the operating point converge. The ac bench at ss_cold then took 86 s in a signoff sim run made while this was built, where the CI run on commit 243b1fd took 524 s.

## S11 minimum moved after extraction
With lna_core and bias extracted, the ac bench at tt moved the S11 minimum from code 7 (-26.5 dB) to code 4 (-13.6 dB) and the detector peak to code 6. Simulating M1 and M2 finger by finger, as the extracted netlist does, gives most of the shift (code 5 on the schematic with 35 single-finger devices); the rest is wiring capacitance (24 fF from S to D1, 39 fF from G to VSS, 26 fF of it the DC block's bottom plate). Turning the DC block round did not help.

## Charge-cancelling dummies in the bank
Half-size dummies on each off node, driven from the code bits, turned on before the switch opened and cancelled little; on the ac bench at tt they cut the effective step to 14.3 fF and raised the floor to 128 fF. A 1.75 um dummy driven after the switch cancelled the charge but left a 14.0 fF step and a 141 fF floor once drawn. Each unit now has a 0.3 um tail switch from X to S beside its main switch, opened about 0.3 ns later through a kit delay cell, so X stays on S while the main switch opens and only the tail's own charge is left: about 9 mV on an off node at ss_cold against 70 to 100 mV before. Most of the detector error that remains 75 ns after the all-bits step comes from the gate-feed short, not the bank (bank_step bench at ss_cold with and without the short).

## Bank floor after drawing
The drawn bank's floor is 115 fF at tt against 80 fF on the schematic, because each off node carries about 4.2 fF of wiring (1.5 fF was assumed) and G about 20 fF to the substrate. The S11 minimum moved two codes down, to code 5 at tt. Lg was lowered from 10.2 to 9.8 nH, which puts the S11 minimum and the detector peak on code 7 at tt again.

## Effective step of the bank at the fast corners
The bank's effective step is 15.5 fF at ff_cold and ff_hot against the 16 to 20 fF the plan asks for, and 19.6 fF at ss. The MIM is 10% high or low at the capacitor corners, so the step spreads by 1.27 from ss to ff, wider than the 1.25 that the range 16 to 20 fF allows. It is listed in signoff/pending.

## Keeper capacitance broke the divider's law at the major carry
One keeper of the same size on each of the divider's bit nodes added more off capacitance at code 8 (three nodes off) than at code 7 (one node off), and the detector level rose only 4.9 mV from code 7 to 8 against 6.5 and 5.4 mV for the neighbouring steps (detector alone at tt, constant drive). The keepers are now sized by the units they hold. With the LNA in front, the codes one and two above the peak still differ by only about 0.4% of drive at tt, and that side sets the decisive step.

## Trim search in the offset bench started from the wrong code
The first comparator_offset bench trimmed from codes other than 16: ngspice's vector(5) holds 0 to 4, not zeros, so the lower trim bits started set, and ten mismatch samples at tt ended on codes 6 to 15 with up to 1.5 mV left. The vector now starts at zero; the same ten samples end within 0.21 mV. The same bench first named its trim vectors t0 to t4, like the trim nodes, and ngspice read the node voltages in their place; they are renamed.

## Gate-feed short pulled the gate down with the tone on
With the feed short closed for the first half clock of every step, the hold_compare bench at ss_cold read 4.6 mV between the detector level at the freeze of the all-bits step and its settled level, against a decisive step of 1.4 mV. The saved gate and bias nodes showed why: while the short was closed, the mean of the M1 gate sat 29 to 34 mV below VB, because at 1.08 V the short's nMOS hardly conducts and its pMOS conducts mostly on the positive half of the 0.14 V tone swing, so the switch rectified the tone and pulled the gate down. After the short opened, the gate climbed back through the 30 kohm feed with a time constant near 150 ns, and the detector with it (200 mV at 100 ns, 218 mV at 300 ns). The bank's own kick, with the delayed tail switches, moves the gate by under 0.7 mV. The logic now shorts the feed only while RST_N is low, before the tone; with the feed left open in the same deck (a scratch copy of hold_compare's whole-path part, run with signoff sim at ss_cold on the circuits of commit ea508d5), the level at the freeze is 0.08 mV from its settled value.

## Held level moves at every strobe
The waveforms of the hold_compare decisions at tt show the held level falling by 0.2 to 0.35 mV at every strobe while the other branch re-tracks, which adds up to the 1.03 mV carried residue. When the input switches close after a strobe, the preamplifier's tail is still above its settled level, and the input pair's gate capacitance (about 5% of the 1 pF hold capacitor, the swap share that the comparator bench reads) carries the tail's last move into the held capacitor. Two changes were tried in a scratch worktree (hold_compare at tt, signoff sim) and neither was kept:
- A four times larger tail-bias capacitor (40 um against 18 um squares): carried residue 1.01 mV.
- That capacitor, two buffers before evaluation, and the inputs closed about 7.5 ns after reset through a 40 kohm rppd and a 0.37 pF MIM: the tail then drifts by under 1 mV while connected, but the held level still drops 0.35 mV at the moment the switches close, because the floating gates come back from the evaluation about 10 mV above their inputs and the tail follows them; carried residue 1.00 mV.
The gates would have to return to their own held level before the switches close. It is listed in signoff/pending.

## Trapezoidal integration reordered the levels around the detector peak
To cut the cost of the tone transients, trapezoidal integration was tried in place of gear. The calibration at tt took 31% fewer timepoints and ended on the same code, but in hold_compare at ss_cold the detector levels of the codes around the peak came out in another order than the ac bench gives (code 5 1.6 mV above the peak code 6, and a decisive step of 4.5 mV against 1.4 mV with gear). Until the cause is found, every bench keeps gear. Those runs had no maximum step, so ngspice stepped up to 100 ps against the 410 ps tone period. With a maximum step the detector bench, the calibration, bank_step and the model's detector decks now run trap (doc/step_checks.md). The calibration at ss_cold with trap at 10 ps ends on code 6, as CI did with gear (build/runs/w1_cal_sscold_trap10p), and hold_compare with trap at its 20 ps step puts the levels around the peak in the ac bench's order at ss_cold and ss_hot (peak code 5, then 4 and 6 at 0.5 and 0.7 mV below it at ss_cold; runs build/runs/w3m_hc_ss_cold and w3m_hc_ss_hot on commit ccbceb8).

## Code inverters of the divider too weak at RF
At ff_hot the search ended on code 7 against the S11 minimum at 9, with decisions that were right: the ac bench read the detector drive at code 8 0.16% below code 7 (5.429 against 5.438 V), so code 7 was a local peak. The same dip at code 8, about 1% below a smooth curve, showed at every corner (ac bench, signoff sim on commit 34655c7, extracted core). Saving the LNA output and the divider's gate node per code showed both falling at code 8. Decoupling the bank's bit lines with an ideal 100 pF changed nothing; decoupling the divider's four CB lines removed the dip. Each CB line was driven by an inv_1, whose output resistance is of the order of the reactance of eight switch gates at 2.44 GHz, so the gates of bit 3 followed the signal and its units coupled less than those of the lower bits. The inverters are now inv_1, inv_2, inv_4 and inv_8, one size a unit, and the curve is smooth (scratch decks from the ac bench at tt and ff_hot). With the dip gone the peak sat about 0.8 code above the S11 minimum, so a fifth fixed unit flattens the divider's law; the detector peak is then on the S11 minimum at all five corners (ac bench, signoff sim on commit 565cd32).

## Level-window sweep read no switch resistance
The first hold-switch sweep in hold_compare read the resistance as `mag(v(ha4))[0]`; a one-point ac run gives a scalar, ngspice refused the index at every level, the resistance stayed at its initial 0, and the bench reported the hold switches passing over the whole sweep (signoff sim at tt and ss_cold in a worktree on commit 565cd32). The index is gone; the rerun gives 0.60 V at tt and 0.40 V at ss_cold as the highest passing level.

## Merged fingers as one wide device moved the S11 minimum
To cut the cost of the tone transients, the extracted core's parallel fingers were first merged into one device with the total width and ng set to the finger count, as the schematic writes M1 and M2. The ac bench at tt then put the S11 minimum on code 9 against 7, and the detector peak two codes away from it (signoff sim on commit ccbfc09 with the merged netlists). The kit's PSP model does not treat 35 fingers of one ng=35 device like 35 devices of one finger each, as the move from the schematic to the extracted core had already shown. scripts/merge_fingers.py now keeps one finger's size and sets m to the count, which the kit's subcircuit passes on as the model's multiplier, and the ac bench gives the figures of the unmerged netlist (gain 17.777 dB, S11 minimum on code 7 at -26.26 dB, bank step 17.548 fF).

## A slower ripple pole made the detector level drift
To bring the tone ripple at the comparator input under the plan's 0.05%, the ripple filter's first resistor (R6) was raised from 2 to 10 kohm, a 4 ns pole with its 0.4 pF. The detector bench at ss_cold then read 2.14 mV peak to peak over 160 to 180 ns against 0.40 mV, a settling error of 1.37 mV 60 ns after a code step against 0.39 mV, and a larger code step (10.9 against 7.4 mV); ss_hot was alike (signoff sim, detector bench, schematic detector, on commit 879b958 with that change). Saving S1, N2 and DET in a copy of that deck showed why. At low frequency R6 and R7 feed C3, C4 and both 1 pF hold capacitors, so the filter settles with (R6 + R7) times about 2.6 pF, 34 ns with 10 kohm against 13 ns with 2 kohm, and DET still lagged S1 by 2 mV at 180 ns. R6 stays at 2 kohm.

The same waveforms showed that the bench's ripple figure was mostly this settling. Over five tone periods the ripple on DET is 0.033 mV peak to peak with 2 kohm (0.016% of the level), and on the held node HA 0.001 mV, while DET still rises by 0.35 mV between 160 and 180 ns. The bench read the peak-to-peak over those 20 ns, so it reported 0.18%. It now reads the last five tone periods before 180 ns less their drift, and prints the 20 ns drift on its own (drift_20ns_mv).

## A fixed half of the trim slowed the comparator
The first 6-bit trim (commit ce28506) kept the 0.4 um unit and raised the fixed set on DA from 16 to 32 units, with up to 63 units on DB. It met the range (12.6 mV at ss_cold), but every unit that is on loads the preamplifier's outputs: the comparator bench read 1.85 ns against 1.64 ns on main at ss_cold, and hold_compare found 2 mV decided within 2 ns only up to a common mode of 0.30 V against 0.375 V on main (CI run on commit 6862e4b), so the level window fell from 141 to 66 mV, under the 100 mV the row asks. The trim is now sign and magnitude (commit 2cd4e52): codes 32 to 63 switch code - 32 units onto DB and codes 0 to 31 switch 31 - code units onto DA, through five AND2 and five NOR2 cells, so no unit is on at the centre. A 0.28 um unit keeps the step near the centre below the 5-bit trim's. Codes 31 and 32 are equal, which costs one code of the range and nothing in the residue, since the search still ends within the step above its code.

## Trim step spread at the major carry
Under mismatch the trim step at the major carry spreads far more than the others. Scratch decks made from the ten tt samples of a comparator_offset run on commit ce28506 (signoff sim, schematic), with thresholds bisected at the two codes either side of the carry and main's comparator netlist swapped in for the 5-bit row, gave these steps:

| trim | carry | nominal step | carry step over 10 samples | other steps |
|---|---|---|---|---|
| 5-bit (main) | 15 to 16 | 0.38 mV | -0.04 to 0.53 mV | 0.35 to 0.41 mV |
| 6-bit, 32-unit set on DA (commit ce28506) | 31 to 32 | 0.29 mV | -0.04 to 0.89 mV | 0.27 to 0.31 mV |

The kit draws an absolute length mismatch of 2 nm (one sigma) per instance, whatever its width, and at L 0.14u that is over 1% of each unit's gate. In the 6-bit case, replacing the 32-unit device by a nominal one (its own draw kept on a dummy) took seed 9 from -0.04 to 0.07 mV, and lengthening that nominal device by 2 nm raised the step to 0.32 mV, so one sigma of the top device's length alone moves the carry by about 0.25 mV. The share of the threshold-voltage draws was not separated.

Not fixed yet. The sign-and-magnitude trim has no carry at its centre (codes 31 and 32 switch no unit), and its largest carry, 15 to 16 units on one side, moves a 4.48 um device against 6.4 um on main; its spread has not been simulated. Longer units (L 0.28u at W 0.2u keep the gate area) would halve the relative length error, and bits built from several instances would average it further. The search ends within the step above its code in every sample, so an offset that lands in a wide carry step is left with up to that step.

## Comparator common-mode walk stopped at ff_hot
With the sign-and-magnitude trim (commit 2cd4e52), the comparator walk in hold_compare at ff_hot stopped on a too small timestep at a common mode of 0.925 V with +2 mV at the input (node INA, 81.4 ns). The bench still printed its figures, but signoff counted the run as not measured. The same point alone stopped the same way with a 0.2 ns step cap and decided correctly with 0.1 ns, so the walk now caps the step at 0.1 ns (commit daaf9ec); the rerun at ff_hot is measured and gives the same 0.925 V limit.

## Detector levels at the decision moved with the comparator
The sign-and-magnitude trim leaves the trim units off at the centre, so DA and DB carry less capacitance than on main and the comparator decides sooner. hold_compare then reads a smaller decisive step at ff_hot (0.168 mV against 0.329 mV with main's comparator in the same circuits) and a larger level error at the freeze of the all-bits step at ss_cold (0.28 mV against 0.08 mV). The levels of codes 10 and 11 at ff_hot moved by about 0.1 mV each, in opposite directions, which is the size of the strobe and take residues there, so the measured step depends on how the comparator's kickback lines up with the level samples. The decision margin at ff_hot fell from 0.105 to 0.055 and at ss_cold from 1.42 to 1.22 (main's figures from scratch copies of the hold_compare runs on commit 2cd4e52 with main's comparator netlist put back). Saved detector and held levels of the all-bits step at ss_cold (scratch copies of hold_compare, this trim against the first 6-bit one) agree within 2 uV until the first vote ends and the inputs swap at 400 ns; after that the detector output of this trim sits 0.15 to 0.2 mV higher while the held level on B stays the same, so the disturbance reaches the detector without passing through B. The path was not traced. Not fixed yet; the calibration still ends within one code of the S11 minimum at all five corners.

## A later calibration took 41 clocks
A calibration started by a rise of CAL_EN spent one clock in IDLE before its first settle clock, so its longest search took 41 clocks against 40 from reset release, and the detector and comparator were enabled only 75 ns before the first trim strobe (logic bench run on the logic of commit 3fec958: longest_clocks 41, enable_lead_ns 75.0). IDLE now leads straight into the first trim clock, the code-15 precharge moved into the last synchroniser clock, and the detector and comparator are enabled from the first synchroniser stage, 125 ns before the first trim strobe. Note that 125 ns is still less than the 160 to 240 ns that their bias takes to charge from 0 V; this was not simulated on transistors.

## Model loop stalled on the 50 ns grid
The first deck of the logic bench had clock edges that started on multiples of 50 ns. ngspice stopped advancing at the first such edge in the trim (600 ns with 0.1 ns edges, 250 ns with 0.5 ns edges) and printed no error until it was stopped. The model loop's noise source is a trrandom with a 50 ns step, which sets a breakpoint every 50 ns even at zero noise, and a clock corner at the same instant stalled the time step. A scratch copy of the loop with a 47 ns noise step finished the same deck in 0.5 s. The logic bench's clock rises at 10 ns and falls at 35 ns plus multiples of 50 ns, away from that grid, as the model bench's clock does. The loop itself is unchanged.

## Model loop stalled on a time constant that followed its node
The first fitted model stopped the loop's transient within a few nanoseconds with steps of 0.1 ps, while the same loop with the model's default parameters ran a whole search in 0.5 s. The rectifier's time constant switched between its charge and discharge values by comparing the target with the node's own voltage, and it multiplied the node's derivative, so Newton saw a charge whose slope jumped with the node. A blend over 1 mV alone did not help. The blend now scales the rate term, and the charge term has a fixed 10 ns factor, so the search runs again in 0.2 s (model/ampcal.va).

## Comparator trim ended on code 15 at a 70 ns strobe period
To save time, the comparator deck of the model fit was first run with one strobe every 70 ns in one transient (stop, alter, resume), against 100 ns. At tt the trim then ended on code 15 with a threshold of -1.48 mV, where the 100 ns deck ends on code 30 at -0.30 mV, and two Monte Carlo samples at ss_hot read -1.36 and +1.45 mV after trim. The inputs settle through 10 kohm and 1 pF, which leaves 0.5% of a step after 53 ns, so the input lag does not explain it, and the waveforms were not read. The deck is back at 100 ns. The logic itself trims at one strobe per 50 ns clock, so whether the comparator keeps a memory between close strobes is still open.

## Hold residue applied three times over in the model loop
The loop first put each strobe's residue on the held node as a current proportional to the positive derivative of a bridged strobe. A held level then rose by 0.63 mV per strobe against the 0.22 mV that the decision deck measured, and the search never left the start code in any of the 81 spread cases, because the held level outgrew every challenger. The charge now comes from a 1 ns current pulse made by delayed logic, and the held level rises by 0.23 mV per strobe.

## The model's divider fit tilted its detector peak
The first model fitted the detector divider as a ratio of series to shunt capacitance that was linear in the four bits (xd0 to xd4). Against the divider gain that the ac block run reads per code, that fit was 29% low at code 0, 3.2% high at codes 6 and 7 and 2.1% high at code 8, so the modelled gain rose by 2.75% from code 7 to 8 against 3.86% on the transistors (bank_ac.log of `signoff sim signoff/ampcal.toml model --corner tt`). The model's detector level then fell by 2.44 mV from code 7 to 8 at tt, where bench/bank_step.sp reads 0.57 mV. Across the spread its detector peak stayed on code 6 or 7 while the S11 minimum moved. In 8 of the 81 spread cases at tt the peak sat 2 or 3 codes below the S11 minimum, and each of those searches ended on the peak (a run on this branch with the per-bit divider, 11 misses). The model now takes the 16 divider gains of the ac run as a table (dg0 to dg15). With the table the level step from code 7 to 8 is 0.11 mV at tt, the peak lies within one code of the S11 minimum in 79 of the 81 cases, and 4 cases miss (commit a28bb65).

## Spread cases that still miss
Four of the 81 spread cases at tt end 2 codes from their S11 minimum with the divider table (`signoff sim signoff/ampcal.toml model --corner tt` on commit a28bb65). The bench log gives each case's S11 minimum, detector peak and final code, and reruns each miss with no threshold after trim, no pedestals, no strobe residues and no noise, which separates the causes (the same run on commit d6b4fe5):

| case | S11 minimum | detector peak | final | with an ideal decision chain | cause |
|---|---|---|---|---|---|
| 24 (gm-1 cgs+1 pad+0 mim+1) | 5 | 6 | 7 | 6 | decision chain |
| 54 (gm+0 cgs+1 pad+1 mim+1) | 5 | 6 | 7 | 6 | decision chain |
| 26 (gm-1 cgs+1 pad+1 mim+0) | 5 | 7 | 7 | 6 | detector law |
| 52 (gm+0 cgs+1 pad+1 mim-1) | 6 | 8 | 8 | 8 | detector law |

In cases 24 and 54 code 6 is 0.31 mV above the start code 7. That is less than the held level's rise of 0.22 mV per strobe over the two votes, with a threshold of -0.30 mV left after trim and 0.20 mV rms of noise (decision and hold decks at tt), so the step down loses and the search stays on the start code. In cases 26 and 52 the search ends on the model's detector peak, which lies 2 codes above the S11 minimum. In case 26, code 6 is only 0.06 mV below the peak, so a search without errors happens to reach it. These misses stay listed under review_spread_code. The first two belong to the decision chain, the other two to the divider law, which puts the detector peak up to 2 codes above the S11 minimum where the spread makes the match shallow (S11 of -17 to -19 dB at the final code).

A first ideal rerun set a zero threshold at trim code 32, which the loop's own trim leaves on a trim boundary. It then kept up to one trim step (0.27 mV), and the 0.02 mV that the gate kick took from the 0.25 mV step of case 52 decided the vote. The bench's rerun now uses a 1 uV trim step.

## Two comparators in one transient doubled the decision run
The first model fit strobed the trim comparator and a second comparator on the hold cells in one transient. Every time step then solved both comparators, and the run took 18 CPU-seconds against 6.2 and 2.4 for the two apart (scratch decks of a Monte Carlo sample at ss_cold). The comparator and the hold now run in their own decks. The trim deck also strobes every 50 ns as the logic's clock does, where it strobed every 100 ns. Unlike the 70 ns trial above, it ends at tt on the same trim code 30 with a threshold of -0.30 mV as the 100 ns deck, and at ss_cold on the same code 19 for a Monte Carlo sample.

## Divider shunt tried against the spread misses
The detector peak sits 0 or 1 code above the S11 minimum in most spread cases at tt, so a flatter divider law was tried by changing the 10 fF shunt C11 at the follower gate of xschem/detector.sch. Each variant ran `signoff sim signoff/ampcal.toml model ac --corner tt` on a scratch copy of commit 34e6368.

| shunt C11 | detector peak minus S11 minimum over the 81 cases (-1 / 0 / +1 / +2) | spread misses | ac bench at tt, detector peak against the S11 minimum |
|---|---|---|---|
| 12 fF | 0 / 38 / 41 / 2 | 6 | 7 against 7 |
| 10 fF (kept) | 2 / 42 / 35 / 2 | 4 (24, 26, 52, 54) | 7 against 7 |
| 8 fF | 4 / 41 / 35 / 1 | 3 (24, 26, 54) | 7 against 7 |
| 5 fF | 5 / 47 / 29 / 0 | 3 (24, 26, 54) | 6 against 7 |

A smaller shunt moves the detector peak down, as expected, but the shunt is a small part of the gate's capacitance, so 5 fF is needed to bring every case within one code, and it then puts the transistor detector peak one code below the S11 minimum at tt. The three misses left at 8 and 5 fF all have their S11 minimum on code 5. An ideal decision chain ends each of them on code 6, and the real one stays on the start code 7 because the step down is about 0.3 mV against the held level's rise per strobe, the trim residue and the noise. The shunt stays at 10 fF, and the remaining misses wait for the decision chain's repair.

## Strobe residue read while the comparator's tail recovered
The model's hold deck (bench/model/hold.sp) strobed the comparator twice, 25 ns apart with 15 ns high, and read the held levels 4 ns after the second reset. It gave 0.22 mV per strobe at tt, and the model loop added that at every strobe, so a held level gained 0.44 mV on a fresh challenger over two votes. The saved waveforms (HA, HB, the comparator's input gates GA and GB, its tail) of a copy at tt show the cause: during evaluation the floating input gates follow the tail up to about 765 mV, and when the input switches close after the reset the tail is still about 90 mV high, so the held level jumps by 0.7 mV and then falls back with the tail, with a time constant of about 7 ns. Within 50 ns it is back within 0.02 mV, and after 250 ns within 0.003 mV of where it started. The deck now strobes as the logic does (25 ns high, one per 50 ns clock) and reads the levels 50 ns after the second strobe rises, where a third strobe would decide: 0.008 and 0.011 mV per strobe at tt (`signoff sim signoff/ampcal.toml model --corner tt`). Spread cases 24 and 54, which missed on the decision chain, now end within one code.

## Model gain slope from averaged bank parts and one detector conductance
With the residue fixed, the model's detector peak still sat 0.44 code above its S11 minimum at tt, where the transistors' peak (the rectifier input's amplitude in the ac bench) sits on it, and the model's gain fell 4.55 dB from code 0 to 15 against 5.15 dB on the transistors. A nodal solution of the measured block admittances in Python gave the transistors' slope, so the error was in the model's form, not in the blocks. Two parts that follow the code were held fixed: the bank's parts to ground (97 to 22 fF at the gate end, 104 to 243 fF at the source end over the codes) were folded into the core as their mean, and the detector's input conductance (154 to 515 uS) was its floor alone, which left the output tank more lightly loaded at high codes. Both are now fitted per bit. The model's gain now agrees with the transistor path within 0.27 dB at every code and corner (0.78 dB before), and its search ends on 7, 5, 5, 9 and 9 at tt, ss_cold, ss_hot, ff_cold and ff_hot (model bench at each corner). The spread cases then miss in 3 of 81, each on a detector peak 2 codes from its S11 minimum (doc/attempts/review_spread_code_2.md).

## Detector tail after a code change
The review of the drawn core found the held level still 0.53 mV short 75 ns after a code change at ff_hot, a tail near 72 ns (W3). Scratch decks outside CI, on the netlists of the model bench runs at tt and ff_hot on commit d43c645 (detector and both hold branches tracking, no comparator, 20 ps maximum step, levels averaged over five tone periods), read these errors against the settled level:

| run | step | error 75 ns after | 100 ns | 150 ns |
|---|---|---|---|---|
| tt, code 7 to 8 at a fixed tone | 7.71 mV | 0.57 mV | 0.27 mV | 0.08 mV |
| ff_hot, code 7 to 8 at a fixed tone | 7.99 mV | 0.24 mV | 0.09 mV | 0.02 mV |
| tt, tone 1% up at code 7 | 1.98 mV | 0.02 mV | -0.02 mV | -0.02 mV |
| ff_hot, tone 1% up at code 9 | 2.17 mV | -0.08 mV | -0.07 mV | -0.03 mV |

The follower settles a tone step in 13 to 20 ns at tt, so the tail comes with the code change. The follower gate's DC (G through a 5 ns RC) dips 0.5 mV when the divider switches and recovers with a time constant near 40 ns, and its bias VB dips 1.7 mV with it: G is fed through R3 from VB, whose diode and 48 um rppd make it a high impedance. A 2 pF MIM added on VB leaves G with a 0.15 mV part that then takes about 150 ns, and the error at 75 ns falls only from 0.57 to 0.52 mV at tt. The follower's source is 0.36 mV short at 75 ns, more than G's 0.15 mV, so a part of the tail is not explained yet. Candidates: the divider switches' charge on G (dummy switches on each unit) and a bias for G that does not hang on VB.

Saving G, VB, Y and the divider's X nodes through 4 ns averaging filters in scratch copies of those decks showed the cause (build/runs/w3/base_tt and base_ff, detector schematic on commit eb987cd, both branches tracking, trapezoidal rule at 20 ps). An off unit's X node does not rest at IN's DC level. On the positive peaks of IN its switch conducts a little, and against the keeper X settles 29 mV above IN at tt and 120 mV above at ff_hot. A code change therefore moves the DC level of every unit that switches, by about -40 mV for the eight units of bit 3 and +26 to +34 mV for the seven units that open at 7 to 8, and the net charge lands on G. The X nodes settle within 15 ns, but G, the quiet capacitor C1 (its bottom plate held at 0 V by R8) and VB share the charge and can drain it only through the replica, M5 and the 25 kohm R9, about 33 kohm in all. That is the 40 to 60 ns tail. Dummy switches would not remove it, since the X levels differ in the settled states, and keepers strong enough to hold X within a few mV would load the off units at 2.44 GHz and bend the divider's law.

VB was made low impedance instead. M2 first fed the replica with six times the reference current (24 uA), with M5 six times as wide and R9 a sixth as long, so VM and the quiet level stayed near 0.1 V and 0.15 V. In the same scratch decks (build/runs/w3/B_tt and B_ff, commit a6d8b05) G was then 0.02 mV from its settled level 75 ns after the step at tt, against 0.16 mV before, and settled at ff_hot. What is left there is the detector's own settling, the follower's conductance near cut-off (about 4 kohm at 9 uA) against the ripple ladder and the hold capacitors. With both branches tracking (3 pF) its time constant is near 22 ns, so the 7.7 mV step of these decks still leaves 0.48 mV on DET at tt and 0.29 mV at ff_hot. That part scales with the step, and near the peak neighbouring codes differ by only about 1 mV.

hold_compare's take error is the held level after both strobes against DET at the end of the step, so it also holds the hold pedestal and the strobes' disturbance. A copy of the bench's decision transient at tt prints these apart (build/runs/w3/hc, schematic detector). DET at the freeze stood 0.54, -0.27, -0.43 and -0.12 mV from DET 73 ns later in the four steps with the old bias (hc_old) and 0.12, -0.08, -0.09 and 0.00 mV with the six-fold replica (hc_new). HB carries a 0.24 mV pedestal at every step and moves by 0.02 to 0.13 mV during the strobes. With VB held by an ideal source the detector's part fell to 0.04 mV (hc_vbideal), so VB still mattered, and a twelve-fold replica gave 0.07, -0.05, -0.05 and 0.01 mV (hc_r12). That is the design (commit d23e5b5): 48 uA in the replica, M5 84 um in 48 fingers and R9 4.03 um (2.1 kohm). Two tries in the same copy were rejected. Cutting R8 from 10 to 3 kohm, to drain C1 faster, moved the detector's part by at most 0.012 mV (hc_r8), and a 1 pF C10 raised it to 0.13 mV (hc_c10).

With the twelve-fold replica hold_compare at 20 ps reads a take error of 0.40 mV at tt and 0.37 mV at ff_hot against 0.83 and 0.84 mV before, decisive steps of 1.23 and 0.90 mV, and a decision margin of 0.74 and 0.46 against 0.37 and 0.26 (runs build/runs/w3x_hc_tt and w3x_hc_ff_hot, schematic detector). In the scratch copy at ff_hot the detector's part is 0.05, -0.03, -0.03 and -0.01 mV (hc_r12_ffh), so at both corners it is within a tenth of the decisive step. The rest is the 0.24 mV hold pedestal and the held level's movement during the strobes, which the bench's figure also holds.

## Follower current followed the supply
The bias of the detector took its reference from a PMOS diode at VDD over 296 kohm of rppd, so the reference current was (VDD - Vsg) / R and the follower ran at about 6.4, 9.5 and 13.2 uA at ss_cold, tt and ff_hot against the 9 uA of its comments (design review, W4). The reference is now the Vgs of M15 across R1 and R2 (114 kohm), held by a loop of M14 and M16 with a start-up (M18, M19, M23), and M11, M12 and M21 scale its 4 uA to 9 uA. M15 is 1 um by 2 um, so its Vgs at 4 uA moves little with temperature (0.466 V at ss_cold and 0.465 V at ss_hot), and the resistor's corner spread goes in the same direction as the threshold's. A first cut with M15 4 um by 1 um and 52 kohm ran from 20% below to 15% above its tt current over the corners, because its Vgs falls by about 0.6 mV/K, and with 1 um by 4 um M16's gate rose to within 20 mV of VDD at ss_cold (scratch operating points from build/runs/w3/refgen.py). The detector bench now prints the follower's own current (follower_ua), 8.0, 8.9 and 9.4 uA at ss_cold, tt and ff_hot (runs build/runs/w3x_det_CORNER, schematic detector on commit d23e5b5).

## Held levels pulled together by the comparator's inputs
hold_compare's carried residue (the incumbent A's drift from its freeze to its last strobe) is 0.44 mV at tt and 0.36 mV at ff_hot (trap, 20 ps, doc/step_checks.md). A scratch copy of the model's hold deck at tt without the tone (the netlists of a model bench run at tt on commit d43c645, A frozen at 250 mV, B tracking 1 mV below it, then eight strobes 50 ns apart with the swap toggling between votes, levels read 5 ns into each strobe) shows two causes:

| case | A minus B at the first strobe | after seven more strobes | A's move while B tracked |
|---|---|---|---|
| B 1 mV below A | 1.022 mV | 0.422 mV | -0.021 mV |
| B 1 mV above A | -0.918 mV | -0.380 mV | +0.021 mV |
| B at A's level | 0.051 mV | 0.021 mV | |

Each swap hands the comparator's input gates (about 0.14 pF each) from one hold capacitor to the other, so A and B move towards each other by about 12% of their difference per strobe. A held incumbent therefore drifts towards every challenger it meets. The held A also follows B by about 2% while B tracks, through the input pair's gate capacitances and their common tail. The permanent residue of a strobe itself is 0.003 mV. Candidates: hold capacitors several times larger (which slows the take), a smaller input pair (more noise and offset), or a buffer between the holds and the comparator. Nothing is changed yet.

## Strobe loop ended on a failed measure
The first calibration bench that printed the levels at every strobe left its loop at the first strobe rise that the measure could not find. signoff rejects a run in which any measure fails, so both runs at a 10 ps step on commit 2080bd5 (build/runs/w1_cal_tt_trap10p and build/runs/w1_cal_ffhot_trap10p) reported no figure, although their logs print every one. The bench now counts the strobe rises in the saved vector before it reads them.

## Calibration at a 5 ps maximum step
With a 5 ps maximum step, the calibration bench stopped at 1.1014 us with "Timestep too small" on the branch of vddb, the bench supply of the clock source and the reset buffer: under the trapezoidal rule at tt and ff_hot (build/runs/w1_cal_tt_trap5p and build/runs/w1_cal_ffhot_trap5p, commit 76dbb06), and under gear at tt (build/runs/w1_cal_tt_gear5p, a copy of that deck without its `.option method=trap` under build/w1_gear/). That is 1.4 ns after the second clock edge past reset release, where the synchronised reset lets the logic drive its outputs through the bridges for the first time. The runs at 20 and 10 ps pass the same edge. Since gear stops at the same instant, the integration rule is not the cause, and the cause was not found. The bench runs trap at 10 ps, and the halving of that step is not checked (doc/step_checks.md).
