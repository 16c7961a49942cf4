# TDC zero under mismatch

The loop locks where the TDC reads zero, so any offset in the TDC's zero becomes a static phase offset between div_clk and ref. The specification's lock_offset row holds the worst zero over 20 fixed seeds, with 10 mV of threshold sigma on every device and no trim, to 20 ps. The bench is `sim/mismatch.py` (command bench `mismatch`), and it includes the divider's output stage because that stage gives div_clk its edge at the TDC pin.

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

`delvtrand` is the BSIM-CMG instance parameter for a random threshold shift. `tb/delvtrand.sp` checks it on one 2-fin device of each type. It finds the gate voltage at 1 uA with the drain at the supply, with and without a 10 mV offset. At tt, ss and ff both types moved by 10.000 mV (`.venv/bin/python -m sim.deck tb/delvtrand.sp --corner CORNER`), and a positive value lowers the threshold's magnitude. The bench runs this check first and stops if either shift is more than 0.2 mV off.

## How the zero is found

A sweep of the div_clk phase costs too much. One single-edge run of the TDC takes about 15 CPU-seconds at a 2 ps largest step, so a dozen phases for each of 21 netlists would be about an hour a corner. Instead, each seed gets one single-edge run, like a run of `tb/tdc.sp`, and the bench records when the div_clk edge reaches each tap and when the two sample clocks reach the flops.

A tap passes while its line edge reaches the flop's D pin earlier than the flop's aperture, counted from the tap's own sample clock (sample_even or sample_odd). So tap k stops passing at the phase

T_k = phi + a_k - (t_k - t_clock)

where phi is div_clk minus ref at the TDC pins in the run, a_k is the flop's aperture, t_k is the tap's edge and t_clock the sample clock's. The code at any phase is the number of thresholds above it, less 20, as in lovat_tdc_decode. The bench evaluates that code every 0.05 ps over 40 ps either side of the run's phase. The zero finder then interpolates between the last positive and the first negative code. This puts the zero midway between the 20th and 21st highest thresholds. For example, thresholds of -1.2 ps and -6.0 ps give a zero of -3.6 ps.

The thresholds hardly depend on where the run was placed. For the nominal netlist, runs at four phases from -6.5 ps to +0.6 ps gave the thresholds that bound the zero to within 0.05 ps of each other (`build/runs/mismatch/probe` and the `--verify` runs below). The seed runs are therefore spread evenly over 1.5 line steps either side of the nominal run's phase, so that their sampled bits test the apertures of both parities near the zero (see Accuracy). The div_clk source leads ref's by 23 ps, which puts the nominal run at code 0 at tt. If the nominal run reads another code, the seeds move by that code in line steps, and the nominal runs once more there.

## Flop apertures

A kit flop's aperture depends on the state it holds from the previous sample, by 5.0 ps for the even taps and 1.5 ps for the odd ones at tt (see the hysteresis note). The bench takes each aperture in the middle of its hysteresis, so a tap's threshold is the mean of the two.

The apertures are found once a corner in decks of single flops. Each flop sits behind a copy of line stage 20 (even, falling D) or 21 (odd, rising D), taken from the TDC netlist. The stage is driven by a straight ramp with the 10 to 90% time of the tap before it in the nominal run, and the flop is clocked by a PWL copy of its parity's sample clock from that run. A first clock edge sets each flop's previous state, with D at its later level for a passed state and at its earlier level for a failed one. D then goes back, and the searched edge follows. Seven runs narrow a 28 ps span around the nominal run's estimate to within 0.12 ps.

There are 30 flops of each parity. Two are nominal, one in each previous state. 24 each have one device moved by 30 mV, with a passed previous state, and 4 have random offsets from seeds 901 to 904, two in each state. The 24 give each device's shift of the aperture per volt. A TDC flop's aperture is then the nominal one for its state plus the sum of those shifts times its own devices' offsets. On the random flops this linear model was within 0.25 ps of the searched aperture at tt (`aperture_model_error_ps`).

## Results

Command: `.venv/bin/python -m sim.mismatch --corner tt` (run folder `build/mismatch/tt`), 559.6 CPU-seconds of ngspice with two runs at a time, about 200 of them in the flop decks. That is over the 8 CPU-minutes planned for a corner. The nominal and seed runs all held the 2 ps largest step.

| figure | tt |
|---|---|
| nominal zero (no offsets) | -4.21 ps |
| mean zero over seeds 1 to 20 | -3.57 ps |
| sigma of the zero | 1.51 ps |
| seed zeros | -1.19 to -6.10 ps |
| offset_ps (worst magnitude, seed 17) | 6.10 ps |
| even flop aperture after a passed and a failed sample | 12.99 and 7.96 ps |
| odd flop aperture after a passed and a failed sample | -1.47 and -3.00 ps |

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero (ps) | -3.79 | -2.67 | -1.41 | -4.81 | -3.01 | -3.75 | -5.58 | -4.21 | -3.87 | -3.36 |

| seed | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero (ps) | -5.15 | -1.65 | -2.28 | -5.13 | -1.19 | -5.03 | -6.10 | -2.64 | -4.47 | -1.30 |

The worst zero is under a third of the 20 ps limit, and most of it is the nominal zero. The bench was not run at ss or ff, and not with doubled wire loads. At ss and ff only the nominal run was tried, once each, to see that its edges all fall inside the run (`build/runs/mismatch/corner-ss` and `corner-ff`, code -1 at ss and +1 at ff, so the seeds would move there).

The nominal zero here (-4.21 ps) is earlier than the TDC sweep's (-0.6 ps at tt). The sweep drives div_clk from a kit BUFx2 rather than the divider stage, and it reads the flops after whatever state they powered up in. We have not separated the two.

## Accuracy

Each seed run checks its own 40 sampled bits against the model, with every tap judged by the aperture for the state its flop powered up in. Over the 21 runs at tt, the only disagreement was in seed 7, 0.12 ps from its aperture (`aperture_disagreement_ps`). The runs are spread over three line steps, so the taps that bound the zero are tested from both sides.

Before the previous state was set in the flop decks, every flop was searched from the state it powered up in (passed for the even flops, failed for the odd ones). That model missed by up to 4 ps in the TDC (tap 22 of seed 19), and it is how the hysteresis was found. `--verify` runs the nominal netlist and the first seed half a picosecond either side of the two thresholds that bound each zero and prints the codes found against the codes expected. With that earlier model, seven of eight codes matched (`.venv/bin/python -m sim.mismatch --corner tt --seeds 1 --verify --out build/runs/mismatch/try3`). The miss was an odd tap that had powered up passed. `--verify` was not run on the final model, whose checks above cover the same taps.
