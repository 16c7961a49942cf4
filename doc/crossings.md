# Block benches at the crossings

The sign-off corners of the locked limits pair slow devices with low supply, 125 °C and R and C 20% high (ss), and fast devices with high supply, -40 °C and R and C 20% low (ff). The specification's ranges allow other pairings, and a block that only works along the ss to ff diagonal can fail off it. We run each block's own bench once at four crossings of those ranges, outside CI:

| crossing | process | vdd (V) | temperature (°C) | rfac, cfac | what it stresses |
|---|---|---|---|---|---|
| `slow-cold` | ss | 0.665 | -40 | 1.2 | slowest switches, weakest drive at low vreg (temperature inversion) |
| `fast-hot` | ff | 0.665 | 125 | 0.8 | leakage of off switches at the lowest gate drive, fastest ring at the low supply |
| `slow-fast-rc` | ss | 0.665 | 125 | 0.8 | slow devices with small filters and small loads |
| `fast-slow-rc` | ff | 0.735 | -40 | 1.2 | fast devices with large filters and large loads |

The four are defined once, in `sim/deck.py`, and a bench runs at one of them with

```
.venv/bin/python -m sim.deck tb/ladder.sp --crossing fast-hot --out build/runs/cross/ladder-fast-hot
```

The runner prints every `name = number` of the log and the CPU seconds of the run (`cpu_s`). A run that fails prints its error and its CPU seconds and exits with 1. Every figure below is schematic, with the kit cells reduced to their capacitance as in every block bench, and the wire load of `ip/wire.spice`.

Each crossing column is one run of the command above (folder `build/runs/cross/BENCH-CROSSING`). The tt, ss and ff columns are the runs named in the block notes, and were not repeated. The circuits in `ip/` and every bench deck used here are the same from commit 10c67fc to the commit that adds this page, except `tb/ldo.sp` at b31c8fc (below), so the commit given for a run is the one checked out when it started.

## Ladder

`tb/ladder.sp`. tt, ss and ff are the runs of commit 3b8a34c in the regulator note. Triples are taps 0, 63 and 127. Errors are vref less the new tap in tap steps, worst of the four tap changes.

| figure | tt | ss | ff | slow-cold | fast-hot | slow-fast-rc | fast-slow-rc | budget |
|---|---|---|---|---|---|---|---|---|
| tap 0 fraction of vdd | 0.53950 | 0.53987 | 0.53942 | 0.53941 | 0.53986 | 0.53969 | 0.53945 | at most 0.54 |
| tap 127 fraction of vdd | 0.82032 | 0.82041 | 0.82044 | 0.82040 | 0.82042 | 0.82041 | 0.82043 | at least 0.82 |
| pole (kHz) | 2.09, 2.10, 2.43 | 1.65, 4.24, 43.0 | 3.26, 3.26, 3.26 | 1.45, 1.45, 1.45 | 3.71, 9.57, 97.3 | 3.56, 7.44, 65.5 | 1.45, 1.45, 1.45 | at most 10 |
| vdd to vref, worst of 1 to 10 MHz (dB) | −52.5, −52.3, −51.1 | −54.6, −50.4, −30.0 | −49.8, −49.4, −48.6 | −54.6, −54.6, −54.0 | −49.6, −43.9, −23.0 | −50.4, −45.9, −26.4 | −53.8, −53.6, −53.0 | at most −40 |
| vref noise at 1 MHz (nV/√Hz) | 1.54, 1.54, 1.65 | 1.44, 2.22, 6.92 | 1.90, 1.90, 1.90 | 1.04, 1.04, 1.04 | 2.64, 4.13, 12.9 | 2.58, 3.62, 10.5 | 1.04, 1.04, 1.04 | at most 2 |
| 2.5 ns after the select edge | −0.13 | −0.25 | −0.04 | −0.27 | −0.06 | −0.11 | −0.17 | |
| just before the bypass opens | −0.03 | −0.09 | −0.02 | −0.10 | −0.04 | −0.04 | −0.05 | within 0.1 |
| 4 ns after the bypass opens | +0.01 | −0.04 | −0.01 | −0.07 | +0.03 | +0.04 | +0.01 | within 0.1 (project row) |
| 4 ns after the hold switch opens | −0.04 | −0.06 | +0.03 | −0.06 | +0.01 | −0.02 | −0.05 | within 0.1 (project row) |
| five filter time constants after | +0.05 | +0.20 | −0.03 | −0.04 | +0.20 | +0.13 | −0.03 | within 0.1 |
| vreg noise through the LDO at 100 kHz, worst tap (nV/√Hz) | 16.9 | | | 10.8 | 93.6 | 88.1 | 10.6 | at most 4 at 125 °C (LDO budget) |
| commit | 3b8a34c | 3b8a34c | 3b8a34c | 22e2233 | bd74c1e | bd74c1e | b31c8fc | |
| CPU seconds | 443 | 464 | 612 | 443.6 | 356.5 | 390.3 | 339.3 | |

