# Sizing the vref filter

## What failed

The first fix for the leakage offset was a filter near 1 MΩ with a larger capacitor (25 pF keeps the pole under 10 kHz at ff, where rfac and cfac are both 0.8). At tt that capacitor was still 0.73 tap steps short of the new tap when the bypass opened, and 0.85 steps short 2.5 ns after the select edge. This came from a scratch copy of the ladder with the filter as parameters (build/runs/regulator/scratch/settle.sp, `.venv/bin/python -m sim.deck build/runs/regulator/scratch/settle.sp --corner tt --out build/runs/regulator/settle-tt`). A second try at 12.5 MΩ and 2 pF met the settling but gave 2.87 nV/√Hz of vref noise at 1 MHz (tb/ladder.sp at tt, build/runs/regulator/ladder-tt-1), against 2.

## Cause

While the bypass is closed the filter capacitor charges from the string through the tap switch and the bypass switch. We measured that source resistance by injecting 10 µA into vref at three taps (build/runs/regulator/scratch/r0.sp, r64.sp and r127.sp, at tt and ss).

| part, ohm | tap 0 tt | tap 64 tt | tap 127 tt | tap 0 ss | tap 64 ss | tap 127 ss |
|---|---|---|---|---|---|---|
| string | 199 | 174 | 118 | 239 | 209 | 141 |
| tap switch | 118 | 110 | 90 | 170 | 165 | 142 |
| bypass, 192-fin PMOS | 93 | 58 | 45 | 136 | 94 | 72 |

So the capacitor sees 400 to 550 Ω, and the select edges kick vref by about 1.5 steps before it starts to settle. To be within 0.1 step at the end of the 4 ns bypass, the time constant must stay near 1.3 ns, which allows about 2.5 pF at ss. A smaller string resistance would cost power we don't have (the string already draws 875 µA at tt).

Three limits then meet on the resistor R and capacitor C:

- the pole, RC at least 25 µs at nominal values so that ff stays under 10 kHz;
- the noise of R at 1 MHz, sqrt(4kT/R)/(2π f C), at most 2 nV/√Hz, which is hardest at ff (cold, but R and C both 20% low) and needs C·sqrt(R) at nominal values above about 1.3e-8 (farad times root ohm);
- the leakage drop, I·R at most a fraction of a step.

With C at 2.3 pF the noise needs R near 33 MΩ, and the leakage must then stay under about 4 pA at ss. That is why the bypass NMOS had to go (regulator-vref-leakage.md), and why the filter is 33 MΩ and 2.3 pF (pole 2.1 kHz at tt) and not 1 MΩ.
