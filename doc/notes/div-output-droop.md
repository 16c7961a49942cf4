# Divider: TSPC outputs droop while the clock is low

## What failed

In a tt run of the first divider (4 GHz, N = 16) every TSPC flop output that held a high level fell to about 0.5 V as soon as its clock went low, and stayed there until the next rising edge. load_n and ref_low sat at 0.48 to 0.51 V, pre_a at 0.56 V and the counter outputs at 0.50 to 0.58 V. load_n at 0.5 V left the three load PMOS devices weakly on during every low clock phase.

## Cause

The output stage was P(y) to vdd, then N(y) above N(clk) to vss. While the clock is high and the output is high, N(clk) discharges the stack node between the two NMOS devices. When the clock falls, y precharges, N(y) turns on and the output shares its charge with that stack node. Both nodes carry the same 0.15 fF wire load, so the output lost about a third of its swing, and nothing restored it because P(y) is off.

## Fix

Every output stack now has N(clk) next to the output and N(y) below it, so the output is cut off while the clock is low. Each output also has a weak keeper (see div-operating-point.md), which holds it against leakage at 125 °C and at any clock rate. The load pulse is now active high. It rests low, and a low TSPC output has no dip at the clock edge, so load_n comes from a static inverter and stays at the rail.

The reordering leaves the usual TSPC dip at the rising clock edge. An output that stays high is pulled down through N(clk) and N(y) until y discharges, then P(y) restores it. The dip reaches the static gates behind cnt2 and ref_low, but the inverters ahead of div_clk filter it out. The table gives the deepest dip of each node below its rail. div_clk and ref_low come from `.venv/bin/python -m sim.deck tb/div.sp --corner CORNER --out build/runs/div/RUN` (bench-tt-3, bench-ss-1, bench-ff-4; N = 16 at 4 GHz for div_clk, the ref-low phase of the restart runs for ref_low). cnt2 comes from bench-tt-3 and bench-ff-4, and at ss from the scratch deck build/runs/div/glitch-ss/base/g.sp (N = 16 at 4 GHz, between cnt2's own edges), because the ss bench run ended the cnt2 window at the div_clk edge.

| node | tt | ss | ff |
|---|---|---|---|
| div_clk while high (mV) | 1.2 | 4.4 | 1.4 |
| div_clk while low, above vss (mV) | 0.7 | 6.0 | 0.6 |
| cnt2 while high (mV) | 249 | 268 | 209 |
| ref_low while high (mV) | 210 | 234 | 178 |

A ref_low dip could only act while restart is high, done is clear and ref is low, which the restart contract excludes (div-restart-timing.md). Even then ref_low stays above half the supply (0.43 V at ss).

cnt2 keeps at least 0.40 V at ss, above the switching point of cnt2_n, and the count is right at every corner. Two fins in the counters' second stages cut the ss dip from 268 to 178 mV in a scratch run (glitch-ss, div_var.sp), but that change has not been through the benches and is not in the netlist.
