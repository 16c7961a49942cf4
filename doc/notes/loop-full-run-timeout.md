# The 250 ns transistor run and the bench's time-out

## What failed

`make full-loop` at tt started its ngspice run at about 03:37 (machine time) with the loop bench's time-out of 150 minutes on one ngspice run, the figure set for the ten-cycle run. At the ten-cycle run's measured 42 to 47 CPU-seconds a simulated ns, the full run's 269 ns need about 3.5 hours, so the bench would have killed ngspice at about 06:07 and given no figure.

## Cause

`transistor()` in `sim/loop.py` gave every transistor run the same 150 minutes, written when the full run was a make target that had never been started.

## Fix

The time-out now follows the run's length: ten minutes a reference cycle plus fifty, which keeps 150 minutes for the ten-cycle run and gives the 250 ns run 670. The run already under way was not restarted: its bench process was paused (SIGSTOP) at 1 h 45 min into the ngspice run, so that it could not act on the time-out, ngspice ran on to its end and wrote its record files, its log was read from the paused process's pipe, and the figures were taken from the run's files by the bench's own functions (`transistor_figures`, `lock_time`, `worst_error`, `run_cost`), as `doc/full-loop.md` says. ngspice ended at 06:51 after 11,957 CPU-seconds.
