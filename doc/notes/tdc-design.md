# Flash TDC

lovat_tdc compares the rising edge of div_clk with the rising edge of ref. div_clk passes a clock buffer and then a line of 40 inverters, one inverter a step. ref passes a reference delay of 20 inverters and then a copy of the same clock buffer, which drives the clock pins of the 40 retiming flops (kit DFFHQNx1, which are the logic's input flops). Each flop samples one line node. When the two edges meet at the pins, the ref edge reaches the flops 20 stage delays after the div_clk edge enters the line, so 20 stages have passed.

Each clock buffer has two halves of the same size. In the ref buffer one half clocks the 20 even flops and the other the 20 odd flops. The even half carries a trim load that delays it by 5.6 ps at tt, because the kit flop takes a falling D (even taps) and a rising D (odd taps) at different times. Without the trim the two sets of taps land on each other and the count moves in pairs (see the odd-even note). The div_clk buffer is a copy, half for half and trim for trim. Its even half drives the line and a dummy of the even flops' clock pins, and its odd half drives a dummy of the odd flops' pins (see the clock-match note).

The buffer sits after the reference delay rather than before it, so that every reference inverter carries exactly the load of a line stage. Each reference node carries a kit INVx1 input in place of the flop's D pin (the flop's D input is a 3-fin inverter on each side). The last line node drives one extra line inverter, so it sees the same load as the others.

| port | direction | meaning |
|---|---|---|
| ref | in | reference clock, rising edge samples |
| div_clk | in | divided DCO clock, rising edge measured |
| q0 to q39 | out | QN of the flop on line node k |

## Decode

Stage k inverts, so the line nodes alternate in polarity and the logic must undo it:

passed_k = q_k xor (k odd)

For even k, q_k = 1 once the div_clk edge has passed stage k at the moment of sampling. For odd k, q_k = 0 once passed. The count C is the number of passed bits. The logic must count ones rather than look for the first zero, because the word has a one-deep bubble at its edge: the even taps sample about four line steps later than the odd ones. The phase error in steps is 20 - C, positive when div_clk is late. For example, div_clk 12 ps early at tt gives C = 22.

The even flops are clocked 132 ps after the ref edge at the pin at tt and the odd flops 127 ps after it (`tsample - tref` and `tsampleodd - tref` in the bench). The bits follow after the flop's clock-to-output delay and are read by the logic on the next ref edge.

## Sizes

| part | size | reason |
|---|---|---|
| line and reference stages | 6 fins each side | keeps the wire a small share of each node, so the step holds its window with doubled wire loads |
| step trim | 8-fin n-channel gate on every line and reference node | centres the step in its window |
| clock buffer first stage | 2 fins each side, one a half | the pair loads refdelay20 and div_clk alike (4 fins a side, against 6 on a line node) |
| clock buffer second stage | 4 fins, 2 fingers each side, one a half | drives 20 clock pins |
| even trim | 5-fin gate each side and 0.3 fF on the even first stage | interleaves the even and odd taps, set by the sweep |
| clock-pin dummies | 2 fins, 32 fingers (even half) and 38 (odd half) each side | load the div_clk halves like the flop pins |

The step must stay under 8 ps at ss, with nominal and with doubled wire loads, and above 3.75 ps at ff (20 steps for 75 ps). The wire load scales by 1.2 at ss and 0.8 at ff on top of the devices' own spread, while gate load spreads least, so the line is sized to keep the wire a small share of each node. On the first line of 4-fin stages and a 1-fin trim the step at ss with doubled wires was 2.07 times the nominal step at ff, just inside the 2.09 that the two limits allow, and it came out at 8.28 ps. With 6-fin stages and an 8-fin trim it is 1.88 times (7.64 against 4.06 ps). Each trim fin adds about 0.15 ps at ss with doubled wires and 0.10 ps at ff (the trials are in the note TDC step with doubled wire loads).

The even trim mixes gate and wire capacitance so that the skew follows the line step over the corners. On the even first stage, a gate trim alone grew 1.23 times from tt to ss and a wire trim alone 1.63 times (`build/runs/tdc/trial-r4-tt` and `trial-r4-ss`), against 1.37 for the step. The mix grows 1.39 times (5.6 ps at tt, 7.8 at ss and 4.2 at ff).

Device count is 1,206: 206 of our own, 40 in the 20 INVx1 dummies and 960 in the 40 flops. That is 74 more than before the fix (the 60 trim gates, the second buffer half on each side and the even trim), 6.5% more.

## Results

