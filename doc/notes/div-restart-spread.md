# Divider restart: up to one DCO period of phase error

## What failed

After a restart the first counted div_clk edge should land on the next ref edge, but it can land anywhere in a window one DCO period wide. At N = 16 at tt that window was about (−200, +50] ps, wider than the TDC range (±99 ps at tt, ±75 ps at ff).

## Cause

The divider fires on the first clk_dco rising edge (c0) that samples ref high, and its first counted edge comes N − 1 clocks after c0, plus the clock-to-output delay d of the prescaler, counter and driver. c0 falls anywhere in the DCO period after the ref edge, so the landing is φ − T + d, where φ (0 to T) is the phase of c0 after the ref edge and T is the DCO period.

## Measurements

tb/div.sp restarts the divider at eight clk_dco phases against ref (steps of T/8), at N = 12 with clk_dco at 3 GHz and N = 16 at 4 GHz, so that the divider is in lock. restart arrives 40 ps after the ref edge. The table gives the first counted edge against the next ref edge. The eight phases cover seven eighths of the window, and the whole window runs from the lowest value to one period above it.

| corner | N = 12 (T = 333 ps) | N = 16 (T = 250 ps) | load after the ref edge |
|---|---|---|---|
| tt | −231.8 to +59.9 ps | −152.4 to +66.3 ps | 292 to 672 ps |
| ss | −196.8 to +94.8 ps | −117.4 to +101.3 ps | 306 to 687 ps |
| ff | −253.2 to +38.5 ps | −173.6 to +44.9 ps | 284 to 663 ps |

Every run then counted N for the next period with restart still high. When div_clk is low at the restart, the load of state 111 raises it about one clock after the load, so the logic sees one early div_clk edge about 0.3 to 0.7 ns after the ref edge, before the counted one. The bench's operating point starts div_clk low, so every run had that early edge.

The figures come from `.venv/bin/python -m sim.deck tb/div.sp --corner CORNER --out build/runs/div/a1-CORNER --minutes 60` on commit ced084a, the decode that swallows in 111 at N = 16. The first decode gave windows 1.1 to 1.6 ps later (see Divider duty at N = 16 in the notes).

## Why the divider still takes the first edge after ref

Firing on the nearer DCO edge (sampling ref on the falling clock edge, then retiming it) does not narrow the window, because the landing is always a whole number of DCO periods from a clk_dco edge. It only moves the window from (d − T, d] to (d − T/2, d + T/2]. The measured d is 0.3 T to 0.55 T at 4 GHz (about 78 ps at ff, 99 ps at tt and 134 ps at ss, the top of each N = 16 window), so the present window is already the better centred one. At N = 16 the share of phases that land inside the TDC range is 79% at tt and 60% at ff as built, and would fall to about 50% at both with the nearer edge, for two more flops. The logic therefore starts the PI with its integrator frozen while the TDC is saturated, as the architecture plans, and uses the measured window above.

A 50% duty at N = 16 needs two swallowed states in the high half of div_clk, which means swallowing 101 or 111. A swallow in either one is lost or comes after the counted edge in the restart sequence, so the N = 16 landing moves a whole clock early. A trial run (ff, bench-ff-2) put every N = 16 landing between −423 and −204 ps, outside the TDC range. The decode now swallows in 111, and at N = 16 the restart holds the prescaler one clock longer to make up for it, so the landing stays where it was (see Divider duty at N = 16 in the notes).
