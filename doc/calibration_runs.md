# Calibration records outside CI

These runs use the calibration bench (bench/calibration.sp) at tt with the parameters named below changed. Each was run with `signoff sim` on copies of the deck and of signoff/ampcal.toml under build/, which are not committed, for example `signoff sim build/ampcal_tone_off.toml calibration --corner tt -j 1 --out /work/runs/r6_tone_off`. CI runs the bench itself at every corner, with the tone at -16 dBm and no blocker.

## Tone off, weak tone and blocker (R6), commit 6c77b51

The circuits are those of commit 879b958: lna_core, bias and cap_bank as extracted by Magic (capacitance only, parallel fingers merged), the detector, sample_hold and comparator from their schematics. The S11 minimum is code 7 (-26.3 dB). The blocker is the bench's 2.2 GHz source (`blocker_on=1`), given as available power at the port like the tone and added to the -16 dBm tone. With the blocker on, the bench reads the test-tone gain at the tone frequency alone; otherwise it takes it from the RMS output.

| case | changed | run folder | code | CAL_OK | clocks | S11 at the final code | test-tone gain |
|---|---|---|---|---|---|---|---|
| tone off | `tone_on=0` | /work/runs/r6_tone_off | 7 | 0 | 12.0 | -26.3 dB | (no tone) |
| tone at -45 dBm | `tone_dbm=-45` | /work/runs/r6_tone_45 | 7 | 0 | 12.0 | -26.3 dB | 17.8 dB |
| -20 dBm blocker | `blocker_on=1` | /work/runs/r6_blocker_20 | 6 | 1 | 24.0 | -24.6 dB | 17.9 dB |
| -40 dBm blocker | `blocker_on=1 blocker_dbm=-40` | /work/runs/r6_blocker_40 | 6 | 1 | 24.0 | -24.6 dB | 18.1 dB |

Without a tone or with the weak tone, the tone check fails, and the logic applies the stored code 7 and raises DONE with CAL_OK low. Both blocker runs end exactly like the committed bench without a blocker (`signoff sim signoff/ampcal.toml calibration --corner tt -j 1 --out /work/runs/r6_ci_tt`: code 6, one below the S11 minimum, after 24.0 clocks, S11 -24.6 dB, 18.1 dB). That run printed every figure digit for digit as the bench of commit 879b958 did on the same netlists (/work/runs/m_cal_tt), so the blocker source leaves the CI run unchanged while it is off. The -20 dBm blocker takes 0.2 dB of test-tone gain against the -40 dBm run.

### Beat on the held levels

The -20 dBm run printed a held level 2.85 mV below the detector level read 1 ns before the take (take_error_mv), against +0.12 mV at -40 dBm. It was therefore run again by hand from its run.sp with the detector, held and code nodes written (/work/runs/r6_blocker_20_nodes, the same figures), and the -40 dBm copy of the deck writes the same nodes (nodes.raw in its run folder). The tone and the blocker beat at 240.3 MHz. The peak detector follows their envelope, and its output poles leave part of the beat on the branch of the sample-and-hold that is tracking. At the LNA output the blocker is 0.53 of the tone at -20 dBm and 0.05 at -40 dBm.

| level frozen (time) | beat at -20 dBm (mV) | beat at -40 dBm (mV) |
|---|---|---|
| code 7, start level (1426.5 ns) | 0.67 | 0.11 |
| code 7, held again after the tone check (1726.5 ns) | 0.62 | 0.09 |
| code 8 (1826.5 ns) | 1.00 | 0.16 |
| code 6 (1976.5 ns) | 1.04 | 0.18 |
| code 5 (2126.5 ns) | 1.05 | 0.19 |

Each figure is the amplitude of the 240.3 MHz component on the tracking branch over the three beat periods before the freeze. In this deck the beat is 12.015 times the 20 MHz clock, and every freeze falls on the 50 ns grid, so the beat phase moves by only 0.015 cycles per clock. The freezes of a run fall between 0.49 and 0.70 of a beat cycle, so every held level carries nearly the same error, and the error cancels in the comparison. On silicon the blocker is not tied to the clock, and two compared levels can be frozen at opposite beat phases. They then differ by the sum of their amplitudes: up to 2.1 mV at -20 dBm, about twice the decisive step at tt (1.10 mV, hold_compare in the CI run on commit d823c9f), and up to 0.37 mV at -40 dBm, about one trim step (0.36 mV). The -20 dBm run therefore does not show that calibration tolerates a -20 dBm blocker. The blocker was not run at -30 dBm, at the other corners, or at a frequency whose beat is off the clock grid.

