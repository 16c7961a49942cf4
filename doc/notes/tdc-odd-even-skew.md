# TDC odd and even taps sample at different times

## What was seen

Every sampled word inside the range has a one-deep bubble at the edge of the thermometer. The even taps (falling D at the flop) read as passed three stages further along the line than the odd taps (rising D). For example, at tt and an offset of -40 ps the word is 26 ones, then 1, 0, 1, 0 at bits 26 to 29, so the last even bit passed is 28 and the last odd bit is 25. Every count inside the range came out even, twelve of twelve over three corners.

| corner | offset (ps) | count | last even passed | last odd passed |
|---|---|---|---|---|
| tt | -40 | 28 | 28 | 25 |
| tt | -12 | 22 | 22 | 19 |
| tt | 8 | 18 | 18 | 15 |
| tt | 30 | 14 | 14 | 11 |
| ff | -40 | 30 | 30 | 27 |
| ff | -12 | 24 | 24 | 21 |
| ff | 8 | 18 | 18 | 15 |
| ff | 30 | 12 | 12 | 9 |
| ss | -40 | 26 | 26 | 23 |
| ss | -12 | 22 | 22 | 19 |
| ss | 8 | 20 | 20 | 17 |
| ss | 30 | 16 | 16 | 13 |

Runs: `.venv/bin/python -m sim.deck tb/tdc.sp --corner tt --out build/runs/tdc/tdc-tt-opform` (the operating-point form of the bench that came before the power-up form), and the same command at ff and ss in the power-up form (`--out build/runs/tdc/tdc-ff`, `--out build/runs/tdc/tdc-ss`).

## Cause

As far as these runs show, the kit flop takes a falling D sooner than a rising one, by roughly three line steps (about 15 ps at tt). We have not yet measured the flop's own setup times to confirm it. Because the line alternates polarity, the even taps form one grid and the odd taps another, shifted by that skew. A skew near an odd number of steps lays each even tap on top of an odd one, so the count moves in pairs. The count of ones still falls monotonically with the offset and the zero is unaffected, but the effective resolution is two steps rather than one.

## Status

Not fixed. The logic must decode by counting ones, never by searching for the first zero. Twelve even counts out of twelve would come by chance about once in 4,000 tries, so we take the pairing as real. A dense sweep (2 ps spacing over one pair of steps) will confirm it. The fix we plan is to clock the even and odd flops from two halves of the ref clock buffer, with the even half earlier by about one line step. A different n/p ratio in the line moves the even grid against the odd one by only half the difference of the rise and fall delays, which is too little.
