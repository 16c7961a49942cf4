# TDC bench run time and start-up

## What failed

The first form of `tb/tdc.sp` ran twelve offsets in one transient, with div_clk walking against ref at 250 MHz. Its operating point never finished: ngspice sat in dynamic gmin stepping for over 100 s with the 40 kit flops in the deck. Started with `uic` instead, the run stopped with `Timestep too small` near 10 ps. The next form, twelve single-edge runs through `alterparam`, was stopped by the runner's 30-minute limit before it printed a figure.

A maximum time step of 10 ps (`.tran 1p 4.5n 0 10p`), tried to skip the quiet half-periods faster, stopped with `Timestep too small` at the first ref edge (node `xrefdriver.n_m0_s`).

## Cause

The flops are bistable, so gmin stepping has no easy path to a solution. Every time point costs about 90 ms with KLU on a shared machine (about 1,200 BSIM-CMG devices and the flops' extracted parasitics), and 1 ps steps leave no room for a 4 ns period per sample.

## Fix

Each offset is a run of its own through `alterparam`, which sees one rising edge of each clock. This is the steady state at 250 MHz, because the line settles within a quarter of the period and nothing in the TDC remembers the previous edge except the flop outputs, which the sample rewrites. The bench uses six offsets, and the step and range come from the line's own edge times, so they need no dense sweep.

We first set `gminsteps=0`, which sends ngspice to source stepping and then its transient operating point. That converged at tt and ss in about 40 s a run, but at ff both failed (`Transient op failed, timestep too small`). The bench now skips the operating point. It ramps vdd from 0 V in 50 ps with `uic`, and the clocks start at 330 ps. The edges of the line and the clock buffers are taken as each node's last crossing of the run, so the power-up swing of the line is never taken for an edge (see the time-step note). A run of 660 ps at a largest step of 1 ps takes about 30 s, and a corner about 3 minutes.

Figures that are made inside a run's plot are lost when the next run opens its own, so the bench creates them in the constant plot before the first run and writes them by index. The figures are printed with `echo name = value`, because `print` shows them as `const.name`, which the runner does not read.
