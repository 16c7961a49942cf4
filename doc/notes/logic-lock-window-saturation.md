# Sequencer: saturated words inside a lock window of 20

## What failed

LOCK.window accepts 0 to 20, and a saturated TDC word decodes to ±20, so with a window of 20 every saturated word counted as within the window. In `standby_tb` a wake-up with the window at 20, `lock_count` 64 and the restart 150 ps late asserted lock before 64 words in a row had been in the TDC's range, on the RTL of a560994. The design review (R44) gives the case of a wake-up whose restart lands 150 ps out and locks with the TDC never in range.

## Cause

The lock rule compared the word's magnitude with `lock_window` and did not look at the saturated flag.

## Fix

A saturated word never counts as within the window, whatever LOCK.window holds (`in_window` in `rtl/lovat_seq.sv`). The same run of words also starts the calibration, so a calibration no longer starts on saturated words either.

The `standby_tb` case uses the smallest Kp (mantissa 1, shift 0), which keeps the phase out of range for about 70 words after the restart, and a count of 64, so that the rule is tested after the slew and the acquisition gear have ended (the note "Sequencer: lock asserted during the slew and the acquisition gear"). On the RTL of 5724f82 lock came 398 cycles after the wake-up, after 64 words in range. With the lock rule of R42 kept and this fix taken out of a copy, the same case locked after 332 cycles with fewer than 64 words in range and the check failed, so it tests this rule on its own.
