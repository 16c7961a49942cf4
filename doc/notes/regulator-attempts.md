# Design attempts on the vref filter, its switches and its leakage

The vref filter is a 33 MΩ resistor and a 2.3 pF capacitor, and a PMOS bypass switch (168 fins) and hold switch (24 fins) short the resistor for a few nanoseconds at each tap change (the regulator note). Four rows of the specification's regulator budgets are still open on it:

| row | figure now | requirement |
|---|---|---|
| ldo-noise | vreg noise at 100 kHz through the ladder 15.6 to 16.9 nV/√Hz at tt | at most 4 at 125 °C |
| ladder-filter-resistance | 33 MΩ and 2.3 pF | near 1 MΩ, with a larger capacitor (the design review, R16) |
| ladder-top-tap-hot | at ss, tap 127: pole 43.0 kHz, vdd to vref −30.0 dB, vref noise 6.92 nV/√Hz at 1 MHz | at most 10 kHz, −40 dB and 2 nV/√Hz |
| ladder-vref-leakage | at ss, vref 0.20 tap above tap 1 five filter time constants after a change | within 0.1 tap |

We made nine attempts, each a change committed, run on the ladder bench (the lifted gate on a bench of its own) and then reverted, so the circuit is still that of the regulator note. None meets its row without moving another ladder figure out of its budget. The analysis below shows why, and the attempts give the figures.

## Currents on vref

The leakage row and the sizing below rest on where the picoamperes on vref come from. A scratch copy of the ladder with 0 V sources in series with each terminal of the bypass and hold switches, the filter resistor and the LDO input (build/runs/reg/scratch/leak_probe.sp and leak_probe2.sp, uncommitted, run with `.venv/bin/python -m sim.deck DECK --corner C` on 1fa680d, 30 to 40 CPU-s each) gave these operating points. Positive is current drawn out of vref.

| corner, tap | LDO input gate | bypass switch, vref side | hold switch, vref side | through the filter resistor | vref less its tap (tap) |
|---|---|---|---|---|---|
| ss, tap 1 | −3.8 pA | −3.2 pA | −0.5 pA | +7.4 pA | +0.21 |
| ss, tap 63 | +3.1 pA | −3.1 pA | −0.5 pA | +0.5 pA | +0.02 |
| ss, tap 126 | +7.0 pA | −6.1 pA | −0.9 pA | −0.1 pA | −0.03 |
| tt, tap 1 | −0.1 pA | −1.9 pA | −0.2 pA | +2.1 pA | +0.05 |
| ss, −40 °C, tap 1 | +1.0 pA | −1.0 pA | −0.2 pA | +0.2 pA | 0.00 |

The off bypass switch takes 8.3 pA into its gate at ss (4.0 at tt, 1.9 at ss and −40 °C) and about 40% of it leaves on the vref side. The LDO input device's gate current changes sign along the range, because its drain, the pass gate, sits near 0.52 V at ss while its gate follows vref from 0.36 to 0.55 V. At the bottom taps at 125 °C both push into vref, and at the top they cancel. The excess therefore falls from 7.4 pA at the bottom to nothing at the top. A device added on vref can't take it back, because any tunnelling or junction path from vref to a fixed node draws more as vref rises, which is the wrong shape. For example, a 24-fin NMOS held off at vss between vref and the shared node, the complementary half of the bypass, drew 11 pA out of vref at tap 1 but 26 pA at tap 63 and 50 pA at tap 126, which left vref −0.06, −0.22 and −0.08 tap off (the same scratch deck with that device added, `--corner ss` on 1fa680d, about 35 CPU-s). Attempt 9 tried half of it in the circuit.

## Why the filter cannot meet all four

Three limits meet on the filter resistance R, its capacitance C and the switch sizes.

