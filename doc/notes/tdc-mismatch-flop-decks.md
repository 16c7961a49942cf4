# Mismatch bench flop decks and their sources

## What failed

The first aperture search fed each of its 60 flops' line stages from a PWL copy of the recorded tap edge, one point a picosecond over 80 ps. Its search runs took 57, 63, 57, 78, 96, 133 and 186 s at tt, so eight of them would have used the whole corner's budget. The run was stopped during its eighth search run. Its folder, `build/runs/mismatch/try1`, now holds the first runs of the fixed form.

## Cause

ngspice treats every PWL point as a breakpoint. With 60 sources at different places there was a time point every fraction of a picosecond through the edges. As the search narrowed, the flops' places spread apart and fewer breakpoints coincided. The flops nearest their apertures also resolved late.

## Fix

Each line stage is now driven by a straight ramp with the 10 to 90% time of the recorded edge, and each clock copy keeps 26 PWL points at 2 ps spacing for each edge. A search run then took 15 to 19 s at tt. The decks have since gained a first clock edge that sets each flop's previous state (see the hysteresis note), and with it a D source of five points. They run 400 ps and take 23 to 35 s a search run at tt (`build/mismatch/tt/flops`).
