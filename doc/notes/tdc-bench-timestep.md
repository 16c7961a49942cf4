# TDC benches and the largest time step

## What failed

The first form of `tb/tdc_sweep.sp` ran with a largest step of 2 ps (`.tran 1p 660p 0 2p uic`). One of its 17 runs at tt, with div_clk 14 ps early, stopped at 453 ps with `Timestep too small ... trouble with node "div_clk"`, after a row of singular-matrix warnings on an internal node of one flop (`xtdc.xflop11`). The runner voided the whole sweep (`build/runs/tdc/base-sweep-tt`, the netlist before the R20 fix). The other 16 runs finished and gave the same counts as the same offsets run at 1 ps.

That bench and the first trial decks also took every line edge as the first crossing after 150 ps. The line is still settling from the power-up ramp then (some taps switched at 150 to 200 ps at tt), so those taps returned a power-up edge, and at ss the step came out negative.

## Cause

We did not find why that one run failed. The abort came about 5 ps after the flops' clock crossed mid-rail (448 ps in the same run at 1 ps), with a 2 ps largest step against a line step of about 5 ps. A largest step of 2 ps has run cleanly for other decks with flops, but here one run in 17 failed, and none failed at 1 ps in the 25-offset sweeps and six-offset benches at three corners that followed.

## Fix

Both TDC benches set a largest step of 1 ps (`.tran 1p 660p 0 1p uic` and `.tran 1p 760p 0 1p uic`). A run then takes about 30 s on a shared machine, so the bench of six offsets costs about 3 minutes a corner and the sweep of 25 offsets about 15 minutes.

Every edge of the line, the reference delay and the clock buffers is measured as the last crossing of the run (`rise=last`, `fall=last`). The div_clk edge is the last event on each of those nodes, so a power-up edge can never be taken for it.
