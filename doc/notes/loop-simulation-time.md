# Closed loop: simulation time

## What failed

The closed loop has not yet locked in a simulation. Both runs that the specification allows in place of the whole transistor loop are too slow for CI on this machine, and the whole transistor deck has no operating point.

| run | what was measured | figure | deck |
|---|---|---|---|
| settling run, no logic, 2 ps steps | 4 ns of TDC (1,132 devices) with both clocks | 108 s (2,020 time points, 4,340 iterations) | `build/runs/lead/settle_dbg/speedA.sp` |
| the same at 3 ps | 4 ns | 68 s | `speed3p.sp` |
| the same at 4 and 5 ps | 4 ns | stopped with 'Timestep too small' at a kit buffer's input behind a 20 ps bridge edge | `speed4p.sp`, `speedB.sp` |
| settling run with the logic co-simulated, 2 ps | 4 ns, one reference edge | 116 s | `speedC.sp` |
| settling run with the logic, 2 ps | 49.5 ns, twelve reference edges | 1,581 s | `settle_dbg2` |

The decks named above are scratch variants of `tb/loop_settle.sp` in `build/runs/lead/settle_dbg/`, which is not committed. `speedA`, `speed3p`, `speed4p` and `speedB` replace the logic with fixed fine lines, and `speedC` is the deck itself cut at 4 ns.

The settling run must reach past 160 ns, so at these rates it takes between one and two hours a corner.

The 49.5 ns run used round figures for the oscillator (4.0 GHz at F = 64 and -1.05 MHz per LSB, not measured at the corner) with Kp = 0.5, so it checks the loop's sense and gives no lock figure. The error at the TDC pins was 75.5 ps for the first three edges (the first sample after reset is dropped and the PI has two cycles of latency), then fell at every edge: 66.1, 57.7, 49.3, 41.0, 34.7, 28.4, 23.2, 18.9 and 14.7 ps. The start was 15.5 ps later than the 60 ps that the deck set, from the two clocks' paths, so the bench now measures that offset first in a run with the logic held in reset.

The whole transistor deck (ladder, LDO, DCO, divider, TDC, buffer) found no operating point. The DCO's level restorer biases its input at its own trip point, so clk_dco sits at mid-rail at dc, and the divider and the spine buffer behind it stopped gmin and source stepping in every form tried (with and without KLU, with `.ic` on the ring and the restorer, with the ring's supply off). The LDO and the DCO alone converge in under a second. Starting from zero with `uic` works, but 12 ns of the regulator, DCO, divider and buffer took 274 s.

The loop bench itself was then run at tt outside CI (`.venv/bin/python -m sim.loop --corner tt --tstep 3p --out build/loop/tt`). The tuning points chose band 1, tap 65 and fine word 60, with -0.831 MHz per fine LSB. The TDC bench gave a 5.09 ps step, so Kp was set to 5 x 2^1 / 16. The run with the logic held in reset measured the clocks' paths at 11.73 ps, and the settling run then started at 60.1 ps. It stopped at 33 ns with 'Timestep too small' at 3 ps steps, after 24 minutes of CPU, so 3 ps is not a safe step for this deck and the bench's default stays at 2 ps. Up to then the error at the TDC pins was as follows:

| edge (ns) | 3.0 | 7.0 | 11.0 | 15.0 | 19.0 | 23.0 | 27.0 | 31.0 |
|---|---|---|---|---|---|---|---|---|
| error (ps) | 60.1 | 60.4 | 60.4 | 54.0 | 47.8 | 41.4 | 35.8 | 30.2 |

The fine word moved from 60 to 52 at the third edge and then back up by one LSB every few cycles as the error fell. This run gives no lock figure.

## Cause

Device evaluation dominates. Each BSIM-CMG instance costs about 8 to 12 us per Newton iteration, and the TDC's 40 kit flops (960 devices with their extracted wiring) are most of the settling run. The kit cells also limit the time step: runs above 3 ps stop at a kit buffer's input.

## What comes next

The loop bench (`sim/loop.py`, `tb/loop_settle.sp`, `tb/loop_tune.sp`) is built but is not in the sign-off configuration, and its rows stand in `signoff/pending`. The ways forward that we see are a settling run that starts closer to lock, a warm start of the whole deck from a saved state in place of an operating point, and a DCO restorer with a dc-defined input.
