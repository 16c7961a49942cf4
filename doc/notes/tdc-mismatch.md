# TDC zero under mismatch

The loop locks where the TDC reads zero, so any offset in the TDC's zero becomes a static phase offset between div_clk and ref. The specification's lock_offset row holds the worst zero over 20 fixed seeds, with 10 mV of threshold sigma on every device and no trim, to 20 ps. The bench is `bench/mismatch.py` (command bench `mismatch`), and it includes the divider's output stage because that stage gives div_clk its edge at the TDC pin.

## What gets an offset

Every MOS device in these parts gets its own offset, 1,210 devices in all:

| part | devices |
|---|---|
| lovat_tdc: clock buffers, line, reference delay and trims | 206 |
| kit INVx1 dummies on the reference delay | 40 |
| kit DFFHQNx1 retiming flops | 960 |
| divider output stage: the inverter into cnt2_n (Nc2ip, Nc2in) and the div_clk driver (Nodp, Nodn) | 4 |

The bench's own drivers get no offset. These are the kit BUFx2 cells that drive ref and cnt2, the INVx1 logic gates on q0 to q39 and the FD flop on div_clk. The divider's other gates on cnt2_n are kept as gate loads with their drains and sources on their body.

The bench reads the netlist of its run folder (the one signoff hands it, or ip/ and build/kit when run by hand), flattens lovat_tdc and the stage down to devices, and writes every device line with its own `delvtrand`. Offsets are drawn with numpy's `default_rng(seed).normal(0, 10 mV)`, one for each device in netlist order. The seeds are 1 to 20. The nominal run is the same deck with every offset at zero.

`delvtrand` is the BSIM-CMG instance parameter for a random threshold shift. `tb/delvtrand.sp` checks it on one 2-fin device of each type. It finds the gate voltage at 1 uA with the drain at the supply, with and without a 10 mV offset. At tt, ss and ff both types moved by 10.000 mV, and a positive value lowers the threshold's magnitude. The bench runs this check first and stops if either shift is more than 0.2 mV off.

## How the zero is found

A sweep of the div_clk phase costs too much, so each seed gets one single-edge run of the TDC, and the bench records when the div_clk edge reaches each tap and when the two sample clocks reach the flops.

A tap passes while its line edge reaches the flop's D pin earlier than the flop's aperture, counted from the tap's own sample clock (sample_even or sample_odd). So tap k stops passing at the phase

T_k = phi + a_k - (t_k - t_clock)

where phi is div_clk minus ref at the TDC pins in the run, a_k is the flop's aperture, t_k is the tap's edge and t_clock the sample clock's. The code at any phase is the number of thresholds above it, less 20, as in lovat_tdc_decode. Code 0 therefore runs from the 21st highest threshold up to the 20th, and the zero is taken halfway between them. For example, thresholds of -1.2 ps and -6.0 ps give a zero of -3.6 ps. Both must lie within 40 ps of the run's own phase.

The zero used to be read off the code on a 0.05 ps grid of phases, interpolated between the last positive and the first negative code. Where two thresholds fall within one grid step, the grid skips a code and the interpolation lands elsewhere. In seed 7 at tt, code 0 is 10.7 ps wide and the two thresholds below it came 0.01 ps apart in one run of the bench, which put the zero at -4.08 ps instead of -5.88. The middle of code 0 is now taken from the thresholds themselves. On the runs that gave the earlier figures it changes no seed by more than 0.02 ps.

The thresholds hardly depend on where a run is placed, so the seed runs are spread evenly over 1.5 line steps either side of the nominal run's phase, and their sampled bits test the apertures of both parities near the zero (see Accuracy). The div_clk source leads ref's by 23 ps, which puts the nominal run at code 0 at tt. If the nominal run reads another code, the seeds move by that code in line steps. The nominal zero is taken from its one run wherever it falls.

## Runs

The nominal netlist is powered up once a corner, with the supply ramped over 50 ps and both clocks low. Every TDC run, nominal and seed, then starts from that netlist's node voltages at the first 20 ps mark from 300 ps on after which no node moves by more than 20 mV from one mark to the next (300 ps at tt and ff, 400 ps at ss). Its divided source rises 7 ps in, and the run stops 15 line steps after the nominal run's later sample clock, moved with the run's lead. The TDC flops settle within that time at every corner, and a bit still between 20% and 80% of the supply at the end is counted as a flop at its own aperture (see Accuracy).

