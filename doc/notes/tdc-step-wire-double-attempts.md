# TDC step with doubled wire loads

## Status

The 6-fin line of attempt 3 (commit 56856f3) meets the step at ss with doubled wire loads and the early range at ff on the TDC's own benches, but `ip/tdc.sp` still holds the 4-fin line. The 6-fin line has not run through the blocks, loop and ramp benches, its widest code at ss with doubled loads sits at 7.999 ps against 8, and the planted fault on the TDC's reference stages (tests/faults) no longer applies to it and must be aimed again. The row stays open until those are done.

## What failed

With every wire load doubled (`--wire wire_double`) the 4-fin line gave a step of 8.28 ps at ss, against the 8 ps limit, while its early range at ff with nominal loads was 78.6 ps against 75. A 4-fin line can't meet both, because the two figures move together. The step at ss with doubled wires was 2.07 times the step at ff with nominal ones, and the two limits allow at most 8 / 3.83 = 2.09 (the early range is about 19.6 steps, so 75 ps needs 3.83 ps at ff).

## Cause

The wire load is the part of a line node that spreads most over the corners. It scales by 1.2 at ss and 0.8 at ff on top of the devices' own spread, so doubling it added 1.04 ps to the step at ss and about 0.34 ps at ff (from the early range, 85.2 against 78.6 ps). Gate load spreads least (a trim fin adds 0.22 ps at ss and 0.15 ps at ff on the 4-fin line). With 4-fin stages the doubled wire made up about a quarter of the step at ss.

## Fix

The line and reference stages are now 6 fins a side. Stage drive and self-load grow together, while the wire and the flop's D input stay the same, so the wire becomes a smaller share of the node. The step is brought back into its window with gate load, an 8-fin trim gate on every node in place of the 1-fin one. The even half's clock-pin dummy of the div_clk buffer drops from 34 to 32 fingers for the larger line input. The ratio of the ss step with doubled wires to the ff step with nominal ones falls from 2.07 to 1.88.

## Attempts

The first three trials ran a scratch copy of `tb/tdc.sp` that keeps only the earliest offset (-160 ps), which gives the step and both ranges, with the straight-line fit taken out. The netlist was a copy of `ip/tdc.sp` at commit ced084a with the line and reference stage fins, the trim fins and the even dummy's fingers replaced, written and run by an uncommitted script (`build/scratch/trial.py`, which in its last form takes NAME CORNER WIRE LINE TRIM DUMMY EVEN DECK). The same script with 4, 1 and 34 gave 8.279 ps at ss with doubled wires (13.4 CPU-s), the figure of the committed line.

| attempt | line / trim fins, even dummy fingers | ss, doubled wires: step (ps) | ff, nominal: step, early range (ps) | CPU-s (ss, ff) | result |
|---|---|---|---|---|---|
| 1 | 6 / 6, 32 | 7.344 | 3.860, 75.54 | 12.5, 16.1 | meets both, but the ff range has only 0.5 ps of margin |
| 2 | 6 / 10, 32 | 7.945 | 4.265, 83.67 | 15.9, 16.0 | meets both, but the ss step has only 0.06 ps of margin |
| 3 | 6 / 8, 32 | 7.644 | 4.064, 79.62 | 13.9, 16.8 | best, see below and Status |

Each trim fin adds about 0.15 ps at ss with doubled wires and 0.10 ps at ff on the 6-fin line. Attempt 3 was committed as 56856f3 and run on the whole bench at three corners and both wire loads, `.venv/bin/python -m sim.deck tb/tdc.sp --corner CORNER --wire WIRE --out build/runs/tdc/a1-CORNER-WIRE`:

