# Loop presets: the search on transistors and the loop deck's loading

## The search

`sim/tuning.py` finds the band, tap and fine word for a target the way the logic's search does (`rtl/lovat_search.sv`), with each FD reading replaced by a transistor run of the regulator and DCO (`tb/loop_tune.sp`, 50 steps a DCO cycle, two runs at a time):

1. SAR on the band with the tap and fine word at 64. A band bit is kept while the ring is too fast.
2. SAR on the tap, fine word at 64. A tap bit is dropped while the ring is too fast.
3. Single tap steps until the frequency crosses the target, keeping the nearer of the two taps.
4. The fine word. The gain over words 40 and 88 gives a first estimate, the gain over 8 words either side of it gives the word, and runs at the word itself correct it by up to two steps. If the word lies outside the register block's reset inner window (32 to 95), the tap moves by one and the fine search runs again, at most twice, as the logic does.

A target that no code reaches fails, and so does a fine word that raises the frequency. Every run is kept, so no code is run twice. At tt, N = 16 took 15 runs.

For the loop's presets (`tune(..., loaded=True)`, which the loop bench uses) the whole search runs on the tuning deck, and the preset deck (`tb/loop_preset.sp`, which loads the ring as the closed-loop decks do) is then read once, by the late run of the next note at the word that the search found. That run reads the preset deck over its early window as well as after the hold switch opens, and the word moves from the late reading by the gain. The preset deck ran one to eight fine LSBs faster than the tuning deck at the same word on f66a50e (tt, ff and ss), so where the late reading asks for a move of more than three LSBs, one more preset-deck run checks the word that the early reading points to, and the word moves from there. Each preset-deck run costs as much as some 35 tuning runs, and before this change the search made two or three of them before the late run.

## The preset deck

`tb/loop_preset.sp` has the ladder with a kit buffer (HB1xp67, as in the loop deck) on each of its 128 select lines, the LDO, the DCO with the divider's prescaler input and the spine buffer with its 100 fF as its load, the FD's flop and a kit inverter on div_clk, and the control lines behind kit buffers. It starts as `tb/loop_transistor.sp` does: the supplies come up from 0 V in 50 ps with the ring held, and vref and the fine gates start at their working levels (`start_levels`). The ring is released at 1 ns, the bypass opens at 6 ns, and the frequency is read from 7 to 9.5 ns. It runs at the closed-loop decks' 2 ps largest step, for the reason in the next section. A run costs about 110 to 160 CPU-seconds at tt, against about 10 for a tuning run, so the search makes two or three of them.

## What moves the ring between the decks

The ten-cycle run at tt in `doc/notes/loop-transistor-phase.md` ran near 4.004 GHz at the word that the tuning runs gave for 4.000 GHz. We took each difference between the tuning deck and the loop deck in turn, at the tt preset below (band 0, tap 46, word 59), with `.venv/bin/python -m sim.tuning --corner tt --loading 0 46 59` on commit b351f8b (668.4 CPU-seconds for its seven runs). The tuning deck gave 4.001155 GHz over its own window, and each row moves the frequency from the row above, over 7 to 9.5 ns:

| change from the row above | frequency (GHz) | change (ppm) |
|---|---|---|
| tuning deck, read over 7 to 9.5 ns in place of 2 to 6 ns | 4.001111 | -11 |
| tuning deck at a 2 ps largest step in place of 4.7 ps | 4.005069 | +989 |
| preset deck with vref from a source at the tuning deck's nominal level: the loop's ring load and drivers, the start from 0 V | 4.004857 | -53 |
| the source at the level of the ladder's string, 0.14 mV lower | 4.001952 | -726 |
| the ladder itself, its bypass opened at 6 ns (the preset deck as it is) | 4.000381 | -393 |

Two more runs changed one part of the preset deck each. The INVx2 and 3 fF stand-in of `tb/regulator.spice` in place of the divider and spine buffer gave 4.000401 GHz (-5 ppm against the preset deck), and a BUFx2 in place of the HB1xp67 on every select line gave 4.000407 GHz (+7 ppm). With the bypass still closed, over 4.5 to 6 ns, the preset deck ran 482 ppm faster than after it opened. Over the same window the deck with the string-level source ran 96 ppm slower than later, so the ring has not quite settled there, and the ladder's vref, still settling through the bypass, sits about 0.02 tap high.

Most of it is the integration step, not the loading. With trap integration the ring's frequency comes out lower at a larger step, as the square of the step. At band 0, tap 46 and word 55, one-off runs of the tuning deck (`regulator_run` at four largest steps, at tt, not kept) gave:

| largest step (ps) | frequency (GHz) | against 0.5 ps (ppm) | time points | CPU-s |
|---|---|---|---|---|
| 4.74 (50 steps a cycle) | 4.004927 | -1,282 | 1,289 | 8.9 |
| 2 | 4.009144 | -230 | 3,015 | 14.7 |
| 1 | 4.009856 | -53 | 6,014 | 26.7 |
| 0.5 | 4.010067 | 0 | 12,013 | 55.6 |

The tuning runs read the ring 0.1% slower than the closed-loop decks, which run at 2 ps because of the TDC's flops, so a word tuned for 4.000 GHz runs near 4.004 GHz in the loop. The preset deck therefore runs at 2 ps. The loop then sits on the same numerical frequency as its presets, which is about 0.02% below the converged one.

