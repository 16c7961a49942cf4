# Sequencer: lock asserted during the slew and the acquisition gear

## What failed

A wake-up from standby at the PI alone asserted lock while the slew after its divider restart and the acquisition gear were still running. `standby_tb` counted 49 cycles with lock high and the slew or the gear still counting, and the model's new check failed in the logic bench's `standby_temperature_step`, both on the RTL of a560994. The design review (R42) gives the wake-up's lock at cycle 47 of the 64, with Kp x 2 and Ki x 8 at 2.8 to 3.3 dB and 19 to 24 MHz on the normalised loop, and the loss rules masked until the slew ends.

## Cause

Lock rose at the first run of `lock_count` words within `lock_window` with no calibration pending. Every start and every re-entry after a loss calibrates first, and the calibration ends the gear, so lock always came long after both. A wake-up at the PI alone keeps its ratios and norm and runs no calibration, so nothing held lock back.

## Fix

Lock now also waits until the slew count is 0 and the acquisition gear has ended (`acquiring` in `rtl/lovat_seq.sv`). The handover's gear is left out on purpose: it runs in lock after every handover step with its own gains (Kp x 2 and Ki x 4), whose bandwidth is above the bandwidth row and stays open as `handover-gear-bandwidth` (R37).

In the logic bench's standby case the relock after the wake-up went from 1.312 to 1.348 µs, and in `standby_tb` the 0.3% step relocked after 332 cycles instead of 314. The model checks the rule in every logic-bench case and `standby_tb` over its whole run.
