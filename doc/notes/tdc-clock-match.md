# TDC clock buffer match

## What failed

The first netlist loaded the div_clk clock buffer with a dummy of 80 fins a side (nfin=2, nf=40), the bare gate count of the 40 flop clock pins. At tt the ref clock buffer, which drives the real pins, was 4.9 ps slower than the div_clk copy (`tb/tdc.sp`, first run at tt, times of `refdelay20` to `sample` against `div_clk` to `divbuf`). That moves the zero by about one step, which is half of the 10 ps allowance spent before the flops themselves are counted.

## Cause

A kit clock pin carries more than its two gate fins. The cell's own clock wiring and the Miller charge of its first inverter, whose output swings during our edge, add to it. The dummy's output barely moves, so it has little Miller charge.

## Fix

The dummy was sized by simulation with the kit cells' extracted netlists. At 112 fins (nf=56) the ref buffer was still 2.5 ps slower, and at 144 fins (nf=72) the two buffers agreed within 0.13 ps at tt (`buffer_mismatch_ps`, `.venv/bin/python -m sim.deck tb/tdc.sp --corner tt --out build/runs/tdc/tdc-tt`).

With the kit cells as schematics the cell wiring is gone, and the same 144-fin dummy made the div_clk buffer about 4 ps slower than the ref buffer at tt (`build/runs/tdc/skew-cap1-tt`, an early form of the split buffer).

The buffer is now split into an even and an odd half (see the odd-even note), and each half of the div_clk buffer carries its own dummy: 34 fingers of 2 fins (68 fins a side) on the even half, which also drives the line's first stage, and 38 fingers (76 fins) on the odd half, which drives nothing else. The bench prints the mismatch of the even halves at every corner (`buffer_mismatch_ps`, figures in the design note). It stays within 2.2 ps (0.8 ps at tt, 2.2 at ss, -0.3 at ff), and the zero from the sweep stays within 1.1 ps of 0, so the dummies were not swept further.
