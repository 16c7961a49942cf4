# Kit cells: twenty Newton iterations a time point

## What failed

Two kit BUFx2 cells driven by pulse sources took 250,000 Newton iterations for 5 ns, about 20 a time point, and 39 s. Our own inverters take 2 to 4 iterations a point. With 13 kit buffers on the DCO's control lines a bench ran at about 110 s per simulated nanosecond.

## Cause

The kit's cells come with their extracted wiring, which holds resistors of a few ohms to nodes of a few attofarads. The default current tolerance (abstol, 1 pA) is below what those nodes settle to in one step, so Newton kept iterating. Neither the integration method (gear, or trap with xmu) nor the solver's gmin or chgtol changed the count.

## Fix

Every run sets `abstol=1e-10` through the corner header (`sim/spice.py`) and the sign-off configuration's `[spice] options`. The same pair of buffers then took 2,130 iterations for 1 ns, and the first buffer edge moved by 0.01 ps. Note that 0.1 nA is coarse beside the ladder's filter current of about 73 pA (regulator-vref-leakage.md), and that figure was taken with this header. It has not been rerun with the default tolerance, so it stands as an open item.