The runs used to power up on their own, with their edges 330 ps in. The nodes left floating inside the kit flops keep part of that history, which moves the taps by tenths of a picosecond (see the hysteresis note), so the shared start is taken at about the same time. On the nominal netlist at tt, the line edge then reaches tap 20 0.09 ps later than it did after a power-up of its own. The seed runs start from the nominal netlist's state, not their own, so every seed's flops hold the bits that the nominal power-up left in them.

## Flop apertures

A kit flop's aperture depends on the state it holds from the previous sample, by 5.0 ps for the even taps and 1.7 ps for the odd ones at tt (see the hysteresis note). The bench takes each aperture in the middle of its hysteresis, so a tap's threshold is the mean of the two.

The apertures are found once a corner in decks of single flops. Each flop sits behind a copy of line stage 20 (even, falling D) or 21 (odd, rising D), taken from the TDC netlist. The stage is driven by a straight ramp with the 10 to 90% time of the tap before it in the nominal run, and the flop is clocked by a PWL copy of its parity's sample clock from that run. The supply ramps up over 50 ps. A first clock edge at 90 ps sets each flop's previous state, with D at its later level for a passed state and at its earlier level for a failed one. D goes back at 125 ps, the clock falls at 165 ps, and the searched edge comes at 250 ps. The deck stops 20 line steps later, which covers the slowest flops of the search at every corner.

There are 30 flops of each parity. Two are nominal, one in each previous state. 24 each have one device moved by 30 mV, with a passed previous state, and 4 have random offsets from seeds 901 to 904, two in each state. The four nominal flops are searched first, in a deck of their own, by seven runs that narrow a 28 ps span around the nominal run's estimate to 0.22 ps. The other 56 are then searched by five runs over 7 ps around the place found for their nominal flop, which ends at the same resolution. The 24 give each device's shift of the aperture per volt. A TDC flop's aperture is then the nominal one for its state plus the sum of those shifts times its own devices' offsets. On the random flops this linear model was within 0.39 ps of the searched aperture at tt (`aperture_model_error_ps`).

A flop that is still between 20% and 80% of the supply at the end of a search run must be at its aperture, and the bench fails if one lies further from its final aperture than twice the resolution.

## Results

Command: `signoff sim signoff/lovat.toml mismatch --corner C` at de22d47, one corner at a time, with two ngspice runs at a time inside the bench. Every run held the 2 ps largest step.

| figure | tt | ss | ff |
|---|---|---|---|
| offset_ps (worst zero magnitude, seed 17 at every corner) | 6.248 | 8.177 | 5.004 |
| nominal zero (no offsets, ps) | -4.353 | -5.027 | -3.683 |
| mean zero over seeds 1 to 20 (ps) | -3.718 | -4.125 | -3.355 |
| sigma of the zero (ps) | 1.549 | 2.170 | 1.068 |
| even flop aperture after a passed and a failed sample (ps) | 12.89 and 7.86 | 18.95 and 11.28 | 9.12 and 5.63 |
| odd flop aperture after a passed and a failed sample (ps) | -1.36 and -3.10 | -1.09 and -3.94 | -1.33 and -2.42 |
| aperture_model_error_ps | 0.392 | 0.498 | 0.424 |
| aperture_disagreement_ps | 0.158 | 1.303 | 0.122 |
| CPU seconds of the bench | 271.6 | 354.7 | 295.6 |

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero at tt (ps) | -3.85 | -3.05 | -1.75 | -4.84 | -3.12 | -3.93 | -5.88 | -4.39 | -4.15 | -3.25 |

| seed | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero at tt (ps) | -5.33 | -1.67 | -2.28 | -5.62 | -1.31 | -5.22 | -6.25 | -2.79 | -4.39 | -1.32 |

The worst zero is under half of the 20 ps limit at every corner, and most of it is the nominal zero. The bench was not run with doubled wire loads.

The bench before this form gave 6.10, 8.12 and 4.83 ps for 560, 787 and 744 CPU-seconds. We ran it once more at tt at 9932536 (`.venv/bin/python -m sim.mismatch --corner tt`), which gave 6.101 ps for 493.7 CPU-seconds. The moves (+0.15, +0.06 and +0.17 ps) have two parts, which we separated at tt by taking the zeros of each bench's runs with each bench's flop apertures:

| zeros at tt from | worst (ps) | mean change over the seeds (ps) |
|---|---|---|
| the earlier runs and apertures, middle of code 0 | 6.10 | |
| the shared power-up and shorter runs, earlier apertures | 6.19 | -0.08 |
| the shared power-up and shorter runs, new apertures | 6.25 | -0.07 more |

