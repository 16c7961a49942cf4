# Handover ratio tracking

## What failed

In the first run of `tests/logic/handover_tb.sv` the ratios never moved, and the up ramp took 95 tap steps for a drift of about seven taps.

## Cause

Tracking ran only while lock was asserted. A handover with a ratio 30% off gives about 40 ps of phase error, more than twice the 15 ps lock window, so lock fell at every step, and every measurement was dropped before its 256 cycles were up. The 95 steps came from the presets: a down ratio of 68 against an inner window of 32 to 95 put the integrator below the window after each step down, and the next step went straight back up.

## Fix

Tracking now runs from the first lock of a TRACK stay until it ends, whatever the lock flag does. With the ratios 38 and 66 against about 53 fine LSBs a tap, and an inner window of 24 to 103, tracking brought them to 51 and 55 over seven steps each way, and the phase error after the fourth step was within 10 ps. The inner window must be wider than the larger ratio with margin, which the register block can check on a write.
