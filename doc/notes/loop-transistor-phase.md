# Transistor run: the divided clock did not start near the reference

## What failed

The ten-cycle transistor run in the CI run of commit 5dcd2c7 (`sim.loop` under `signoff run`, at tt) stopped at its measurement with "the reference edge at 3.782 ns has no divided edge within half a period", so the loop bench printed no figure. Its probe run (reference from 2 ns, logic in reset) had put the divided edge 1,757 ps after the reference edge at 14 ns, so the bench moved the reference 1.757 ns later to start the loop 16 ps from lock. In the run the divided edges still fell 1.78 ns after the reference edges:

| run | first reference edge (ns) | first counted divided edge (ns) | gap (ns) |
|---|---|---|---|
| probe | 2.025 | 7.799 | 5.774 |
| run | 3.782 | 9.567 | 5.785 |

In the run the loop then worked on a saturated TDC. Every divided period from 15.8 ns on held 16 DCO cycles, and two periods after the first judged edge the fine word fell from 46 to 30 and stayed between 29 and 31, the right direction for a late divided clock. The error shrank from 1,783 ps to 1,663 ps over ten periods. The divided clock also gave a stray edge at 0.30 ns as the supplies came up.

## Cause

The divided clock followed the reference because the ring's start did. The logic's flops never saw the held reset in the co-simulation, so the ladder's bypass stood low until the first reference edge, vref and vreg stayed near their power-up levels until then, and the ring started some 1.5 to 2 ns after that edge, wherever the bench put it (`logic-cosim-reset.md`). The divider itself does not look at the reference while restart is low. The measurement failed on the stray power-up edge, which put a divided edge at the start of the record and left the early reference edges without a partner.

## Fix

- The co-simulation library is built with `--x-initial-edge`, so the reset acts from time 0; vreg now rises before the ring's release, and the ring's start no longer depends on the reference.
- The transistor run is one run. The deck powers up with no reference and the ring held, releases the ring at 2.7 ns and lets it settle with the logic in reset. At 12 ns its control lines (`tb/loop_transistor.sp`) read the divided clock's phase and period from its last two edges, place a first reference edge 16 ps ahead of the next divided edge, read that edge's delay through the reference buffer at the TDC's pins, move the reference by it and by the divided clock's drift over a period, and release the logic half a period before the next reference edge, the first judged one. The separate probe run is gone.
- The count and sign figures pair only edges from half a period before the first judged edge, and the run goes half a period past its last judged edge.

The run of `.venv/bin/python -m sim.loop --corner tt --only transistor` with this deck and bench: the divided period was 3.9990 ns before the reference started, the reference path moved the first edge by -18.7 ps, and the first judged error was +12.9 ps, inside the 20 ps lock window. The errors then ran 12.9, 9.3, 6.3, 1.1, -4.6, -9.2, -13.3, -16.8, -20.7, -27.0 and -32.6 ps, every divided period held 16 DCO cycles, the corrections two periods on were -3, -2, -2, -1, 0, -1, +2, +1 and +2 LSB against the start word 46, with 0 sign errors in the 4 cycles whose error was at least 10.6 ps, and the analog blocks drew 8.342 mW over the last reference period. The run cost 2,853 CPU-seconds for 60.8 ns (46.9 a simulated ns, 516 time points a ns); the bench with its tuning took 3,195.

The divided periods of that run, read from its edges, were 3,999.0 ps from 6.7 to 10.7 ns, while the ring was still settling, and 3,993.7 to 3,997.0 ps from then on: the ring ran near 4.004 GHz at word 46, about 4 MHz (five fine LSBs) above the 4.000 GHz that the tuning runs gave for that word. The bench took its drift correction from the first of those periods, so the first judged error was 12.9 ps, not 16. The same offset makes the divided clock gain about 4 ps a period until the PI's integrator has moved the word by some five LSBs, which it had not done in ten periods (the word ran 43 to 48), and that is the drift from +12.9 to -32.6 ps. Where the loop settles is for the 250 ns run (`make full-loop`) to show. The tuning deck and the whole deck differ in the ring's load and in vref's source, and in their largest step. The step is what gives the 0.1%: trap integration at the tuning runs' 50 steps a cycle reads the ring about 0.1% slower than at the whole deck's 2 ps (`loop-tuning.md`), and the presets now come from a deck run at 2 ps.

## The start as it is now

The ten-cycle run has since been shortened (`loop-run-cost.md`). vref and the fine gates start at their working levels, the ring is released at 1 ns, and at 6.5 ns the run reads the divided period as 16 of the ring's periods over the last 1.5 ns, the divided clock's phase from its last edge and the reference path's delay from a reference edge that came at 3.5 ns. It then moves the reference so that its next edge comes 16 ps ahead of the first divided edge after 6.6 ns, and releases the logic at once, since no reference edge comes before that one.

A logic whose track start restarts the divider before the PI closes would move the divided clock by up to a DCO period after this placement. The control section therefore also stops when the restart line rises. It then waits until 0.3 ns after the reference edge that follows the launching one, where the restarted divider's first counted edge has landed, reads that edge, and moves the reference once more so that the edge at which the PI closes, RESTART_CYCLES plus CLOSE_DELAY periods after the launch (`rtl/lovat_seq.sv`), comes 16 ps ahead. The judged edges start there, and the run prints `lovat_restarted`. Today's logic goes from START straight to TRACK in track start, so the restart line stays low and this step is skipped. `tests/test_loop.py` runs the control section on sources with and without a restart.

The first run of this control section at tt (commit 4a7c159) printed 'v(restart): no such node' at every step, so the bench gave no figures. ngspice's stop conditions see saved vectors only, and the restart line was not in the deck's `.save` list. The deck now saves it, and the test of the control section takes the deck's own `.save` lines, so it fails without them.

`.venv/bin/python -m sim.loop --corner tt` on commit b351f8b (the bench's presets band 0, tap 46, word 59, Kp 5 x 2^1 / 16):

| figure | value |
|---|---|
| divided period at the probe (ns) | 3.9980 |
| reference path from its source to the TDC's pins (ps) | 14.7 |
| phase errors over the ten judged periods (ps) | 16.2, 15.3, 15.0, 12.2, 8.8, 6.1, 2.9, 0.2, -1.8, -4.2, -6.1 |
| largest of them, `transistor_hold_ps` | 16.19 |
| divided periods that did not hold 16 DCO cycles | 0 of 10 |
| corrections of the wrong sign | 0 of 3 judged |
| analog power over the last reference period (mW) | 6.653 |
| run length, CPU-seconds | 49.2 ns, 1,812.6 (36.8 a simulated ns, 518 time points a ns) |

The largest error is the 16 ps that the run starts with. The ring ran within about 0.01% of 4.000 GHz from the bypass's opening until the loop's corrections moved it, and the error fell by about 2 ps a period, as the proportional path pulls it in.
