# DCO: frequency still falling ten nanoseconds after the start

## What failed

The regulator and DCO, started from the operating point with an `.ic` on the ring, do not reach their steady frequency for about 10 ns. Band 0, tap 33, F = 64 at tt, with the LDO on the tap's dc level (`tb/loop_tune.sp` run to 24 ns in `build/runs/lead/long`), gave these mean frequencies over 2 ns windows:

| window (ns) | 2 to 4 | 4 to 6 | 6 to 8 | 8 to 10 | 10 to 12 | 12 to 24 |
|---|---|---|---|---|---|---|
| frequency (GHz) | 4.193 | 3.792 | 3.706 | 3.688 | 3.684 | 3.683 |

vreg was steady over the same run, so the ring itself is settling. The DCO bench (`tb/dco.sp`) measures over runs of 2.5 ns, so its frequencies, and the vreg that it finds for 4.0 GHz, read high by several percent. Its range ends in the DCO note are not steady-state figures.

## Cause

Not proven. The likely cause is the dc state that ngspice gives the nodes behind the off band switches and the fine bank's gate filters, which then settle to the average of the oscillating ring with time constants near 2 ns.

## Fix

The blocks bench and the loop's tuning points run for 14 ns and take the frequency from 10 to 14 ns, where it moves by less than 0.03%. The DCO bench keeps its short runs for now, and its figures are marked as start-up figures until it is changed.
