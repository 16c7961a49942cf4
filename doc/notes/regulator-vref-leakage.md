# vref offset from leakage through the filter resistor

## What failed

With the bypass open, vref settled 3.67 mV below its tap (tap 63 at tt), 2.4 tap steps, because about 73 pA flowed through the 50 MΩ filter resistor. A one-tap change looked like a step of 3.4 taps at the LDO while the bypass was closed, followed by a drift of 2.4 taps the other way over the filter's 100 µs.

## Cause

We split the current on vref with a scratch deck that holds each device at the tap voltage from its own source (build/runs/regulator/scratch/leak.sp and leak2.sp, run with `.venv/bin/python -m sim.deck build/runs/regulator/scratch/leak2.sp --corner tt --out build/runs/regulator/leak2-tt`, and the same at ss and ff).

| source of current on vref | tt | ss | ff |
|---|---|---|---|
| bypass NMOS, 48 fins, gate at vss (pA a fin, vref = 0.45 V) | 1.25 | 1.02 | 1.65 |
| bypass NMOS, pA a fin at vref = 0.60 V | 3.6 | 2.8 | 4.8 |
| LDO input device, 200 fins at 40 nm (pA, vref = 0.476 V) | 3.6 | 6.4 | 2.1 |

The bypass NMOS was the leaking device. It is held off with its gate at vss while its drain sits at vref, and the edge tunnelling current from drain to gate grows steeply with that voltage. That is why it was worst at ff and cold, and why the span came out short at the top (0.811 of vdd) more than at the bottom. The PMOS half of the old switch pushes 1 to 5 pA into vref, which is also why the sign of the net current changed between corners.

## Fix

- The bypass is a PMOS alone (192 fins). Its channel charge lands on vref when it opens, about 7 fF times vref. An inverter supplied from the tap node swings 6 fF from the tap voltage to vss just after the switch opens, so the correction tracks vref and adds no device on vref that could leak.
- The filter is 33 MΩ and 2.3 pF, against 50 MΩ and 2 pF, so the same current makes a third less drop. Why it is not near 1 MΩ is in regulator-filter-sizing.md.
- The ends of the string moved out to 0.5394 and 0.8205 of vdd, to leave room for the offsets that remain at ss.
- The LDO input pair went to 300 fins at 30 nm (9000 fin·nm of gate, against 8000 before) for gm at ss, so its gate current stayed where it was.

The ladder testbench now runs a tap up and a tap down in the middle of the range, a tap up at the bottom and a tap down at the top, and measures vref against the new tap just before the bypass opens, 4 ns after, and five filter time constants after. The results are in regulator-design.md.

## What remains

Five time constants after a tap change, vref is within 0.05 step of its tap at tt and within 0.03 step at ff. At ss it is not at the bottom tap: about 7 pA flows into vref at 125 °C and holds it 0.20 step above tap 1 (0.20 at ff, 0.665 V, 125 °C as well). The top taps, once 0.11 to 0.13 step low from the off tap switches, are now within 0.03 step (regulator-tap-switch-leakage.md).

We took the bottom tap's current for the bypass PMOS's drain junction. Tying the bodies of the bypass and hold switches to the tap node in place of vdd, in a scratch copy of the ladder, left the offset at tap 1 within 0.02 step of where it was (+0.21 step at ss, +0.20 at ff, 0.665 V, 125 °C), so the junction is not the source. The gate-to-drain edge tunnelling of those switches, whose gates sit 0.3 V above vref at the bottom taps, is the likely one, and it was not split out. A smaller bypass would push less current but settle more slowly, and the 4 ns bypass leaves no room for that (regulator-filter-sizing.md).
