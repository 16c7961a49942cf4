# A handover with supply ripple

## What failed

A tap step taken at the crest of 2 mV of 1 MHz ripple on vdd at ff (0.735 V, -40 °C) leaves the ring 0.758% faster 20 ns after the bypass opens than the same step without ripple, against 0.1%.

The run is `.venv/bin/python -m sim.handover --corner ff --codes 3 48 36 --step 1`, two runs of tb/ladder_handover.sp with the ladder, LDO and DCO on transistors at the loop bench's ff codes for 4.0 GHz (band 3, tap 48, fine word 36). Both power up with the bypass closed, open it at 6 ns, step from tap 48 to 49 at 14 ns with the bypass closed for 4 ns, and read 16 DCO periods from 20 ns after the bypass opens. The sine's phase puts its crest on the step. The two runs took 1,522 CPU-seconds at a 2 ps largest step.

| figure, 20 ns after the bypass opens | without ripple | with ripple |
|---|---|---|
| 16 DCO periods (ps) | 3958.46 | 3928.68 |
| vref (mV) | 476.180 | 477.473 |
| vreg (mV) | 474.125 | 475.406 |

## Cause

The ladder hangs from vdd, so every tap carries the ripple scaled by its fraction of vdd, here 0.646 of 2 mV. While the bypass and the hold switch are closed, vref follows the tap. When the hold switch opens at the crest, vref keeps the crest, 1.29 mV or 0.8 tap above the tap's mean, and the filter takes 50 µs to let go of it. The LDO passes it to vreg, and the ring follows at about 24 GHz/V. The 20 ns are short against the ripple's period, so the ripple's direct path to the ring adds little.

## Status

Not fixed, and it stands in signoff/pending as handover-ripple. Nothing in the ladder can tell the ripple from a tap step while it connects vref to a tap of vdd, and a filter that lets a tap step through in 2.5 ns lets 1 MHz through. A fix needs a reference that does not follow vdd, or a ladder supply filtered below 1 MHz, which the plan rejected for its 100 nF (R3 of the design review). The deck costs far more than the blocks bench can spare at ff, so it is a recorded run and not a row.
