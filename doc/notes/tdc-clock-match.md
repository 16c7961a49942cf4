# TDC clock buffer match

## What failed

The first netlist loaded the div_clk clock buffer with a dummy of 80 fins a side (nfin=2, nf=40), the bare gate count of the 40 flop clock pins. At tt the ref clock buffer, which drives the real pins, was 4.9 ps slower than the div_clk copy (`tb/tdc.sp`, first run at tt, times of `refdelay20` to `sample` against `div_clk` to `divbuf`). That moves the zero by about one step, which is half of the 10 ps allowance spent before the flops themselves are counted.

## Cause

A kit clock pin carries more than its two gate fins. The cell's own clock wiring and the Miller charge of its first inverter, whose output swings during our edge, add to it. The dummy's output barely moves, so it has little Miller charge.

## Fix

The dummy was sized by simulation. At 112 fins (nf=56) the ref buffer was still 2.5 ps slower, and at 144 fins (nf=72) the two buffers agree within 0.13 ps at tt (`buffer_mismatch_ps`, `.venv/bin/python -m sim.deck tb/tdc.sp --corner tt --out build/runs/tdc/tdc-tt`). The bench prints the mismatch at every corner, since the dummy is gate capacitance only and could track the real pins differently over process and temperature.
