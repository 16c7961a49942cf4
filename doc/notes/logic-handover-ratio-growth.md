# Handover ratios wider than the inner window

## What failed

The register block refuses a HANDOVER write whose inner window is not wider than the larger ratio, because a preload that lands outside the window steps the tap straight back. Nothing held the ratios to that at run time. The calibration accepts up to 120 fine LSBs, and the tracking follows the ring, so a ratio could outgrow a window that had been written legally. `handover_tb` showed the result with an inner window of 32 to 56 and a ratio of 43 (the harness's ring has about 53 LSBs a tap): 66 steps in 2,000 cycles on the RTL of 1fa680d, the tap going back and forth.

## Cause

A step was taken as soon as the integrator left the window, with the ratio in use as its preload. With a ratio above the window's width, the preload put the integrator beyond the other edge, and the next step took it straight back after the 16-cycle hold-off. A reversal within 256 cycles also cut the ratio's measurement short, so the tracking could never correct it.

## Fix

A handover step now waits until its preload lands inside the window: down only when the integrator less the down ratio is at least window_low, and up only when the integrator plus the up ratio is at most window_high (`lands_down` and `lands_up` in `rtl/lovat_handover.sv`). With a ratio that fits the window, as the register check requires, the condition always holds where the integrator leaves the window, so nothing changes. With a wider ratio, the fine word runs past the window's edge until the step can land inside, and it then stays, because the step back would need the integrator a whole ratio beyond the other edge. The ratios are tracked as before, so they follow a ring whose tap step is wider than the window.

Every stored ratio, loaded, calibrated or tracked, is also held to what the window lets through before a rail: a step down needs the integrator at window_low plus the ratio, and a step up at window_high less it, while the rail rule ends lock at 127 and 0. The limit is therefore the smaller of 126 - window_low and window_high - 1, 94 with the reset window of 32 to 95, and it only binds for a window placed near a rail.

Two other rules were tried on uncommitted trees and dropped. Holding the ratios to the window's width (the register check's rule) stopped the straight steps back, but a ring whose tap step exceeded the window still stepped back and forth, because each preload then fell short of the ring's step: a ratio of 40 loaded against a window of 32 to 76 and tracked up to its limit of 43 gave 107 steps in one 3% ramp of 42,000 cycles in an early `ratio_limit_tb`, 100 of them reversals. Making a reversal wait for the 256-cycle measurement of the step before let the ratios learn, but it also held the tap after a phase kick had wound the integrator, and `seq_tb` then lost lock after its 300 ps kick with the saturation rule off and ran past its 2 ms.

The rule costs setup slack on the PI's path, which ends at the fine word. With the bounds (window_low plus the down ratio, window_high less the up ratio) added in front of the comparison, the flow bench on aaa01d9 gave 0.407 ns at the slow corner against 0.644 on 1fa680d (`signoff sim signoff/lovat.toml flow` on aaa01d9, 404.2 CPU-seconds, and `.venv/bin/python -m flow.run --out build/flow-grt --to grt` on an export of 1fa680d, 401.5). The bounds are now registered, a cycle behind the ratios and the window, but that gave 0.391 ns on 51ac503 (410.9 CPU-seconds), so the adders were not the cost. Timed after synthesis alone, the handover of 1fa680d put back into 51ac503 gave 136 ps more slack on that path, although the rule only adds one comparison to the step signal, which enters the PI as the select of its nudge. The slack stays positive, and the logic flow document gives the figures.

`tests/logic/ratio_limit_tb.sv` checks the rule on the harness's ring (about 53 LSBs a tap). On 51ac503, with a ratio of 70 loaded against a window of 24 to 80 and a 3% ramp, the loop took 7 steps, none back, none landing outside, and tracked the down ratio to 54 (the ring's 53.9). With the ring's 53 against a window of 32 to 76 and a ramp each way it took 14 steps, one reversal 6,658 cycles after the step before, where the ramp turned, and none landing outside. A calibration after a restart with a window of 8 to 40 measured the ring's ratio and held it to 39, with no failure flagged, and the loop took 2 steps, none back. In `handover_tb` the window of 32 to 56 with a ratio of 43 now takes no step in 2,000 cycles, with the integrator at 59, above the window. The logic bench's ramp on round values gave the same figures with and without this change (the note "Resets released without a synchroniser"). The co-simulation wrapper sets the window to 0 to 127, where no step is ever taken, so the loop decks see no change.

On the RTL of 1fa680d (Icarus, built by hand with that commit's `rtl/`, 15.8 CPU-seconds) `ratio_limit_tb` failed 8 of its 18 checks. The ratio of 70 against 24 to 80 gave 29 steps, 22 of them reversals and 24 landing outside the window. The ring's 53 against 32 to 76 gave 620 steps, 607 reversals, the closest 17 cycles after the step before (the hold-off), and 522 landings outside. The calibration against 8 to 40 kept the ring's 53, two steps reversed 17 cycles apart.
