# Ten-cycle run: the reference stopped for two cycles after the divider's restart

## What failed

The first ten-cycle runs with the track start that restarts the divider (`.venv/bin/python -m sim.loop --corner ss` on commit 50d111c) judged one of four cycles at ss as a wrong sign, and the error rose from 17.9 to 20.0 ps over three periods before the loop answered. Read from the run's records, the reference had no edges at 20.58 and 24.58 ns: after 16.58 ns the next came at 28.58 ns, the first judged edge. The fine word first moved at 40.62 ns, three periods after that edge, so the first judged edge's sample was never acted on, and its correction of 0 counted as a wrong sign.

## Cause

`tb/loop_transistor.sp` moves the reference after the restart so that the judged edge lands 16 ps ahead of the restarted divider. It did so by restarting the reference's PULSE source with its delay at the judged edge, which removed every edge between the moment of the move and the judged one. The logic runs on the reference, so it saw two cycles fewer than the deck assumed. The deck also took the PI's first acted sample to be c_restart_cycles periods after the landing, where it is one fewer: the restart rises at the launching edge E0, the divider's first counted edge lands near E1, the PI closes at E0 + RESTART_CYCLES + CLOSE_DELAY (E4), and the word that it registers there is the sample of E3 (`rtl/lovat_seq.sv`).

## Fix

The deck moves the reference's train so that its next edge comes one period before the judged one, with no edge removed, and judges from the landing plus c_restart_cycles - 2 periods. `tests/test_loop.py` runs the control section around sources and now checks that the reference runs on with no missing edge. On commit 9635c76 (`--only transistor`), the ss run judged its first cycle at 17.0 ps, the word moved 2.5 periods later (-4 LSB), and the error stayed within 18.41 ps over the ten periods, with 0 wrong signs of 2 judged and 16 counts in every period (1,763 CPU-seconds).

The 250 ns run of `make full-loop` on commit 50d111c ran on the deck before this fix (`doc/full-loop.md`).