- Settling. While the bypass is closed the capacitor charges through 400 to 550 Ω, of which the string alone is 141 to 239 Ω at ss (the note on sizing the vref filter). To be within 0.1 tap just before the bypass opens, the time constant must stay near 1.3 ns. The present filter is already at −0.09 tap there at ss and −0.10 at ss and −40 °C.
- Noise. Above the pole the resistor's noise at vref is sqrt(4kT/R)/(2πfC), so C·√R sets it. The 1 MHz budget of 2 nV/√Hz holds C·√R at about 1.3e-8 F·√Ω at nominal values (1.90 nV/√Hz at ff now).
- Leakage. The 7.4 pA at the bottom taps at ss gives I·R, and 0.1 tap is 0.147 mV at ss, so R may be at most 19.9 MΩ there, or 16.5 MΩ nominal.

**ldo-noise.** At ss the LDO alone gives 3.89 nV/√Hz at 100 kHz, which leaves sqrt(4² − 3.89²) = 0.93 nV/√Hz for the filter. With R and C 20% high at 125 °C, the present filter gives 13.6 nV/√Hz there by the formula. A scratch run of the bench's small-signal part alone (tb/ladder.sp less its tap changes, build/runs/reg/scratch/quick_base.sp, `--corner ss` on 1fa680d, 73.7 CPU-s) gave 14.8 at tap 0 with the LDO, and 22.4 and 63.7 at taps 63 and 127, where the off switches add theirs. C·√R would have to grow 15 times. With C held by settling, R would be near 7 GΩ (8.5 GΩ at ss), where the 7.4 pA would hold vref 63 mV (43 taps) off. With R held, C would be near 35 pF, a time constant of 20 ns at ss. At tt the LDO leaves 2.74 nV/√Hz, which still needs C·√R 5.6 times the present.

**ladder-filter-resistance.** At 1 MΩ the 1 MHz noise needs C near 13 pF and the 10 kHz pole at ff needs C near 25 pF. Either takes a source resistance under 100 Ω to settle in 4 ns, against the string's own 141 to 239 Ω, so the string would need about four times its 875 µA.

**ladder-top-tap-hot.** At tap 127 the switches' source sits 0.12 V under their gate at vdd. For 2 nV/√Hz at 1 MHz at ss the total conductance across the filter must stay under 1/18 MΩ, and the filter resistor takes 1/39.6 MΩ of it, so the switches must be at least 34 MΩ off. Each size trades against the on resistance that settling needs. A scratch run of a 192-fin PMOS (build/runs/reg/scratch/ron.sp, `--corner ss` on 1fa680d, under a CPU-second) gave:

| channel length | on, source at tap 0 (Ω) | off, source at tap 127 (MΩ) | off over on |
|---|---|---|---|
| 20 nm | 130 | 1.39 | 10,700 |
| 40 nm | 202 | 2.75 | 13,600 |
| 60 nm | 275 | 3.95 | 14,400 |
| 100 nm | 421 | 6.30 | 15,000 |

The bypass's share of the source resistance is 136 Ω at ss, so 34 MΩ off needs a ratio near 250,000, sixteen times what any length gives. The same switch is 880 MΩ off at tap 0, where its gate is 0.3 V above its source, so a gate 0.15 to 0.2 V above vdd would be enough. It must be held there for as long as a tap is held, which takes a charge pump and a clock. The ladder has neither (its ports are the select lines, the bypass line and vref), and attempt 7 shows that a boost without refresh does not last.

**ladder-vref-leakage.** R can come down to 16.5 MΩ only with C up to 3.25 pF for the noise, and the settling then needs larger switches. A larger bypass switch pushes more gate current into vref, and larger tap and group switches kick vref harder at the select edges, so the settling figure, already at −0.09 tap, is lost before the leakage figure is met (attempts 2 and 6).

## Attempts

Each attempt is one commit that changes ip/ladder.sp (or adds a bench), run with `PYTHONPATH=$PWD .venv/bin/python -m sim.deck DECK --corner C` on a checkout of that commit, and reverted by the next commit. "Switches doubled" means the tap and group switches at 384 PMOS and 192 NMOS fins with their drivers at 4 fins, and, where it says so, the bypass switch at 336 fins with its driver at 4 fins and its compensation at 10.5 fF. Errors are vref less the new tap in tap steps, worst of the four tap changes. The budgets are within 0.1 just before the bypass opens, 4 ns after it opens and 4 ns after the hold switch opens, and within 0.1 five time constants after.

