# Divider bench: kit BUFx cells stall ngspice

## What failed

The first divider bench drove clk_dco through BUFx4_ASAP7_75t_L and ref, the swallow lines and restart through BUFx2_ASAP7_75t_L. It ran for over 15 minutes without reaching 3 ns, while the divider alone with ideal sources ran 1 ns in 4 s.

## Cause

Every BUFx cell of the kit's L netlist that we tried (BUFx2, BUFx3, BUFx4, BUFx5) fails to converge once its input is low. A BUFx2 alone, input at 0 V and 1 fF on its output, has no DC operating point (gmin and source stepping both fail) and then takes 26 Newton iterations a time point in the transient. With the input high the same cell needs two or three. HB1xp67_ASAP7_75t_L and the INVx cells converge normally at both levels.

| cell, 0.2 ns at tt | input low | input high |
|---|---|---|
| BUFx2 | 326,354 iterations (mostly the failed operating point) | 548 |
| BUFx4 | 318,665 | 549 |
| BUFx5 | over 60 s, stopped | 549 |
| HB1xp67 | 564 | 548 |

## Fix

The bench feeds clk_dco through an INVx2 and INVx3 chain, and ref, s0 to s2 and restart through HB1xp67_ASAP7_75t_L. Any bench or loop deck that holds a BUFx input low for long will meet the same stall, so it should use HB or INV cells there too.
