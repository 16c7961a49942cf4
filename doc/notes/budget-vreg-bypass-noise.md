# vreg noise at ss comes from the off bypass switch

## What we saw

The jitter estimate at ss (`model/budget.py`, band 0, tap 111, 125 °C) found 48.6 nV/√Hz on vreg at 100 kHz and 201 at 10 kHz, against the LDO's own 3.9 and 9.9. Almost all of the excess comes from one device, the ladder's bypass PMOS `Nbyp_p`, which is off in lock.

| offset | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| vreg noise, all devices (nV/√Hz) | 201 | 48.6 | 5.67 | 2.64 |
| Nbyp_p alone (nV/√Hz) | 194 | 46.6 | 4.78 | 0.48 |
| 33 MΩ filter resistor alone (nV/√Hz) | 54 | 13.0 | 1.33 | 0.13 |

## Cause

At the top taps and 125 °C the off bypass conducts like about 1.4 MΩ across the 33 MΩ filter resistor (ladder-top-tap-hot in `signoff/pending`). Its channel noise then reaches vref through the filter capacitor and passes the LDO at unity gain, and it is larger than the resistor's own noise, which it also partly shorts.

## Effect and fix

Through the loop's error transfer it gives about 1.07 ps of the 1.52 ps vreg term. The term still meets its 1.8 ps allocation, and the total is 1.74 ps. Nothing was changed here. A bypass that stays off at 125 °C, which ladder-top-tap-hot already asks for, would leave the LDO's own 1.04 ps and about 0.3 ps from the filter resistor, near 1.1 ps in all. That figure is worked from the resistor's thermal noise and the filter's pole at ss (1.46 kHz), not from a run.
