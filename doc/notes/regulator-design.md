# Regulator

The DCO ring runs from vreg, which an LDO makes from vref. vref comes from a tap of a resistor string across vdd, picked by a one-hot select word, and is filtered by an RC whose resistor is bypassed for one reference cycle at each tap change.

## Ladder

The string is 800 Ω from vdd to vss: 431.52 Ω at the bottom, 127 steps of 1.7707 Ω and 143.6 Ω at the top. Tap k sits at

    v(tap k) = vdd * (0.5394 + 0.2811 * k / 127)

so one step is 0.00221 of vdd (1.55 mV at tt). The ends sit outside 0.54 and 0.82 because at ss the leakage on vref holds it 0.0005 of vdd above its tap at the bottom, and the off tap switches pull it 0.0001 of vdd below at the top. The string draws 875 µA at tt.

The taps are selected in two levels. Each tap has a transmission gate (PMOS 192 fins, NMOS 96 fins) to its group's node, with a 2-fin inverter for the gate's complement, and each group of eight joins the shared node through a transmission gate of the same size, which is on when one of its eight lines is high. Two levels keep the off switches on the selected path to 22, which at the top taps at 125 °C leak far less than 127 did (regulator-tap-switch-leakage.md). A 10 MΩ resistor from each group node to its first tap gives an unselected group a dc level.

The filter is 33 MΩ and 2.3 pF (pole near 2.1 kHz at tt). The bypass across the resistor is two PMOS switches, because an NMOS held off at vss leaks tens of pA into its gate (regulator-vref-leakage.md). The bypass switch (168 fins) follows the bypass line. The hold switch (24 fins) closes with it and opens 8 ns after it at tt (5.3 to 11.6 ns over the corners), timed by 2 MΩ and 5 fF. The bypass switch's charge drains back to the tap through the hold switch, and only the hold switch's own charge, less a fixed 0.55 fF swung from vdd, stays on vref (regulator-bypass-injection.md). Why the filter is not a lower resistor with a larger capacitor is in regulator-filter-sizing.md.

| port | direction | meaning |
|---|---|---|
| sel0 .. sel127 | in | one-hot tap select, high selects |
| bypass | in | high shorts the filter resistor |
| vref | out | filtered tap voltage, drives only the LDO input |

Any deck that instantiates the ladder must connect its supply port to a node not named `vdd` (see regulator-x-line-nodes.md).

## LDO

A five-transistor OTA drives a PMOS pass device in weak inversion. The bias is a 5 kΩ resistor into a 30-fin diode (about 75 µA at tt). When `en` is low the pass gate is pulled to vdd and the bias is cut, which turns the tail off.

| device | size | why |
|---|---|---|
| input pair | 300 fins (vref side) and 320 fins (vreg side) at 30 nm | 7 mS at ss in weak inversion, with the gate area of the old pair so that its gate current on vref does not grow; the wider feedback device puts vreg about 2 mV under vref at the top tap at ss |
| tail | 540 fins at 20 nm, 18 times the bias diode | about 1.1 mA at ss |
| mirror | 1500 fins a side at 40 nm | Vsg near the pass device's at the top tap, so the OTA stays balanced |
| pass device | 51200 fins at 40 nm | weak inversion up to the ring's 16 mA, so 120 mV of dropout keeps it saturated |
| gate capacitor | 2 pF to vdd | with the pass device's own gate capacitance, the dominant pole; it goes to vdd so that the gate follows vdd above the loop bandwidth |
| output capacitor | 2 pF on vreg | |

| port | direction | meaning |
|---|---|---|
| vref | in | reference, high impedance |
| en | in | high enables |
| vreg | out | follows vref within about 3 mV |

The LDO and the ladder together draw about 1.4 to 1.6 mW at tt, against the 1.6 mW of the power plan, and hold 6.3 pF of ideal capacitance.

## Testbenches