Slow and cold, the ladder meets every budget, with one tap up from tap 0 0.099 tap short just before the bypass opens. Fast and slow passives meet every budget too. The two crossings at 125 °C with small passives miss the same budgets as ss, and by more. At fast-hot the off bypass and hold PMOS at the top taps conduct more than at ss, so the pole at tap 127 is 97.3 kHz and tap 63 misses on noise too. At slow-fast-rc the devices are those of ss, but the filter capacitor is 20% smaller, so the same off-state conduction puts the pole at 65.5 kHz (43.0 at ss). At both, the pA leakage into vref at the bottom taps holds it 0.20 and 0.13 tap above tap 1 once settled. These are the causes of the pending rows `ladder-top-tap-hot` and `ladder-vref-leakage`, which the regulator notes trace to the off switches at 125 °C, and the cure is the change of plan that those notes call for, not a local mend. The two cases stand in `signoff/pending` as `crossing:ladder:fast-hot` and `crossing:ladder:slow-fast-rc`.

The bench gives no bound at 2.5 ns after the select edge, which is where the bypass still holds the tap. It is −0.27 tap slow and cold against −0.25 at ss. The architecture asks that vref settle within 2.5 ns of a tap change, and the bench judges that just before the bypass opens (4 ns), where it is within 0.1 at every crossing.

## LDO

`tb/ldo.sp`, with the DCO as its load. tt, ss and ff are the runs `ldo-CORNER-6` of the regulator note. Triples are taps 0, 64 and 127.

| figure | tt | ss | ff | slow-cold | fast-hot | slow-fast-rc | fast-slow-rc | budget |
|---|---|---|---|---|---|---|---|---|
| input-pair gm (mS) | 11.35, 12.40, 12.54 | 7.23, 8.13, 8.35 | 17.53, 18.68, 18.74 | 9.11 *, 10.61, 10.77 | 11.49, 12.67, 12.95 | 8.31, no op, 9.91 | 14.46, 15.28, 15.42 | at least 7 |
| rejection, lowest of 1, 2.5 and 10 MHz, held ring (dB) | 49.1, 49.8, 48.3 | 41.0, 42.9, 41.6 | 52.5, 52.9, 51.8 | 47.9 *, 48.9, 48.1 | 42.5, 45.0, 44.6 | 40.7, no op, 44.0 | 50.8, 51.1, 45.8 | at least 38 |
| rejection at 10 MHz, ring running, tap 127 (dB) | 47.6 | 41.0 | 48.3 | 48.0 | 41.5 | 43.1 | 42.3 | at least 38 |
| phase margin (°) | 63.2, 68.0, 73.7 | 73.1, 73.0, 79.7 | 56.8, 63.7, 67.3 | 61.5 *, 64.7, 69.6 | 68.6, 70.1, 80.5 | 67.8, no op, 77.6 | 61.7, 64.5, 65.7 | at least 45 |
| vreg noise at 100 kHz, LDO alone (nV/√Hz) | 2.72, 2.80, 2.91 | 3.68, 3.77, 3.89 | 2.03, 2.10, 2.20 | 2.76 *, 2.89, 3.01 | 2.73, 2.77, 2.86 | 3.71, no op, **4.04** | 2.00, 2.04, 2.12 | at most 4 at 125 °C |
| step time constant, ring running (ns) | 0.14, 0.14, 0.17 | 0.31, 0.22, 0.25 | 0.09, 0.12, 0.07 | 0.20 *, 0.11, 0.17 | 0.20, 0.14, 0.16 | 0.15, no op, 0.16 | 0.09, 0.08, 0.11 | at most 2.5 |
| vreg at tap 127, ring running (mV) | 571.5 | 543.5 | 600.1 | 543.2 | 543.2 | 544.5 | 600.0 | at most 545 at vdd = 0.665 V |
| smallest slope of vreg against vref, 0.3 to 0.65 V | 0.90 | 0.41 | 0.98 | 0.39 | 0.38 | 0.41 | 0.97 | above 0 |
| commit | | | | 22e2233 | bd74c1e | c28a5b4 | c28a5b4 | |
| CPU seconds | | | | 409.1 (failed) | 339.9 | 356.4 (failed) | 268.3 | |

