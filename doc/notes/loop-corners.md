# The loop at ss and ff, outside CI

Sign-off runs the loop bench at tt only, because at every corner its two runs would cost about 95 CPU-minutes (`doc/notes/loop-run-cost.md`). To see whether the loop holds at the other two corners, the bench was run once at each of them by hand, with `.venv/bin/python -m sim.loop --corner ss --only settle` and the same at ff, each with its own tuning runs and TDC bench.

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
