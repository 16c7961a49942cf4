# Supply ripple reaches the DCO's frequency around the LDO

## What failed

The blocks bench first read the supply ripple from an ac run with the ring held (vdd to vreg through the ladder and the LDO, times the DCO's gain to vreg), checked against transient runs with the ring running at 50 and 100 MHz. At tt the transient runs read 2.9 and 1.8 times more time error than the ac run. A one-off transient at 10 MHz (ladder, LDO and DCO at band 1, tap 70, fine word 46, 2 mV on vdd, one ripple period, 402 CPU-seconds) read 7.16 ps of open-loop time error, against 0.59 ps from the ac run, so the ac run missed most of the ripple just where the loop passes it.

## Cause

Each transient's time error, taken as a phasor against the sine on vdd, gives the frequency swing. Less the part that the ac run explains through vreg, it leaves a gain from vdd straight to the frequency:

| ripple | gain beyond vreg at tt (GHz/V) |
|---|---|
| 10 MHz | -0.935 + 0.023j |
| 50 MHz | -0.857 + 0.164j |
| 100 MHz | -0.713 + 0.361j |

The gain is nearly real and nearly the same at every frequency, so it has no memory of its own, and it is negative: a higher vdd slows the ring. The same 50 MHz run with a source in place of the ladder gave 1.58 ps against 1.50 ps with it, so the ladder is not the path. A path that fits both the sign and the lack of memory is the fine and band switches, whose gates sit at vdd through the kit buffers and the gates' RC to vss (0.84 ns, a pole near 190 MHz): a higher gate voltage lowers the switches' resistance and adds capacitance. We have not probed the gates to confirm it. At ss the gain is small (0.05 + 0.14j and 0.11 + 0.18j GHz/V at 50 and 100 MHz).

About 0.9 GHz/V is only 27 dB below the DCO's 20 GHz/V to vreg, so the LDO's 50 to 65 dB of rejection is lost on this path. With 2 mV it swings the frequency by about 1.8 MHz at any ripple frequency, and the time error grows as the ripple frequency falls, until the loop's error transfer takes it down below about 1 MHz.

## First reading in the blocks bench

The bench then read each transient as a phasor and added the magnitude of the gain beyond vreg, found at its lowest transient frequency, to the ac reading's over the whole band. Its transients hold vref with a source, and at tt they gave -0.920 + 0.148j GHz/V at 50 MHz and -0.891 + 0.124j at 100 MHz. At 10 MHz the reading was then 8.0 ps, against the 7.16 ps of the one-off transient with the ladder in. At tt the ripple reached 37.5 ps peak-to-peak near 2 MHz, against the specification's 25 ps.

## Where the path is

A scratch script (not kept) ran the regulator and DCO deck of the tuning runs at tt, band 1, tap 70 and fine word 46, with vref from a source at tap 70's level for 0.70 V, at vdd = 0.70 and 0.71 V, and moved one group of kit drivers at a time onto a separate fixed 0.70 V supply. Each pair of runs gives the frequency change for +10 mV on vdd, with vreg held within 0.03 mV by the LDO:

| drivers on the fixed supply | change for +10 mV (MHz) |
|---|---|
| none | -8.67 |
| every control-line driver | -0.13 |
| en alone | -9.90 |
| band and fine lines | +1.10 |
| fine lines alone | -7.80 |
| none, with the DCO's own vdd pin (the restorer) on the fixed supply | -8.65 |

So the band lines carry nearly all of it and the fine lines about a tenth. Each band switch is an NMOS whose gate sits at vdd while the ring node swings from 0 to vreg (about 0.48 V at tt), so near the top of the swing its gate drive is only about 0.2 V, it conducts in part, and how much of the band capacitor the ring sees depends on vdd. Note that en pulls the other way: the enable's series device has its gate at vdd, so with en alone held fixed the change grows to -9.90 MHz, and en's own share is about +1.2 MHz.

The deck is kept as tb/dco_supply_path.sp, with one source for each group of drivers and a ninth run with vref 1 mV up, which gives the ring's gain through vreg so that the part of each change that the LDO lets through can be taken off. On the first cut's DCO (commit d161109) it gave -8.81 MHz with no driver held, +0.004 with every driver held, -9.82 with en held, +0.28 with the band lines held, -8.09 with the fine lines held and +0.99 with both, within 0.2 MHz of the table above (96 CPU-seconds at tt, before the vref run was added).

## Fix

Every gate that sets the ring's delay now swings between vss and vreg, driven by inverters on vreg inside the DCO (dco-design.md):

- each band switch is an NMOS with its gate at vreg and a PMOS with its gate at vss side by side, so one of them conducts at either end of the swing,
- each fine bit is an NMOS capacitor with its gate at vreg and a PMOS capacitor with its gate at vss, in place of one NMOS capacitor with its gate at vdd behind an RC filter,
- the enable's series device has its gate at vreg and is twice its former size.

The kit buffers on vdd now drive only the first inverter of each pair. `.venv/bin/python -m sim.deck tb/dco_supply_path.sp --corner C` on commit 530fa50 gave the changes below for +10 mV on vdd at band 1, tap 70 and fine word 46 (the tt codes near 4.0 GHz, about 2.7 GHz at ss and 5.6 GHz at ff), each less the part through vreg:

| drivers on the fixed supply | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|
| none | -0.026 | -0.068 | -0.076 |
| every control-line driver and the DCO's vdd pin | -0.007 | -0.016 | -0.011 |
| en alone | -0.057 | -0.035 | -0.084 |
| band lines alone | -0.008 | -0.057 | -0.061 |
| fine lines alone | -0.001 | -0.056 | -0.021 |
| band and fine lines | +0.012 | -0.045 | -0.009 |
| the DCO's vdd pin (the restorer) alone | -0.007 | -0.071 | -0.071 |
| gain through vreg (MHz/mV) | 20.60 | 11.74 | 30.16 |
| CPU seconds | 129.0 | 112.8 | 181.7 |

The path from vdd outside vreg is at most 0.008 GHz/V (ff), against 0.1 GHz/V in the architecture's budget and 0.88 GHz/V before. No group of drivers carries a share above the runs' scatter of a few hundredths of a MHz. Before the part through vreg is taken off, the change at ss is about +0.5 MHz, nearly all of it vreg moving by about 0.05 mV (the LDO's rejection at dc is about 45 dB there). The part through vreg is taken from vreg's mean over the same 4 ns as the frequency.

## Reading it in the blocks bench

With the path gone, clk_dco's time error showed what is left. In a deck with vreg from an ideal source behind 0.5 Ω, 2 mV at 100 MHz on vdd gave 0.007 + 0.161j GHz/V at clk_dco on the new DCO and -0.814 + 0.198j on the first cut (build/scratch/vsrc-new and vsrc-old, tt). The quadrature part is the level restorer, whose three inverters on vdd move clk_dco's edges against ring1's by -43 ps/V at tt, -65 at ss and -26 at ff (two dc runs 10 mV apart each). A delay that follows vdd shifts the edges without moving the frequency, and read as a gain to frequency it grows with the ripple frequency (about 0.11 GHz/V at 100 MHz at tt). The ac run with the ring held also predicts vreg's ripple with the running ring only to within about 17% at 50 MHz, which is worth about 0.05 GHz/V there.

The bench therefore reads the gain from the ring itself. The ripple runs record ring1 and vreg as well as clk_dco. ring1's time error, less the part that vreg's own measured ripple explains at the band's gain to vreg, is the gain from vdd to frequency (`direct_gain_ghz_v`, the worst of the 50 and 100 MHz runs). clk_dco's time error less ring1's is the restorer's delay. The ripple over the band adds the largest of each to the ac reading's path through vreg, magnitude to magnitude, and the transients' own figure still comes from clk_dco. ring1's edges are cleaner than clk_dco's (a standard error of 0.003 ps against 0.03 ps at tt), so the gain is read to about 0.004 GHz/V.

| figure | tt | ss | ff |
|---|---|---|---|
| gain beyond vreg at 50 MHz (GHz/V) | -0.011 + 0.008j | -0.019 + 0.001j | -0.019 + 0.011j |
| gain beyond vreg at 100 MHz (GHz/V) | -0.025 + 0.004j | -0.028 + 0.019j | -0.033 + 0.029j |
| `direct_gain_ghz_v` | 0.0252 | 0.0340 | 0.0442 |
| restorer delay at 50 / 100 MHz (ps/V) | -60.9 + 5.9j / -124.9 + 56.8j | -74.9 - 2.3j / -80.4 + 3.6j | -46.0 + 4.0j / -53.5 + 15.2j |
| `ripple_pp_ps` (worst frequency) | 2.79 (3.98 MHz) | 9.22 (1.00 MHz) | 4.09 (1.41 MHz) |

Each column is one run of `.venv/bin/python -m sim.blocks --corner C --out build/blocks/C` on commit 50d111c (at ss with the regulator noise deck's shunt of `budget-vreg-noise-op.md`, which the ripple does not use). The limit is 0.1 GHz/V for the gain and 25 ps for the ripple. At ss most of the ripple comes through vreg (18.0 of 20.9 ps of open-loop time error at 1 MHz), where the LDO's rejection is lowest.

## Attempts

| attempt | what | figure at tt | commit |
|---|---|---|---|
| 1 | diagnosis: drivers moved onto a fixed supply one group at a time | -0.92 GHz/V, ripple 37.5 ps pp | d161109 |
| 2 | band switches, fine capacitors and the enable's series device driven between vss and vreg | 0.020 GHz/V, ripple 2.35 ps pp | 74451fc |
| 3 | the same DCO with the enable's driver on vdd and the fine bank's upper capacitors as NMOS, read from ring1 by the blocks bench | 0.025 GHz/V, ripple 2.79 ps pp (0.034 and 9.22 at ss, 0.044 and 4.09 at ff) | 50d111c |

