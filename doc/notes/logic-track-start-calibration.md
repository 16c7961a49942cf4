# Track start: the calibration's tap step with the reset ratio

## What failed

The first track start asserted lock at the first run within the lock window and then calibrated the ratio alone, with lock held, so that lock came within about 200 ns of the restart. On the logic bench's ff case (`track_start_handovers_ff`, the blocks bench's ff file) the calibration's first tap step took the phase to -178 ps while lock was asserted, against 60 ps.

## Cause

The ratio step steps the tap with the ratio in use as the preload, and in a track start that is the reset value, 34 fine LSBs a tap, the ring's figure at the 4.0 GHz point of band 0 at tt. The blocks bench's ff file puts 4.0 GHz at band 2, tap 35, where the ring's ratio is 50 fine LSBs a tap (39 at tt's band 1, tap 70 and 33 at ss's band 0, tap 109). A preload 16 LSBs short is 0.36% of frequency, 14 ps of phase a cycle, and three cycles of delay pass before the PI answers, so no gain can hold such a step within 60 ps.

## Fix

Track start now calibrates as cold start does. The calibration, with the gain step when `norm_en` is set, runs at the first run within the lock window, and lock is asserted at the next run after it. The phase is within 20 ps 4 to 72 ns after the restart on round values, and lock comes about 8.2 µs after it. On the three corner files the largest excursions before lock were these, read from each case's record in `.venv/bin/python -m model.logic_bench` at a0a0171:

| corner | gain step (ps) | ratio step with the reset ratio (ps) | in lock, through the handovers (ps) |
|---|---|---|---|
| tt | 104.2 | -36.6 | 10.26 |
| ss | 146.3 | within 25 | 7.29 |
| ff | 81.6 | -186.2 | 15.89 |

The gain step's sweep of ±16 TDC LSBs is its own method and was not changed. A track start from codes kept from an earlier lock can avoid the ratio step's excursion when software writes the tracked ratios to HANDOVER with the codes. That path has no bench yet.