| # | change | commit, deck, corner | CPU-s | figures | rows |
|---|---|---|---|---|---|
| 1 | bypass and hold switches at 60 nm, fins unchanged | ff66012, tb/ladder.sp, ss | 349.6 | tap 127: pole 16.2 kHz, −38.4 dB, 4.42 nV/√Hz at 1 MHz; tap 63 1.73 nV/√Hz; errors −0.17 before opening, +0.12 4 ns after, −0.02 after the hold; +0.23 at tap 1 after five time constants | top-tap-hot |
| 2 | filter 16.5 MΩ and 3.25 pF, tap and group switches doubled | c8e5400, tb/ladder.sp, ss | 320.2 | +0.114 at tap 1 after five time constants; errors −0.126 before opening, −0.065 after, −0.049 after the hold; tap 127: pole 31.5 kHz, −32.8 dB, 5.00 nV/√Hz | vref-leakage, filter-resistance, top-tap-hot |
| 3 | filter capacitor 4.6 pF, switches and bypass doubled | 4362b1e, tb/ladder.sp, tt | 370.8 | vreg noise at 100 kHz 8.18, 8.23, 9.25 nV/√Hz (taps 0, 63, 127); errors −0.117 before opening, +0.028 after, −0.022 after the hold | ldo-noise |
| 4 | filter resistor 132 MΩ | d85df8f, tb/ladder.sp, ss | 353.6 | vreg noise at 100 kHz 9.12, 19.2, 63.0 nV/√Hz; +0.58 at tap 1 after five time constants; pole at tap 0 0.57 kHz; errors within −0.08 | ldo-noise, vref-leakage |
| 5 | filter 1 MΩ and 13 pF, switches and bypass doubled | 4c052cd, tb/ladder.sp, tt | 366.1 | pole 12.2 kHz; −40.9 dB at tap 127; vref noise 1.57 nV/√Hz at 1 MHz; vreg noise at 100 kHz 15.8 to 16.0 nV/√Hz; errors −0.41 before opening, −0.26 after, −0.18 after the hold; within 0.003 after five time constants | filter-resistance, ldo-noise |
| 6 | filter 8.25 MΩ and 4.6 pF, switches and bypass doubled | 7603ba8, tb/ladder.sp, ss | 303.8 | +0.087 at tap 1 after five time constants; errors −0.226 before opening, −0.134 after, −0.054 after the hold; tap 127: pole 41.8 kHz, −30.3 dB, 4.84 nV/√Hz | vref-leakage, filter-resistance, top-tap-hot |
| 7 | bypass gate at tap 127 lifted above vdd by a 100 fF capacitor, held by a PMOS with its gate and body on the lifted node (tb/ladder_boost.sp) | a82b904, tb/ladder_boost.sp, ss | 0.1 (0.2 on a repeat) | lift +622 mV at 3 ns, +613 mV at 100 ns, +532 mV at 1 µs, +3 mV at 10 µs; off resistance above 8 GΩ while lifted, 1.49 MΩ at 10 µs; 150 to 230 pA between the switch and vref with no voltage across it while lifted | top-tap-hot |
| 8 | filter 132 MΩ and 4.6 pF, switches and bypass doubled | da6272a, tb/ladder.sp, tt | 377.4 | vreg noise at 100 kHz 4.75, 4.83, 6.38 nV/√Hz; +0.37 at tap 1 and −0.10 at tap 126 after five time constants; errors −0.103 before opening | ldo-noise, vref-leakage |
| 8 | the same | da6272a, tb/ladder.sp, ss | 354.5 | vreg noise at 100 kHz 6.02, 13.1, 43.6 nV/√Hz; +0.66 at tap 1 after five time constants; errors −0.206 before opening, −0.111 after, −0.041 after the hold | ldo-noise, vref-leakage |
| 9 | a 12-fin NMOS beside the bypass switch, gate on the bypass line, held off at vss | 76d4281, tb/ladder.sp, ss | 391.1 | after five time constants +0.069 at tap 1, −0.104 and −0.122 at taps 64 and 63, −0.055 at tap 126; errors within 0.09 before, at and after the opening | vref-leakage |
| 9 | the same | 76d4281, tb/ladder.sp, tt | 358.4 | after five time constants −0.116 at tap 1, −0.41 and −0.40 at taps 64 and 63, −0.75 at tap 126; errors within 0.04 before, at and after the opening | vref-leakage |

