# Divider: no DC operating point

## What failed

ngspice found no operating point for the first lovat_div with clk_dco held low, even with ideal sources on every input. Gmin stepping, source stepping and the transient start all ended with NaN on every node. The loop deck must start from an operating point with the DCO stopped (its enable holds clk_dco at vss), so the divider needs one.

## Cause

With the clock low every TSPC output stage floats (P(y) off because y is precharged, N(clk) off), and leakage alone sets each output near 0.42 V at tt. These mid-level outputs drive the next flops and the static gates. Each group of the divider (clock buffer, restart logic, prescaler, counter, swallow decode) converged alone with its inputs at the rails, but the restart logic and the prescaler together did not.

A second failure appears at -40 °C. With the outputs held (see the fix) the divider converges at tt, ss and at ff up to 0 °C, but not at ff at -40 °C, where gmin and source stepping again end in NaN. Switching the model's gate current off did not help, nor did a longer keeper or a larger iteration limit. A conductance of 10 pS from every node to ground (`.options rshunt=1e11`) lets every -40 °C operating point through; 1 pS was enough for one deck and not for another.

## Fix

Every flop output that reaches another gate has a weak keeper: an inverter back from its inverted copy, one fin at l = 100 nm in each direction. Where no inverted copy existed (ref_low, pre_b, cnt1) a 1-fin inverter was added for it. The load flop now gives an active-high pulse that rests low, followed by an inverter to load_n. The keepers add 22 devices, so the divider has 150.

The keeper is weak enough that the TSPC output stage overrides it within a few picoseconds, and the restart load (1 fin at the minimum length) overrides the counter keepers. The keepers also hold the outputs against leakage while the clock is low (see div-output-droop.md).

With clk_dco held high instead, the first and second stages of every flop float, and there is still no operating point. That state is not needed, because the DCO stops with clk_dco low.

The benches set `.options rshunt=1e11`. Any deck that holds the divider at -40 °C (the loop deck at ff) needs the same option, or a larger conductance.
