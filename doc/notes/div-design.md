# Divider design

lovat_div divides clk_dco by N = 12 + S, with S = N − 12 on s2 s1 s0 (binary, 0 to 4). A TSPC 2/3 prescaler feeds a program counter of P = 6, and the swallow count is decoded from the program counter's state, so N = 2P + S. All of it is TSPC logic on the rising edge of clk_dco, 150 devices in all.

## Ports

| port | direction | meaning |
|---|---|---|
| clk_dco | in | DCO clock, rising edge active, through two internal inverters (2 and 4 fins) |
| ref | in | reference, used only for the restart |
| restart | in | active-high level from the ref domain |
| s0, s1, s2 | in | S = N − 12, binary; 5 to 7 are not defined |
| div_clk | out | full swing, rises once every N clk_dco cycles |

## Flops

Every flop is a nine-device TSPC flop: a clocked first stage (x), a precharged second stage (y) and an output stage with P(y) to vdd and N(clk) above N(y) to vss. With N(clk) next to the output, the output is cut off while the clock is low and holds its level (div-output-droop.md). A weak keeper (an inverter of one fin at l = 100 nm each way, fed back from an inverted copy of the output) holds every flop output while its clock is low. It gives the divider a dc operating point with clk_dco stopped low (div-operating-point.md) and holds the outputs against leakage at 125 °C.

An output that stays high dips at each rising clock edge, until y discharges and P(y) restores it. The inverters ahead of div_clk filter the dip out (see Results).

## Counting

The prescaler is two flops, pre_a and pre_b. pre_a is set after a clock in which both were low, and pre_b copies pre_a when the swallow line is high. So one prescaler cycle lasts two clocks, or three when swallow is high, and each one starts with a rising edge of pre_a. That edge, buffered as count_clk, steps the program counter.

The program counter is a three-flop twisted ring with one corrected gate (cnt0 = not cnt1, cnt1 = cnt2, cnt2 = cnt0 and not (cnt1 and not cnt2)). It runs through six states and returns to them from the two unused ones. div_clk is cnt2 through an inverter pair. The swallow gate stretches S of the six prescaler cycles to three clocks.

| state (cnt0 cnt1 cnt2) | 101 | 111 | 011 | 010 | 000 | 100 |
|---|---|---|---|---|---|---|
| div_clk | high | high | high | low | low | low |
| three clocks when | never | never | s1 or s2 | s1 or s2 | s2 | s0 or s2 |

For S = 3 the s0 and s1 slots add up to three, so the decode stays one complex gate of 18 devices. The swallow line must settle within one clock of the pre_a edge, which is the divider's tightest path after the prescaler loop itself.

div_clk is high for 6 or 7 clocks, which gives a duty cycle from 44% (N = 16) to 50% (N = 12 and 14). A 50% duty at N = 16 would need a swallow in 101 or 111, which moves the N = 16 restart a whole clock early (div-restart-spread.md), so the decode keeps every swallowed state between the restart state and the div_clk edge.

## Restart

A TSPC flop samples ref on clk_dco (ref_low). The fire gate is true when the retimed ref is high, restart is high and the done latch is clear. On the clock after that, the prescaler is forced to state 01, and the load flop gives a one-clock pulse (load, high) that sets the three counter flops to 111 through one PMOS each (gate load_n, a static inverter of load). The counter output stages are cut off while count_clk is low, and the forced prescaler state holds count_clk low for two clocks, so only the weak keepers resist the load. The load also sets the done latch, which holds until restart goes low. So the divider keeps counting while restart stays high, and fires again only on the next rise of restart.

Let c0 be the first clk_dco edge that samples ref high. The first counted div_clk edge after the restart comes N − 1 cycles after c0, plus the clock-to-output delay of the prescaler, counter and driver (about 80 ps at ff to 135 ps at ss). It therefore lands within one DCO period before the next ref edge, and the offset depends only on where c0 falls in the DCO period. The measured window is in div-restart-spread.md. The start state 111 lies in the high half of div_clk, so when div_clk was low at the restart it rises once early, about one clock after the load.

The firing edge is the ref edge that launched restart, as long as restart settles within one DCO period after that edge (div-restart-timing.md). The benches launch restart 40 ps after the ref edge.

## Sizes

| devices | size | reason |
|---|---|---|
| clock buffer | 2 fins, then 4 fins | small load on the DCO restorer; the second stage drives 16 clocked gates with edges near 10 ps |
| pre_a first stage | 3-fin PMOS stack of four | charges pre_a_x within half a clock at ss |
| pre_a, pre_b second and output stages | 2 fins | fast evaluate keeps the rising-edge dip small on the prescaler loop |
| count_clk buffer | 2 fins | twelve counter clock gates |
| keepers | 1 fin, l = 100 nm | well below every output stage and below the 1-fin load PMOS |
| keeper inverters (ref_high, pre_b_n, cnt1_n) | 1 fin | only a keeper gate each |
| counter, restart logic, decode | 1 fin | run at f/2 or slower, or only at a restart |
| div_clk driver | 3 fins | the TDC's 4-fin div_clk inverter and the FD flop's clock pin |

