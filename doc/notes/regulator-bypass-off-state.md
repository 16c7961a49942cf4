# Bypass switch not off at the top taps when hot

## What failed

At ss (0.665 V, 125 °C) the vref filter stops filtering at the top of the range. At tap 127 the pole moves from 2 kHz to 43 kHz, vdd reaches vref at −30.1 dB between 1 and 10 MHz (−40 allowed), and vref noise at 1 MHz is 6.9 nV/√Hz (2 allowed). The middle of the range is borderline, with 2.2 nV/√Hz at tap 63. Both come from `.venv/bin/python -m sim.deck tb/ladder.sp --corner ss --out build/runs/regulator/ladder-ss-5`. At tt and ff the same figures are met at every tap.

## Cause

The bypass is a PMOS between vref and the tap node, held off with its gate at vdd. At the top tap its source sits at 0.82 vdd, so it is off by only 0.12 V of gate drive. At 125 °C the subthreshold slope is near 45 mV a decade, and the switch then conducts like a resistor of a few MΩ across the 40 MΩ filter resistor. A noise run split by device (build/runs/regulator/scratch/noise.sp at ss) gave 1.77 nV/√Hz at tap 63 from the bypass PMOS alone against 1.35 from the filter resistor. We measured the off resistance of a 192-fin PMOS with 1 mV across it (build/runs/regulator/scratch/poff.sp, `--corner ss`):

| source at | l = 20 nm | 40 nm | 60 nm | 100 nm |
|---|---|---|---|---|
| 0.36 V (tap 0) | 122 MΩ | 158 MΩ | 169 MΩ | 183 MΩ |
| 0.45 V (tap 64) | 20 MΩ | 37 MΩ | 50 MΩ | 70 MΩ |
| 0.545 V (tap 127) | 1.4 MΩ | 2.8 MΩ | 4.0 MΩ | 6.2 MΩ |

At tt the same device is above 290 MΩ at every tap.

## Why it is not fixed

Nothing we can size here fixes it. A longer channel gains a factor of four at most and costs more than that in on-resistance, which the 4 ns bypass cannot spare (regulator-filter-sizing.md). An NMOS held off at vss is off at every tap, but its edge tunnelling current was the 73 pA of regulator-vref-leakage.md, and it has too little gate drive to conduct at the top taps. A switch that stays off at 0.82 vdd needs a gate above vdd (a bootstrapped or charge-pumped gate drive) or a tap range that tops out lower, with the bands taking up the range. Both change the plan, so the failure stands at ss.

The same conduction through the 127 off tap switches pulls the shared tap node toward the taps below it. At tap 127 and ss that puts vref about 0.13 step under its tap, which is one reason the string now ends at 0.8205 of vdd.
