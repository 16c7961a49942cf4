# Settling run: no operating point with a B-source oscillator

## What failed

The first settling deck made the divided clock with a B-source, `vdd*(0.5+0.5*tanh(k*sin(2*pi*phase)))`, whose phase came from a current source into a capacitor that integrated the frequency set by the fine word. With the TDC's 40 kit flops beside it, ngspice found no operating point: gmin stepping, source stepping and the transient operating point all failed. The same deck with the divided clock from a constant source converged at once.

## Cause

The phase node has no dc path, so its value at the operating point is free, and the clock source depends on it. A resistor to ground, a gate on the current until the first time step, and a clock scaled by the supply node did not help. The cause inside ngspice was not found.

## Fix

Both clocks now come from XSPICE `d_osc` oscillators through a `dac_bridge` with 20 ps edges and equal kit buffers. The divided clock's oscillator takes the fine word (a B-source sum of the buffered fine lines) as its control input, with a straight line from F = 0 to 127 fitted at the corner, so it integrates the phase itself. The operating point then converges with `gminsteps=0`.
