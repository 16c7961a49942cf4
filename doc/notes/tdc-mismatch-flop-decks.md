# Mismatch bench flop decks and their sources

## What failed

The first aperture search fed each of its 60 flops' line stages from a PWL copy of the recorded tap edge, one point a picosecond over 80 ps. Its search runs took 57, 63, 57, 78, 96, 133 and 186 s at tt, so eight of them would have used the whole corner's budget. The run was stopped during its eighth search run. Its folder, `build/runs/mismatch/try1`, now holds the first runs of the fixed form.

## Cause

ngspice treats every PWL point as a breakpoint. With 60 sources at different places there was a time point every fraction of a picosecond through the edges. As the search narrowed, the flops' places spread apart and fewer breakpoints coincided. The flops nearest their apertures also resolved late.

## Fix

Each line stage is now driven by a straight ramp with the 10 to 90% time of the recorded edge, and each clock copy keeps 26 PWL points at 2 ps spacing for each edge. A search run then took 15 to 19 s at tt. The decks have since gained a first clock edge that sets each flop's previous state (see the hysteresis note), and with it a D source of five points. They ran 400 ps and took 23 to 35 s a search run at tt.

The decks now stop 20 line steps after the searched edge (355 ps at tt), and only the four nominal flops are searched over the full 28 ps span, in a deck of their own. A search run of the other 56 flops takes about 18 CPU-seconds at tt and one of the four nominal flops about 1.3 (see the run cost in the mismatch note).

## Breakpoints and accuracy

Most time points of these decks still fall on the breakpoints of the clock copies' 2 ps points. We tried the clock copies as `pwl(time, ...)` in B sources, which set no breakpoints, on the four nominal flops at tt with ten search runs each, in a form of the decks that started from the operating point. That halved the time points, but the apertures moved by up to 0.10 ps against the same decks at a 0.5 ps largest step. With the PWL sources at 2 ps they stayed within 0.03 ps of it. The breakpoints make the 2 ps decks accurate, so they stay.
