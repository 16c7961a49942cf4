# Kit buffer holding a line low stalls the solver

## What failed

The ladder testbench made no progress in its transient: 20 ps had not finished after 10 minutes. The ladder alone, with its select lines tied to DC sources, ran 20 ps in 3 s.

## Cause

A `BUFx2_ASAP7_75t_L` whose input is low stalls Newton on its own. Driving 5 fF for 200 ps took 326,000 iterations with the input at 0 V, against 550 with the input high and 420 for `INVx1_ASAP7_75t_L` either way. The iterations are spent converging leakage and gate-tunnelling currents of a few pA in the extracted cell at the default `abstol` of 1 pA. `method=gear` made it worse, and `BUFx4_ASAP7_75t_L` behaves the same.

## Fix

tb/ladder.sp sets `option abstol=1e-10` just before its transient. The buffer alone then takes 661 iterations for the same 200 ps. Node voltages still have to converge to `vntol` (1 µV). The operating points, which give the tap fractions, keep the default `abstol`, because the relaxed value made them slower.

A second cost hid behind this one. In batch mode ngspice runs a `.tran` line of the netlist after the `.control` block, so a deck that also runs `tran` inside `.control` simulates twice. The benches keep every analysis inside `.control`.
