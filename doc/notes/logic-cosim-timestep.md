# Timestep too small in the co-simulation deck

## What failed

The first runs of `tb/cosim_smoke.sp` at tt stopped with `Timestep too small` (step 1.25e-24 s, "trouble with node vsup#branch"), each time at a fixed point in the run and with every node quiet just before it.

| ref source | d_cosim delay | result |
|---|---|---|
| pulse, 20 ps edges | default | stops at 3.0 ns, the first falling corner after reset of the source |
| sine | default | stops at 10.0145 ns, 1 ns after the first ref_clk edge out of reset |
| pulse, 20 ps edges | 10 ps | stops at 11.0 ns, a falling corner of the source |
| sine | 10 ps | runs |

The same deck with ideal resistors in place of the kit inverters, or without the `dac_bridge` outputs, runs through.

## Cause

d_cosim, like the other XSPICE digital models, has an output `delay` that defaults to 1 ns, so every control line moved a quarter of a reference cycle late. The stop at 10.0145 ns matches the first batch of `dac_bridge` transitions, 1 ns after the edge at 9.0145 ns. Why a source corner stops the run while the bridges drive kit cells is not understood.

## Fix

The model card sets `delay=10p` and `queue_size=256` (d_cosim warns and grows the queue when it is smaller than the 144 inputs). The reference is a sine through two kit inverters, which gives edges of about 20 ps with no breakpoints. The PWL corners of the reset and TDC sources run without trouble. A loop deck should start from the same form.
