# TDC flops remember their previous sample

## What was seen

The mismatch bench's first aperture model searched every kit flop from the state it powered up in, which was QN high for all of them. That is a passed state for the even flops and a failed one for the odd flops. In the TDC runs the flops power up in either state. The model then missed by up to 4 ps. In seed 19 at -11.3 ps, tap 22 (even) failed with its line edge 7.6 ps after its sample clock, where the model put its aperture at 12.0 ps. In the nominal netlist at the same phase the same tap passed at 7.3 ps. A single-flop deck with seed 19's offsets on that flop gave 12.07 ps, in line with the model, so the flop alone was not the cause. Its powered-up state was. The tap had powered up failed in seed 19 and passed in the nominal netlist.

## Cause

The aperture of a kit DFFHQNx1 moves with the state it already holds. With a first clock edge setting that state in the flop decks (`bench/mismatch.py`), the apertures are:

| corner | taps | D edge | after a passed sample | after a failed sample | hysteresis |
|---|---|---|---|---|---|
| tt | even | falling | 12.89 ps | 7.86 ps | 5.03 ps |
| tt | odd | rising | -1.36 ps | -3.10 ps | 1.75 ps |
| ss | even | falling | 18.95 ps | 11.28 ps | 7.67 ps |
| ss | odd | rising | -1.09 ps | -3.94 ps | 2.84 ps |
| ff | even | falling | 9.12 ps | 5.63 ps | 3.49 ps |
| ff | odd | rising | -1.33 ps | -2.42 ps | 1.09 ps |

These come from `signoff sim signoff/lovat.toml mismatch --corner C` at de22d47. Each aperture is searched to ±0.11 ps, so a width can move by 0.2 ps between two searches of the same flop. The bench at 9932536 gave 5.03 and 1.53 ps at tt.

A flop keeps its old bit over a window of 5.0 ps (even) or 1.7 ps (odd) of D timing at tt. The clock edge at the flops is slow (about 34 ps from 10% to 90% at tt), and the flop decides late on it. We have not traced the path inside the cell. Charge from the slave latch onto the master node when the slave opens would act this way.

## More than the previous bit

Several nodes inside the kit flop float between events, for example the stack nodes of its clocked feedback inverters and of its input stage. They keep charge from the last edges, and the leakage that moves them back is slow beside a reference period. The aperture therefore also depends on how long ago the flop sampled and its D moved. At tt, with the four nominal flops searched by seven runs as in the bench (one-off decks, not kept):

| history before the searched edge | even, passed | even, failed | odd, passed | odd, failed | run |
|---|---|---|---|---|---|
| power-up 250 ps before, first sample 160 ps before, D back 125 ps before (the bench at 9932536) | 12.99 | 7.96 | -1.47 | -3.00 | `build/mismatch/base-tt/flops` |
| first sample 4 ns before, clock low from 2 ns before, D back 2.1 ns before, as in lock | 12.55 | 7.53 | -1.90 | -3.43 | `build/mismatch/exp/period4000` |
| DC operating point with the previous bit held by `.ic`, no first sample | 12.36 | 8.85 | -1.99 | -3.52 | `build/mismatch/try2-tt/flops/nominal` |

The same holds for the TDC runs, through the flops' D inputs and the line. With the bench's apertures at 9932536, the nominal zero at tt was -4.21 ps after the bench's own power-up (its edges 330 ps in), -4.49 ps on the second edge of a run with a 4 ns reference period, and -4.63 ps from the DC operating point. With both the lock-like apertures and the 4 ns run it was -4.94 ps. So in lock the zero is probably some 0.7 ps below the bench's at tt. The limit of 20 ps leaves room for it, and the bench keeps the history it has always had, to stay comparable.

At ss, seed 14's tap 22 failed 1.30 ps inside its modelled aperture after a passed sample, in a run that starts from the nominal netlist's power-up. In a run with its own power-up, the same tap passed at the same margin with the same previous bit. The nominal power-up drives both sample clocks through a full pulse at ss, while seed 14's own power-up gave them a 0.34 V glitch, so the two flops reached "passed" by different paths.

## Effect and what the bench does

In lock the taps that bound the zero see nearly the same phase every cycle, so each keeps its last bit through its own window. The even taps' 5.0 ps is about one code at tt, and the code near the zero is partly set by history. The loop can hold anywhere in that band, which is up to half the hysteresis either side of the middle.

The mismatch bench takes every aperture in the middle of its hysteresis and prints the two widths (`hysteresis_even_ps`, `hysteresis_odd_ps`). It judges the sampled bits of each TDC run with the aperture for the state each flop held before the edge. They agree to 0.16 ps at tt and 0.12 ps at ff, and to 1.30 ps at ss for the reason above.

## Fix

None yet. A faster clock edge at the flop pins, or a flop whose slave cannot disturb its master, might narrow the window. Neither has been tried. The 20 ps limit on the zero leaves room for the band as it is.
