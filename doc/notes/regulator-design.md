# Regulator

The DCO ring runs from vreg, which an LDO makes from vref. vref comes from a tap of a resistor string across vdd, picked by a one-hot select word, and is filtered by an RC whose resistor is bypassed for one reference cycle at each tap change.

## Ladder

The string is 800 Ω from vdd to vss: 432 Ω at the bottom, 127 steps of 1.764 Ω and 144 Ω at the top. Tap k sits at

    v(tap k) = vdd * (0.54 + 0.28 * k / 127)

so one step is 0.0022 of vdd (1.54 mV at tt). Each tap has a transmission gate (PMOS 96 fins, NMOS 48 fins) to a common node and a 1-fin inverter for the gate's complement. The filter is 50 MΩ and 2 pF (pole near 1.6 kHz at tt). A transmission gate of the same size as a tap gate shorts the resistor while `bypass` is high.

| port | direction | meaning |
|---|---|---|
| sel0 .. sel127 | in | one-hot tap select, high selects |
| bypass | in | high shorts the filter resistor |
| vref | out | filtered tap voltage, drives only the LDO input |

Any deck that instantiates the ladder must connect its supply port to a node not named `vdd` (see regulator-x-line-nodes.md).

## LDO

A five-transistor OTA (NMOS pair of 200 fins at l=40n, PMOS mirror of 600 fins a side at l=40n, tail of 380 fins) drives a weak-inversion PMOS pass device of 9600 fins at l=40n. The bias is a 5 kΩ resistor into a diode that the tail mirrors ten times. The pass gate carries 20 pF to vdd in series with 10 Ω, so it is the dominant pole and the gate follows vdd above the loop bandwidth. vreg carries 2 pF. When `en` is low the pass gate is pulled to vdd and the bias is cut, which turns the tail off.

| port | direction | meaning |
|---|---|---|
| vref | in | reference, high impedance |
| en | in | high enables |
| vreg | out | follows vref, 1.5 to 2 mV above it at tt |

## Results

The figures below come from `.venv/bin/python -m sim.deck tb/ldo.sp --corner tt --out build/runs/regulator/ldo-tt` and `.venv/bin/python -m sim.deck tb/ladder.sp --corner tt --out build/runs/regulator/ladder-tt`. The LDO is loaded by a stand-in ring of five inverters written in tb/ldo.sp.

| figure | tap 0 | tap 64 | tap 127 | budget |
|---|---|---|---|---|
| vreg (mV) | 380.0 | 478.5 | 575.5 | |
| ring current (mA) | 0.94 | 2.23 | 3.89 | |
| pair gm (mS) | 7.19 | 8.01 | 8.07 | at least 7 |
| quiescent current (µA) | 788 | 938 | 992 | |
| phase margin (°) | 54.6 | 71.0 | 89.1 | at least 45 |
| rejection at 1 MHz (dB) | 53.5 | 55.0 | 50.6 | at least 38 |
| rejection at 2.5 MHz (dB) | 53.0 | 54.3 | 48.9 | at least 38 |
| rejection at 10 MHz (dB) | 48.6 | 48.7 | 40.7 | at least 38 |

At tap 64 the LDO's own vreg noise is 2.46 nV/√Hz at 1 MHz and 3.54 nV/√Hz at 100 kHz. The step time constant is 0.30 ns. The vref filter passes vdd ripple at −55.7 dB at worst from 1 to 10 MHz, and vref noise is 1.45 nV/√Hz at 1 MHz. With the bypass closed, a one-tap change settles to within 0.25 of a step 2.35 ns after the select edge and to within 0.1 of a step after 4.1 ns. vref itself spans only 0.538 to 0.811 of vdd, because leakage through the filter resistor pulls it below its tap (see regulator-vref-leakage.md). Phase margin is found from the closed-loop response T as the phase of T/(1−T) at its unity gain, with a resistor in place of the ring that draws the ring's average current at that tap.

## Corners

At ss (`--corner ss`, 0.665 V, 125 °C) vreg at tap 127 is 548.8 mV, which leaves 116 mV of dropout. That misses the 545 mV limit by 3.8 mV. The tap itself sits at exactly 0.82 of vdd (545.3 mV), so the budget leaves no room for the LDO's systematic offset, which is +3.5 mV at ss. The pair gm falls to 4.6 to 5.4 mS there, and the rejection at tap 127 falls to 30.1 dB at 10 MHz. vreg noise is 3.42 nV/√Hz at 1 MHz but 4.80 nV/√Hz at 100 kHz. The step time constant is 0.72 ns and the phase margin is at least 58.6°.

At ff (`--corner ff`, 0.735 V, −40 °C) the bottom tap gives vreg = 398.3 mV with a slope of at least 1.00 against vref, so vreg stays monotonic down to the bottom tap. The rejection stays above 48 dB.
