# lovat-tile

lovat-tile is an integer-N all-digital PLL that clocks one core cluster at 3.0 to 4.0 GHz from a 250 MHz reference (N = 12 to 16). It is a pre-layout design on the ASAP7 LVT FinFET models, for 0.7 V ±5% and -40 to 125 °C, with its own supply regulator. A five-stage ring, fed by an LDO whose reference is a tap of a resistor ladder, is the oscillator. A two-bit band and the ladder tap set the coarse frequency, and a switched-capacitor bank sets the fine frequency. A flash TDC compares the divided clock with the reference, and the logic (SystemVerilog, on the reference clock) runs a duty-cycled FLL search and then a PI filter on the TDC.

```
ref_clk ─► ref buffer ─┬──────────────────────────────► tdc (40 steps) ─► tdc_q[39:0] ─┐
                       │                                  ▲ div_clk                      │
                       ├─► restart retiming ─► div (2/3, P=6, S) ◄── clk_dco             ▼
                       │                          │                       logic (SystemVerilog)
                       └─────────────── FD counter (div_clk) ◄──────────── FD, SAR, linear, PI,
  vdd ─ ladder ─ tap select ─ RC 10 kHz ◄── tap (binary, decoded) ◄───────── handover, sequencer
                    vref ─► ldo (5T OTA + PMOS pass) ─► vreg
                                              dco (5-stage ring, band, fine bank) ◄── band, fine
                                                 └─ level restore ─► clk_dco ─► buf ─► clk_out (100 fF)
```

## Status

Every analog block is a transistor subcircuit with its own bench, the logic is complete in SystemVerilog (loop core with its standby state, register block, reference watchdog) and goes through the kit's OpenROAD flow, and the real-number model closes the logic's loops for the cases that transistors can't reach. The datasheet is `doc/datasheet.md`. CI runs `signoff run signoff/lovat.toml`, which judges six benches and four planted faults:

| bench | what it runs | corners |
|---|---|---|
| `blocks` (`bench/blocks.py`, `doc/blocks.md`) | every analog block on transistors, the model's parameter file from those runs, the loop rows of the model fed by them, the loop at the LOOP register's reset Kp in every band that reaches 4.0 GHz with the norm that its gain step sets, the model from preset codes 0.1% off, supply ripple and the gain from vdd beyond vreg, the ladder's bypass release, the fine carry (tt and ss), spine duty and, at ss, the jitter estimate | tt, ss, ff |
| `loop` (`bench/loop.py`) | tuning on transistors, the settling run (behavioural oscillator and divider fitted to the tuning runs, the TDC on transistors, the logic co-simulated) and ten reference cycles with every analog block on transistors, side by side | tt, ss, ff |
| `mismatch` (`bench/mismatch.py`) | the TDC's zero with the divider's output stage over 20 fixed seeds of 10 mV threshold offsets | tt, ss, ff |
| `ramp` (`bench/ramp.py`, `doc/notes/model-ramp-measured.md`) | the model's ramp from -40 to 125 °C in 200 µs on block figures measured at -40, 25, 75 and 125 °C at the bench's supply, from the cold start and from a track start at every tap of the cold band that holds 4.0 GHz | tt, ss, ff at 0.665 and 0.735 V |
| `logic` (`model/logic_bench.py`, `model/README.md`) | `lovat_top`'s RTL around the block models, 60 cases, and the Icarus reset test | none |
| `flow` (`flow/run.py`, `doc/flow.md`) | `lovat_top` through the stock OpenROAD flow with detailed routing, timed at the kit's slow and fast Liberty corners, and the logic's power at tt from the loop's own switching in lock | none |

Every row that is not met, and every part of the specification not built yet, stands in `signoff/pending`, which CI prints.

