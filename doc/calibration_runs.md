# Calibration records outside CI

These runs use the calibration bench (bench/calibration.sp) with one parameter changed, on the schematic at tt. Each was run once with `signoff sim` on a copy of the deck under build/ that is not committed. CI runs the bench itself, with the tone at -25 dBm, at every corner.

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
