# Decks with .meas ran twice

## What failed

The whole-transistor probe run of the loop bench wrote its waveforms after 7 minutes and then kept running. A three-line RC deck with a `.meas` line, a `.tran` line and a control section of `run` showed why: in batch mode (`ngspice -b`) ngspice ran the transient once for the control section's `run` and again after the control section ended. Without the `.meas` line it ran once, with or without `uic`.

## Cause

Batch mode runs the deck's own analyses to evaluate its `.meas` lines, whatever the control section did before. Every deck of ours with a `.meas` line and no `quit` paid twice: the regulator and DCO tuning runs (`tb/loop_tune.sp`, four measures), the transistor run (`tb/loop_transistor.sp`) and `tb/smoke.sp`. The first run's figures were the ones printed, so no figure was wrong, only the CPU time.

## Fix

Each of those control sections ends with `quit` after `echo lovat_run_complete`. The TDC benches already ended that way. The blocks bench's CPU seconds in the DCO notes were taken before this fix, so they include the second run.
