# Ratio calibration: a first step into the integrator's rail

## What failed

On the blocks bench's ff file at the codes for 4.0 GHz in band 0 (tap 7, 43.0 fine LSBs a tap up and 43.1 down), a re-entry at the PI alone with the integrator at 88 stored ratios of 39.38 up and 38.44 down, about 10% low. The logic bench's case `calibration_from_reentry_near_top` on the RTL of a560994 gave these figures. The design review (R41) found the same at an integrator of 90, with both ratios 12% low and the next handover preloading 5 to 10 LSBs short.

## Cause

The ratio step always stepped the tap up first unless the tap was 127. The preload then asked the integrator for 88 plus the ratio in use (43), beyond 127, and the integrator clamped at 127.94. The loop could not reach the new frequency, but the clamped integrator read the same average every window, so the settling rule took it for settled and the clipped move was stored as the ratio.

## Fix

The first step now goes up when the settled integrator reads below 64 and down when it reads 64 or more, so the preload moves the integrator towards mid-range. Tap 0 always steps up and tap 127 always down. Each averaging window also records whether the integer word touched 0 or 127, and a reading from such a window fails the calibration with `cal_failed`. After a clipped second reading the tap still steps back before the calibration ends.

On the RTL of 5724f82 the case near the top stores 43.38 up and 42.38 down, and the case near the bottom (integrator at 39, where the old order was already safe) 43.25 and 42.69.

## Side effect on the round-value ramp

The direction now depends on where the search left the integrator, so some starts measure the tap below the one in use instead of the one above. In the logic bench's `temperature_ramp_handovers` (round values, cold lock at -40 °C with the integrator at 75) the calibration now steps down and reads 48.06 up and 50.88 down on taps 50 and 51, against 44.38 and 47.19 on taps 51 and 52 before. The ramp's first handover steps up from tap 51 with that cold up ratio, which is larger than the ring's by then (the ratio tracked after the step was 36.75), and its preload is now 11 LSBs off instead of 8. The largest phase error of the ramp rose from 36.46 to 48.98 ps, within the bench's 60 ps, and the later handovers carry the tracked ratio as before.

The measured ramp moves too where the search leaves the integrator at 64 or above, by a few picoseconds either way. Each row below is `.venv/bin/python -m model.ramp --corner C --vdd V` on 5724f82, against the model alone on the same three measured files (`--params`) with the RTL of a560994. The calibrated ratios here and above were read with a display added to the model's ramp task, in a copy of a560994 and in one with only the new calibration, whose phase errors matched the 5724f82 runs exactly. The ramps at 0.665 V at tt and ff, whose cold fine words were 54 and 60 in the runs of the note "Temperature ramp on measured block files", keep the old order, and `.venv/bin/python -m model.ramp --corner C --vdd 0.665` on 5724f82 gave exactly the figures of CI's run of a560994: 51.67 ps and 0.1970% at tt (351.0 CPU-s), 55.34 ps and 0.2481% at ff (377.6 CPU-s), with no slip.

| corner | vdd (V) | cold fine word | ratios calibrated, a560994 / 5724f82 (up, down) | phase_err_ps, a560994 / 5724f82 | cpu_s |
|---|---|---|---|---|---|
| tt | 0.735 | 64 | 27.00, 27.06 / 27.56, 27.56 | 9.53 / 11.66 | 349.9 |
| ss | 0.735 | 68 | 25.94, 25.94 / 26.44, 26.44 | 15.40 / 15.08 | 314.2 |
| ss | 0.665 | 68 | 24.25, 24.25 / 24.56, 24.56 | 14.89 / 15.19 | 310.2 |
| ff | 0.735 | 69 | 26.38, 26.25 / 26.81, 26.69 | 12.60 / 15.09 | 396.9 |

No run slipped, and every one stays well inside the ramp row's 60 ps.
