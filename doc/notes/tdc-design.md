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
| line and reference stages | 4 fins each side | step between its limits with a flop D input on every tap |
| step trim | 1-fin n-channel gate on every line and reference node | centres the step in its window |
| clock buffer first stage | 2 fins each side, one a half | the pair loads refdelay20 and div_clk like one line stage |
| clock buffer second stage | 4 fins, 2 fingers each side, one a half | drives 20 clock pins |
| even trim | 5-fin gate each side and 0.3 fF on the even first stage | interleaves the even and odd taps, set by the sweep |
| clock-pin dummies | 2 fins, 34 fingers (even half) and 38 (odd half) each side | load the div_clk halves like the flop pins |

The step must stay under 8 ps at ss and above 3.75 ps at ff (20 steps for 75 ps). The step of a stage loaded by a flop D input grows about 1.8 times from ff to ss, so the middle of the window is about 7.3 ps at ss and 4.1 ps at ff. Each fin of trim gate adds about 0.22 ps at ss and 0.15 ps at ff (3 to 5 fins tried, `build/runs/tdc/trial-r3-ss` and `trial-r3-ff`), which puts the bare line at about 7.0 and 3.9 ps. One fin gives 7.24 ps at ss and 4.01 ps at ff.

The even trim mixes gate and wire capacitance so that the skew follows the line step over the corners. On the even first stage, a gate trim alone grew 1.23 times from tt to ss and a wire trim alone 1.63 times (`build/runs/tdc/trial-r4-tt` and `trial-r4-ss`), against 1.37 for the step. The mix grows 1.39 times (5.6 ps at tt, 7.8 at ss and 4.2 at ff).

Device count is 1,206: 206 of our own, 40 in the 20 INVx1 dummies and 960 in the 40 flops. That is 74 more than before the fix (the 60 trim gates, the second buffer half on each side and the even trim), 6.5% more.

## Results

Bench command: `.venv/bin/python -m sim.deck tb/tdc.sp --corner CORNER --out build/runs/tdc/tdc-final-CORNER`. Offsets are div_clk minus ref at the TDC pins, measured in each run. The step and the range come from the edge times of the line in the run with div_clk earliest, where the whole line switches before the sample (see the note on the step after sampling). The zero and the code step come from a straight line through the counts of the four offsets inside the range (-40, -12, 8 and 30 ps).

| corner | step (ps) | code step (ps) | zero (ps) | range early (ps) | range late (ps) | ref stage (ps) | buffer mismatch (ps) | even clock delay (ps) | count reversals |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.28 | 5.36 | -2.2 | 103.2 | 108.0 | 5.33 | 0.8 | 5.6 | 0 |
| ss | 7.24 | 6.97 | 1.7 | 142.0 | 147.6 | 7.28 | 2.2 | 7.9 | 0 |
| ff | 4.01 | 3.90 | -0.6 | 78.6 | 82.0 | 4.07 | -0.3 | 4.2 | 0 |

Sweep command: `.venv/bin/python -m sim.deck tb/tdc_sweep.sp --corner CORNER --out build/runs/tdc/sweep-25-CORNER --minutes 40`. It runs 25 offsets from -24 to 24 ps at 2 ps spacing. The code widths come from the tap thresholds (see the sweep's comments), and the zero and code step from a straight line through all 25 counts.

| corner | mean code width (ps) | code step (ps) | zero (ps) | narrowest code (ps) | widest code (ps) | DNL (steps) | codes seen | even taps later by (steps) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.17 | 5.25 | -0.6 | 4.62 | 5.69 | -0.10 to +0.10 | 10 of 10.3 | 3.90 |
| ss | 7.06 | 7.32 | -0.3 | 6.90 | 7.28 | -0.02 to +0.03 | 7 of 7.8 | 4.06 |
| ff | 3.87 | 3.94 | -1.1 | 3.20 | 4.67 | -0.17 to +0.21 | 13 of 13.4 | 3.89 |

The widest code is the effective step of the TDC. The last column is `sampling_skew_steps`, and the code widths are even when it is an even number. The even taps still sample about 0.1 steps early at tt and 0.2 at ff (`even_shift_ps` of -0.5 and -0.7 ps) and 0.03 steps late at ss. From the trim trials we estimate that trading about 0.1 fF of the even trim's wire capacitance for 2 more fins of gate would bring all three within about 0.1 steps. That has not been run.

| budget | limit | worst | corner |
|---|---|---|---|
| step | at most 8 ps at ss | 7.24 ps (bench), widest code 7.28 ps (sweep) | ss |
| range | at least 75 ps each side at ff | 78.6 ps early | ff |
| zero | within 10 ps | -2.2 ps (bench), -1.1 ps (sweep) | tt, ff |

With every wire load doubled (`--wire wire_double`, runs `build/runs/tdc/tdc-double-ss` and `tdc-double-ff`), the step at ss grows to 8.28 ps (code step 8.64 ps, zero -5.2 ps), which is over its limit, and the early range at ff grows to 85.2 ps (zero -2.5 ps). Without the trim gate the doubled load would still leave about 8.06 ps at ss (8.28 less the 0.22 ps of one trim fin), so a 4-fin line cannot meet the ss limit with doubled wire loads and the ff range with nominal ones. The wire load scales by 1.2 at ss and 0.8 at ff on top of the devices' own spread, which widens the window the step must fit.

The counts fell monotonically with the offset at every corner in both benches, and every code inside the sweep appeared (the expected count includes the part-codes at the two ends).

## Testbench

Every run of `tb/tdc.sp` powers up from 0 V with `uic`, since the 40 flops keep ngspice from finding an operating point at ff, and then sees one rising edge of each clock at 250 MHz from pulse sources through kit BUFx2 cells. Each q output drives a kit INVx1, as the logic's first gate. The largest time step is 1 ps (see the time-step note). The bench runs six offsets through `alterparam`, about 30 s each, and a corner takes about 3 minutes on a shared machine. `tb/tdc_sweep.sp` runs the same circuit at 25 offsets and takes about 15 minutes a corner.