| corner, wire | step (ps) | code step (ps) | zero (ps) | range early / late (ps) | ref stage (ps) | buffer mismatch (ps) | even clock delay (ps) | reversals | CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| tt, nominal | 5.20 | 4.99 | -1.49 | 101.6 / 106.3 | 5.16 | 0.70 | 5.57 | 0 | 100.4 |
| ss, nominal | 6.96 | 6.41 | -0.92 | 136.2 / 142.1 | 6.90 | 1.92 | 7.77 | 0 | 87.4 |
| ff, nominal | 4.06 | 4.18 | -2.85 | 79.6 / 82.9 | 4.05 | -0.13 | 4.18 | 0 | 104.2 |
| tt, doubled | 5.59 | 5.36 | -2.65 | 109.5 / 114.2 | 5.51 | 0.94 | 5.54 | 0 | 87.7 |
| ss, doubled | 7.64 | 7.97 | -6.73 | 149.9 / 155.8 | 7.51 | 2.27 | 7.64 | 0 | 94.2 |
| ff, doubled | 4.28 | 4.18 | -2.85 | 83.9 / 87.3 | 4.24 | -0.07 | 4.15 | 0 | 87.1 |

The step is within 8 ps at ss with both wire loads, and the early range at ff is 79.6 ps with nominal loads. At ss with doubled wires the -160 ps run counted 39, because the last tap switched just after its sample, so that run entered the bench's straight-line fit and the printed code step of 7.97 ps carries it. The four offsets inside the range alone give 6.97 ps.

The code widths come from `tb/tdc_sweep.sp`, whose widest code is the TDC's effective step. At ss with doubled wires (`.venv/bin/python -m sim.deck tb/tdc_sweep.sp --corner ss --wire wire_double --out build/runs/tdc/sweep-a1-ss-wire_double --minutes 40` on 56856f3, 500.2 CPU-s) the widest code was 7.999 ps and the narrowest 6.998, with the even taps 4.10 line steps later than the odd ones (0.49 ps late) and the tap thresholds bracketed to 0.48 and 0.50 ps.

Attempt 4 took one trim fin off (7 fins, commit 878556f) to move the step further from its limit. The bench gave 7.49 ps at ss with doubled wires and 77.6 ps of early range at ff (`build/runs/tdc/a2-CORNER-WIRE`, 87 to 98 CPU-s a run), but the sweep at ss with doubled wires (`sweep-a2-ss-wire_double`, 472.2 CPU-s) gave a widest code of 8.70 ps and a narrowest of 5.99. The even clock delay is fixed in picoseconds, so a shorter step moved the even taps to 4.22 line steps behind the odd ones (1.35 ps late) and the codes widened in pairs again. Commit ee7c0b6 put the 8-fin trim back.

Attempt 5 kept the 8-fin trim and took one fin off each side of the even clock trim and its copy (4 fins), on a scratch copy of the netlist with the whole sweep deck (`build/scratch/trial.py sw-6-8-e4-ssd ss wire_double 6 8 32 4 tb/tdc_sweep.sp`, 527.4 CPU-s). The even taps then sampled 3.97 steps behind the odd ones (0.49 ps early) and the widest code was 7.994 ps, no better. One fin of even trim moves the even taps by about 1 ps at ss, so the middle lies between 4 and 5 fins, and the committed 5 fins were kept.

The line of attempt 3 is the best of the five. Its step meets the limit at ss with both wire loads. Its widest code at ss with doubled wires, 7.999 ps, sits at the limit within the sweep's resolution. Moving it clear would take an even trim between 4 and 5 fins, checked by the sweep at every corner, which was not run. The TDC design note still describes the 4-fin line, because the 6-fin line is not in the design. The nominal sweeps of the 6-fin line ran on 56856f3 at tt, ss and ff (515.5, 508.6 and 455.3 CPU-s) and gave widest codes of 6.11, 7.01 and 5.00 ps.

The mismatch bench (the divider's output stage and the TDC under 10 mV threshold mismatch, 20 fixed seeds) ran on commit 36932a6, which holds both this line and the divider's new decode: `.venv/bin/python -m sim.mismatch --corner CORNER --out build/runs/mismatch/a1-CORNER`. Its worst zero was 7.56 ps at tt, 9.20 at ss and 6.02 at ff (224.4, 247.5 and 209.8 CPU-s), against 20 ps, where the 4-fin line gave 6.25, 8.18 and 5.00. The nominal netlist's zero in that bench is -5.63, -6.77 and -4.84 ps.
