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

A sweep of the div_clk phase costs too much. One single-edge run of the TDC takes about 15 CPU-seconds at a 2 ps largest step, so a dozen phases for each of 21 netlists would be about an hour a corner. Instead, each seed gets one single-edge run near the zero, like a run of `tb/tdc.sp`, and the bench records when the div_clk edge reaches each tap and when the two sample clocks reach the flops.

A tap passes while its line edge reaches the flop's D pin earlier than the flop's aperture, counted from the tap's own sample clock (sample_even or sample_odd). So tap k stops passing at the phase

T_k = phi + a_k - (t_k - t_clock)

where phi is div_clk minus ref at the TDC pins in the run, a_k is the flop's aperture, t_k is the tap's edge and t_clock the sample clock's. The code at any phase is the number of thresholds above it, less 20, as in lovat_tdc_decode. The bench evaluates that code every 0.05 ps over 40 ps either side of the run's phase. The zero finder then interpolates between the last positive and the first negative code. This puts the zero midway between the 20th and 21st highest thresholds. For example, thresholds of -1.2 ps and -6.0 ps give a zero of -3.6 ps.

The seed runs are placed near the zero. The div_clk source leads ref's by 23 ps, which puts the nominal run at code 0 at tt. If the nominal run does not read code 0, the seeds move by its code in line steps, and the nominal runs once more there.

## Flop apertures

The apertures are found once a corner in decks of single flops. Each flop sits behind a copy of line stage 20 (even, falling D) or 21 (odd, rising D), taken from the TDC netlist. The stage is driven by a straight ramp with the 10 to 90% time of the tap before it in the nominal run, and the flop is clocked by a PWL copy of its parity's sample clock from that run. Eight runs narrow a 32 ps span around the nominal run's estimate to within 0.07 ps.

There are 30 flops of each parity. One is nominal, 24 each have one device moved by 30 mV, and 5 have random offsets from seeds 901 to 905. The 24 give each device's shift of the aperture per volt. A TDC flop's aperture is then the nominal one plus the sum of those shifts times its own devices' offsets. On the random flops this linear model was within 0.25 ps of the searched aperture at tt (`aperture_model_error_ps`).

## Results

Command: `.venv/bin/python -m sim.mismatch --corner tt` (run folder `build/mismatch/tt`), 443.8 CPU-seconds of ngspice with two runs at a time. The nominal and seed runs all held the 2 ps largest step.

| figure | tt |
|---|---|
| nominal zero (no offsets) | -3.56 ps |
| mean zero over seeds 1 to 20 | -2.95 ps |
| sigma of the zero | 1.47 ps |
| seed zeros | -0.66 to -5.39 ps |
| offset_ps (worst magnitude, seed 17) | 5.39 ps |
| even and odd flop apertures | 12.56 ps and -3.05 ps |

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero (ps) | -3.19 | -2.04 | -0.85 | -4.18 | -2.35 | -3.11 | -4.82 | -3.61 | -3.18 | -2.78 |

| seed | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero (ps) | -4.58 | -0.89 | -1.65 | -4.41 | -0.66 | -4.54 | -5.39 | -2.21 | -3.78 | -0.86 |

The worst zero is a quarter of the 20 ps limit, and most of it is the nominal zero. The bench was not run at ss or ff, and not with doubled wire loads.

The nominal zero here (-3.56 ps) is earlier than the TDC sweep's (-0.6 ps at tt), whose div_clk is driven by a kit BUFx2. We have not separated how much of this comes from the divider stage's slower edge into the clock buffer and how much from the threshold model below.

## Accuracy

Each seed run also checks its own sampled word against the model. A tap whose bit differs from the one its aperture gives shows how far off the model can be near the run's phase. At tt the largest such distance was 0.23 ps (seed 13, `aperture_disagreement_ps`).

`--verify` runs the nominal netlist and seed 1 half a picosecond either side of the two thresholds that bound each zero, which is eight more runs. Seven of the eight codes matched (`.venv/bin/python -m sim.mismatch --corner tt --seeds 1 --verify --out build/runs/mismatch/try3`). The miss was the nominal netlist's 20th threshold. Two more nominal runs through the bench's seed run, at -0.01 ps and +0.62 ps (`build/runs/mismatch/probe`), read codes 0 and -1. So that threshold lies 1.2 to 1.8 ps later than the model's -1.17 ps, and the nominal zero is about 0.6 to 0.9 ps later than given. We have not found the cause. The line delays are taken at the run's phase, and a tap's delay changes when the flops before it sample earlier or later. The aperture decks also leave the flop and the next stage off the node after D. Either could account for it. We take the figures to hold to about 1 ps, which is small beside the 14.6 ps margin.