tb/ladder.sp drives six select lines and the bypass from kit buffers (BUFx2) and loads vref with the LDO, which feeds a 65 Ω resistor (the ring's current at 4 GHz). The tap fractions come from operating points at the default current tolerance of 1 pA, since the offsets come from pA currents. Ripple, pole and noise are taken at taps 0, 63 and 127. Four tap changes follow (63 to 64, 64 to 63, 0 to 1, 127 to 126), each with the bypass high for 4 ns from the select edge. vref is compared with the new tap 2.5 ns after the select edge, just before the bypass opens, 4 ns after it opens, 4 ns after the hold switch opens, and five filter time constants after the change. Each change runs for 24 ns at a 10 ps largest step, with source breakpoints every 2 ps over the select edges and the opening, where a 5 ps step stopped at ff. Five time constants on, the release's residual is below a hundredth of itself, so that figure is the operating point at the new tap with the bypass open. At 1 pA the operating points place vref within about 0.03 tap (two runs at tt differed by that much). The bench takes 7 to 10 CPU-minutes.

tb/ldo.sp loads the LDO with lovat_dco, whose thirteen control lines and enable come from kit buffers, and with the DCO's next stages on clk_dco. Fine word 64 is used at every tap, with band 0 at tap 0, band 1 at tap 64, and at tap 127 band 0 at ss and band 3 at tt and ff, the band nearest 3 to 4 GHz there. For each tap:

- gm, phase margin, rejection at 1, 2.5 and 10 MHz and noise come from small-signal runs with the ring held (en low). While held, the DCO's ballast draws 87 to 99% of the running ring's current at tt and ss and 85 to 109% at ff (`held_over_running` in the log).
- level, ring current, frequency and the step time constant come from a transient with the ring running. The time constant is the area between vreg and its final value after a 10 mV step on vref, divided by the step, which the ring's own ripple does not bias.

At the top tap a transient with the ring running also gives the rejection at 10 MHz, from a 2 mV tone on vdd and a Hann window over two periods. It is 0.7 dB under the held-ring figure at tt, 0.6 dB at ss and 3.5 dB at ff, where the held ring draws 15% less than the running one. We take the figures at 1 and 2.5 MHz from the held ring on that basis, and they clear the budget by at least 4.7 dB at ss and 20 dB elsewhere. Phase margin is the phase of T/(1−T) at its unity gain, T being the closed-loop response from vref. Monotonicity is a dc sweep of vref from 0.3 to 0.65 V with the ring held. Every analysis uses the sparse solver with a 1 pS shunt on each node (regulator-ldo-bench-solver.md). The bench takes 4 to 7 CPU-minutes a corner.

## Ladder results

Each column is one run of `.venv/bin/python -m sim.deck tb/ladder.sp --corner CORNER` on commit 3b8a34c. Errors are in tap steps, vref less the new tap, for the changes 63 to 64, 64 to 63, 0 to 1 and 127 to 126.

| figure | tt (0.70 V, 25 °C) | ss (0.665 V, 125 °C) | ff (0.735 V, −40 °C) | budget |
|---|---|---|---|---|
| tap 0 fraction of vdd | 0.53950 | 0.53987 | 0.53942 | at most 0.54 |
| tap 127 fraction of vdd | 0.82032 | 0.82041 | 0.82044 | at least 0.82 |
| pole, taps 0, 63, 127 (kHz) | 2.09, 2.10, 2.43 | 1.65, 4.24, 43.0 | 3.26, 3.26, 3.26 | at most 10 |
| vdd to vref, worst of 1 to 10 MHz, taps 0, 63, 127 (dB) | −52.5, −52.3, −51.1 | −54.6, −50.4, −30.0 | −49.8, −49.4, −48.6 | at most −40 |
| vref noise at 1 MHz, taps 0, 63, 127 (nV/√Hz) | 1.54, 1.54, 1.65 | 1.44, 2.22, 6.92 | 1.90, 1.90, 1.90 | at most 2 |
| 2.5 ns after the select edge | −0.11, 0.00, −0.13, 0.00 | −0.25, +0.08, −0.24, +0.01 | −0.03, −0.02, −0.04, −0.01 | |
| just before the bypass opens | −0.02, 0.00, −0.03, 0.00 | −0.08, +0.03, −0.09, −0.02 | −0.02, −0.01, −0.02, −0.01 | within 0.1 |
| 4 ns after the bypass opens | +0.01, +0.01, +0.01, +0.01 | −0.03, 0.00, −0.03, −0.04 | −0.01, −0.01, 0.00, −0.01 | within 0.1 |
| 4 ns after the hold switch opens | −0.02, −0.02, −0.04, −0.01 | −0.03, −0.04, −0.04, −0.06 | 0.00, 0.00, −0.02, +0.03 | within 0.1 |
| five filter time constants after | −0.02, −0.05, +0.05, −0.05 | +0.02, 0.00, +0.20, −0.03 | −0.01, −0.01, +0.01, −0.03 | within 0.1 |
| hold switch opens after the bypass (ns) | 8.0 | 11.6 | 5.3 | |
| filter time constant (µs) | 75.9 | 109.3 | 48.6 | |
| CPU seconds | 443 | 464 | 612 | |

At tt and ff every ladder figure is met. At ss the tap changes are now within 0.06 tap of their taps after both switches open, and the top tap no longer sits below its tap once settled (−0.03 after five time constants, against −0.11 with one level of selection). Two things still miss at ss, both from switches held off at 125 °C. The bypass and hold switches at the top taps are off by only 0.12 V of gate drive and conduct like a resistor of a few MΩ across the filter resistor, which moves the pole to 43 kHz at tap 127 and spoils the ripple and noise there, and the noise at tap 63 is 2.22 nV/√Hz (regulator-bypass-off-state.md). At the bottom taps about 7 pA flows into vref, which holds it 0.20 tap above tap 1 (regulator-vref-leakage.md). Just before the bypass opens, one tap up from tap 0 is 0.09 tap short at ss.

vreg noise through the LDO is 15.6 to 16.9 nV/√Hz at 100 kHz at tt (`noise_vreg_chain_100khz_nv`). It is the filter resistor's noise, still passed at 100 kHz, and the filter cannot bring it near 4 nV/√Hz without a capacitor too large to settle in the 4 ns bypass.

## LDO results

Each column is one run of `.venv/bin/python -m sim.deck tb/ldo.sp --corner CORNER --out build/runs/regulator/ldo-CORNER-6`. Three values are taps 0, 64 and 127.

| figure | tt (0.70 V, 25 °C) | ss (0.665 V, 125 °C) | ff (0.735 V, −40 °C) | budget |
|---|---|---|---|---|
| band at taps 0, 64, 127 | 0, 1, 3 | 0, 1, 0 | 0, 1, 3 |  |
| ring frequency, running (GHz) | 2.41, 3.80, 4.43 | 1.87, 2.51, 4.31 | 3.62, 6.17, 7.34 |  |
| ring current, running (mA) | 3.37, 8.65, 16.06 | 2.73, 5.97, 10.11 | 4.96, 13.91, 25.96 |  |
| held over running ring current | 0.99, 0.95, 0.87 | 0.89, 0.90, 0.89 | 1.09, 0.96, 0.85 |  |
| vreg minus vref, running (mV) | −1.15, −2.07, −2.90 | +1.76, −0.61, −2.14 | −1.39, −2.16, −2.94 |  |
| pair gm (mS) | 11.35, 12.40, 12.54 | 7.23, 8.13, 8.35 | 17.53, 18.68, 18.74 | at least 7 |
| quiescent current (µA) | 1138, 1315, 1388 | 889, 1038, 1097 | 1558, 1755, 1854 |  |
| unity-gain frequency (MHz) | 1228, 1578, 1649 | 578, 791, 793 | 2333, 2836, 2975 |  |
| phase margin (°) | 63.2, 68.0, 73.7 | 73.1, 73.0, 79.7 | 56.8, 63.7, 67.3 | at least 45 |
| rejection at 1 MHz, held (dB) | 64.8, 69.7, 68.1 | 42.8, 45.6, 46.3 | 70.9, 67.4, 63.0 | at least 38 |
| rejection at 2.5 MHz, held (dB) | 60.2, 61.8, 60.3 | 42.7, 45.4, 45.9 | 64.3, 63.5, 60.8 | at least 38 |
| rejection at 10 MHz, held (dB) | 49.1, 49.8, 48.3 | 41.0, 42.9, 41.6 | 52.5, 52.9, 51.8 | at least 38 |
| rejection at 10 MHz, running, tap 127 (dB) | 47.6 | 41.0 | 48.3 | at least 38 |
| vreg noise at 100 kHz (nV/√Hz) | 2.72, 2.80, 2.91 | 3.68, 3.77, 3.89 | 2.03, 2.10, 2.20 | at most 4 at 125 °C |
| vreg noise at 1 MHz (nV/√Hz) | 1.98, 1.96, 2.02 | 2.77, 2.71, 2.76 | 1.47, 1.48, 1.53 |  |
| step time constant, running (ns) | 0.14, 0.14, 0.17 | 0.31, 0.22, 0.25 | 0.09, 0.12, 0.07 | at most 2.5 |
| step gain, running | 0.98, 1.01, 1.01 | 0.98, 0.98, 0.99 | 0.99, 1.00, 0.99 |  |
| vreg at tap 127, running (mV) | 571.5 | 543.5 | 600.1 | at most 545 at ss |
| smallest slope of vreg against vref, 0.3 to 0.65 V | 0.90 | 0.41 | 0.98 | above 0 |

Every LDO budget is met at every corner, and ss is the binding one. There vreg at the top tap is 543.5 mV and follows a vref step with a gain of 0.99, so the pass device is still saturated. The pair's gm is 7.23 mS at its lowest (tap 0), rejection is at least 41.0 dB from 1 to 10 MHz, the phase margin is at least 73°, vreg noise is at most 3.89 nV/√Hz at 100 kHz at 125 °C, and the step time constant is at most 0.31 ns. The tightest margins are gm at tap 0 (3%) and the 10 MHz rejection at taps 0 and 127 (3 dB). vreg rises with vref over the whole range, with a slope of at least 0.41 at ss.

The earlier cut of the LDO, sized against a stand-in ring, dropped out at the top tap once the DCO was its load (regulator-ldo-dropout.md).

## Crossings

Both benches were run once at the crossings of the specification's ranges, with `--corner ff --vdd 0.665 --temp 125` and `--corner ss --temp -40`. The LDO figures come from runs build/runs/regulator/ldo-ff-hot-low and ldo-ss-cold, and the ladder figures from the ladder of commit 3b8a34c (433 and 585 CPU-seconds).

| figure | ff, 0.665 V, 125 °C | ss, 0.665 V, −40 °C |
|---|---|---|
| tap fractions, 0 and 127 | 0.53986, 0.82042 | 0.53941, 0.82040 |
| pole, taps 0, 63, 127 (kHz) | 3.7, 9.6, 97.3 | 1.45 at every tap |
| vdd to vref, taps 0, 63, 127 (dB) | −49.6, −43.9, −23.0 | −54.6, −54.6, −54.0 |
| vref noise at 1 MHz, taps 0, 63, 127 (nV/√Hz) | 2.64, 4.13, 12.9 | 1.04 at every tap |
| worst error just before the bypass opens (step) | −0.04 | −0.10 |
| worst error 4 ns after it opens (step) | +0.03 | −0.07 |
| worst error 4 ns after the hold switch opens (step) | +0.01 | −0.06 |
| worst error after five time constants (step) | +0.20 | −0.04 |
| LDO pair gm, lowest (mS) | 11.5 | no operating point |
| LDO rejection, lowest of 1 to 10 MHz (dB) | 42.4 held, 43.6 running at 10 MHz | no operating point |
| LDO phase margin, lowest (°) | 69.8 | no operating point |
| vreg at tap 127, running (mV) | 543.4 | no operating point |

Hot at the fast corner the bypass PMOS conducts more than at ss, so the top-tap failures of regulator-bypass-off-state.md are worse there and reach tap 63, and the bottom tap sits 0.20 step high once settled, as at ss. Cold at the slow corner the switches are slowest, and one tap up from tap 0 is 0.10 step short just before the bypass opens. The LDO bench found no operating point at ss and −40 °C, so it gave no LDO figure there (regulator-ldo-bench-solver.md). Only its dc sweep ran, with a smallest slope of 0.39.

## Open points

- The bypass at the top taps at ss, and its leakage at the bottom taps at 125 °C, need a change of plan (regulator-bypass-off-state.md, regulator-vref-leakage.md).
- Nine attempts on the filter's size, the switches' size and length, a lifted bypass gate and an NMOS to draw out the leakage left the vreg noise at 100 kHz, the filter resistance, the top taps at ss and the leakage at the bottom taps unmet, each by a budget that the others hold (the note on design attempts on the vref filter, its switches and its leakage).
- A tap step at the crest of supply ripple leaves vref holding the crest (regulator-handover-ripple.md).
- The held ring's ballast draws 85 to 109% of the running ring's current, so the small-signal figures sit at a slightly different load. The 10 MHz rejection with the ring running is within 0.7 dB of the held figure at tt and ss and 3.5 dB under it at ff. The phase margin and noise have no such check.
- The LDO bench has no operating point at ss and −40 °C.
- The doubled wire load has not been run for either bench.
