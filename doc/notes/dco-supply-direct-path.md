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

## Fix

The bench now reads each transient as a phasor and adds the magnitude of the gain beyond vreg, found at its lowest transient frequency, to the ac reading's over the whole band. Its transients hold vref with a source, and at tt they give -0.920 + 0.148j GHz/V at 50 MHz and -0.891 + 0.124j at 100 MHz. At 10 MHz the reading is then 8.0 ps, against the 7.16 ps of the one-off transient with the ladder in. At tt the ripple reaches 37.5 ps peak-to-peak near 2 MHz, against the specification's 25 ps, so the design is not fixed yet. Supplying the fine and band lines from vreg, or from a filtered copy of vdd, would take the path away.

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

So the band lines carry nearly all of it, the fine lines about a tenth, and the restorer and en nothing. Each band switch is an NMOS whose gate sits at vdd while the ring node swings from 0 to vreg (about 0.48 V at tt), so near the top of the swing its gate drive is only about 0.2 V, it conducts in part, and how much of the band capacitor the ring sees depends on vdd. A switch that conducts over the whole swing regardless of vdd (a PMOS beside each NMOS, its gate at the inverted band bit) or band gates driven from a quiet supply would remove the path. Neither has been built; this diagnosis is the first recorded attempt at the ripple row.
