# Divider bench: the restart check failed at every corner

## What failed

The first divider bench reported a failed restart check at tt and at ss and printed no restart figure and no highest frequency. A separate capture at tt had shown the restart working.

## Cause

The bench, not the divider. Its control block made `supply` and `half` after the first transient, so they lived in that run's plot. ngspice looks up a vector in the current plot and then in the constant plot only, so after the second transient (4.8 GHz) neither name existed. Every edge search of that pass then compared against a missing vector, which ngspice cannot evaluate, and found no edge. The count check saw no period and the restart check saw no load and no edge, both failed, and the loop stopped before 6 GHz. The same happens at any corner.

This was found by reading the control block, and the scoping itself was confirmed on a two-run toy deck. The first pass was correct. Rerunning the first bench with its first pass only, on the first divider at tt (build/runs/div/oldbench-tt, `ngspice -b div.sp` in that folder), gave restart_errors_4ghz = 0, the load 478 ps after the ref edge, the first counted edge 28.4 ps after the next ref edge and 16 cycles after it. The kit cells with their full extracted RC (oldbench-rc-tt) gave the same to 0.1 ps. The whole three-pass bench was not rerun.

## Fix

tb/div.sp and tb/div_speed.sp make every vector that outlives a run before the first analysis, so it lives in the constant plot, and count edges with vector arithmetic before any `meas` asks for one. Each transient starts from the operating point, sets its own largest step, and the restart runs take one ref edge each at eight clk_dco phases (div-restart-spread.md). The highest frequency moved to its own bench, tb/div_speed.sp.