A figure marked * comes from a second run, described below. **Bold** is a miss.

At two crossings the bench finds no operating point at one tap, and the run stops with `Error: The operating point could not be simulated successfully` at that tap's first `op` and every analysis after it at that tap. ngspice tries direct Newton, gmin stepping, source stepping and its transient fallback, and all of them fail: at slow-cold at tap 0, at slow-fast-rc at tap 64. The other taps of those runs complete, and their figures above are read from the run's log. The dc sweep, which holds the ring, runs at every crossing.

We tried three changes on an uncommitted copy of the deck that runs only the held operating points (2 to 6 CPU-seconds a point, 30 where it fails), at every corner and crossing:

1. `.options noopiter` (start at gmin stepping). It found tap 0 at slow-cold, and the whole bench with it (commit b31c8fc, 181.9 CPU-seconds) gave the tap 0 figures marked * above. But it lost tap 127 at slow-cold, tap 0 at slow-fast-rc and tap 64 at ff, which converges today, so it was taken back out (commit c28a5b4).
2. `optran 1 1 1 20p 20n 2n`, as the DCO bench carries. The transient fallback then ends at vreg within 0.01 mV of a 80 ns power-up transient, but the source currents it leaves are not a dc solution (−55 mA of LDO supply current at slow-cold, tap 0), so the figures taken from it would be wrong. Not used.
3. `rshunt` of 1e11 and 1e10 in place of 1e12. Both found every tap at slow-fast-rc, but at slow-cold they lost tap 64 (1e11) or tap 127 (1e10) in place of tap 0. `srcsteps=40 gminsteps=40`, `itl1=500 itl6=500` and a `.nodeset` of vreg at vref each still failed at slow-cold, tap 0.

The failures come and go with the Newton path, as the LDO bench solver note describes, and no tap's circuit is in doubt. A power-up transient at slow-cold, tap 0, with the ring held settles by 10 ns to vreg = 357.5 mV, 1.65 mA in the held ring and 0.73 mA of LDO quiescent current, which is the operating point that noopiter found. The cases stand in `signoff/pending` as `crossing:ldo:slow-cold` and `crossing:ldo:slow-fast-rc`.

At slow-fast-rc the vreg noise at tap 127 is 4.04 nV/√Hz at 100 kHz against 4, 1% over. At ss the same tap gives 3.89, so the LDO is already within 3% of this budget with slow devices at 125 °C, and R and C 20% low take it over. We did not trace which part moves it. A change of the LDO is not a small mend, so the case is listed under `crossing:ldo:slow-fast-rc`. vreg at tap 127 stays within 545 mV at every crossing at 0.665 V, so the pass device keeps its dropout.

## DCO

`tb/dco.sp`. tt, ss and ff are the runs of commit 530fa50 in the DCO note. vreg comes from a source at 0.54 and 0.82 of vdd, so each range end is the bench's own.

