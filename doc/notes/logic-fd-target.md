# Frequency detector target

## What failed

The first cold start in `tests/logic/cold_start_tb.sv` drove the tap to its top code and the fine word to 0, 32% fast. Every window counted about 16 edges against a target of 256.

## Cause

The detector counts div_clk, which in lock runs at the reference rate. Its target was N times the window instead of the window itself.

## Fix

The middle threshold is 2^fd_log2m and the detector no longer takes N. A count resolves one part in the window, so a tap step of 0.4% needs a window of 256 cycles and a fine result within 0.1% needs 2048 cycles (`fd_log2m = 8`, `fd_log2m_long = 11`). A cold start then takes about 127 us in the bench, most of it in the fine SAR.