Bench command: `.venv/bin/python -m sim.deck tb/tdc.sp --corner CORNER --out build/runs/tdc/a1-CORNER-wire`, on commit 56856f3. Offsets are div_clk minus ref at the TDC pins, measured in each run. The step and the range come from the edge times of the line in the run with div_clk earliest, where the whole line switches before the sample (see the note on the step after sampling). The zero and the code step come from a straight line through the counts of the four offsets inside the range (-40, -12, 8 and 30 ps).

| corner | step (ps) | code step (ps) | zero (ps) | range early (ps) | range late (ps) | ref stage (ps) | buffer mismatch (ps) | even clock delay (ps) | count reversals |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.20 | 4.99 | -1.5 | 101.6 | 106.3 | 5.16 | 0.7 | 5.6 | 0 |
| ss | 6.96 | 6.41 | -0.9 | 136.2 | 142.1 | 6.90 | 1.9 | 7.8 | 0 |
| ff | 4.06 | 4.18 | -2.9 | 79.6 | 82.9 | 4.05 | -0.1 | 4.2 | 0 |

Sweep command: `.venv/bin/python -m sim.deck tb/tdc_sweep.sp --corner CORNER --out build/runs/tdc/sweep-a1-CORNER-wire --minutes 40`, on commit ee7c0b6 (the netlist of 56856f3), and with `--wire wire_double` at ss on 56856f3. It runs 25 offsets from -24 to 24 ps at 2 ps spacing. The code widths come from the tap thresholds (see the sweep's comments), and the zero and code step from a straight line through all 25 counts.

| corner | mean code width (ps) | code step (ps) | zero (ps) | narrowest code (ps) | widest code (ps) | DNL (steps) | codes seen | even taps later by (steps) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.08 | 5.05 | -2.5 | 4.06 | 6.11 | -0.20 to +0.20 | 10 of 10.5 | 3.85 |
| ss | 6.81 | 6.86 | -2.3 | 6.60 | 7.01 | -0.03 to +0.03 | 8 of 8.1 | 4.07 |
| ff | 3.98 | 4.08 | -2.5 | 2.96 | 5.00 | -0.26 to +0.26 | 12 of 13.1 | 3.81 |
| ss, doubled wires | 7.49 | 7.51 | -4.5 | 7.00 | 8.00 | -0.07 to +0.07 | 8 of 7.4 | 4.10 |

The sweeps took 515.5, 508.6, 455.3 and 500.2 CPU-seconds. The widest code is the effective step of the TDC. The last column is `sampling_skew_steps`, and the code widths are even when it is an even number. The even clock trim is fixed in picoseconds, so it follows the step only as far as its mix of gate and wire load does. With doubled wires at ss the even taps sample 0.49 ps late and the widest code is 7.999 ps, with the tap thresholds bracketed to about 0.5 ps, so that figure sits at its limit within the sweep's resolution. One fin less of even trim moved the even taps by about 1 ps at ss and gave 7.994 ps (see the note TDC step with doubled wire loads). At tt and ff the even taps sample early (-1.01 and -1.01 ps), so the codes there alternate more than on the first line, whose widest codes were 5.69 and 4.67 ps. No limit applies to the code widths at those corners, and a retune of the even trim over all three corners was not run.

| budget | limit | worst | corner |
|---|---|---|---|
| step | at most 8 ps at ss | 6.96 ps (bench), widest code 7.01 ps (sweep); with doubled wire loads 7.64 ps and 8.00 ps | ss |
| range | at least 75 ps each side at ff | 79.6 ps early | ff |
| zero | within 10 ps | -2.9 ps (bench, ff), -6.7 ps with doubled wire loads (bench, ss) | ff, ss |

With every wire load doubled (`--wire wire_double`, runs `build/runs/tdc/a1-CORNER-wire_double` on 56856f3) the step is 5.59 ps at tt, 7.64 ps at ss and 4.28 ps at ff, and the early range at ff grows to 83.9 ps. The first line, of 4-fin stages with a 1-fin trim, gave 8.28 ps at ss with doubled loads, and its sweeps at nominal loads gave widest codes of 5.69, 7.28 and 4.67 ps at tt, ss and ff.

The counts fell monotonically with the offset at every corner in both benches, and every code inside the sweep appeared (the expected count includes the part-codes at the two ends).

## Testbench

Every run of `tb/tdc.sp` powers up from 0 V with `uic`, since the 40 flops keep ngspice from finding an operating point at ff, and then sees one rising edge of each clock at 250 MHz from pulse sources through kit BUFx2 cells. Each q output drives a kit INVx1, as the logic's first gate. The largest time step is 1 ps (see the time-step note). The bench runs six offsets through `alterparam`, about 30 s each, and a corner takes about 3 minutes on a shared machine. `tb/tdc_sweep.sp` runs the same circuit at 25 offsets and takes about 15 minutes a corner.
