# TDC step depends on whether the flops have sampled

## What failed

The first line-trim choice was made from runs near the zero, where the line step came out at 7.02 ps at ss with a 6-fin trim gate on every node (`build/runs/tdc/sweep-r1-ss`, mean of `tline39 - tline0` over 39 stages). The bench's own step, from the run with div_clk 100 ps early, gave 8.39 ps for the same netlist (`build/runs/tdc/trial-r2-ss`), which is over the 8 ps limit at ss.

## Cause

A kit flop loads its D pin more while its master latch is transparent than after the clock edge, since the input's clocked inverter then stops driving the master node and its Miller charge goes away. In a run near the zero, the div_clk edge crosses the second half of the line after the flops have sampled, so that half runs about 15% faster. Every decision of the TDC is made on taps the edge crossed before the sample, so the step that sets the code width is the one with all flops transparent.

## Fix

The line and its trim were sized from runs in which the edge crosses the whole line before the sample (div_clk 100 ps early). `tb/tdc.sp` takes step_ps and the ranges from its earliest run, as before, and `tb/tdc_sweep.sp` takes its step from the measured thresholds of the taps rather than from the line's edge times.