Four `[[fault]]` entries plant a slip in a copy of the project and must make a row fail that passes without it (`doc/faults.md`): the TDC's reference stages at 3 fins (caught by `lock_offset`), the ladder's filter capacitor at a tenth of its value (caught by the jitter estimate at ss, a model row), a standby that loads the preset codes (caught by the logic bench) and div_clk declared on a misspelled port in the SDC (caught by the flow's constraint check, `flow_unconstrained`).

With every wire load doubled the margins move as `doc/wire-load.md` gives, and each block's shortest bench at the four crossings of the specification's ranges is in `doc/crossings.md`.

### The loop

The loop bench's own runs, `.venv/bin/python -m sim.loop --corner C` on commit c02ec2d, the three corners side by side (`doc/notes/loop-corners.md`). Each run sets Kp for its corner from the gains that the bench measured (7 x 2^0 / 16 at tt, 5 x 2^1 / 16 at ss, 5 x 2^0 / 16 at ff), not the LOOP register's reset Kp (3 x 2^1 / 16):

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lock time from a 60 ps phase error (ns) | 76.0 | 72.0 | 72.0 | at most 160 | settling run |
| largest phase error after 160 ns (ps) | 7.36 | 10.97 | 3.87 | at most 20 | settling run |
| divided periods that did not hold 16 DCO cycles | 0 of 10 | 0 of 10 | 0 of 10 | none | transistor run |
| corrections of the wrong sign | 0 of 4 judged | 0 of 4 judged | 0 of 4 judged | none | transistor run |
| largest phase error over the ten periods (ps) | 18.66 | 18.41 | 16.07 | at most 20 (project row) | transistor run |
| analog power over the last reference period (mW) | 6.700 | 7.458 | 10.841 | at most 32 at tt | transistor run |
| CPU seconds of the bench | 4,097 | 3,799 | 4,296 | 95 CPU-minutes a corner | |

The settling run closes the loop from the preset codes with a behavioural oscillator and divider fitted to the tuning runs, the TDC on transistors and the logic co-simulated, through the whole track start (HOLD, RESTART, CLOSING, the acquisition gear). The transistor run puts every analog block on transistors for ten reference cycles from 16 ps, after the logic's divider restart. `doc/lock_tt.png` is an older settling run at tt.

The whole loop on transistors for 250 ns at tt (`make full-loop` on commit a560994, which has the circuits of 737af62 and the RTL from before the repairs of R41 to R44, one run, 9,076.5 CPU-seconds and 2 hours 41 minutes, `doc/full-loop.md`) locked within 20 ps 60.0 ns from a 61.8 ps start, held 7.61 ps after 160 ns and counted 16 DCO cycles in all 62 periods. `doc/lock_full_tt.png` plots that run. Its sign reading, which takes each correction as the word against the run's start word, gave 7 wrong of 26 judged, where the integrator carried the word across its start word while the error was -9 to -28 ps; that miss stands in `signoff/pending`.

The loop bench also runs the real-number model on a parameter file made from its own runs (the tuned preset, the fine gain, the TDC run and two fine-step runs for the fine lag) with the codes, Kp and registers of each run, and compares the phase error edge by edge: the settling run from the same 60 ps, and the ten-cycle run from its own first error. The ten-cycle comparison takes the TDC's zero behind the divider's output stage, which the bench measures on the mismatch bench's nominal netlist, since that stage drives div_clk in the run (`doc/notes/loop-model-match.md`). In the clean-clone CI run of 89c7383 the largest difference was 8.82, 15.46 and 11.21% of the 60 ps step at tt, ss and ff against the settling run, and 6.11, 3.72 and 3.97% against the ten-cycle run, against 20%, the same as in the runs of 737af62 and 88feded.

### The logic

The loop core (`doc/logic.md`) searches the band, tap and fine word with the FD, or in a track start closes on the preset codes; both starts hold the ladder's bypass, restart the divider from a retimed reference edge and close the PI with the integrator frozen on saturated cycles. The PI starts in an acquisition gear (Kp x 2 and Ki x 8 for 64 cycles by reset) and then runs the tracking gains, and lock is asserted only once the slew and that gear are over; a handover gear with its own gains (Kp x 2 and Ki x 4, at most 1.86 dB of peaking) runs for the same time after every handover step, so a handover's preload error is pulled in about twice as fast (`doc/notes/logic-handover-gear.md`). The handover gear runs in lock, and its bandwidth stays open (`handover-gear-bandwidth`). The logic calibrates the coarse-to-fine ratio (reset 23 fine LSBs a tap, the ring's at tt) and the loop gain (a norm that would fall outside its range is held to the nearer bound) before lock, after an N change and after every re-entry, with the first tap step towards the middle of the integrator's range and a reading at a rail failing the calibration, tracks the ratio at every handover with separate up and down values, each step moving both, and refreshes them with an early step after 4,096 cycles of drift without one, and detects loss of lock (a second slip, the integrator at a rail, a long saturation, the FD outside its outer deadzone, a missing reference, an N change) with re-entry at the finest level that covers the drift; a handover's excursion does not drop lock. A saturated TDC word keeps the sign of the last in-range word and never counts as within the lock window. The FD takes each window's length and deadzones at its start, so a write to FD takes effect at the next window. Standby (CTRL bit 3, taken only in lock) keeps the band, tap, fine word, ratios and norm, stops the FD and the PI, and on wake-up re-enters at the finest level that covers the drift with a divider restart; it holds the codes and is not a power-down. `lovat_top` adds the APB register block and the missing-reference watchdog (`doc/registers.md`). Yosys (`read_slang` of `rtl/lovat_*.sv` but the co-simulation wrapper, `synth -top lovat_top`) gives 8,511 generic cells, 1,294 of them flops (5724f82); its layout is described below.

`bash tests/logic/run.sh` (`make unit`) lints the RTL with Verilator and runs 16 Icarus unit benches: 932 checks, 0 failures, 107.0 CPU-seconds beside the sign-off in the clean-clone CI run of 89c7383. The logic bench (`.venv/bin/python -m model.logic_bench`, 45.5 CPU-seconds in the same run, where another bench had built the model) passes all 60 of its cases: cold starts at 16 reference phases, restart landings across the measured spread, track starts at 16 phases, track starts with three handovers each way on the blocks bench's files at tt, ss and ff, N from 16 to 15 in either start, a missing reference at power-up with runts and an outage in lock, a ratio calibration that can't converge, a forced slip, refused register writes, a search against a divider that fails above 4.2 GHz, the temperature ramp on round values, which holds lock through every handover, the ramp on the ramp bench's files at ff and 0.665 V from a track start whose first steps down come late (10.35 ps, against 64.53 before the ratio refresh), standby across a 10 °C step, which relocks 1.348 µs after the wake-up at the PI alone (model, round values), FD writes of log2m inside a window in lock and in a re-entry's measurement, and ratio calibrations from a re-entry with the integrator near either end of the window on the ff file. In every case the model checks that lock is never high during the slew or the acquisition gear. The reset test gives 0 unknown output bits.

### Logic layout

`lovat_top` goes through the kit's stock OpenROAD flow on the LVT cells (`doc/flow.md`), and CI's `flow` bench runs the whole of it through detailed routing. In the clean-clone CI run of 89c7383 the bench routed 13,137 cells in 1,678 um2 at 53% utilisation with no violation after detailed routing. Its worst setup slack is 0.673 ns at the slow corner and 0.925 ns at the fast one, and its worst hold slack 0.042 ns and 0.018 ns, with the 5% derate, div_clk at 1,075 ps and every clock crossing declared. It took 2,533.8 CPU-seconds, 1,864.4 of them in detailed routing and 200.9 in the power step. The script checks the constraints right after synthesis and stops there if an endpoint is unconstrained or a clock sits on no port, so a lost clock costs only synthesis and the check (49.3 CPU-seconds on a patched copy of commit 4acd0e8). `doc/logic_layout.png` shows the routing layers of that CI run's layout (13,137 cells), drawn from the run's `build/flow-signoff` folder in the clean clone by the same script (`.venv/bin/python -m flow.run --out build/flow-signoff --report --png doc/logic_layout.png`, which also times it and takes its power again).

### Power

The specification's 32 mW at 4.0 GHz at tt holds the whole tile, analog and logic. The logic's own figure comes from the loop's switching in lock: the RTL loop around the block models on the blocks bench's tt file, locked at N = 16 after a track start, over four FD periods (5,120 reference cycles, each holding one FD window after 1,024 cycles of sleep), replayed on the routed netlist at gate level with every output equal to the RTL's, and read by OpenSTA with the typical Liberty and the routed parasitics (`doc/flow.md`, Logic power).

| part | mW at tt | run |
|---|---|---|
| analog supply, every block on transistors, last reference period of the ten-cycle run, at the loop bench's codes for 4.0 GHz (band 0, tap 46, fine word 56) | 6.700 | the loop bench in the clean-clone CI run of 89c7383 |
| logic, from its own activity in lock | 0.785 | the flow bench in the same run |
| total | 7.485 | the goal `total_power_mw` of the same run |

The same frequency in a higher band runs at a higher vreg and draws more: in the tuning deck at tt (the LDO and DCO with the spine buffer's first inverter and the prescaler's input as load) band 3, tap 116, fine word 40 drew 11.71 mW against 5.80 mW at band 0, tap 46, fine word 56 (`sim.tuning.tune_point` on d6ba8a7). A track start from such presets draws more than the table gives, though far within 32 mW.

Sign-off adds the two in every run as the goal `total_power_mw`, which must stay within 32 mW. Of the logic's 0.785 mW, 0.361 are the clock network and 0.383 the flops, because about 1,300 flops run at 250 MHz with no clock gating, so the logic misses the architecture's 0.5 mW allocation (the stretch row `logic_power`, pending as logic-power-budget). OpenSTA's vectorless estimate on the same layout, 35.0 mW at the slow corner and 53.5 mW at the fast one, puts its default activity on every input and clocks div_clk at its fastest. It says nothing about the loop's own activity and is printed only as a reference.

![Routed logic, layers M2 to M7](doc/logic_layout.png)

## Results

The figures below come from `.venv/bin/python -m sim.blocks --corner C --out build/blocks/C` on commit 50d111c, one run a corner (at ss with the model's landing kick of `doc/notes/model-restart-kick.md` and the noise deck's shunt of `doc/notes/budget-vreg-noise-op.md`); schematic, with the kit cells as described under Layout, and the loop rows from the model fed by those runs, with Kp chosen by the bench for each corner from its measured gains, not the LOOP register's reset value.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| highest frequency, band 0 at tap 127 (GHz) | 6.764 | 4.360 | 10.587 | at least 4.0 |
| lowest frequency, band 3 at tap 0 (GHz) | 1.420 | 1.075 | 2.229 | at most 3.0 |
| least overlap of adjacent taps near 3.0 and 4.0 GHz (% of the fine range) | 79.61 | 82.71 | 67.78 | at least 25 |
| bandwidth over N = 12 to 16 (MHz, model) | 7.04 to 7.19 | 7.00 to 7.21 | 7.03 to 7.19 | 4 to 14 |
| jitter-transfer peaking (dB, model) | 0.96 | 0.97 | 0.96 | at most 2.5 |
| added jitter for 2 mV on vdd (ps pp) | 2.79 | 9.22 | 4.09 | at most 25 |
| gain from vdd to frequency beyond vreg (GHz/V) | 0.025 | 0.034 | 0.044 | at most 0.1 (project row) |
| vref 4 ns after the bypass and its hold switch open, worst (tap steps) | 0.037 | 0.056 | 0.025 | at most 0.1 (project row) |
| fine carry 47/48 and 63/64 toggled, worst (fine LSB) | 0.049 | 0.073 | | at most 0.5 (project row) |
| model from presets 0.1% off: lock time / largest error after 160 ns (ns / ps) | 68.0 / 6.19 | 72.0 / 6.85 | 76.0 / 4.32 | at most 160 / 20 (project rows) |
| spine duty at 3.0 and 4.0 GHz (%) | 49.33 to 49.62 | 48.39 to 48.61 | 49.69 to 49.93 | 45 to 55 |
| jitter at 4.0 GHz, 10 kHz to 125 MHz (ps rms, estimate) | | 1.75 | | at most 5 |
| CPU seconds of the bench | 949.9 | 809.2 | 879.5 | |

The tuning curves at tt are in `doc/tuning_tt.png`, from an earlier DCO. The jitter is an estimate from simulated sensitivities and device noise (`doc/jitter-budget.md`, `doc/phase_noise_ss.png`): at ss the ring gives 0.39 ps, vreg 1.47, the TDC's quantisation 0.57 and the fine quantisation 0.40, and the divider's and TDC's own device noise, never simulated, is carried at 0.5 ps.

The mismatch bench (`signoff sim signoff/lovat.toml mismatch --corner C` at de22d47, `doc/notes/tdc-mismatch.md`) gave a worst TDC zero over 20 seeds of 6.25 ps at tt, 8.18 at ss and 5.00 at ff, against 20, for 271.6, 354.7 and 295.6 CPU-seconds. The kit flops' apertures move with their previous bit by 5.0 ps on the even taps and 1.75 ps on the odd ones at tt (`doc/notes/tdc-flop-hysteresis.md`).

The block benches give the figures below, each from `.venv/bin/python -m sim.deck tb/NAME.sp --corner C` (`make bench B=NAME CORNER=C`), at schematic level. The DCO rows come from `tb/dco.sp` on commit 530fa50 (`doc/notes/dco-design.md`); the other rows come from the runs named in their block notes and were not rerun with the reworked DCO, which is the LDO bench's load.

| block | figure | tt | ss | ff | budget |
|---|---|---|---|---|---|
| dco | band 0 top / bottom tap, F = 64 (GHz) | 6.672 / 2.409 | 4.317 / 1.842 | 10.38 / 3.581 | at least 4.0 at ss |
| dco | band 3 top / bottom tap, F = 64 (GHz) | 4.135 / 1.418 | 2.572 / 1.052 | 6.793 / 2.223 | at most 3.0 at ff |
| dco | ring power at 4.0 GHz (mW) | 3.12 | 4.58 | 2.36 | about 3 at tt |
| dco | mean fine step (% of f) | 0.037 | 0.034 | 0.042 | at most 0.05 |
| dco | fine range (coarse steps) | 5.40 | 8.92 | 3.74 | at least 1.33 |
| dco | frequency 2 to 4 ns against 10 to 14 ns after en (%) | +0.000 | +0.000 | +0.000 | within 0.1 |
| dco | clk_dco duty at 4.0 GHz (%) | 49.6 | 49.3 | 49.6 | near 50 |
| ldo | input-pair gm, taps 0 / 64 / 127 (mS) | 11.4 / 12.4 / 12.5 | 7.23 / 8.13 / 8.35 | 17.5 / 18.7 / 18.7 | at least 7 |
| ldo | vdd rejection at 1 / 2.5 / 10 MHz, worst tap (dB) | 64.8 / 60.2 / 48.3 | 42.8 / 42.7 / 41.0 | 63.0 / 60.8 / 51.8 | at least 38 |
| ldo | phase margin, worst tap (°) | 63.2 | 73.0 | 56.8 | at least 45 |
| ldo | vreg at tap 127, ring running (mV) | 571.5 | 543.5 | 600.1 | at most 545 at ss |
| ldo | vreg noise at 100 kHz, LDO alone (nV/√Hz) | 2.91 | 3.89 | 2.20 | at most 4 |
| ladder | tap 0 / tap 127 (fraction of vdd) | 0.53950 / 0.82032 | 0.53987 / 0.82041 | 0.53942 / 0.82044 | 0.54 to 0.82 |
| ladder | worst error 4 ns after the bypass opens and 4 ns after its hold switch opens (tap steps, `tb/ladder.sp`) | 0.037 | 0.056 | 0.025 | within 0.1 |
| tdc | step / widest code (ps) | 5.28 / 5.69 | 7.24 / 7.28 | 4.01 / 4.67 | at most 8 at ss |
| tdc | range early / late (ps) | 103.2 / 108.0 | 142.0 / 147.6 | 78.6 / 82.0 | at least 75 at ff |
| tdc | zero (ps) | -2.2 | 1.7 | -0.6 | within 10 |
| div | count, N = 12 to 16 at 4 GHz | 12 to 16 | 12 to 16 | 12 to 16 | exact |
| div | highest counting frequency (GHz) | 11.15 | 7.9 | 14.4 | 1.2 times the top code |
| div | duty at N = 16 (%) | 43.4 | 43.2 | 43.6 | near 50 |
| buf | duty at the 100 fF spine (%) | 50.22 | 50.11 | 50.23 | 45 to 55 |

The LDO figures come from `tb/ldo.sp` with the DCO itself as the load, the TDC's widest code from `tb/tdc_sweep.sp`, and the divider's speed from `tb/div_speed.sp`. The misses (the ladder at its top taps hot and its leakage at the bottom taps hot, the vreg noise through the ladder, the divider's duty at N = 16, the TDC's step with doubled wire loads) are described in the block notes in `doc/notes/` and listed in `signoff/pending`.

## Run time

The budget is 85 minutes and 430 CPU-minutes on eight cores, the loop bench at most 95 CPU-minutes a corner, and the blocks and mismatch benches at most 25 together. On a two-core machine the loop bench's three corners alone would take about 105 minutes, so this budget holds on eight cores only.

The clean-clone CI run of commit 89c7383 (`.ci/run` with an empty HOME on an eight-core machine, timed by `/usr/bin/time`, with nothing else running) took 59 minutes 30 seconds and 397.4 CPU-minutes (23,626.4 s user and 218.4 s system) and ended in SIGNOFF PASS, so it fits both budgets. Its spec check took 3,345 seconds with the whole flow among its benches, and the faults check 194 seconds after it; the unit tests (403 Python tests and 932 checks of the logic benches) ran beside the sign-off. Each bench printed its own `cpu_s`:

| bench | tt | ss | ff |
|---|---|---|---|
| `loop` | 4,187.6 | 4,294.1 | 4,351.9 |
| of which tuning / settling / ten-cycle run | 693.2 / 1,437.0 / 2,052.4 | 869.7 / 1,470.9 / 1,939.4 | 716.2 / 1,437.0 / 2,197.4 |
| `blocks` | 835.8 | 876.8 | 787.2 |
| `mismatch` | 213.4 | 243.8 | 241.7 |
| `ramp` at 0.665 / 0.735 V | 607.8 / 639.2 | 591.9 / 613.3 | 651.1 / 601.2 |
| `logic` (no corner) | 45.5 | | |
| `flow` (no corner), the whole flow and the power step | 2,533.8 | | |

The loop bench stays within its 95 CPU-minutes a corner and the blocks and mismatch benches within their 25 together. The ramp bench now measures a fourth temperature and runs five more model ramps from track starts, about 190 CPU-seconds a run more than in the run of 737af62, and the blocks bench measures every band at 4.0 GHz for the reset rows. Of the flow's 2,533.8 CPU-seconds, detailed routing took 1,864.4 and the power step 200.9. signoff starts the flow after the runs that the locked rows need, and in this run it ran from 19 to 43 minutes into CI, beside the loop benches, so it did not lengthen the wall time (`doc/flow.md`, Run time). The model is built once for all the benches of a run (`model.run.shared_build`), and the logic bench's figure leaves out the build that another bench made.

## Release run

`signoff run signoff/lovat.toml --release` on commit d907183 (outside CI, 1 hour 32 minutes of wall time and 378 CPU-minutes on the shared machine) ended in SIGNOFF FAIL: LOCK PASS, faults 4 of 4 caught (542 seconds), and the spec check passed 32 of its 34 items. The two that failed are `flow_routing`, which CI's flow bench leaves without a figure because it stops after global routing (the whole flow gave 0 violations, `doc/flow.md`), and the pending row of `model_match`, under which nothing failed any more (13.51%, 19.84% and 9.58% at tt, ss and ff), so the row has left the list. The stretch row `handover_step` missed at 0.665 V (0.1699% at tt and 0.17% at ff). A release needs an empty pending list, so the verdict is not a pass while `signoff/pending` holds rows. No release run was made after it, and the datasheet's figures table comes from the clean-clone CI run of 89c7383.

## Using it

The project needs ngspice 45, Verilator, Yosys, Icarus Verilog and the ASAP7 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges what the project builds. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make lock` (`CORNER=ss`) | builds the co-simulation library and runs the closed-loop bench at one corner, tt by default: the tuning points on transistors, the TDC bench for Kp, then the settling run and the ten-cycle transistor run side by side, 41 to 49 minutes and 63 to 72 CPU-minutes with the three corners side by side; sign-off runs it at tt, ss and ff |
| `make full-loop` | the whole loop on transistors for 250 ns at tt from a 60 ps phase error, about 2 to 3.3 CPU-hours; not in CI (`doc/full-loop.md`) |
| `make blocks` | the sign-off blocks bench at one corner, 13.5 to 16 CPU-minutes |
| `.venv/bin/python -m bench.mismatch --corner tt` | the mismatch bench at one corner, 4.5 to 6 CPU-minutes |
| `.venv/bin/python -m model.logic_bench` | the logic's self-checking bench around the model, about two minutes |
| `.venv/bin/python -m model.run --params FILE --out DIR` | the model's 60 ps phase step from lock at N = 16, from a parameter file that `bench.blocks` writes |
| `.venv/bin/python -m bench.ramp --corner tt --vdd 0.665` | the model's temperature ramp on block figures that it measures at -40, 25 and 125 °C, about 7 CPU-minutes; `--params F1 --params F2 --params F3` takes files instead (`doc/notes/model-ramp-measured.md`) |
| `.venv/bin/python -m model.budget --corner ss` | the jitter estimate at one corner, with its own tuning runs and TDC bench, about 6 CPU-minutes |
| `bash tests/logic/run.sh` | lints the RTL and runs the logic's unit benches in Icarus |
| `bash tests/logic/reset.sh` | the reset test of `lovat_top`, which prints reset_x_bits |
| `make test` | runs the project's own tests beside `signoff run signoff/lovat.toml` (their output in build/unit.log, printed at the end), and prints the open items |
| `make bench B=dco CORNER=ss` | one block bench at one corner |
| `.venv/bin/python -m bench.gain_step --crossing fast-hot` | the loop gain at 4.0 GHz in every band at one point (`--corner C`, `--vdd V`, `--temp T` or `--crossing NAME`) on transistors, and the norm that the gain step reads at the reset Kp, 2.4 to 5.5 CPU-minutes (`doc/notes/logic-cal-norm-range.md`) |
| `.venv/bin/python -m bench.opscan` | each deck's operating points alone at every point that a bench runs it at, and how ngspice found each one, about 45 CPU-minutes (`doc/notes/op-fallback.md`) |
| `.venv/bin/python -m sim.deck tb/NAME.sp --crossing slow-cold` | one block bench at a crossing of the specification's ranges (slow-cold, fast-hot, slow-fast-rc, fast-slow-rc; `doc/crossings.md`) |
| `make wireload` | the whole sign-off with every wire load doubled, outside CI (`doc/wire-load.md`) |
| `make flow` | the logic through the whole OpenROAD flow with detailed routing, timed on the extracted layout, the logic's power at tt and `doc/logic_layout.png`, about 41 CPU-minutes; CI's `flow` bench runs the same without the picture (`doc/flow.md`) |

`bash .ci/run` does all the set-up on a fresh machine (a Python venv with the pinned packages in `requirements.txt`) and then `make test`.

## Layout

| folder | contents |
|---|---|
| ip/ | one hand-written subcircuit a block, with `wire.spice` (0.15 fF on every local net) and `wire_double.spice` |
| build/kit/ | the kit's cells with only the capacitance of their extracted wiring, written by `make kit` from the kit's SPICE netlist and given to signoff through each kit cell's `netlist` key (`doc/notes/loop-run-cost.md`); not committed |
| tb/ | ngspice benches, one a block, and the loop decks |
| rtl/ | the loop core, the APB register block, the reference watchdog and the top `lovat_top`, and the d_cosim wrapper with `build_cosim.sh` |
| model/ | real-number models of the blocks around the logic's RTL, their runner, the logic bench, the model's temperature ramp, the loop's Kp choice and linear response, the comparison with the loop bench's runs and the jitter budget (`model/README.md`) |
| flow/ | the logic's OpenROAD flow: the design configuration, the SDC, the script that runs the flow and times the result, and the benches and flop models of its power step |
| bench/ | the benches that drive the runner and the model: blocks, closed loop, mismatch and ramp for sign-off, and the handover, carry, ripple and divider-sweep benches and the lock plot |
| sim/ | the bench runner and its one-deck command (`sim.deck`), the edge measurements, the tuning runs, the model's parameter file, the logic's co-simulation block and the document tables |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design notes, the design review, the logic and register documents, the blocks bench and jitter budget, and the plots |
| tests/ | tests of the measurement code and the logic's unit benches |

The Python packages are layered: bench/ may import model/ and sim/, model/ may import sim/, and sim/ imports neither. `tests/test_layers.py` fails on any import against that order, at the top of a module or inside a function.
