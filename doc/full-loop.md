# The whole loop on transistors for 250 ns at tt

Command: `make full-loop` (`.venv/bin/python -m sim.loop --corner tt --full --out build/loop/full-tt`, now `bench.loop`), on commit a560994 in a clean clone, one ngspice thread, beside other runs, and for an hour of it beside the clean-clone CI run of 737af62. Every analog block is on transistors and the logic is co-simulated. The run started from the preset codes, with the reference placed after the logic's divider restart so that the first judged edge came 60 ps from the divided clock, and judged 62 reference periods (N = 16).

The circuits in `ip/` are those of 737af62, whose runner refuses a fallback operating point where a560994's took one; the ten-cycle decks of the same kind passed under it in that CI run. The RTL is a560994's, before the repairs of the design review's R41 to R44. Those change the lock pin (after the slew and the acquisition gear), the first step of the ratio calibration, the FD's latching of its window and the lock window's rule for saturated words. None of them acts on the loop in these 62 periods: the lock pin feeds nothing back into the loop, no calibration step moved a code (the errors show no gain sweep and no tap step), no FD register was written, and no TDC word saturated (the largest error, 62.6 ps, is inside the TDC's range). We expect the same trajectory on 737af62 for that reason, but did not run it there.

The bench tuned the oscillator on its transistors (band 0, tap 46, fine word 56 at 3.99958 GHz after the ladder's hold switch opened, -1.435 MHz a fine LSB, 14 runs, 468.0 CPU-seconds), read a 5.32 ps TDC step and set Kp to 7 x 2^0 / 16.

| figure | value | limit of the specification |
|---|---|---|
| first judged phase error (ps) | 61.8 | |
| time from the first judged edge after which the error stays within 20 ps (ns) | 60.0 | at most 160 |
| largest error from 160 ns to the end (ps) | 7.61 | at most 20 |
| divided periods that did not hold 16 DCO cycles | 0 of 62 | none |
| corrections of the wrong sign, by the bench's reading against the start word | 7 of 26 judged | none |
| analog power over the last reference period (mW) | 6.701 | at most 32 |
| ngspice's analysis time | 9,226 s for 273.0 ns (33.8 a simulated ns, 517 time points a ns) | |
| the bench's `cpu_s`, tuning included | 9,076.5 | |
| wall time of the make | 2 h 41 min | |

The errors (ps), one a reference period: 61.8 62.2 62.6 45.4 29.5 9.5 -6.6 -17.8 -27.8 -32.1 -33.3 -33.0 -31.2 -26.5 -20.4 -16.8 -13.5 -10.1 -8.1 -6.2 -5.8 -5.3 -4.9 -5.8 -6.8 -6.4 -7.3 -8.4 -9.4 -10.5 -10.2 -11.0 -12.1 -13.2 -14.3 -12.5 -10.6 -7.4 -5.4 -2.1 -1.5 -1.1 -0.7 -0.3 -1.1 -0.8 -0.4 0.1 -0.8 -0.5 -1.4 -2.4 -3.5 -5.9 -5.6 -6.5 -6.1 -5.7 -6.6 -6.2 -7.1 -6.7 -7.6. They are in the run's `full.json`, and `doc/lock_full_tt.png` plots them (`.venv/bin/python -m bench.plot build/loop/full-tt/full.json doc/lock_full_tt.png`).

![Whole loop on transistors at tt](lock_full_tt.png)

The first three errors wait out the loop's latency, the acquisition gear pulls the error through zero by the seventh period and it undershoots to -33.3 ps at the eleventh, and from the fifteenth period on it stays within 20 ps. After 160 ns it stays within 7.6 ps. Against the run of 50d111c (62.6 ps start, within 20 ps from 60.0 ns, 12.48 ps after 160 ns) the reference lost no edges at the restart and the preset was read after the hold switch opened, so the first errors no longer climb.

## The sign reading

The bench takes a correction as the fine word 2.5 periods after an edge against the word at the start of the run, and judges every edge whose error is at least 9.12 ps. That reads the sign of a correction only while the integrator is still near its start. Of the 7 wrong readings, 2 are at periods 7 and 8, where the error had just crossed zero at -17.8 and -27.8 ps and the integrator was still carrying the word back from 14 LSBs below its start (corrections of -1 and 0). One is at period 17 (-10.1 ps, the word back at its start), and 4 are at periods 28 to 31 (-9.4 to -11.0 ps), where the loop rests with the word 1 LSB below its start while the error is about -10 ps. The word rose again from period 32, and the error came back to within 2 ps by period 39. These readings say how far the integrator carries the word from its start, not that a cycle's correction had the wrong sign, but they are what the bench's check gives, so the full-transistor-loop row stays in `signoff/pending` with them. The ten-cycle runs in sign-off, which start 16 ps from lock, judge 4 edges a corner with no wrong reading.

## Earlier runs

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

The errors (ps), one a reference period: 62.6 64.5 66.4 68.3 51.1 35.2 15.1 -2.3 -15.5 -23.8 -28.0 -29.2 -26.1 -24.1 -20.9 -17.5 -14.1 -10.8 -8.8 -6.9 -5.1 -4.6 -2.7 -3.5 -4.6 -4.2 -5.1 -6.1 -5.7 -6.6 -6.2 -7.1 -8.2 -7.8 -8.7 -9.8 -9.4 -10.3 -11.4 -11.0 -11.9 -11.6 -12.5 -12.1 -10.3 -8.4 -6.6 -4.7 -2.8 -2.3 -1.9 -1.4 -1.0 -0.6 -0.2 -1.1 -0.7 -1.6 -2.7 -3.7 -4.7 -5.8 -5.4. They are in the run's `full.json`; That run's picture was not kept.

Against the earlier run (commit 14f6993: within 20 ps only from 212 ns, 24.6 ps after 160 ns), the acquisition gear pulls the error through zero by the eighth period and within 20 ps by the sixteenth, and the error after 160 ns stays within 12.5 ps. The slow swing to -12.5 ps and back over periods 20 to 55 is the integrator carrying the word while the gear's larger Ki ends after 64 cycles.

### What that run does not show

The run was started before two faults of the bench were found, and it carries both:

- The reference lost two edges when the deck moved it after the divider's restart, and the first judged edge was one before the PI's first acted sample (`notes/loop-transistor-restart.md`). The first judged error therefore goes unanswered for one more period than the loop's own latency, and the first judged correction is 0, which the bench counts as a wrong sign. The lock time counts from that edge, so it is about one period long.
- The preset was read before the ladder's hold switch opened, so the ring ran about 0.05 tap (1.9 ps a period) slow against it; the first four errors climb by that much (`notes/loop-preset-hold-switch.md`).

The second wrong sign is at period 11 (-28.0 ps), where the word 2.5 periods later was back at the start word while the integrator carried it up from -15 LSB. The bench takes a correction as the word against the word at the start, which reads the sign of a correction only near the start of a run; over 62 periods that reading is not a sign check of each cycle. Both sign figures are listed as misses in `signoff/pending` (full-transistor-loop) until the run is repeated on the bench of commit c02ec2d, which has not been done.

### Repeats on 5f3a72a, not finished

`make full-loop` was started twice more on commit 5f3a72a, which has the presets read after the hold switch opens and the ten-cycle deck's restart handling. The first start stopped in its tuning with "loop_preset.sp: ngspice took over 20 minutes", the runner's wall-clock limit of that time, on a machine shared three times over (`notes/sim-cpu-limits.md`). The second start, with the limits in CPU time, ran its 250 ns transistor deck for about 1 hour 45 minutes of wall time beside other runs and was stopped before it finished, so that the clean-clone CI run had the machine to itself. Neither gave a figure, so the figures above are still those of commit 50d111c.

### Repeat on commit 3f7df8a, ended without a figure

`make full-loop` ran again on commit 3f7df8a (the presets searched on the tuning deck and read once on the preset deck; same circuits and logic as d907183), one ngspice thread, beside two doubled-load runs. The tuning found band 0, tap 46, fine word 56 at 3.99958 GHz (-1.435 MHz a fine LSB, 14 runs, 589.6 CPU-s; the preset deck read 4.00216 GHz before the ladder's hold switch opened and 3.99958 GHz after it), a 5.32 ps TDC step and Kp 7 x 2^0 / 16. The 250 ns transistor deck then ended at once with "loop_transistor.sp: the run never reached its end (lovat_run_complete is missing)": the whole make took 589.4 CPU-s and 555.9 s of wall time, so the deck used almost no CPU time. Its log was in the run's build folder, which was lost when the machine was shut down, so the cause is not known. The same deck, written on f2274fc by `sim.loop.transistor` with the same codes (band 0, tap 46, word 56, Kp 7 x 2^0 / 16, 62 cycles) and started by `sim.spice.run` with its 670 CPU-minute limit, loaded its netlist and was stepping its transient after 90 s, when it was stopped; it was not run to its end. The figures above are still those of commit 50d111c.
