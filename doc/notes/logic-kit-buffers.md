# Slow kit buffers in ngspice

## What failed

In the first smoke deck every fine line drove a kit `BUFx3`, and 4 ns had not finished after 200 s. With `INVx2` as the load the same 4 ns took 12 s.

## Cause

The kit buffers themselves, with their extracted internal networks, take very small steps. `tb/smoke.sp` (one inverter, 2 ns) with the inverter swapped for each cell gave these analysis times at tt:

| cell | analysis time for 2 ns |
|---|---|
| INVx1 | 0.33 s |
| INVx2 | 0.39 s |
| BUFx3 | 1.5 s |
| BUFx2 | 32 s |
| BUFx4 | 46 s |

In the co-simulation deck a `BUFx2` on the reference also needed gmin stepping for its DC point, with NaN at its internal node `n_m0_g`.

## Fix

The smoke deck loads each fine line with the input of a kit `INVx2`, which is close to the input of the first stage of a buffer, and drives its digital inputs through two `INVx2`. A loop deck with about 150 control lines must not put a `BUFx2` or `BUFx4` on every line. The same stage as here, or `BUFx3` on the few lines that matter, keeps the run time in hand.
