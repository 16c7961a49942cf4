# Flash TDC

lovat_tdc compares the rising edge of div_clk with the rising edge of ref. div_clk passes a clock buffer and then a line of 40 inverters, one inverter a step. ref passes a reference delay of 20 inverters and then a copy of the same clock buffer, which drives the clock pins of the 40 retiming flops (kit DFFHQNx1, which are the logic's input flops). Each flop samples one line node. When the two edges meet at the pins, the ref edge reaches the flops 20 stage delays after the div_clk edge enters the line, so 20 stages have passed.

The two clock buffers are identical and carry equal loads. In the ref path the buffer drives the 40 clock pins, and in the div_clk path it drives the line and a dummy of the 40 pins (144 fins a side, sized by simulation as described in the clock-match note). The buffer sits after the reference delay rather than before it, so that every reference inverter carries exactly the load of a line stage. Each reference node carries a kit INVx1 input in place of the flop's D pin (the flop's D input is a 3-fin inverter on each side). The last line node drives one extra line inverter, so it sees the same load as the others.

| port | direction | meaning |
|---|---|---|
| ref | in | reference clock, rising edge samples |
| div_clk | in | divided DCO clock, rising edge measured |
| q0 to q39 | out | QN of the flop on line node k |

## Decode

Stage k inverts, so the line nodes alternate in polarity and the logic must undo it:

passed_k = q_k xor (k odd)

For even k, q_k = 1 once the div_clk edge has passed stage k at the moment of sampling. For odd k, q_k = 0 once passed. The count C is the number of passed bits. The logic must count ones rather than look for the first zero, because the word has a one-deep bubble at its edge (see the odd-even note). The phase error in steps is 20 - C, positive when div_clk is late. For example, div_clk 12 ps early at tt gives C = 22.

The flops are clocked 122 ps after the ref edge at the pin at tt (20 reference stages and the clock buffer, `tsample - tref` in the bench). The bits follow after the flop's clock-to-output delay and are read by the logic on the next ref edge.

## Sizes

The line inverters have 4 fins each side. The step must stay under 8 ps at ss and above 3.75 ps at ff (20 steps for 75 ps), and the slow-to-fast ratio of a stage loaded by a flop D input is about 1.8, which leaves a narrow window. With 3 fins the step was 8.6 ps at ss in a chain test, and with 5 fins it was 3.5 ps at ff.

The clock buffer has a 4-fin first stage, so the ref and div_clk pins see the same load, and a 16-fin second stage for the 40 clock pins.

Device count is 1,132: 132 of our own, 40 in the 20 INVx1 dummies and 960 in the 40 flops.

## Results

Command: `.venv/bin/python -m sim.deck tb/tdc.sp --corner CORNER --out build/runs/tdc/tdc-CORNER --minutes 45`. Offsets are div_clk minus ref at the TDC pins, measured in each run. The step and the range come from the edge times of the line in the run with div_clk earliest. The zero and the code step come from a straight line through the counts of the four offsets inside the range (-40, -12, 8 and 30 ps).

| corner | step (ps) | code step (ps) | zero (ps) | range early (ps) | range late (ps) | ref stage (ps) | buffer mismatch (ps) | count reversals |
|---|---|---|---|---|---|---|---|---|
| tt | 5.09 | 4.99 | -1.0 | 99.4 | 104.3 | 5.13 | 0.1 | 0 |
| ss | 7.02 | 7.19 | 3.7 | 137.3 | 143.4 | 7.05 | 1.2 | 0 |
| ff | 3.86 | 3.85 | 0.4 | 75.4 | 78.8 | 3.91 | -0.7 | 0 |

| budget | limit | worst | corner |
|---|---|---|---|
| step | at most 8 ps at ss | 7.02 ps | ss |
| range | at least 75 ps each side at ff | 75.4 ps | ff |
| zero | within 10 ps | 3.7 ps | ss |

The range at ff meets its limit by only 0.4 ps, so the doubled wire load or any mismatch can break it. Slowing the line by about 4% (for example a 1-fin gate load on every line and reference node) would centre the step between its two limits, at about 7.4 ps at ss and 4.0 ps at ff.

The counts fell monotonically with the offset at every corner. The six offsets of the bench are coarse, so it does not show every code.

## Testbench

Every run of `tb/tdc.sp` powers up from 0 V with `uic`, since the 40 flops keep ngspice from finding an operating point at ff, and then sees one rising edge of each clock at 250 MHz from pulse sources through kit BUFx2 cells. Each q output drives a kit INVx1, as the logic's first gate. The deck runs six offsets through `alterparam`, about a minute each, and a corner takes about 7 minutes on a shared machine.