# Earlier records, commits 87a5bfb and d49415d

These runs were made on the schematic, on circuits and logic that have changed since.

## Tone off and tone at -45 dBm (R6), commit 87a5bfb

With the quiet node of the detector held at 0 V, both runs end as R6 asks: the tone check fails, the logic applies the stored code 7 and raises DONE with CAL_OK low.

| case | code | CAL_OK | clocks | S11 at the final code | test-tone gain |
|---|---|---|---|---|---|
| tone off | 7 | 0 | 13.0 | -26.5 dB | (no tone) |
| tone at -45 dBm | 7 | 0 | 13.0 | -26.5 dB | 20.5 dB |

Commit 457d13a (and d49415d, the same circuit and logic) changed the logic after a passed tone check only (the start level is held again) and the bank's start-up (code 15 until the first settle clock); these two cases were not rerun on it.

## Tone phase shifted by 90 degrees (R3), commit d49415d

With `tone_phase=90` the run ends exactly as the CI run with phase 0: code 7, the S11 minimum, after 21.0 clocks, CAL_OK high, S11 -26.5 dB, test-tone gain 20.5 dB. The tone phase does not change the outcome, as R3 requires.

# Earlier records, commit 3582d89

These runs failed; the causes are in doc/failures.md (quiet switch, tone check).

## Tone off (R6), commit 3582d89

With `tone_on=0` the tone check should fail and the logic should apply the stored code 7 with CAL_OK low. It did not. The run ended with DONE high, CAL_OK high and code 11 after 28.0 clocks, S11 -12.1 dB at code 11.

| take | held minus settled level |
|---|---|
| 1 | -6.15 mV |
| 2 | -0.44 mV |
| 3 | +0.89 mV |
| 4 | +1.22 mV |

The quiet switch pulls the detector level down by more than the 4-step trim margin (about 0.9 mV), so the start level wins the tone check without a tone. The level then recovers for several hundred ns after QUIET is released, so each later code is frozen at a higher level and wins. This is the failure R6 describes; it was fixed in commit 87a5bfb (above).

## Tone at -45 dBm (R6), commit 3582d89

With `tone_dbm=-45` the tone check should fail, because the detector change is then about 1% of the change at -25 dBm. It passed, and the run ended exactly like the tone-off run: DONE after 28.0 clocks, CAL_OK high, code 11, S11 -12.1 dB, held minus settled level -6.18 mV at the first take. The weak tone makes no difference to the outcome, which confirms that the climb comes from the detector's recovery and not from the tone. It was fixed with the tone-off case.

## Tone phase shifted by 90 degrees (R3), commit 3582d89

With `tone_phase=90` the run ended exactly as the CI run at tt with phase 0: code 10 after 25.0 clocks, CAL_OK high, S11 -14.0 dB, test-tone gain 19.3 dB, held minus settled level -8.53 mV at the first take (against -8.50 mV). The tone phase does not change the outcome, as R3 requires. Both runs end three codes from the S11 minimum, for the reason given in the failure log.

## Calibration started by a rise of CAL_EN, ss_cold, commit 2fcefca

The bench's `cal_en_delay` parameter holds CAL_EN low at reset release and raises it through a kit buffer that long after, and the bench then counts the clocks from that rise. The logic is the one that leaves IDLE straight into the first trim clock and enables the detector and comparator from the first synchroniser stage, 125 ns before the first trim strobe. The core cells are extracted, the other cells schematic. You can repeat the run from a clone with:

    make all
    signoff sim signoff/ampcal.toml calibration --corner ss_cold --at cal_en_delay=300n -j 1 --out build/runs/cal_en_rise_ss_cold

| start | code | S11 minimum | code error | CAL_OK | clocks | S11 at the final code | test-tone gain | take error |
|---|---|---|---|---|---|---|---|---|
| CAL_EN rise 300 ns after reset release | 6 | 5 | 1 | 1 | 24.0 | -17.8 dB | 16.4 dB | -0.02 mV |

The run ends as the CI run at ss_cold does from reset release (code 6 after 24.0 clocks, S11 -17.8 dB). The trim therefore came to a usable code although the comparator's bias starts from 0 V only 125 ns before the first trim strobe; the trim code itself and the bias at that strobe were not read.
