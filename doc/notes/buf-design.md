# Spine clock buffer

lovat_buf is four inverters with a taper of four (2, 8, 32 and 128 fins a side), so clk_out has the polarity of clk_dco. The first stage is small to keep the load on the DCO's level restorer light. The last stage drives the 100 fF spine. Each stage has equal n and p fins, because the LVT devices are close enough in strength that this keeps the rise and fall delays within a few ps and the duty cycle near 50%.

| port | direction | meaning |
|---|---|---|
| clk_dco | in | DCO clock from the level restorer, full swing |
| clk_out | out | spine clock, same polarity |

## Results

The testbench feeds a 4 GHz pulse through two kit INVx2 cells on their own supply, as a stand-in for the level restorer, and loads clk_out with `{100f*cfac}`. Figures are taken over cycles 5 to 8, and the supply current is the mean of the buffer's own supply from 1.2 to 2.2 ns. Command: `.venv/bin/python -m sim.deck tb/buf.sp --corner CORNER --out build/runs/tdc/buf-CORNER`.

| corner | duty at spine (%) | duty at input (%) | delay (ps) | rise 20-80 (ps) | fall 80-20 (ps) | supply (µA) | power (µW) |
|---|---|---|---|---|---|---|---|
| tt | 50.2 | 50.2 | 31.5 | 12.9 | 10.8 | 364 | 255 |
| ss | 50.1 | 50.3 | 44.8 | 23.0 | 17.6 | 394 | 262 |
| ff | 50.2 | 50.2 | 23.2 | 7.4 | 6.6 | 335 | 246 |

The duty cycle stays within 0.2% of the input at every corner, well inside 45 to 55%. The bench has 8 devices in the buffer and 8 in the two kit cells, and a corner runs in a few seconds.
