# Charge injection when the bypass opens

## Design

The bypass is now two PMOS switches in parallel between the shared tap node and vref: the bypass switch (168 fins), driven by the bypass line, and a hold switch (24 fins) that stays on for a while after the bypass line falls. An RC of 2 MΩ and 5 fF, charged through a PMOS while the bypass line is high, times the hold. It opens 8.0 ns after the bypass at tt, 11.6 ns at ss and 5.3 ns at ff. Together the two switches have the 192 fins of the old bypass, so the settling, the off resistance at the top taps and the leakage into vref are about those of the old switch.

When the bypass switch opens, its channel and overlap charge lands on vref as before. The hold switch then drains it back to the tap through the string within a few nanoseconds, so none of it stays. What stays is the hold switch's own charge, an eighth of the whole. A fixed 0.55 fF swung from vdd to vss as the hold switch opens takes back the middle of it, and the remainder is within 0.06 tap at every corner and crossing. The bypass switch keeps a 5.25 fF compensation swung from the tap voltage, which only holds the kick down while the hold switch drains it.

For example, one tap up from tap 0 at ss: just before the bypass opens vref is 0.09 tap short of tap 1, 4 ns later the hold switch has pulled it to 0.03 tap short, and 4 ns after the hold switch opens it is 0.04 tap short, where it stays for the filter's 109 µs.

## What failed

The first bypass was one 192-fin PMOS with a fixed 6 fF compensation swung from the tap voltage. 4 ns after it opened, vref was -0.33 tap off at ss and +0.40 at ff (tb/ladder.sp, build/runs/regulator/ladder-ss-5 and ladder-ff-5), and -0.35 and +0.37 at the crossings. The error then held for the filter's 50 to 110 µs. In the ten-cycle transistor runs the opening at the logic's release stepped the ring's frequency (regulator-release-step.md).

A scratch copy of the bench with the compensation removed gave the injection itself, 4 ns after the bypass opened less just before (tap steps). Each scratch run of the two tap changes below took 45 to 65 CPU-seconds.

| corner | tap 0 to 1 | tap 127 to 126 |
|---|---|---|
| tt | 0.59 | 0.96 |
| ss | 0.51 | 0.75 |
| ff | 0.77 | 1.37 |
| ss, 0.665 V, -40 °C | 0.41 | 0.66 |
| ff, 0.665 V, 125 °C | 0.90 | 1.42 |

## Cause

The charge follows the PMOS's gate capacitance, which the process corners set through the oxide (an equivalent thickness of 1.25 nm at ss, 1.0 at tt and 0.75 at ff in the kit's models), and its overdrive, which moves with temperature and vref. An ideal capacitor scales with cfac instead, which is 1.2 at ss and 0.8 at ff. In tap steps the injection therefore varies by about 2.2 times between ss cold and ff hot, while any ideal compensation is the same at every corner.

## Attempts

1. A half-size dummy (96 fins) on the opposite phase, source and drain on vref. 4 ns after the bypass opened it left +0.03, -0.15, +0.09, -0.13 and +0.18 tap at the bottom (tt, ss, ff and the two crossings) and +0.30, +0.12, +0.47, +0.18 and +0.38 at the top. The dummy turns on as the switch turns off, and while both conduct it draws part of its charge from the string. Worse, it stays on while the bypass is open. A 96-fin PMOS with its gate at vss and its channel at 0.36 to 0.6 V draws 41 to 56 pA at tt, 67 to 97 pA at ss and 22 to 33 pA at ff of gate tunnelling current (scratch operating points), which through the 33 MΩ filter is 1 to 2 tap. A complementary NMOS would leak the same way (regulator-vref-leakage.md) and has no channel at the top taps, so it was not simulated again.
2. A full-size dummy. At tt it left -0.50 and -0.36 tap, and it leaks twice as much as the half-size one.
3. The filter capacitor's bottom plate floated from 0.3 ns before the opening to 1 ns after it (a diagnostic with an ideal switch, not a design), so that the switch's channel charge would go to the string. 4 ns after the opening vref was -0.03, -0.06, +0.26, -0.35 and +0.49 tap off at the bottom and +1.42, +0.88, +1.67, +1.23 and +1.05 at the top. The overlap charge still lands on vref, now on a few fF, and any charge left on vref once it is isolated stays there.

Any device on vref that could take back the charge with the right sign must end up in inversion, and then it leaks, while an ideal capacitor cannot follow the oxide. So the charge is drained rather than cancelled. The first hold switch drained it at every corner but left vref 0.14 tap below tap 126 at ss, which was the off tap switches' doing (regulator-tap-switch-leakage.md).

## Results

Each row is one run of `.venv/bin/python -m sim.deck tb/ladder.sp` with the options in the table. The errors are vref less the new tap in tap steps, for the four tap changes 63 to 64, 64 to 63, 0 to 1 and 127 to 126.

| corner, options | just before the bypass opens | 4 ns after it opens | 4 ns after the hold switch opens | hold delay (ns) | CPU-s |
|---|---|---|---|---|---|
| tt, `--corner tt` | -0.02, 0.00, -0.03, 0.00 | +0.01, +0.01, +0.01, +0.01 | -0.02, -0.02, -0.04, -0.01 | 8.0 | 443 |
| ss, `--corner ss` | -0.08, +0.03, -0.09, -0.02 | -0.03, 0.00, -0.03, -0.04 | -0.03, -0.04, -0.04, -0.06 | 11.6 | 464 |
| ff, `--corner ff` | -0.02, -0.01, -0.02, -0.01 | -0.01, -0.01, 0.00, -0.01 | 0.00, 0.00, -0.02, +0.03 | 5.3 | 612 |
| ss, 0.665 V, -40 °C, `--corner ss --temp -40` | -0.06, +0.02, -0.10, +0.01 | -0.04, -0.02, -0.07, -0.02 | -0.04, -0.05, -0.06, -0.04 | 11.3 | 585 |
| ff, 0.665 V, 125 °C, `--corner ff --vdd 0.665 --temp 125` | -0.02, -0.01, -0.02, -0.04 | +0.01, +0.01, +0.03, -0.03 | +0.01, +0.01, 0.00, +0.01 | 5.4 | 433 |

The worst error after an opening is 0.069 tap, one tap up from tap 0 at ss and -40 °C, where vref has not quite settled when the bypass opens. The runs are of commit 3b8a34c, and the crossings keep rfac and cfac at 1.2 for ss and 0.8 for ff.

The blocks bench runs the tap changes 0 to 1 and 127 to 126 and prints the worst of the eight figures as `bypass_release_lsb`, which the project row bypass_release holds to 0.1 at every corner. The model's regulator adds `ladder_release_v`, the residual of the worse case in volts, to vref at every opening.