## Results

The bench figures come from two commands, each at one corner (CORNER = tt, ss or ff; RUN as listed):

- `.venv/bin/python -m sim.deck tb/div.sp --corner CORNER --out build/runs/div/RUN` (bench-tt-3, bench-ss-1 with `--minutes 60`, bench-ff-4)
- `.venv/bin/python -m sim.deck tb/div_speed.sp --corner CORNER --out build/runs/div/RUN` (speed-tt-3 with `--minutes 45`, speed-ss-1 with `--minutes 60`, speed-ff-5)

bench-ss-1 was run before the cnt2 window of tb/div.sp was corrected (it first ended at the div_clk edge and took in cnt2's own falling edge at ss), and bench-tt-3 and bench-ff-4 after it. The cnt2 dip at ss, the swallow path and the fine frequency steps come from scratch decks run with ngspice in their folders (build/runs/div/glitch-ss/base/g.sp, swpath-CORNER/s.sp, dense-CORNER/d.sp), with the same source, loads and corner header as the benches.

| figure | tt | ss | ff |
|---|---|---|---|
| count, N = 12 to 16 at 4 GHz | 12, 13, 14, 15, 16 | 12, 13, 14, 15, 16 | 12, 13, 14, 15, 16 |
| duty, N = 12 to 16 at 4 GHz (%) | 49.6, 45.8, 49.7, 46.3, 43.4 | 49.3, 45.5, 49.4, 46.1, 43.2 | 49.9, 46.0, 49.9, 46.5, 43.6 |
| highest counting frequency, N = 12 and 16 (GHz) | 11.15 (N = 16 fails at 11.28) | 7.9 (N = 16 fails at 8.05) | 14.4 (N = 16 fails at 14.7) |
| internal clock edge to swallow_n, N = 16 at 4 GHz (ps) | 91 | 129 | 69 |
| supply current at 4 GHz, N = 16 (µA) | 17.0 | 16.3 | 19.1 |
| div_clk at the operating point, clk_dco low, restart low or high | 1.0 µV | 46 µV | 0.02 µV |
| div_clk dip while high, bump while low (mV) | 1.2, 0.7 | 4.4, 6.0 | 1.4, 0.6 |
| cnt2 dip while high (mV) | 249 | 268 | 209 |
| restart errors (16 restarts) | 0 | 0 | 0 |

The speed bench starts at 4 GHz and raises the clock by 10% a step until N = 12 or N = 16 counts wrong, then halves the last step four times, with at most sixteen rising steps (16.7 GHz). Each trial holds N fixed and checks the last three of five div_clk periods. clk_dco comes from a pulse source through a kit INVx2 and INVx3. div_clk drives the TDC's div_clk inverter (4 fins each side, into its 16-fin buffer) and a DFFHQNx1 clock pin. The main bench uses the same source and loads, with ref, restart and s0 to s2 through HB1xp67 cells (div-kit-buffers.md).

N = 12 has no swallow and counted right on every step up to 16.7 GHz at every corner, so the limit is the swallow path. From the clock edge that raises pre_a, the swallow line must settle before the next edge, where pre_b samples it. When that path reaches one clock, N = 16 counts 17 (tt, ss) or 15 (ff). A little faster, the swallow line is sampled one state late at both of its changes and N = 16 counts right again (tt 11.6 to 15 GHz, ss and ff on every 10% step up to 16.7 GHz, which is why those two runs reported no failing step). That region relies on the path being longer than a clock and is not counted as margin. The fine steps that place each limit were run at N = 16 only (dense-CORNER). N = 13 to 15 use other branches of the decode and were checked at 4 GHz only.

| corner | top reachable DCO frequency | × 1.2 | counting limit | ratio to the top frequency |
|---|---|---|---|---|
| tt | 7.0 GHz | 8.4 GHz | 11.15 GHz | 1.59 |
| ss | 4.56 GHz | 5.47 GHz | 7.9 GHz | 1.73 |
| ff | 11.2 GHz | 13.4 GHz | 14.4 GHz | 1.29 |

At the fast-hot crossing (ff devices, 0.665 V, 125 °C, R and C 20% low) N = 16 counts 17 from 11.91 to 12.15 GHz and right on every 1.8% step from 4.0 to 9.94 GHz, against a top reachable frequency of about 7.85 GHz. The runs are in Block benches at the crossings, section Divider.

Both benches set `.options rshunt=1e10` for the operating point at -40 °C (div-operating-point.md).