| figure | tt | ss | ff | slow-cold | fast-hot | slow-fast-rc | fast-slow-rc | budget |
|---|---|---|---|---|---|---|---|---|
| clk_dco with en low (V) | 9.6e-7 | 4.6e-5 | 2.0e-8 | 1.5e-8 | 5.6e-5 | 4.6e-5 | 2.0e-8 | stopped, defined |
| band 0, top tap (GHz) | 6.672 | 4.317 | 10.38 | 4.829 | 7.643 | 5.384 | 8.497 | at least 4.0 at 0.665 V |
| band 3, bottom tap (GHz) | 1.418 | 1.052 | 2.223 | 0.651 | 2.193 | 1.404 | 1.680 | at most 3.0 |
| vreg for 4.0 GHz, band 0 (V) | 0.447 | 0.516 | 0.407 | 0.499 | 0.379 | 0.458 | 0.432 | |
| ring power at 4.0 GHz (mW) | 3.12 | 4.58 | 2.36 | 4.12 | 2.14 | 2.85 | 3.34 | |
| clk_dco duty at 4.0 GHz (%) | 49.6 | 49.3 | 49.6 | 49.6 | 49.7 | 49.5 | 49.7 | near 50 |
| 2 to 4 ns against 10 to 14 ns after en (%) | +0.000 | +0.000 | +0.000 | +0.000 | −0.000 | −0.000 | +0.002 | within 0.1 |
| fine step F = 0 to 1 (% of f) | 0.0373 | 0.0347 | 0.0429 | 0.0321 | 0.0423 | 0.0380 | 0.0393 | at most 0.05 |
| mean fine step (% of f) | 0.0368 | 0.0339 | 0.0416 | 0.0317 | 0.0412 | 0.0370 | 0.0383 | at most 0.05 |
| fine range (coarse steps) | 5.40 | 8.92 | 3.74 | 5.41 | 6.31 | 7.69 | 4.13 | at least 1.33 |
| overlap of adjacent taps (% of fine range) | 81.5 | 88.8 | 73.2 | 81.5 | 84.2 | 87.0 | 75.8 | at least 25 |
| duty at vreg = vdd / 2 (%) | 49.8 | 49.9 | 49.6 | 50.0 | 49.8 | 50.0 | 49.4 | restorer works |
| commit | 530fa50 | 530fa50 | 530fa50 | b31c8fc | c28a5b4 | c28a5b4 | c28a5b4 | |
| CPU seconds | 373 | 349 | 339 | 197.8 | 210.7 | 190.8 | 218.9 | |

The DCO meets every budget at every crossing. Slow and cold, the ring is slower at the bottom of its range than at ss (band 0 at tap 0 gives 1.17 GHz against 1.84) and faster at the top (4.83 GHz against 4.32), as expected of devices near their threshold at the low taps, where cold is slower. The fastest reachable frequency at a crossing is 7.64 GHz at fast-hot and 8.50 GHz at fast-slow-rc, both below the 10.38 GHz of ff, which is the divider's concern (below).

## Divider

`tb/div.sp`, with clk_dco from a pulse source through a kit INVx2 and INVx3 and div_clk loaded by the TDC's input and the FD flop. tt, ss and ff are the runs bench-tt-3, bench-ss-1 and bench-ff-4 of the divider note (the restart window from its restart note).

| figure | tt | ss | ff | slow-cold | fast-hot | slow-fast-rc | fast-slow-rc | budget |
|---|---|---|---|---|---|---|---|---|
| count, N = 12 to 16 at 4 GHz | 12 to 16 | 12 to 16 | 12 to 16 | 12 to 16 | 12 to 16 | 12 to 16 | 12 to 16 | exact |
| duty, N = 12 / 13 / 16 (%) | 49.6 / 45.8 / 43.4 | 49.3 / 45.5 / 43.2 | 49.9 / 46.0 / 43.6 | 49.5 / 45.7 / 43.4 | 49.7 / 45.9 / 43.5 | 49.5 / 45.6 / 43.3 | 49.8 / 45.9 / 43.6 | near 50 |
| restart errors (16 restarts) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none |
| first counted edge after a restart, N = 16 (ps) | −151.0 to +67.6 | −115.8 to +102.9 | −172.5 to +46.0 | −133.0 to +85.7 | −156.0 to +62.7 | −130.4 to +88.3 | −165.3 to +53.2 | one DCO period wide |
| div_clk at the operating point (V) | 1.0e-6 | 4.6e-5 | 2.0e-8 | 1.6e-8 | 5.6e-5 | 4.6e-5 | 2.1e-8 | |
| div_clk dip while high, bump while low (mV) | 1.2, 0.7 | 4.4, 6.0 | 1.4, 0.6 | 1.6, 3.7 | 1.4, 1.0 | 4.6, 5.9 | 1.2, 0.9 | |
| supply current at 4 GHz, N = 16 (µA) | 17.0 | 16.3 | 19.1 | 15.3 | 17.7 | 14.3 | 21.3 | |
| commit | | | | c28a5b4 | c28a5b4 | c28a5b4 | c28a5b4 | |
| CPU seconds | | | | 359.9 | 350.4 | 360.1 | 347.3 | |

The divider counts right, restarts with no error and keeps its window at every crossing. The duty at N = 16 stays near 43.4%, as at the corners, which is the miss already listed as `div-duty`.

