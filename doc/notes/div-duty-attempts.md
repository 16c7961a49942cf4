# Divider duty at N = 16

## Status

The decode of attempt 2 (commit ced084a) meets the duty on the divider's own benches, but `ip/div.sp` still holds the first decode. The new decode has not run through the blocks, loop, ramp and mismatch benches or the crossings, and with every wire load doubled it counts N = 16 at ss only up to 4.84 GHz against the 5.23 GHz that 20% above the top reachable frequency needs (section Doubled wire loads). The duty row stays open until both are done.

## What failed

div_clk is cnt2 of the six-state program counter, high in states 101, 111 and 011. The first decode swallowed at N = 16 only in the four states from 011 to 100, so div_clk was high for 7 clocks of 16 and the duty was 43.2 to 43.6% over the corners, against near 50%.

## Cause

Eight clocks high at N = 16 needs a swallow in 101 or 111 as well as in 011. Neither fits the restart. The restart loads 111 with the prescaler forced for two clocks, so the first counted edge comes N − 1 clocks after the firing edge only if every swallow lies in the states from 011 to 100 that follow the load. A swallow in 111 is lost under the forced prescaler, and one in 101 comes after the counted edge, so either moves the N = 16 restart landing a whole clock early.

## Fix

s2 swallows in 111, 011, 010 and 100, and the restart makes up the swallow of 111 in the prescaler. At N = 16 the load pulse forces pre_b for one more clock (force_n = not (fire or load and s2)), so the prescaler spends three clocks in the restart instead of two and the first counted edge again comes N − 1 clocks after the firing edge. The decode shares the state-100 branch between s0 and s2 and is 16 devices (18 before). The force gate adds 6, so the divider has 154.

## Attempts

| attempt | change | run | figure | result |
|---|---|---|---|---|
| 1 | a swallow in 101 or 111 at N = 16, restart unchanged | trial bench run at ff (bench-ff-2, commit not recorded), recorded in the note Divider restart: up to one DCO period of phase error | every N = 16 restart landing between −423 and −204 ps | a whole clock early, outside the TDC range |
| 2 | s2 on 111, 011, 010 and 100, and force_n on pre_b (commit ced084a) | `.venv/bin/python -m sim.deck tb/div.sp --corner CORNER --out build/runs/div/a1-CORNER --minutes 60` | duty at N = 16 49.71% (tt), 49.48% (ss), 49.88% (ff) | met on the divider's own benches, not yet in the design (see Status) |

The runs of attempt 2 took 357.4 (tt), 394.5 (ss) and 353.6 (ff) CPU-seconds. The speed bench ran on the same commit, `.venv/bin/python -m sim.deck tb/div_speed.sp --corner CORNER --out build/runs/div/speed-a1-CORNER --minutes 60`, for 637.0, 509.1 and 747.5 CPU-seconds. Against the first decode (bench-tt-3, bench-ss-1, bench-ff-4):

| figure | tt | ss | ff |
|---|---|---|---|
| count, N = 12 to 16 at 4 GHz | 12 to 16 | 12 to 16 | 12 to 16 |
| duty, N = 12 / 13 / 14 / 15 / 16 (%) | 49.6 / 45.8 / 49.7 / 46.4 / 49.7 | 49.3 / 45.5 / 49.4 / 46.1 / 49.5 | 49.9 / 46.0 / 49.9 / 46.5 / 49.9 |
| duty at N = 16 before (%) | 43.4 | 43.2 | 43.6 |
| restart landing, N = 16 (ps) | −152.4 to +66.3 | −117.4 to +101.3 | −173.6 to +44.9 |
| the same before (ps) | −151.0 to +67.6 | −115.8 to +102.9 | −172.5 to +46.0 |
| restart landing, N = 12 (ps) | −231.8 to +59.9 | −196.8 to +94.8 | −253.2 to +38.5 |
| restart errors (16 restarts) | 0 | 0 | 0 |
| supply current at 4 GHz, N = 16 (µA) | 17.1 | 16.6 | 19.3 |
| highest counting frequency (GHz) | 10.50 | 7.17 | 14.67 |
| the same before (GHz) | 11.15 | 7.9 | 14.4 |
| 1.2 times the top reachable frequency (GHz) | 8.4 | 5.47 | 13.4 |

The restart landings at N = 16 moved 1.1 to 1.6 ps earlier, not by a clock. cnt2_n now drives two decode gates instead of four, so div_clk rises a little sooner after its clock edge. The counting limit fell at tt and ss, where N = 16 now loses a swallow at its limit (it counts 15), and still clears 1.2 times the top reachable frequency at every corner with nominal wire loads.

## Doubled wire loads

The new decode is slower on its swallow path when every wire load is doubled. At ss with doubled loads (`.venv/bin/python -m sim.deck tb/div_speed.sp --corner ss --wire wire_double --out build/runs/div/speed-a1-ss-wire_double --minutes 60` on 5633969, 413.6 CPU-s) N = 16 counted right up to 4.84 GHz and counted 15 from 4.90 GHz. The first decode, run the same way from a scratch copy of its netlist (`build/scratch/olddiv.py`, 449.8 CPU-s), counted right up to 5.79 GHz and failed at 5.86. The top reachable frequency at ss with doubled loads is 4.36 GHz, so the new decode keeps 11% of margin there against the 20% that the architecture asks for, where the first decode kept 33%. The lost swallow points at the path that raises the swallow line (the pull-down branch of cnt2_n, cnt0 and s2, three 1-fin devices high). Wider devices in that branch, or cnt0 at the top of its stack, were not tried. tt and ff were not run with doubled loads.
