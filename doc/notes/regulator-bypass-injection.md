# Charge injection when the bypass opens

## What failed

When the PMOS bypass opens, its channel charge lands on the 2.3 pF filter capacitor and moves vref by a fraction of a tap step, which then decays only with the filter's 76 µs. With 6 fF of compensation the error 4 ns after the bypass opens is within 0.08 step at tt, but reaches −0.33 step at ss and +0.40 step at ff (tb/ladder.sp, runs build/runs/regulator/ladder-ss-5 and ladder-ff-5). Just before the bypass opens, vref is within 0.12 step of its tap at every corner.

## Cause

The injected charge follows the PMOS's overdrive, vref minus its threshold, and so the process corner. The compensation is an ideal 6 fF swung from the tap voltage to vss just after the switch opens. It tracks vref but not the threshold, and it scales with cfac exactly as the filter capacitor does. In tap steps the injection alone is about +0.57 at ss and +1.1 to +1.3 at ff, while the compensation takes back a fixed 0.8.

A scratch copy of the ladder (build/runs/regulator/scratch/inj.sp, `--corner ss` and `--corner ff`) tried a slow turn-off and smaller compensation. The errors are in tap steps, 4 ns after the bypass opens.

| bypass gate pull-up | compensation | ss, 63 to 64 | ss, 127 to 126 | ff, 63 to 64 | ff, 127 to 126 |
|---|---|---|---|---|---|
| 2 fins, 20 nm | 6 fF | −0.25 | −0.33 | +0.25 | +0.40 |
| 1 fin, 100 nm | 6 fF | −0.22 | −0.36 | +0.27 | +0.31 |
| 1 fin, 100 nm | 3 fF | +0.18 | +0.11 | +0.67 | +0.79 |
| 1 fin, 100 nm | none | +0.57 | +0.57 | +1.07 | +1.27 |

A slower turn-off does not help, because at nanosecond time scales the filter capacitor is the lower impedance of the two sides, so the charge still goes to vref. No fixed capacitor brings both corners inside 0.1 step.

## Status

Not fixed. A compensation device that tracks the PMOS threshold without leaking onto vref is the next thing to try, for example a swing of the tap voltage minus one PMOS threshold on the compensation capacitor. A smaller bypass would cut the injection but not its spread, and the settling cannot spare the extra resistance.