The crossings move the divider's limit and the DCO's top together. The fastest DCO at a crossing is 7.64 GHz at fast-hot and 8.50 GHz at fast-slow-rc, against 10.38 GHz at ff, where the divider counts to 14.4 GHz. We ran the divider's speed bench at fast-hot, where both run from 0.665 V at 125 °C.

The fastest code is band 0 at tap 127 with the fine word at 0. The DCO bench reads 7.643 GHz there at F = 64, and F = 0 adds 64 mean fine steps of 0.0412% of f (DCO table above), so the top reachable frequency at fast-hot is about 7.85 GHz and 1.2 times it is 9.42 GHz. The DCO bench feeds vreg from a source through 0.5 Ω, and the blocks bench, which feeds the ring from the LDO, read the top code up to 3.1% faster at ff (10.70 against 10.38 GHz). So we checked up to 9.8 GHz, 1.25 times 7.85 GHz.

The bench as built climbs in 10% steps, and its first run at fast-hot (`.venv/bin/python -m sim.deck tb/div_speed.sp --crossing fast-hot`, commit c28a5b4, 606.4 CPU-seconds) passed every step from 4.0 to 16.7 GHz at N = 12 and N = 16. That does not bound the limit. At every corner N = 16 fails in a band just above the swallow path's limit, and past the band the swallow line is sampled one state late at both of its changes and N = 16 counts right again, so a 10% step can walk over the band. We therefore ran the same deck on an even ladder of frequencies with `sim/div_sweep.py`, now `bench/div_sweep.py`. It takes the climb and the halvings out of the deck, runs each frequency as one trial that counts the last two of three divided periods (as the blocks bench's cut does), and judges every trial again from its printed counts. `make div-sweep` runs both ladders below.

| ladder | from (GHz) | to (GHz) | step | N = 16 counts wrong at | CPU seconds |
|---|---|---|---|---|---|
| over the range | 4.000 | 9.936 | 1.8% (52 steps) | none | 976.5 |
| above the range | 11.00 | 13.29 | 1% (20 steps) | 11.91, 12.03 and 12.15 GHz (counts 17) | 248.3 |

Both were run on commit 5bef3fd with N = 16 alone:

```
.venv/bin/python -m sim.div_sweep --crossing fast-hot --start 4 --stop 9.8 --step 1.8 --divisors 16
.venv/bin/python -m sim.div_sweep --crossing fast-hot --start 11 --stop 13.2 --step 1 --divisors 16
```

The ladder above the range finds the band at fast-hot. N = 16 counts 17 from 11.91 to 12.15 GHz and counts right at 11.79 and 12.27 GHz, so the band is between 2.0% and 4.1% wide. The highest count below it, 11.79 GHz, is 1.50 times the top reachable frequency, against 1.59 at tt, 1.73 at ss and 1.29 at ff in the divider notes. The divider notes bound the band's width only from above (at tt it lies between 11.15 and 11.6 GHz, at most 4%), so we took the measured width of the fast-hot band, at least 2.0%, as the narrowest to guard against. A ladder of 1.8% steps puts at least one step inside any band that wide, and over the range N = 16 counted right on every step. The band opens where the swallow path reaches one clock, which at fast-hot is above the range.

N = 12 has no swallow, so it has no such band, and it was not run on the fine ladder. It counted right on every 10% step up to 16.7 GHz in the first run, and at 9.40 and 9.49 GHz in a trial run of this ladder that counted the bench's own last three of five periods at both N (commit ef1ace7 with a first version of the sweep script, 67.6 CPU-seconds). The divider therefore counts N = 12 and N = 16 right at fast-hot up to 1.2 times its top reachable frequency, with N = 16 about 50% above the top code before its band.

## TDC

`tb/tdc.sp`. tt, ss and ff are the runs tdc-final-CORNER of the TDC note.

