# Gain step out of its range at ff with the reset Kp

## What failed

The LOOP register reset Kp to 3 x 2^2 / 16. At ff the loop gain at unit norm was 0.306 a reference cycle in band 0 and 0.292 in band 1 at the codes that hold 4.0 GHz, so the gain step read norms of 22 and 23, below NORM_MIN (24). The step failed, the register's norm of 64 stayed, and the loop ran at 2.7 times its target gain: 29.26 MHz of bandwidth and 3.64 dB of peaking in band 0, 28.23 MHz and 3.07 dB in band 1, against the specification's 4 to 14 MHz and 2.5 dB. Band 2 read 24, on the bound. These figures are the blocks bench's new rows for a chip out of reset (`reset_bandwidth_high`, `reset_peaking`), from `signoff sim signoff/lovat.toml blocks --corner ff` on the code of 44c081f (486.7 CPU-s).

No bench had shown it. The blocks, loop and ramp benches program Kp for each corner from their own measured gains (`model.loop.proportional_gain`: 7 x 2^0 / 16 at tt, 5 x 2^1 / 16 at ss, 5 x 2^0 / 16 at ff), so the reset Kp never ran at ff, and the calibration's unit bench tried only a fine gain 1.3 times the design's.

## Cause

Kp is the same for every corner and band out of reset, and the norm must take up the whole spread of the loop gain. With 3 x 2^2 / 16 the middle of that spread sat at a norm of about 33, much nearer NORM_MIN than NORM_MAX, and the fast corner's largest fine steps fell below NORM_MIN. A step out of range then left the loop at norm 64, a gain that the rows forbid.

## Fix

- The reset Kp is now 3 x 2^1 / 16. The gain step reads norms of 45 to 99 over every corner, band and crossing measured below, so it lands 1.875 times inside its range at worst.
- A gain step that reads a norm outside 24 to 192 now sets the nearer bound, the loop gain closest to the target that the range allows, and still raises `cal_failed`. A step that times out leaves the value in use, as before. At norm 64 the new reset Kp gives 0.64 to 1.40 times the target gain over the points below, within the rows, so even a timed-out step leaves the loop inside them.
- `model.response.logic_norm` follows the RTL. The blocks bench's row `reset_norm_margin` (at least 1.5) holds the margin at every corner.

After the fix the blocks bench at ff gave norms of 45, 47, 49 and 52 in bands 0 to 3, 6.89 to 7.04 MHz and at most 0.974 dB, and a margin of 1.875, in the clean-clone CI run of 89c7383 (787.2 CPU-s for the whole bench), the same as a run of the same command on the fix before it was committed. `tests/logic/cal_tb.sv` adds a fine gain 3.5 times the design (norm 24 set, loop gain 0.147) and a Kp of 2^2 / 16 (norm 192 set, loop gain 0.048). Both cases failed on the RTL before the fix, which kept the register's norm. `tests/logic/reset_values_tb.sv` now runs the reset values on a DCO with the ring's steps at tt (0.035% a fine LSB, 23 fine LSBs a tap), where the gain step set the norm to 65 and the calibration passed (the unit benches in the clean-clone CI run of 89c7383, which also gave the two cases' norms above).

## Loop gain over the crossings

`python -m bench.gain_step` measures, at one point, every band's curve, the fine word's ends at each band's tap for 4.0 GHz, the TDC step and the fine lag on transistors, and prints the per-LSB loop gain (TDC LSBs that one fine LSB moves the divided edge in a reference period). The loop gain a cycle is Kp x norm / 64 x per_lsb. Each row is one run on a85b470, except fast-hot, which ran on the fix. A point that changes only the supply or the temperature of a corner keeps the corner's other settings.

| point | vdd (V) | temperature (°C) | TDC step (ps) | per_lsb over the bands that reach 4.0 GHz | norm read at 3 x 2^1 / 16 | cpu_s |
|---|---|---|---|---|---|---|
| tt | 0.665 | 25 | 5.628 | 0.241 to 0.259 | 71 to 77 | 192.1 |
| tt | 0.735 | 25 | 5.076 | 0.255 to 0.288 | 64 to 72 | 221.8 |
| tt | 0.70 | -40 | 4.943 | 0.252 to 0.288 | 64 to 73 | 219.3 |
| tt | 0.70 | 125 | 5.762 | 0.244 to 0.259 | 71 to 76 | 203.0 |
| ss corner | 0.665 | 125 | 7.271 | 0.186 | 99 | 148.2 |
| ss | 0.735 | 125 | 6.588 | 0.202 to 0.206 | 90 to 91 | 166.7 |
| ss, slow-cold | 0.665 | -40 | 6.250 | 0.196 to 0.202 | 91 to 94 | 165.1 |
| ff | 0.665 | -40 | 4.482 | 0.320 to 0.368 | 49 to 57 | 283.7 |
| ff corner | 0.735 | -40 | 4.067 | 0.352 to 0.407 | 45 to 52 | 329.1 |
| ff | 0.735 | 125 | 4.732 | 0.318 to 0.341 | 54 to 58 | 280.4 |
| ff, fast-hot | 0.665 | 125 | 5.159 | 0.291 to 0.318 | 58 to 63 | 262.4 |
| slow-fast-rc | 0.665 | 125 | 6.929 | 0.208 to 0.213 | 87 to 89 | 186.9 |
| fast-slow-rc | 0.735 | -40 | 4.236 | 0.312 to 0.358 | 51 to 59 | 319.8 |

The corners themselves bound the spread, 0.186 at ss to 0.407 at ff in band 0, so the margin row at tt, ss and ff covers the crossings. ss at 0.735 V and -40 °C was not run.
