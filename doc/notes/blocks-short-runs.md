# Shortened block benches in the blocks bench

The blocks bench takes the model's ladder, LDO, TDC and divider parameters from the block benches' own decks, cut down by `spice.edited()` so that the whole bench fits in 15 CPU-minutes a corner. Each cut names the exact lines that it removes or changes, and a deck that no longer holds one of them fails the bench rather than running something else. The cuts are listed in `sim/parameters.py`.

## What failed

The first cut of `tb/div.sp` kept N = 16 only and stopped each restart run at 5.8 ns in place of 9.6 ns. All eight restarts at tt then failed the bench's own check, although their first counted edges had landed. The next cut dropped that check but wrote it as `if rises < 1`, and two of four restarts still failed.

The first cut of `tb/div_speed.sp` ran N = 16 alone from 1.2 times the top code's frequency, in 25% steps. It passed every step up to 27.9 GHz at tt, against 11.15 GHz for the whole bench, and took about 270 CPU-seconds.

## Cause

The restart check in `tb/div.sp` measures the next divided period as well, which ends a whole reference period (4 ns) after the first counted edge, so a run must last 9.6 ns for it. The count of rising edges is taken as a mean times a length, which gives 0.99999 for one edge, so `rises < 1` failed runs that had their edge.

N = 16 fails only in a narrow band just above its swallow path's limit and counts right again above it, as the bench's own comment says, so 25% steps walked over it. N = 12 sets the limit that the whole bench finds. The divider deck holds a kit flop and runs at a 2 ps largest step, so every simulated ns costs about 5 CPU-seconds.

## Fix

The restart runs stop at 5.5 ns and read the first counted edge only, with `rises < 0.5`, at four of the eight phases. The count of the following period stays with the full divider bench. The four phases are every other one of the eight, so the landings come a quarter of a DCO period apart, and the latest landing of the full bench is the last one run plus an eighth of a period. At ss this gives -115.8 to +103.0 ps, against -115.8 to +102.9 ps from the full bench.

The divider's limit is checked with one trial of both N = 12 and N = 16 at 1.2 times the frequency of the top code (band 0, tap 127, fine word 64), counting the last two of three divided periods. The model only needs `div_fmax` to lie above every frequency that the codes reach, so that trial's frequency is written as `div_fmax`. It is a lower bound, not the limit itself. If the trial fails, the bench falls back to the whole speed bench from 4 GHz.