The second part is vref. The tuning deck holds vref with a source at the nominal tap level (0.54 + 0.28 k/127 of vdd), while the ladder's string gives 0.5394 + 0.2811 k/127, so the two differ by up to 0.42 mV at tap 0 and by 0.14 mV (2.9 MHz) at tap 46. At tap 70 they agree within 3 µV, so the older presets at band 1, tap 70 saw the step alone, about 4 MHz. The third part is the step that the bypass leaves on vref when it opens, -393 ppm here. The ring's own load and the select lines' buffers move it by less than 10 ppm.

In the ten-cycle run of `.venv/bin/python -m sim.loop --corner tt` on commit 4a7c159, at this preset, the ring ran within about 0.01% of 4.000 GHz from the bypass's opening at 8.7 ns until the loop's corrections moved it, while the earlier runs drifted by 4 ps a period.

## Presets at N = 12 and 16

The presets for N = 12 and 16 at each corner, from `.venv/bin/python -m sim.tuning --corner C --ndiv 12 16 --loaded` on commit b351f8b, one run a corner with other benches sharing the machine. The frequency is the preset deck's at the word, and the gain is the tuning deck's over 8 words either side of the first estimate.

| corner | N | band | tap | fine word | frequency (GHz) | off target (fine LSB) | fine gain (MHz a LSB) | runs | CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 2 | 56 | 47 | 3.00003 | +0.07 | -0.513 | 14 | 435.0 |
| tt | 16 | 0 | 46 | 59 | 4.00038 | +0.38 | -1.008 | 15 | 390.3 |
| ss | 12 | 0 | 59 | 54 | 2.99992 | -0.16 | -0.506 | 15 | 375.7 |
| ss | 16 | 0 | 111 | 84 | 3.99996 | -0.07 | -0.613 | 15 | 441.8 |
| ff | 12 | 3 | 24 | 93 | 3.00026 | +0.34 | -0.749 | 14 | 461.0 |
| ff | 16 | 3 | 49 | 92 | 3.99996 | -0.04 | -0.943 | 15 | 677.8 |

Every preset lies inside the inner window, and none needed a tap move. The first preset run landed 1 to 4 fine LSBs from the final word, and 7 at ss and 11 at ff for N = 16, where the ff search took a third preset run. The earlier presets at ss and ff (`loop-corners.md`) were band 0, tap 111, word 78 and band 3, tap 48, word 36, from three tuning points and the tuning deck alone.

## What failed

- The dc operating point of the first preset deck failed in one of the first comparison runs (band 1, tap 70, word 46 at tt, vref from a source), and so did its transient operating point (`optran`, 'Timestep too small' at en). The deck now powers up from 0 V like the loop deck.
- With a 0.5 ns supply ramp the closed bypass dragged vref down with the rising tap, from its start level to 454 mV at tap 70, and it then settled with a time constant near 1 ns. With a 10 ps ramp it was kicked 3 mV up instead, and one code (band 0, tap 46, word 60 at tt) stopped with 'Timestep too small' at 5 ps in a kit buffer. A 50 ps ramp ran at that code and at every code of the searches, and kicks vref by about 3 mV, which leaves it about 0.02 tap high at 5 ns.
- The first preset deck opened the bypass at 2 ns, before vref had settled, and the filter held it 0.35 mV high, 0.16% in frequency. The bypass now opens at 6 ns.
- From 0 V the fine gates behind their 0.84 ns RC took about 8 ns to come within 1 mV of their levels, and the ring ran about 0.3% fast 1 to 2 ns after its release. They now start at their levels.
- One BUFx2 shared by the 127 low select lines moved the frequency after the bypass opened by about 200 ppm against a BUFx2 each, through the bypass's switching, so each line has its own buffer as behind the logic.

On the reworked DCO (gate drivers on vreg, `dco-supply-direct-path.md`), `.venv/bin/python -m sim.tuning --corner C --ndiv 12 16 --loaded` on commit 9635c76, one corner after another while the loop bench ran at the three corners beside it:

| corner | N | band | tap | fine word | frequency (GHz) | off target (fine LSB) | fine gain (MHz a LSB) | runs | CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 2 | 54 | 78 | 3.00045 | +0.49 | -0.918 | 14 | 317.9 |
| tt | 16 | 0 | 46 | 57 | 4.00046 | +0.32 | -1.435 | 15 | 463.3 |
| ss | 12 | 0 | 58 | 67 | 2.99989 | -0.12 | -0.854 | 15 | 299.9 |
| ss | 16 | 0 | 109 | 78 | 4.00007 | +0.05 | -1.339 | 15 | 333.7 |
| ff | 12 | 3 | 21 | 82 | 2.99982 | -0.20 | -0.918 | 14 | 357.8 |
| ff | 16 | 3 | 46 | 58 | 4.00064 | +0.45 | -1.420 | 15 | 513.5 |

Every search found a word inside the inner window. These presets were read 1 to 3.5 ns after the bypass opened, before the ladder's hold switch opens; the loop bench's presets are now read after it (`loop-preset-hold-switch.md`), which these runs do not include.