The apertures differ because the narrowed search lands its brackets on other points, and each lies anywhere within its ±0.11 ps bracket. The shifts that carry offsets to each tap move with them, so single seeds moved by -0.42 to +0.21 ps, inside the model's own 0.25 to 0.50 ps. The nominal zero at tt is -4.35 ps against the TDC sweep's -0.6 ps. The sweep drives div_clk from a kit BUFx2 rather than the divider stage, and it reads the flops after whatever state they powered up in. We have not separated the two.

## Run cost

The blocks and mismatch benches share 25 CPU-minutes a corner, and the mismatch bench is meant to take about 8 of them. Its three figures above are 4.5, 5.9 and 4.9 CPU-minutes. The decks below were rerun one at a time with ngspice at tt, twice back to back, and the lower CPU time is given, because the machine was shared and single runs varied by about 20%. Time points are the rows ngspice wrote.

| run | form | CPU s | time points |
|---|---|---|---|
| seed run | its own power-up, edges at 330 ps, 720 ps long | 17.5 | 387 |
| seed run | from the shared power-up, same end (420 ps) | 11.2 | 234 |
| seed run | from the shared power-up, 15 line steps after its sample clock (266 ps) | 7.4 | 157 |
| power-up | once a corner, 500 ps | 8.6 | |
| flop deck | all 60 flops, 400 ps | 19.4 | 464 |
| flop deck | all 60 flops, 355 ps (20 line steps after the searched edge) | 21.8 | 441 |
| flop deck | the 56 flops around their nominal flop, 355 ps | 18.3 | 450 |
| flop deck | the four nominal flops, 355 ps | 1.3 | 433 |

Together these replace 21 seed runs (22 at ss and ff, where the nominal netlist ran a second time at the moved lead) and seven 60-flop decks, about 500 CPU-seconds at tt by the table, with one power-up, 21 short seed runs, seven small decks and five large ones, about 265. Shortening the flop decks saved little, because most of their time points fall on the PWL breakpoints of the edges.

Four other levers were tried and dropped:

| lever | what it gave | why it was dropped |
|---|---|---|
| every run starting from its DC operating point, with the flop states held by `.ic` | seed runs of 6 to 10 CPU-seconds | at ff (-40 C) the operating point does not converge by gmin or source stepping. The DC state also stands for a history far longer than the bench's, and the zeros moved by 0.4 to 0.8 ps (see the hysteresis note) |
| flop decks from their DC operating point, with no first sample | decks 100 ps shorter | the even flops' hysteresis came out 3.5 ps instead of 5.0 ps |
| source stepping for the operating point (`gminsteps=0`) | a fifth of the gmin-stepping time at tt | failed at ff |
| clock copies in the flop decks as `pwl(time, ...)` in a B source, which sets no breakpoints | half the time points | the apertures moved by up to 0.10 ps against the same decks at a 0.5 ps largest step, where the PWL sources at 2 ps stay within 0.03 ps |

## Accuracy

Each seed run checks its own 40 sampled bits against the model, with every tap judged by the aperture for the state its flop held before the edge (`aperture_disagreement_ps`). A bit still settling at the end counts with its whole distance from the model's aperture, since its flop sits at its own aperture. At tt the largest disagreement was 0.16 ps (seed 5), and at ff 0.12 ps.

At ss, seed 14's tap 22 failed 1.30 ps inside the aperture that the flop decks give after a passed sample, and three other seeds disagreed by 0.29 to 0.92 ps, the last by a bit of seed 20 that was still settling at the end of its run. The nominal power-up at ss sends a full pulse through both sample clocks, and it leaves every flop passed. A run of seed 14 with its own power-up, as the bench used to make (one-off, `build/mismatch/exp/old-ss14`), saw only a 0.34 V glitch on the sample clocks, and its tap 22 passed at the same margin with the same previous bit. The flops' apertures therefore depend on more of their history than the previous bit, by over a picosecond at ss (see the hysteresis note). The zero takes the middle of the hysteresis and uses no flop state, but the seed runs' bits at ss test the model less well than at tt and ff.

Before the previous state was set in the flop decks, every flop was searched from the state it powered up in (passed for the even flops, failed for the odd ones). That model missed by up to 4 ps in the TDC (tap 22 of seed 19), and it is how the hysteresis was found. `--verify` runs the nominal netlist and the first seed half a picosecond either side of the two thresholds that bound each zero and prints the codes found against the codes expected. It was not run on this form of the bench.
