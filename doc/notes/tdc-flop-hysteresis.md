# TDC flops remember their previous sample

## What was seen

The mismatch bench's first aperture model searched every kit flop from the state it powered up in, which was QN high for all of them. That is a passed state for the even flops and a failed one for the odd flops. In the TDC runs the flops power up in either state. The model then missed by up to 4 ps. In seed 19 at -11.3 ps, tap 22 (even) failed with its line edge 7.6 ps after its sample clock, where the model put its aperture at 12.0 ps. In the nominal netlist at the same phase the same tap passed at 7.3 ps. A single-flop deck with seed 19's offsets on that flop gave 12.07 ps, in line with the model, so the flop alone was not the cause. Its powered-up state was. The tap had powered up failed in seed 19 and passed in the nominal netlist.

## Cause

The aperture of a kit DFFHQNx1 moves with the state it already holds. With a first clock edge setting that state in the flop decks (`sim/mismatch.py`, run folder `build/mismatch/tt/flops`), the apertures at tt are:

| taps | D edge | after a passed sample | after a failed sample | hysteresis |
|---|---|---|---|---|
| even | falling | 12.99 ps | 7.96 ps | 5.03 ps |
| odd | rising | -1.47 ps | -3.00 ps | 1.53 ps |

A flop keeps its old bit over a window of 5.0 ps (even) or 1.5 ps (odd) of D timing. The clock edge at the flops is slow (about 34 ps from 10% to 90% at tt), and the flop decides late on it. We have not traced the path inside the cell. Charge from the slave latch onto the master node when the slave opens would act this way.

## Effect and what the bench does

In lock the taps that bound the zero see nearly the same phase every cycle, so each keeps its last bit through its own window. The even taps' 5.0 ps is about one code at tt, and the code near the zero is partly set by history. The loop can hold anywhere in that band, which is up to half the hysteresis either side of the middle.

The mismatch bench takes every aperture in the middle of its hysteresis and prints the two widths (`hysteresis_even_ps`, `hysteresis_odd_ps`). It judges the sampled bits of each TDC run with the aperture for the state each flop powered up in, and at tt they agree to 0.12 ps.

## Fix

None yet. A faster clock edge at the flop pins, or a flop whose slave cannot disturb its master, might narrow the window. Neither has been tried. The 20 ps limit on the zero leaves room for the band as it is.
