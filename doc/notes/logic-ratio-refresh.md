# Handover ratio from another temperature at the first step each way

## What failed

A handover preloads the ratio tracked in its own direction, and the first step in a direction uses the ratio calibrated at lock. Where the ring's drift turns late in the ramp, the first step in the new direction comes 100 K or more after that calibration, with a ratio 1.6 to 1.7 times what the ring then needs. On the ramp bench's files at ff and 0.665 V (measured on transistors at -40, 25, 75 and 125 °C), track starts at -40 °C at band 2, taps 60 and 61 put the first steps down late in the ramp and reached 64.03 and 64.53 ps against 60. The cold start there gave 59.85 ps. Each figure is from `.venv/bin/python -m bench.ramp --params F-40 --params F25 --params F75 --params F125` on 2f00e45.

The bench had not shown it before, because its files stopped at -40, 25 and 125 °C and its ramp started only from the search's own codes. At 0.735 V the ring's drift at 4.0 GHz's tap turns near 75 °C, which a line from 25 to 125 °C misses. Where the fine word sits when the drift turns decides whether a first step comes late, and the start codes decide that.

## Cause

Nothing refreshed a ratio between steps in its own direction. The up and down ratios were tracked apart, so a run of steps one way left the other ratio at its calibrated value however far the temperature had moved.

## Fix

In `lovat_handover` every tracked step now moves the other direction's ratio by the same correction, which keeps any difference between the two that the calibration measured. When no step has been measured for 4,096 reference cycles and the integrator has moved by 2 fine LSBs or more since the last measurement, the handover takes an early step towards the middle of the window. Its preload must land 8 fine LSBs inside the window. The step is tracked like any other, so both ratios are measured again. A loop at a steady temperature takes no such step, because its integrator does not move (`handover_tb`, 24,576 cycles). The ratio calibrated at start-up is kept and still seeds the tracking.

Each attempt below ran on the six sets of saved files with the working tree's RTL (`python -m bench.ramp --params ...`, 10 to 20 CPU-s each with the model built). Figures are the cold start's phase error, and the worst of the track starts after the slash.

| attempt | tt 0.735 V | tt 0.665 V | ff 0.735 V | ff 0.665 V | ss 0.735 V | ss 0.665 V |
|---|---|---|---|---|---|---|
| none (RTL of 2f00e45) | 11.66 / 19.28 | 54.21 / 58.03 | 15.09 / 21.12 | 59.85 / 64.53 | 12.02 / 14.20 | 10.81 / 13.38 |
| 1: each ratio refreshed alone after 8,192 cycles, with a step the other way first to make room | 25.00 / 26.01 | | | | | |
| 2: as 1, waiting for the drift of two 256-cycle periods | 18.46 / 19.21 | | | | | |
| 3: cross tracking, one refresh step after 8,192 cycles and 4 LSBs of path | 11.66 / 13.63 | 23.31 / 24.02 | 20.36 / 20.87 | 16.09 / 16.54 | | |
| 4: as 3, after 4,096 cycles | 8.84 / 12.87 | 23.31 / 24.02 | 13.56 / 14.57 | 9.36 / 10.35 | | |
| 5: as 4, after 2 LSBs of path (the fix) | 8.84 / 12.87 | 13.42 / 16.71 | 10.59 / 12.62 | 9.55 / 10.46 | 11.38 / 11.89 | 8.84 / 9.39 |

In the first two attempts the refresh pairs came 8,192 cycles apart, and each second step carried a ratio 2.3 to 2.8 LSBs old. Without a drift estimate the first pair's tracking was off by another LSB. Cross tracking removed most refresh steps, because the steps of a ramp in one direction now keep the other ratio current. At tt and 0.665 V the ring barely drifts from -40 to 5 °C while the ratio falls by 3.4 LSBs, so a path of 4 LSBs held the first refresh back to 6 °C, and a path of 2 LSBs brings it to -17 °C. The largest handover step of the cold starts fell from 0.2331% to 0.0807% at ff and 0.665 V, within the stretch row's 0.1% at all six points.

`model/logic_bench.py` runs the ff and 0.665 V files from band 2, tap 61 as `temperature_ramp_turning_drift` (files in `tests/cases`, written by `tests/cases/ramp_params.sh`). It gave 64.53 ps on the RTL before the fix and 10.35 ps with it. The re-entry calibration cases now drift the integrator within 6 µs, because a drift over 19 µs let a refresh step move the tap before the re-entry that those cases need.