Why each failed:

1. The 60 nm channel cut the off conductance 2.8 times and raised the on resistance 2.1 times. The top tap improved but stayed over every budget, the settling before the opening went to −0.17 tap, and the opening itself moved vref +0.12 tap, over the project row bypass_release.
2. Halving R took the leakage to 0.114 tap, still over, and the settling to −0.126 tap even with the tap and group switches doubled.
3. Doubling C halved the filter's noise, as the formula says, but 8.2 nV/√Hz is twice the budget and the settling went to −0.117 tap at tt.
4. Four times R took the 100 kHz noise at tap 0 from 14.8 to 9.1 nV/√Hz at ss and held the settling, but the leakage grew to 0.58 tap. At taps 63 and 127 at ss the off switches shunt the resistor, so the noise there hardly moved.
5. At 1 MΩ the leakage vanished (within 0.003 tap), but 13 pF could not settle (−0.41 tap before the opening), the pole was 12.2 kHz at tt, and with C·√R unchanged so was the 100 kHz noise.
6. R at a quarter met the leakage at ss (0.087 tap) but lost the settling (−0.226 tap before the opening) and the opening itself (−0.134 tap, over bypass_release).
7. Without a clock to refresh it the lift was gone within 10 µs, against a filter time constant of 109 µs at ss and taps held for far longer. While lifted by 0.5 to 0.6 V, 150 to 230 pA flowed between the switch and vref with no voltage across it, from its gate, thirty times the leakage budget, so a lift must also be held near 0.15 to 0.2 V. A first bench with the node charged through a PMOS gated from vdd (2fa9faf, 301.2 CPU-s) lost the lift faster, from +369 mV at 3 ns to +71 mV at 100 ns, because that PMOS conducts once the node is above vdd, and a run of its first version (57ee120) stopped with 'Timestep too small' after 1 µs.
8. Four times C·√R brought the chain to 4.75 nV/√Hz at tt, where the LDO's own 2.72 leaves the filter 2.9. At ss it gave 6.02 at tap 0, and 13.1 and 43.6 at taps 63 and 127, where the off switches' own noise does not depend on R. The leakage went to 0.37 tap at tt and 0.66 at ss, and the settling to −0.103 tap at tt and −0.206 at ss, with the opening at −0.111.
9. The NMOS took the bottom tap inside the budget at ss (+0.069 tap) and left the settling as it was, but its gate current grows with vref while the excess it must cancel falls, so the middle taps went to −0.12 tap at ss. At tt, where the switches and the LDO push only 2 pA in at the bottom, the same device drew vref 0.12 tap low at the bottom, 0.41 in the middle and 0.75 at the top.

## Counts

| row | attempts recorded here | best figure |
|---|---|---|
| ldo-noise | 3, 4, 8 (5 also recorded) | 4.75 to 6.38 nV/√Hz at tt and 6.02 to 43.6 at ss (attempt 8), with leakage and settling lost |
| ladder-filter-resistance | 2, 5, 6 | none down to 1 MΩ keeps its settling: 8.25 MΩ and 4.6 pF settle to −0.226 tap at ss, 1 MΩ and 13 pF to −0.41 at tt |
| ladder-top-tap-hot | 1, 2, 6, 7 | tap 127 at ss: 16.2 kHz, −38.4 dB and 4.42 nV/√Hz (attempt 1), with settling lost |
| ladder-vref-leakage | 2, 4, 6, 9 | 0.069 tap at tap 1 at ss (attempt 9), with the middle taps at −0.12 and tt at −0.75; 0.087 (attempt 6) with settling lost; 0.114 (attempt 2) |

The earlier tries in the note on sizing the vref filter (1 MΩ and 25 pF, 12.5 MΩ and 2 pF) point the same way and are not counted here.
