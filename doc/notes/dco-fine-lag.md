# The fine gates' lag depends on the direction of the step

## What was seen

In the first cut every fine gate had an RC filter of 0.84 ns at tt (dco-fine-bank-bounce.md), and the loop's model first carried that figure as the gates' first-order lag. The blocks bench steps the fine word at the codes for 4.0 GHz and times the frequency's response from the edges of clk_dco, once each way:

| corner | step | frequency step | mean delay |
|---|---|---|---|
| tt | word 46 to 0 (gates turn off) | +36.5 MHz | 0.483 ns |
| tt | word 0 to 46 (gates turn on) | -36.6 MHz | 1.751 ns |
| ss | word 78 to 0 (gates turn off) | +47.0 MHz | 0.735 ns |
| ss | word 0 to 78 (gates turn on) | -43.9 MHz | 2.493 ns |

The runs are `lag_*` in `build/blocks/tt/tune` from `.venv/bin/python -m sim.blocks --corner tt` and in the `tune` folder of `.venv/bin/python -m sim.blocks --corner ss`, whose `--out` was a folder outside the project. A first-order fit to the same tt runs gave 0.48 ns turning off, with a residual of 0.16 ps rms, and 2.53 ns turning on, with 0.39 ps rms and the step taken as 47 MHz.

## Cause

The gate voltages were not probed, so this is the likely cause rather than a measured one. A gate switch adds its capacitance once its gate rises a threshold above the ring node, and drops it once the gate falls below that. Falling from vdd, the gate passes that point early in its RC, so the frequency moves after about half an RC. Rising from 0 V it passes late, and the switch's resistance keeps falling after that, so the frequency settles over about two RCs. The response is a delay and a lag together, not a first-order lag, and a first-order fit trades the step's size against its time constant (the fit to the rising step took it as 47 MHz, against the 36.6 MHz between the two runs' settled frequencies).

## Fix

The bench reads the mean delay of each step (the phase that the late edges lose against an instant step, over the step) from straight lines through the edges before the step and from 4 ns after it, with the run lasting 8 ns past the step. The mean delay is a first-order lag's time constant, and it sets the loop's phase near its bandwidth whatever the shape. The model's `dco_fine_tau` is the mean of the two directions, since the sigma-delta toggles the low bits both ways in lock.

## The carry kick

The difference between the two directions did more than slow the loop. Going from word 47 to 48, the four binary bits turned off 1.27 ns before t2 turned on, so the bank held word 32 in between and the phase gained about 3.8 ps, and 48 to 47 gained the same. A dither across a carry therefore ran fast on average. The carry bench (`.venv/bin/python -m sim.carry --corner tt`, now `bench.carry`, tb/dco_carry.sp) toggles the word every 4 ns for 40 reference cycles and compares the mean period with the mean of the two static words' periods. On the DCO of commit d161109 it read -4.64 LSB for 47 and 48 and -4.66 LSB for 63 and 64, against 0.5 LSB.

## Fix

The gates have no filter now. Each fine bit is an NMOS and a PMOS capacitor whose gates swing between vss and vreg, driven by a pair of inverters on vreg inside the DCO that is sized with the bit (dco-design.md). The local drivers hold the gates against the ring's displacement current, which the RC filter used to do, and they switch a gate in tens of picoseconds, so the thresholds no longer fall at different points of a slow edge. The blocks bench (`.venv/bin/python -m sim.blocks --corner C`, commit 530fa50) read these mean delays, and the carry bench read 0.053 LSB at tt and 0.038 LSB at ss (the worse pair), against the -4.6 LSB of the filtered gates:

| corner | step | frequency step | mean delay |
|---|---|---|---|
| tt | word 63 to 0 (gates turn off) | +91.1 MHz | 0.073 ns |
| tt | word 0 to 63 (gates turn on) | -91.6 MHz | 0.055 ns |
| ss | word 72 to 0 | +98.7 MHz | 0.063 ns |
| ss | word 0 to 72 | -98.9 MHz | 0.049 ns |
| ff | word 58 to 0 | +83.4 MHz | 0.038 ns |
| ff | word 0 to 58 | -86.3 MHz | 0.033 ns |

The directions now differ by at most 18 ps, against 1.27 ns before, so the model keeps one first-order lag, `dco_fine_tau`, the mean of the two (0.064 ns at tt), and carries no delay for each bit.
