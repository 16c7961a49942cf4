# The frequency step at the logic's release

## What failed

Every ten-cycle transistor run (tb/loop_transistor.sp) drifted from the logic's release on: at tt from +12.9 to -32.6 ps over ten periods (about -4.5 ps a period), at ss from +2.7 to -40.1 ps and at ff from +15.8 to -70.6 ps (loop-corners.md, loop-transistor-phase.md). The loop bench sets bypass_cycles to 0, so the ladder's bypass opens as the logic leaves reset, and that opening was the first suspect.

## How it was found

tb/ladder_handover.sp holds the ladder, the LDO and the DCO with the divider and the spine buffer as loads, powered up from 0 V as the loop deck is, with the ring released at 2.7 ns. The bypass is closed from power-up and opens at 14 ns, as at the release, and nothing else moves. `bench/handover.py` writes its parameters and reads one divided period just before the opening and one from 4 ns after it (16 DCO periods from 20 ns after it in the second table). It runs at the loop deck's 2 ps largest step, or at 4.5 ps (50 steps a cycle, as the tuning runs take) where the table says so. Each run costs 240 to 680 CPU-seconds.

With the ladder of d161109 (the bypass alone with its fixed compensation) swapped into the deck by a scratch script, at the loop bench's codes for each corner (240 to 530 CPU-seconds a run):

| corner, codes (band, tap, word), largest step | vref at the opening (mV) | vreg at the opening (mV) | divided period before, after (ps) | step |
|---|---|---|---|---|
| tt, 1, 70, 46, 4.5 ps | -0.047 | -0.031 | 3999.66, 4001.17 | +0.04% |
| tt, 1, 70, 46, 2 ps | -0.057 | -0.055 | 3995.55, 3996.99 | +0.04% |
| ss, 0, 111, 78, 4.5 ps | -0.228 | -0.204 | 3998.79, 4002.35 | +0.09% |
| ff, 3, 48, 36, 2 ps | +0.355 | +0.368 | 3999.16, 3990.45 | -0.22% |

The opening steps vref by the bypass's charge (regulator-bypass-injection.md), and the ring follows through vreg. At ff that is the whole drift: -8.7 ps a period against the ff run's -8.6. At tt and ss the step is small or of the other sign, and the drift comes from where the presets come from instead:

- The tuning runs (sim/tuning.py) run the ring at 50 steps a cycle, about 4.5 ps at 4 GHz, while the loop deck runs at 2 ps. The same deck at tt gave divided periods of 4001.2 to 4002.3 ps at 4.5 ps and 3997.0 ps at 2 ps, so the preset word that the tuning finds for 4.000 GHz runs 0.12% fast in the loop deck. That is the "4 MHz above the tuning runs' figure" of loop-transistor-phase.md and full-loop.md, and with it the tt drift of -4.5 ps a period. It is numerical, the trapezoidal rule's phase error at 50 steps a cycle.
- The tuning runs hold vref with a source at vdd (0.54 + 0.28 k/127), while the ladder's taps sit at vdd (0.5394 + 0.2811 k/127). The two differ by -0.42 mV at tap 0 and +0.35 mV at tap 127 at 0.7 V, and by +0.24 mV at tap 111 at ss, about 0.16% of frequency there.
- The loop deck takes the divided clock's period for its drift correction at 12 ns, from the two divided edges before it. At tt that period (3999.05 ps from 6.7 ns) was still settling, and the next ones were 3995.5 to 3997.0 ps.

## Fix

The bypass now drains its charge through the hold switch, so opening it leaves vref within 0.06 tap of where it was (regulator-bypass-injection.md). The same deck with the ladder of this change:

| corner, codes (band, tap, word) | vref, 20 ns after less before (mV) | vreg, the same (mV) | 16 DCO periods before, 20 ns after (% off 4 ns) | step | CPU-s |
|---|---|---|---|---|---|
| tt, 1, 70, 46 | -0.028 | -0.030 | -0.099, -0.085 | +0.014% | 549 |
| ss, 0, 111, 78 | +0.051 | +0.067 | -0.164, -0.181 | -0.017% | 652 |
| ss, 0, 111, 90 | +0.050 | +0.062 | +0.018, +0.003 | -0.015% | 598 |
| ff, 3, 48, 36 | +0.008 | 0.000 | -0.016, -0.022 | -0.006% | 676 |

Each row is `.venv/bin/python -m sim.handover --corner C --codes BAND TAP WORD` at the loop deck's 2 ps step, with the deck and ladder of commit 5bbf492. The later window is read 20 ns after the bypass opens because the hold switch opens up to 11.6 ns after it (at ss). The opening now moves the period by at most 0.017%. At the loop bench's ss codes the period sits 0.16 to 0.18% short of 4 ns before and after the opening alike, which is the tuning's doing (the 2 ps step and the tap's level, above). With the fine word set for 4.000 GHz on this deck (90 in place of 78) both are within 0.02% of 4 ns.

The ten-cycle transistor run at ff, `.venv/bin/python -m sim.loop --corner ff --only transistor` on commit 0374be6 with the ladder of this change, gave errors of 15.5, 10.3, 9.5, 6.2, 3.1, 0.4, -1.6, -3.2, -4.7, -6.5 and -7.1 ps over its ten periods, against 15.8 to -70.6 ps before. Every divided period held 16 DCO cycles, one cycle was judged, with no wrong sign, and the analog blocks drew 10.705 mW. The run cost 3,518 CPU-seconds (58.3 a simulated ns) and the bench 3,820. It was not run at tt or ss.

The causes at tt and ss lie in sim/tuning.py and bench/loop.py and are left to them: tune at the loop deck's 2 ps largest step, or run the loop deck at the tuning's; take the tuning's vref from the ladder's own fractions; and take the drift correction from a settled period.
