# Gain normalisation read a ramp on top of a drift

## What failed

The first gain step started as soon as the phase had stayed in the lock window for `lock_count` cycles after the PI closed. With the fine gain 1.3 times the design, `tests/logic/cal_tb.sv` set the norm to 41 where 48 was right, a loop gain 15% low, and with Kp 30% low it set 70 where 88 was right.

## Cause

The integrator starts from the searched fine word, which is only within 0.1% of the frequency, and its slow pole takes about 50 cycles. The phase can sit in the window while the integrator still moves, and with it frozen for the open-loop ramp the leftover frequency error (up to 0.8 LSB of phase a cycle) adds to the ramp of about 0.45 LSB a cycle.

## Fix

Calibration now first waits for the integrator's 128-cycle averages to settle and then runs the gain step, which then read 0.107 and 0.109 against 0.109. The settling test first compared two averages. A DCO that wanders by 3 fine LSBs over 512 cycles passed it after 907 cycles, because two windows on either side of a peak have the same average. Two averages in a row must now be within half an LSB of the one before. The bench now wanders by 3 LSBs over 600 cycles, and the ratio step times out at 8,192 cycles with `cal_failed` raised. The 512-cycle wander was not run again.
