# The loop at ss and ff

## The loop bench at tt, ss and ff

`.venv/bin/python -m sim.loop --corner C --out build/loop/C` on commit c02ec2d, the three corners side by side with the 250 ns run of `make full-loop` beside them on the same eight cores. These are the bench's runs as sign-off makes them: the presets searched on transistors and read after the ladder's hold switch opens (`loop-preset-hold-switch.md`), the logic's track start with its divider restart (`loop-transistor-restart.md`), and the acquisition gear at its reset values.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| preset: band, tap, fine word | 0, 46, 56 | 0, 109, 78 | 3, 46, 57 | |
| preset after the hold switch opened (GHz, at the searched word) | 3.99802 (word 57) | 3.99950 (word 78) | 3.99846 (word 58) | |
| TDC step (ps), Kp | 5.32, 7 x 2^0 / 16 | 7.27, 5 x 2^1 / 16 | 4.07, 5 x 2^0 / 16 | |
| settling run: lock time (ns) | 76.0 | 72.0 | 72.0 | at most 160 |
| settling run: largest error after 160 ns (ps) | 7.36 | 10.97 | 3.87 | at most 20 |
| ten-cycle run: errors (ps) | 17.8 to -13.1 | 17.0 to -13.9 | 15.7 to -11.4 | |
| ten-cycle run: largest error (`transistor_hold_ps`) | 18.66 | 18.41 | 16.07 | at most 20 (project row) |
| divided periods that did not hold 16 DCO cycles | 0 of 10 | 0 of 10 | 0 of 10 | none |
| corrections of the wrong sign | 0 of 4 judged | 0 of 4 judged | 0 of 4 judged | none |
| analog power over the last reference period (mW) | 6.700 | 7.458 | 10.841 | |
| CPU seconds: tuning, settling (with the offset run), ten-cycle run | 870, 1,294, 1,933 | 708, 1,293, 1,797 | 899, 1,293, 2,104 | |
| CPU seconds of the bench (`cpu_s`), wall time | 4,097, 46 min | 3,799, 41 min | 4,296, 49 min | 95 CPU-minutes |

In every settling run the error stays at 60 to 64 ps over the first seven reference edges, while the logic runs HOLD, RESTART and CLOSING and the behavioural oscillator sits at the preset's residual offset; the acquisition gear then takes it through zero at the eleventh edge to its far side (-29.2, -30.6 and -24.3 ps at tt, ss and ff, at the fifteenth or sixteenth edge) and back within 20 ps by 72 to 76 ns. In every ten-cycle run the error rises for the two periods that the loop's latency leaves before the first correction lands, by the preset's residual offset (under half a fine LSB), and then falls through zero; the fine word moves 1 to 5 LSB the right way at each judged edge.

Attempts at the ten-cycle rows on the way here, each recorded in its note: on 50d111c the reference lost two edges after the restart and ss judged one wrong sign (`loop-transistor-restart.md`); on 9635c76 tt held only 21.52 ps because the preset left out the hold switch's step, and ff stopped with no cycle judged (`loop-preset-hold-switch.md`).

The runs below this section are older and were made with the bench as it then was.

Sign-off now runs the loop bench at tt, ss and ff (`LOOP_CORNERS` in `bench/loop.py`), since its cost came down to about 86 CPU-minutes at tt (`loop-run-cost.md`). The runs below were made before that, by hand, with the bench as it then was: presets interpolated from three tuning points, the ten-cycle run probed at 12 ns. They have not been repeated with the present bench.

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
