# The loop at ss and ff

Sign-off now runs the loop bench at tt, ss and ff (`LOOP_CORNERS` in `sim/loop.py`), since its cost came down to about 86 CPU-minutes at tt (`loop-run-cost.md`). The runs below were made before that, by hand, with the bench as it then was: presets interpolated from three tuning points, the ten-cycle run probed at 12 ns. They have not been repeated with the present bench.

To see whether the loop held at the other two corners, the bench was run once at each of them with `.venv/bin/python -m sim.loop --corner ss --only settle` and the same at ff, each with its own tuning runs and TDC bench.

| figure | ss | ff | limit |
|---|---|---|---|
| tuning: band, tap, fine word | 0, 111, 78 | 3, 48, 36 | |
| fine gain (MHz a fine LSB) | -0.610 | -0.893 | |
| TDC step (ps) | 7.24 | 4.01 | |
| Kp (fine LSBs a TDC LSB) | 5 x 2^2 / 16 | 1 x 2^3 / 16 | |
| the clocks' paths at the TDC pins (ps) | 12.30 | 8.35 | |
| first phase error (ps) | 60.1 | 60.1 | |
| lock time (ns) | 36.0 | 36.0 | at most 160 |
| largest error after 160 ns (ps) | 10.47 | 6.17 | at most 20 |
| CPU seconds of the settling run | 2,818 | 2,736 | |
| CPU seconds of the bench | 3,065 | 3,096 | |

The ss run started from an operating point, as the settling deck did then. At ff that deck found none (a singular matrix at the TDC's trim devices, with gmin and source stepping both failing), so the deck now powers up from 0 V over 0.5 ns with the logic released at 0.7 ns, and the ff run used it. Both runs co-simulated the logic as it stood before the loss-of-lock, calibration and integrator-freeze work was merged, which in track start gave the same outputs as the new logic in a one-off Icarus comparison over three start phases and a frequency step (not kept). The tt figures in the README are from sign-off's own run.

## Ten cycles on transistors

The ten-cycle transistor runs were made afterwards with `--only transistor` at each corner, with the logic after the merge co-simulated.

| figure | ss | ff | limit |
|---|---|---|---|
| divided period before the reference started (ns) | 4.0057 | 3.9995 | |
| phase errors over the ten periods (ps) | 2.7 to -40.1 | 15.8 to -70.6 | |
| divided periods that did not hold 16 DCO cycles | 0 of 10 | 0 of 10 | none |
| corrections of the wrong sign | 1 of 6 judged | 0 of 7 judged | none |
| analog power (mW) | 7.439 | 10.733 | |
| CPU seconds of the run (a simulated ns) | 3,474 (56.8) | 3,694 (61.2) | |

At ss the first judged cycle, an error of -10.7 ps (1.48 TDC steps against the 1.2 that the bench needs to judge a cycle), left the fine word at its start value two and a half periods later, and the bench counts a zero correction against a judged error as a wrong sign. The later five judged cycles moved the word the right way by 1 to 5 LSBs. A TDC step and a half can read as a single code at this corner, where the kit flops' apertures move by 7.4 ps with their previous bit (the mismatch bench at ss), and one code gives 1.25 LSB, which the sigma-delta can leave at the start word for a cycle.

At both corners the errors run away at 5 to 12 ps a period from the moment the logic is released, although the divided period before that was within 0.15% of 4 ns. The release opens the ladder's bypass, and vreg (the run's `supply.txt`) moved by -0.29 mV at ss and +0.33 mV at ff within 5 ns of it and stayed there, about a fifth of a tap step. That shift has opposite signs at the two corners while the errors drift the same way, so it does not explain the drift alone, and the cause is not settled. The 250 ns run at tt shows the same kind of offset (`doc/full-loop.md`).

The presets of these runs came from tuning runs at 50 steps a DCO cycle, which read the ring about 0.1% slower than the loop decks' 2 ps step (`loop-tuning.md`). That made every ten-cycle run's ring about 0.1% fast against its preset, about 4 ps a period in the direction that both runs drifted. The bench now takes its presets at the loop decks' step.
