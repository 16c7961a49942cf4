# DCO fine step over budget at ff

## What failed

With 18-fin fingers in the fine bank, the fine step at the 4.0 GHz point at ff (0.735 V, -40 °C, vreg = 0.403 V) was 0.0496% of f from F = 0 to 1 and 0.0508% from F = 15 to 16, against a limit of 0.05% (`.venv/bin/python -m sim.deck tb/dco.sp --corner ff`).

## Cause

At ff the 4.0 GHz point sits at the lowest vreg of the three corners. There the MOS capacitors stay inverted over the whole node swing, and cfac = 0.8 shrinks the fixed capacitance around them, so the bank's relative weight is largest. The same bank gave 0.019% at ss and 0.031% at tt.

## Fix

The finger was cut to 15 fins, which scales every bit by 0.83. The same bench at ff then gave 0.0433% at F = 0 to 1 and 0.0432% at F = 15 to 16, with the fine range still 3.6 coarse steps.
