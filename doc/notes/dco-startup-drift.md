# DCO: frequency still falling ten nanoseconds after the start

This is fixed. The band capacitors' plates are now held at vss while their switch is off, and the ring starts from en rather than from an `.ic`.

## What failed

The regulator and DCO, started from the operating point with an `.ic` on the ring, did not reach their steady frequency for about 10 ns. Band 0, tap 33, F = 64 at tt, with the LDO on the tap's dc level (`tb/loop_tune.sp` run to 24 ns in `build/runs/lead/long`), gave these mean frequencies over 2 ns windows:

| window (ns) | 2 to 4 | 4 to 6 | 6 to 8 | 8 to 10 | 10 to 12 | 12 to 24 |
|---|---|---|---|---|---|---|
| frequency (GHz) | 4.193 | 3.792 | 3.706 | 3.688 | 3.684 | 3.683 |

vreg was steady over the same run, so the ring itself was settling. The DCO bench measured over runs of 2.5 ns, so its frequencies, and the vreg that it found for 4.0 GHz, read high by several percent.

## Cause

Behind an off band switch the plate had no dc path. The operating point left it near the ring's mid-rail, and it then drifted through the off switch to the level set by the ring's swing, with time constants of a few nanoseconds. In silicon it would also drift with leakage.

## Fix

Each plate has a 2-fin NMOS to vss driven by the inverted band bit (`Nband0h1` to `Nband1h5`, now on the band's gp line at vreg), so an off plate sits at vss from the operating point on. The ring is held by en through the operating point and released at 100 ps (see dco-operating-point.md).

tb/dco.sp now runs the 4.0 GHz point of band 0 (F = 64, the band 0 and band 1 plates both off) for 14 ns and compares the mean frequency from 2 to 4 ns with that from 10 to 14 ns. It also gives the time from en crossing vdd / 2 to the last period that differs from the late mean by more than 0.1%.

| corner | 2 to 4 ns (GHz) | 10 to 14 ns (GHz) | difference (%) | steady after en (ns) |
|---|---|---|---|---|
| tt | 4.00004 | 3.99989 | +0.004 | 1.01 |
| ss | 4.00014 | 3.99970 | +0.011 | 1.50 |
| ff | 4.00003 | 3.99999 | +0.001 | 0.75 |

Each row is `.venv/bin/python -m sim.deck tb/dco.sp --corner CORNER --out build/runs/dco/dco-CORNER`. The limit is 0.1% at tt and ff.

With the LDO in the deck (`tb/loop_tune.sp`, the ballast standing in for the ring while it is held) the start is as quick. Mean frequency over 1 ns windows against the mean from 4 to 10 ns (or 14 ns at tt), from `build/runs/dco/try_tune.py`, which runs one tuning point of sim/tuning.py for longer:

| point | 1 to 2 ns (%) | 2 to 3 ns (%) | 3 to 4 ns (%) |
|---|---|---|---|
| tt, band 0, tap 33 | +0.06 | -0.00 | +0.01 |
| ss, band 0, tap 127 | +0.43 | +0.02 | +0.01 |
| ff, band 3, tap 0 | +0.00 | +0.01 | -0.00 |

The tuning runs and the blocks bench therefore measure from 2 to 6 ns, not from 10 to 14 ns.
