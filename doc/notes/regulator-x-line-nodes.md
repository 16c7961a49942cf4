# Node names read as parameters in long X lines

## What failed

The first ladder testbench drew 75 µA from the supply where the string alone should draw 875 µA, and every tap sat at 0 V. The listing showed the ladder instance ending in `bypass vref {vdd} vss lovat_ladder`: ngspice had replaced the node name `vdd` with the parameter `{vdd}`.

## Cause

From the 100th token of an X line on, ngspice treats a token that matches a `.param` name as that parameter. A small deck reproduces it: a subcircuit with 98 signal ports and then `vdd` connects normally, while one with 99 signal ports leaves `vdd` unconnected. The ladder has 128 select ports, so its `vdd` port (token 132) always falls in that range. The other parameter names of the header (`rfac`, `cfac`, `cw`) would be hit the same way.

## Fix

Connect the ladder's supply port to a node that is not named after a parameter. tb/ladder.sp joins `vdd_ladder` to `vdd` through a 0 V source (`vmeas_ladder`), which also measures the ladder current. Any deck that instantiates `lovat_ladder`, the closed loop included, must do the same.
