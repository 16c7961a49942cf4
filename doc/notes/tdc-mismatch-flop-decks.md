# Mismatch bench flop decks and their sources

## What failed

The first aperture search fed each of its 60 flops' line stages from a PWL copy of the recorded tap edge, one point a picosecond over 80 ps. Its search runs took 57, 63, 57, 78, 96, 133 and 186 s at tt, so eight of them would have used the whole corner's budget. The run was stopped during its eighth search run. Its folder, `build/runs/mismatch/try1`, now holds the first runs of the fixed form.

## Cause

ngspice treats every PWL point as a breakpoint. With 60 sources at different places there was a time point every fraction of a picosecond through the edges. As the search narrowed, the flops' places spread apart and fewer breakpoints coincided. The flops nearest their apertures also resolved late.

## Fix

Each line stage is now driven by a straight ramp (a pulse source) with the 10 to 90% time of the recorded edge, and the two clock copies keep 26 PWL points at 2 ps spacing. A search run now takes 15 to 19 s at tt. The span is 32 ps, narrowed in eight runs to 0.07 ps, because the sensitivities only need the aperture's shift to be much larger than the resolution.
