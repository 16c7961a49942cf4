# Divider: TSPC outputs droop while the clock is low

## What failed

In a tt run (build/runs/div/rs-tt, 4 GHz, N = 16) every TSPC flop output that holds a high level falls to about 0.5 V as soon as its clock goes low, and stays there until the next rising edge. load_n and ref_low sit at 0.48 to 0.51 V, pre_a at 0.56 V and the counter outputs at 0.50 to 0.58 V. The divider still counts right at tt and ss at 4 GHz, but load_n at 0.5 V leaves the three load PMOS devices (gate to source −0.2 V) weakly on during every low clock phase.

## Cause

The output stage is P(y) to vdd, then N(y) above N(clk) to vss. While the clock is high and the output is high, N(clk) discharges the stack node between the two NMOS devices. When the clock falls, y precharges, N(y) turns on and the output shares its charge with that stack node. Both nodes carry the same 0.15 fF wire load, so the output loses about a third of its swing, and nothing restores it because P(y) is off.

## Fix (not yet applied)

Swap the output stack so that N(clk) sits next to the output, as in the usual TSPC stage. The output is then isolated while the clock is low. The charge sharing moves to the rising clock edge, where it gives a short dip on an output that stays high, and P(y) restores it as soon as y falls. load_n stays high for all but one clock in a restart, so it needs either that dip kept small (a narrow stack node, a larger output) or a small keeper PMOS from vdd to load_n with its gate on an inverted copy. The fix needs a rerun of the bench at tt and ss, and a check at 125 °C and a low clock frequency, where leakage adds to the droop.
