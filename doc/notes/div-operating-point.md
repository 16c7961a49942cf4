# Divider: no DC operating point

## What failed

ngspice could not find an operating point for lovat_div, even with ideal sources on every input. Gmin stepping, source stepping and the transient start all failed.

## Cause

The divider is built from TSPC flops. With the clock low, every output stage floats and many stack nodes are tied only to off devices, so the DC solution rests on leakage alone and Newton does not settle.

## Fix

The bench starts every transient from zero (`tran 1p 54n uic` in its control block). The divider needs no defined start, because the program counter corrects itself from any state and the prescaler leaves its unused state 11 within one clock, so every N counts right from the first whole div_clk period. A loop deck that contains lovat_div must start with uic as well, or give the divider's nodes initial conditions.