| figure | tt | ss | ff | slow-cold | fast-hot | slow-fast-rc | fast-slow-rc | budget |
|---|---|---|---|---|---|---|---|---|
| line step (ps) | 5.28 | 7.24 | 4.01 | 6.22 | 5.12 | 6.90 | 4.18 | at most 8 |
| code step (ps) | 5.36 | 6.97 | 3.90 | 5.89 | 4.99 | 6.97 | 4.18 | |
| range early / late (ps) | 103.2 / 108.0 | 142.0 / 147.6 | 78.6 / 82.0 | 121.0 / 127.7 | 100.2 / 104.5 | 135.1 / 140.9 | 81.9 / 85.3 | at least 75 each side |
| zero (ps) | −2.2 | 1.7 | −0.6 | 0.9 | −1.0 | 1.7 | −2.5 | within 10 |
| count reversals | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none |
| commit | | | | c28a5b4 | c28a5b4 | c28a5b4 | c28a5b4 | |
| CPU seconds | | | | 97.4 | 88.4 | 86.4 | 95.4 | |

The step and range stay inside their window at every crossing, since the crossings sit between ss and ff in speed. The tightest is the early range at fast-slow-rc, 81.9 ps against 75, which is wider than at ff because the larger wire loads slow the line. Slow and cold, three of the four words inside the range have a two-deep bubble at the edge (for example `...1111101010000` at −40 ps), against the one-deep bubble that the TDC note describes. There the even flops are clocked 7.08 ps after the odd ones, 1.14 line steps against 1.06 at tt. The logic counts the passed bits, so the count still follows the offset with a code step of 5.89 ps and never reverses.

## Buffer

`tb/buf.sp`, a 4 GHz clock through two kit INVx2 cells into the buffer and 100 fF of spine. tt, ss and ff are the runs buf-CORNER of the buffer note.

| figure | tt | ss | ff | slow-cold | fast-hot | slow-fast-rc | fast-slow-rc | budget |
|---|---|---|---|---|---|---|---|---|
| duty at the spine (%) | 50.2 | 50.1 | 50.2 | 50.1 | 50.3 | 50.4 | 50.2 | 45 to 55 |
| delay (ps) | 31.5 | 44.8 | 23.2 | 38.0 | 29.4 | 39.6 | 25.7 | |
| rise / fall, 20 to 80% (ps) | 12.9 / 10.8 | 23.0 / 17.6 | 7.4 / 6.6 | 18.0 / 14.9 | 10.1 / 8.6 | 16.0 / 12.7 | 10.5 / 9.2 | |
| power (µW) | 255 | 262 | 246 | 259 | 204 | 190 | 334 | |
| CPU seconds | | | | 0.5 | 0.6 | 0.5 | 0.6 | |

All four runs are of commit c28a5b4. The buffer holds its duty within 0.5% of 50% everywhere.

## Open cases

Each case below is reproduced by its bench at its crossing, which prints the figure, and stands in `signoff/pending`.

| key | figure | budget |
|---|---|---|
| `crossing:ladder:fast-hot` | pole 97.3 kHz, ripple −23.0 dB, noise 12.9 nV/√Hz at tap 127, 0.20 tap after five time constants | 10 kHz, −40 dB, 2 nV/√Hz, 0.1 tap |
| `crossing:ladder:slow-fast-rc` | pole 65.5 kHz, ripple −26.4 dB, noise 10.5 nV/√Hz at tap 127, 0.13 tap after five time constants | the same |
| `crossing:ldo:slow-cold` | no operating point at tap 0 | a figure at every tap |
| `crossing:ldo:slow-fast-rc` | vreg noise 4.04 nV/√Hz at tap 127, no operating point at tap 64 | 4 nV/√Hz, a figure at every tap |

The vreg noise through the ladder, already open as `ldo-noise` at tt, is 10.6 to 10.8 nV/√Hz at the two cold crossings and 88 to 94 nV/√Hz at the two hot ones with small passives, where the off bypass switches add their own noise to the filter's.

## What was not run

- The doubled wire load at any crossing.
- The divider's speed bench at slow-cold, slow-fast-rc and fast-slow-rc, N = 12 on a fine ladder at fast-hot, N = 13 to 15 at any speed above 4 GHz, and the TDC's sweep and the DCO's carry bench at any crossing.
- A second run of any crossing. The figures marked * in the LDO table come from the noopiter run, which is not the bench as committed.

## Loop gain

`.venv/bin/python -m bench.gain_step` measured the loop gain at 4.0 GHz in every band at the four crossings and at the supply and temperature ends of each corner (`doc/notes/logic-cal-norm-range.md`). Every point lay within the corners' own spread, 0.186 to 0.407 TDC LSBs a fine LSB a reference period, and with the reset Kp the gain step reads norms of 45 to 99 there, inside its range of 24 to 192.
