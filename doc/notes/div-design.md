# Divider design

lovat_div divides clk_dco by N = 12 + S, with S = N − 12 on s2 s1 s0 (binary, 0 to 4). A TSPC 2/3 prescaler feeds a program counter of P = 6, and the swallow count is decoded from the program counter's state, so N = 2P + S. All of it is TSPC logic on the rising edge of clk_dco, 154 devices in all.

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
| three clocks when | never | s2 | s1 or s2 | s1 or s2 | never | s0 or s2 |

For S = 3 the s0 and s1 slots add up to three, and s2 shares the state-100 branch with s0, so the decode is one complex gate of 16 devices (swallow = cnt0 and cnt2_n and (s0 or s2), or cnt1 and (cnt0_n and s1 or s2)). Its pull-up stack is at most two devices high on every change that N = 16 makes. The swallow line must settle within one clock of the pre_a edge, which is the divider's tightest path after the prescaler loop itself.

div_clk is high for 6 clocks at N = 12 and 13, 7 at N = 14 and 15, and 8 at N = 16, so the duty is 50% at every even N and 6 of 13 or 7 of 15 at the odd ones. The swallow in 111 is what brings N = 16 to eight clocks in each half. A restart loads 111 with the prescaler forced, which would lose that swallow and land the N = 16 restart a whole clock early (see Divider duty at N = 16 in the notes), so the restart makes it up in the prescaler (see Restart).

## Restart

A TSPC flop samples ref on clk_dco (ref_low). The fire gate is true when the retimed ref is high, restart is high and the done latch is clear. On the clock after that, the prescaler is forced to state 01, and the load flop gives a one-clock pulse (load, high) that sets the three counter flops to 111 through one PMOS each (gate load_n, a static inverter of load). At N = 16 the load pulse also forces pre_b for one more clock (force_n = not (fire or load and s2)), so the prescaler spends three clocks in the restart instead of two. That is the swallow of state 111, and it keeps the first counted edge N − 1 clocks after c0. The counter output stages are cut off while count_clk is low, and the forced prescaler state holds count_clk low for two clocks (three at N = 16), so only the weak keepers resist the load. The load also sets the done latch, which holds until restart goes low. So the divider keeps counting while restart stays high, and fires again only on the next rise of restart.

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
| force_n gate | 2 fins on the fire inputs and the s2 PMOS, 1 fin on the load inputs | pre_b's force input (4 fins of gate) must follow fire within the clock |
| div_clk driver | 3 fins | the TDC's 4-fin div_clk inverter and the FD flop's clock pin |

## Results

The bench figures come from two commands on commit ced084a, each at one corner (CORNER = tt, ss or ff):

- `.venv/bin/python -m sim.deck tb/div.sp --corner CORNER --out build/runs/div/a1-CORNER --minutes 60` (357.4, 394.5 and 353.6 CPU-seconds at tt, ss and ff)
- `.venv/bin/python -m sim.deck tb/div_speed.sp --corner CORNER --out build/runs/div/speed-a1-CORNER --minutes 60` (637.0, 509.1 and 747.5 CPU-seconds)

The swallow path's delay came from scratch decks of the first decode (build/runs/div/swpath-CORNER/s.sp) and was not measured again. The first decode's figures are in the note Divider duty at N = 16.

| figure | tt | ss | ff |
|---|---|---|---|
| count, N = 12 to 16 at 4 GHz | 12, 13, 14, 15, 16 | 12, 13, 14, 15, 16 | 12, 13, 14, 15, 16 |
| duty, N = 12 to 16 at 4 GHz (%) | 49.6, 45.8, 49.7, 46.4, 49.7 | 49.3, 45.5, 49.4, 46.1, 49.5 | 49.9, 46.0, 49.9, 46.5, 49.9 |
| highest counting frequency, N = 12 and 16 (GHz) | 10.50 (N = 16 counts 15 at 10.63) | 7.17 (N = 16 counts 15 at 7.26) | 14.67 (N = 16 counts 15 at 14.84) |
| supply current at 4 GHz, N = 16 (µA) | 17.1 | 16.6 | 19.3 |
| div_clk at the operating point, clk_dco low, restart low or high | 0.97 µV | 46 µV | 0.02 µV |
| div_clk dip while high, bump while low (mV) | 1.3, 1.6 | 4.4, 6.2 | 1.5, 0.2 |
| cnt2 dip while high (mV) | 247 | 272 | 207 |
| restart errors (16 restarts) | 0 | 0 | 0 |

The speed bench starts at 4 GHz and raises the clock by 10% a step until N = 12 or N = 16 counts wrong, then halves the last step four times, with at most sixteen rising steps (16.7 GHz). Each trial holds N fixed and checks the last three of five div_clk periods. clk_dco comes from a pulse source through a kit INVx2 and INVx3. div_clk drives the TDC's div_clk inverter (4 fins each side, into its 16-fin buffer) and a DFFHQNx1 clock pin. The main bench uses the same source and loads, with ref, restart and s0 to s2 through HB1xp67 cells (div-kit-buffers.md).

N = 12 has no swallow and counted right on every step the bench ran at every corner, so the limit is the swallow path. From the clock edge that raises pre_a, the swallow line must settle before the next edge, where pre_b samples it. When that path reaches one clock, N = 16 loses a swallow and counts 15. The first decode counted 17 at tt and ss instead, and then counted right again over a band of faster clocks where the swallow line was sampled one state late at both of its changes. That band was never counted as margin, and it was not looked for with this decode. N = 13 to 15 use other branches of the decode and were checked at 4 GHz only.

| corner | top reachable DCO frequency | × 1.2 | counting limit | ratio to the top frequency |
|---|---|---|---|---|
| tt | 7.0 GHz | 8.4 GHz | 10.50 GHz | 1.50 |
| ss | 4.56 GHz | 5.47 GHz | 7.17 GHz | 1.57 |
| ff | 11.2 GHz | 13.4 GHz | 14.67 GHz | 1.31 |

The first decode reached 11.15, 7.9 and 14.4 GHz. With every wire load doubled, at ss, the new decode counts right up to 4.84 GHz and the first one up to 5.79 GHz, against 1.2 times the top reachable 4.36 GHz (see Divider duty at N = 16 in the notes, section Doubled wire loads). The fast-hot crossing below was run on it and not again.

At the fast-hot crossing (ff devices, 0.665 V, 125 °C, R and C 20% low) N = 16 counts 17 from 11.91 to 12.15 GHz and right on every 1.8% step from 4.0 to 9.94 GHz, against a top reachable frequency of about 7.85 GHz. The runs are in Block benches at the crossings, section Divider.

Both benches set `.options rshunt=1e10` for the operating point at -40 °C (div-operating-point.md).
