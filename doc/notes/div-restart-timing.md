# Divider restart: a late restart fires off the ref edge

## What failed

In an early check the restart level rose 1.05 ns after a ref rising edge, while ref was still high. The divider loaded its counter at once instead of on a ref edge, so the first div_clk period after the restart was 8.9 DCO cycles and the divider stayed offset from ref by that amount.

## Cause

The divider samples ref with one TSPC flop and fires on the first clock at which the retimed ref is high, restart is high and the done latch is clear. There is no edge detector, so a restart that arrives while the retimed ref is already high fires at its own arrival.

## Fix

The logic launches restart from a ref-domain flop, so it arrives about 0.1 ns after the ref edge, well before the second DCO edge after that ref edge (at least 208 ps at 4.8 GHz). Then the firing edge is the ref edge that launched restart, which the bench checks with restart arriving 40 ps after the ref edge. The contract is that restart must settle within one DCO period of a ref rising edge, or while ref is low. A second sampler and an edge term in the fire gate (about 11 more devices) would remove the contract without adding latency, because the fire gate would use the second sampler's previous value. A late restart would then wait for the next ref edge.
