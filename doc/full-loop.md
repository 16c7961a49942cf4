# The whole loop on transistors for 250 ns at tt

Command: `make full-loop` (`.venv/bin/python -m sim.loop --corner tt --full --out build/loop/full-tt`), on commit 50d111c, one ngspice thread, with the loop bench at three corners and other runs sharing the eight cores for most of its 2 hours 48 minutes. This is the design with the reworked DCO (its gate drivers on vreg), the ladder whose bypass drains its charge through a hold switch, the fine bank without gate filters, and the logic whose track start holds the bypass, restarts the divider and closes the PI in its acquisition gear.

The bench tuned the oscillator on its transistors (band 0, tap 46, fine word 57 at 4.00046 GHz in the preset deck, -1.435 MHz a fine LSB, 850 CPU-seconds), read a 5.32 ps TDC step and set Kp to 7 x 2^0 / 16, then ran `tb/loop_transistor.sp` with every analog block on transistors and the logic co-simulated, from the preset codes, placed the reference after the logic's divider restart so that the first judged edge came 60 ps from the divided clock, and judged 62 reference periods (N = 16).

| figure | value | limit of the specification |
|---|---|---|
| first judged phase error (ps) | 62.6 | |
| time from the first judged edge after which the error stays within 20 ps (ns) | 60.0 | at most 160 |
| largest error from 160 ns to the end (ps) | 12.48 | at most 20 |
| divided periods that did not hold 16 DCO cycles | 0 of 62 | none |
| corrections of the wrong sign | 2 of 12 judged (bench reading, below) | none |
| analog power over the last reference period (mW) | 6.699 | at most 32 |
| ngspice CPU time | 9,196 s for 277.0 ns (33.2 a simulated ns, 516 time points a ns) | |
| the bench's CPU time, tuning included | 9,941 s | |

The errors (ps), one a reference period: 62.6 64.5 66.4 68.3 51.1 35.2 15.1 -2.3 -15.5 -23.8 -28.0 -29.2 -26.1 -24.1 -20.9 -17.5 -14.1 -10.8 -8.8 -6.9 -5.1 -4.6 -2.7 -3.5 -4.6 -4.2 -5.1 -6.1 -5.7 -6.6 -6.2 -7.1 -8.2 -7.8 -8.7 -9.8 -9.4 -10.3 -11.4 -11.0 -11.9 -11.6 -12.5 -12.1 -10.3 -8.4 -6.6 -4.7 -2.8 -2.3 -1.9 -1.4 -1.0 -0.6 -0.2 -1.1 -0.7 -1.6 -2.7 -3.7 -4.7 -5.8 -5.4. They are in the run's `full.json`; `doc/lock_full_tt.png` plots the earlier run and was not redrawn.

Against the earlier run (commit 14f6993: within 20 ps only from 212 ns, 24.6 ps after 160 ns), the acquisition gear pulls the error through zero by the eighth period and within 20 ps by the sixteenth, and the error after 160 ns stays within 12.5 ps. The slow swing to -12.5 ps and back over periods 20 to 55 is the integrator carrying the word while the gear's larger Ki ends after 64 cycles.

## What this run does not show

The run was started before two faults of the bench were found, and it carries both:

- The reference lost two edges when the deck moved it after the divider's restart, and the first judged edge was one before the PI's first acted sample (`notes/loop-transistor-restart.md`). The first judged error therefore goes unanswered for one more period than the loop's own latency, and the first judged correction is 0, which the bench counts as a wrong sign. The lock time counts from that edge, so it is about one period long.
- The preset was read before the ladder's hold switch opened, so the ring ran about 0.05 tap (1.9 ps a period) slow against it; the first four errors climb by that much (`notes/loop-preset-hold-switch.md`).

The second wrong sign is at period 11 (-28.0 ps), where the word 2.5 periods later was back at the start word while the integrator carried it up from -15 LSB. The bench takes a correction as the word against the word at the start, which reads the sign of a correction only near the start of a run; over 62 periods that reading is not a sign check of each cycle. Both sign figures are listed as misses in `signoff/pending` (full-transistor-loop) until the run is repeated on the bench of commit c02ec2d, which has not been done.

## Repeat on the current bench, not finished

`make full-loop` was started twice more on commit 5f3a72a, which has the presets read after the hold switch opens and the ten-cycle deck's restart handling. The first start stopped in its tuning with "loop_preset.sp: ngspice took over 20 minutes", the runner's wall-clock limit of that time, on a machine shared three times over (`notes/sim-cpu-limits.md`). The second start, with the limits in CPU time, ran its 250 ns transistor deck for about 1 hour 45 minutes of wall time beside other runs and was stopped before it finished, so that the clean-clone CI run had the machine to itself. Neither gave a figure, so the figures above are still those of commit 50d111c.

## Repeat on commit 3f7df8a, ended without a figure

`make full-loop` ran again on commit 3f7df8a (the presets searched on the tuning deck and read once on the preset deck; same circuits and logic as d907183), one ngspice thread, beside two doubled-load runs. The tuning found band 0, tap 46, fine word 56 at 3.99958 GHz (-1.435 MHz a fine LSB, 14 runs, 589.6 CPU-s; the preset deck read 4.00216 GHz before the ladder's hold switch opened and 3.99958 GHz after it), a 5.32 ps TDC step and Kp 7 x 2^0 / 16. The 250 ns transistor deck then ended at once with "loop_transistor.sp: the run never reached its end (lovat_run_complete is missing)": the whole make took 589.4 CPU-s and 555.9 s of wall time, so the deck used almost no CPU time. Its log was in the run's build folder, which was lost when the machine was shut down, so the cause is not known. The same deck, written on f2274fc by `sim.loop.transistor` with the same codes (band 0, tap 46, word 56, Kp 7 x 2^0 / 16, 62 cycles) and started by `sim.spice.run` with its 670 CPU-minute limit, loaded its netlist and was stepping its transient after 90 s, when it was stopped; it was not run to its end. The figures above are still those of commit 50d111c.
