# TDC odd and even taps sample at different times

Fixed. Every code now appears, and the code widths stay within 0.21 steps of their mean at tt, ss and ff (table below).

## What was seen

Every sampled word inside the range had a one-deep bubble at the edge of the thermometer, and the count moved in pairs. The even taps (falling D at the flop) read as passed further along the line than the odd taps (rising D). With the kit cells' extracted netlists, the first bench found the even grid three stages ahead of the odd one and every count inside the range even, twelve of twelve over three corners (`build/runs/tdc/tdc-tt-opform`, `tdc-ff`, `tdc-ss`, the bench before the power-up form).

With the kit cells as schematics, a sweep at 2 ps spacing (`tb/tdc_sweep.sp` with both clock names pointed at the single `sample` net, run on the netlist before the fix) found the even taps sampling 1.3 line steps after the odd ones at every corner (in steps of the line's mean over those runs). The codes then came in alternate narrow and wide widths rather than strict pairs:

| corner | narrowest code (ps) | widest code (ps) | even taps later by (steps) | run |
|---|---|---|---|---|
| tt | 1.35 | 7.03 | 1.31 | `build/runs/tdc/base-sweep-tt-1p` |
| ss | 2.00 | 9.40 | 1.35 | `build/runs/tdc/base-sweep-ss-1p` |
| ff | 1.08 | 5.38 | 1.32 | `build/runs/tdc/base-sweep-ff-1p` |

A code is fine only when the even taps sample an even number of line steps away from the odd ones. An odd number lays every even threshold on an odd one, so the count moves in pairs.

## Cause

The kit flop (DFFHQNx1) gates the n side of its input stage with the first clock inverter and the p side with the second, so it closes its input for a rising D one inverter delay before it closes it for a falling D. The clock edge at the flop pins is slow (about 34 ps from 10% to 90% at tt), which we expect stretches that difference. In steps of the line, it hardly moves over the corners (1.31 to 1.35).

## Fix

The ref clock buffer is split into two halves of the same size, one for the 20 even flops and one for the 20 odd flops. The even half's first stage carries a trim load (a 5-fin gate on each side and 0.3 fF of wire capacitance), which delays the even clock by 5.6 ps at tt. The div_clk buffer has the same two halves with the same trim, so the two clock buffers stay identical (R5).

The trim was set by the sweep, not by calculation. Delaying the even clock also moved the even flops' own sampling point away from their clock pin, by about 10 ps at tt, so the trim that interleaves the taps puts the even taps four line steps later than the odd ones rather than two (`sampling_skew_steps` in the sweep). We have not found why the flop's sampling point moves more than its clock. A 4-fin trim left 4.3 and 6.0 ps codes alternating at tt (`build/runs/tdc/sweep-a-tt`, 17 offsets). With 5 fins the same sweep gave 5.14 and 5.19 ps (`build/runs/tdc/sweep-c5-tt`), and the final sweep of 25 offsets, whose tighter brackets place the thresholds better, gives 4.6 and 5.7 ps. Gate and wire capacitance are mixed so that the skew follows the line step over the corners. On the even first stage, a gate trim alone grew 1.23 times from tt to ss and a wire trim alone 1.63 times (`build/runs/tdc/trial-r4-tt` and `trial-r4-ss`), against 1.37 for the step. The mix grows 1.39 times (5.6 ps at tt, 7.8 at ss and 4.2 at ff).

The word keeps its one-deep bubble, so the logic must still count the passed bits rather than search for the first zero.

## Result

Command: `.venv/bin/python -m sim.deck tb/tdc_sweep.sp --corner CORNER --out build/runs/tdc/sweep-25-CORNER --minutes 40`. The sweep runs 25 offsets from -24 to 24 ps at 2 ps spacing, at least five line steps at every corner. Each code width is the distance between two neighbouring tap thresholds, each threshold placed from the edge times of its own run (see the sweep's comments), and the widths are given in steps of the mean code width.

| corner | narrowest code (ps) | widest code (ps) | mean code width (ps) | DNL (steps) | even taps later by (steps) | run |
|---|---|---|---|---|---|---|
| tt | 4.62 | 5.69 | 5.17 | -0.10 to +0.10 | 3.90 | `build/runs/tdc/sweep-25-tt` |
| ss | 6.90 | 7.28 | 7.06 | -0.02 to +0.03 | 4.06 | `build/runs/tdc/sweep-25-ss` |
| ff | 3.20 | 4.67 | 3.87 | -0.17 to +0.21 | 3.89 | `build/runs/tdc/sweep-25-ff` |

The effective step (the widest code) is 7.28 ps at ss against the 8 ps limit, down from 9.40 ps before the fix. The even-tap thresholds were bracketed to 0.17, 0.09 and 0.07 ps and the odd ones to 0.16, 0.81 and 0.60 ps (half widths at tt, ss and ff), so the widths hold to about a picosecond at worst.
