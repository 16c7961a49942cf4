# Divider design

lovat_div divides clk_dco by N = 12 + S, with S = N − 12 on s2 s1 s0 (binary, 0 to 4). A TSPC 2/3 prescaler feeds a program counter of P = 6, and the swallow count is decoded from the program counter's state, so N = 2P + S. All of it is TSPC logic on the rising edge of clk_dco, 128 devices in all.

## Ports

| port | direction | meaning |
|---|---|---|
| clk_dco | in | DCO clock, rising edge active, through two internal inverters (2 and 4 fins) |
| ref | in | reference, used only for the restart |
| restart | in | active-high level from the ref domain |
| s0, s1, s2 | in | S = N − 12, binary; 5 to 7 are not defined |
| div_clk | out | full swing, rises once every N clk_dco cycles |

## Counting

The prescaler is two flops, pre_a and pre_b. pre_a is set after a clock in which both were low, and pre_b copies pre_a when the swallow line is high. So one prescaler cycle lasts two clocks, or three when swallow is high, and each one starts with a rising edge of pre_a. That edge, buffered as count_clk, steps the program counter.

The program counter is a three-flop twisted ring with one corrected gate (cnt0 = not cnt1, cnt1 = cnt2, cnt2 = cnt0 and not (cnt1 and not cnt2)). It runs through six states and returns to them from the two unused ones. div_clk is cnt2 through an inverter pair. The swallow gate stretches S of the six prescaler cycles to three clocks.

| state (cnt0 cnt1 cnt2) | 101 | 111 | 011 | 010 | 000 | 100 |
|---|---|---|---|---|---|---|
| div_clk | high | high | high | low | low | low |
| three clocks when | never | never | s1 or s2 | s1 or s2 | s2 | s0 or s2 |

For S = 3 the s0 and s1 slots add up to three, so the decode stays one complex gate of 18 devices. The swallow line must settle within one clock of the pre_a edge, which is the divider's tightest path after the prescaler loop itself. div_clk is high for 6 or 7 cycles, which gives a duty cycle from 44% (N = 16) to 50% (N = 12 and 14).

## Restart

A TSPC flop samples ref on clk_dco. The fire gate is true when the retimed ref is high, restart is high and the done latch is clear. On the clock after that, the prescaler is forced to state 01 and a one-clock load pulse sets the three counter flops to 111 through one PMOS each. The counter output stages float while count_clk is low, and the forced prescaler state holds count_clk low for two clocks, so nothing fights the load. The load also sets the done latch, which holds until restart goes low. So the divider keeps counting while restart stays high, and fires again only on the next rise of restart.

Let c0 be the first clk_dco edge that samples ref high. The first div_clk rising edge after the restart then comes N − 1 cycles after c0, plus the clock-to-output delay of the prescaler, counter and driver. That puts it within one DCO period of the next ref edge (one ref period after the firing edge), and the residual offset depends only on where c0 falls in the DCO period. The start state 111 lies in the high half of div_clk, so when div_clk was low at the restart it rises once early, about one clock after c0. The first counted edge comes after that.

The firing edge is the ref edge that launched restart, as long as restart settles within one DCO period after that edge (see the note on restart timing). Restart from a ref-domain flop arrives about 0.1 ns after the edge.

## Results

The figures below come from `.venv/bin/python -m sim.deck tb/div.sp --corner CORNER --out build/runs/div/div-CORNER` (first 4 GHz run of the bench). The bench counts each N over one whole div_clk period at 4 GHz, then restarts at N = 16 from a ref edge, with restart arriving 40 ps after that edge.

| figure | tt | ss |
|---|---|---|
| count, N = 12 to 16 at 4 GHz | 11.9995, 13.0005, 13.9995, 15, 16 | 12, 13.0003, 14, 14.9997, 16 |
| duty, N = 12 to 16 (%) | 49.8, 45.9, 49.9, 46.5, 43.6 | 49.8, 45.9, 49.9, 46.5, 43.6 |
| supply current at 4 GHz, N = 16 (µA) | 16.4 (11.5 µW) | 19.2 (12.8 µW) |

The restart check of the bench failed at both corners, so neither run went on to the faster clocks and the bench gives no restart figure and no highest frequency yet. A separate tt run with N = 16 fixed and restart 40 ps after the ref edge at 9.05 ns (build/runs/div/rs-tt, scratch deck build/runs/div/scratch/rs.sp) loaded the counter 478 ps after that ref edge, kept counting 16 while restart stayed high, and put the first div_clk edge 28.5 ps after the next ref edge. That is one sample of the offset, since the DCO phase against ref was fixed in that run.

Each 54 ns run of the bench takes about 15 minutes, of which most is the edge search in the control loops, so the full bench at ss does not finish inside the runner's 30 minutes.

The bench drives clk_dco through an INVx2 and INVx3 pair, ref, s0 to s2 and restart through HB1xp67, and loads div_clk with an INVx2 input and the clock pin of a DFFHQNx1.
