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

Every analog block is a transistor subcircuit with its own bench, and the loop's logic runs in ngspice through d_cosim and Verilator. The loop bench (`sim/loop.py`, the sign-off bench `loop`) tunes the oscillator on its transistors at the corner, takes Kp from the TDC bench, and then makes the specification's two runs in place of the whole transistor loop: the settling run (behavioural oscillator and divider fitted to the tuning runs, the TDC on transistors, the logic co-simulated) and ten reference cycles with every analog block on transistors, started in lock. Both run at tt only for now, because the settling run alone costs about 40 CPU-minutes a corner (`doc/notes/loop-run-cost.md`); ss and ff stand in `signoff/pending` with every other open item, which CI prints.

### The loop at tt

| figure | value | limit | run |
|---|---|---|---|
| lock time from a 60 ps phase error (ns) | 36.0 | at most 160 | settling run, A |
| largest phase error after 160 ns (ps) | 6.7 | at most 20 | settling run, A |
| divided periods that did not hold 16 DCO cycles | 0 of 10 | none | transistor run, B |
| corrections of the wrong sign | 0 of 4 judged | none | transistor run, B |
| analog power over the last reference period (mW) | 8.342 | at most 32 | transistor run, B |

- Run A: `.venv/bin/python -m sim.loop --corner tt --only settle`, made with the co-simulation library of this tree. It tuned the oscillator to band 1, tap 70 and fine word 46 with -0.796 MHz a fine LSB, read a 5.28 ps TDC step and set Kp to 3 x 2^2 / 16. The settling run (behavioural oscillator and divider fitted to the tuning runs, the TDC on transistors, the logic co-simulated) started 60.1 ps late at the TDC pins, stayed within 20 ps from 36.0 ns on, and its largest error after 160 ns was 6.7 ps, for 3,050 CPU-seconds (169.5 ns, 18.0 CPU-seconds and 505 time points a simulated ns). The earlier runs with the library built before the reset fix gave the same three figures (`doc/lock_tt.png` is from one of them, made by `.venv/bin/python -m sim.plot build/loop/tt/settle doc/lock_tt.png tt`).
- Run B: `.venv/bin/python -m sim.loop --corner tt --only transistor`, every analog block on transistors and the logic co-simulated. It started with the divided edge 12.9 ps after the reference edge, inside the 20 ps lock window, and the errors then ran to -32.6 ps over ten periods, because the ring ran about 4 MHz (five fine LSBs) above the tuning runs' figure for the preset word and the PI's integrator had not caught up (`doc/notes/loop-transistor-phase.md`). It cost 2,853 CPU-seconds for 60.8 ns (46.9 a simulated ns).

The sign-off run in CI makes both runs again and judges its own figures; these tables give the runs named above. The whole loop on transistors for 250 ns (`make full-loop`, one run, `doc/full-loop.md`, `doc/lock_full_tt.png`) counted right and corrected with the right sign in every period but stayed within 20 ps only from 212 ns, with 24.6 ps after 160 ns, because the ring runs about 4 MHz above the tuning runs' figure for the preset word; that miss is in `signoff/pending`.

## Results

The sign-off bench `blocks` runs the LDO and the DCO on transistors at each corner, with vref at the ladder tap's dc level and the fine word at mid-range, and takes each frequency from 2 to 6 ns after the ring's enable rises. The overlap is taken at two pairs of adjacent taps, the ones nearest 3.0 GHz and 4.0 GHz. The figures below come from `.venv/bin/python -m sim.blocks --corner C` (schematic, kit cells as described under Layout), one run a corner.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| highest frequency, band 0 at tap 127 (GHz) | 6.768 | 4.315 | 10.70 | at least 4.0 |
| lowest frequency, band 3 at tap 0 (GHz) | 1.361 | 1.032 | 2.126 | at most 3.0 |
| least overlap of adjacent taps near 3.0 and 4.0 GHz (% of the fine range) | 66.84 | 69.86 | 57.17 | at least 25 |
| CPU seconds of the bench | 183.0 | 153.4 | 264.0 | |

The CPU seconds were taken before the tuning deck stopped running its analyses twice (`doc/notes/sim-batch-rerun.md`).

The block benches give the figures below, each from `.venv/bin/python -m sim.deck tb/NAME.sp --corner C` (`make bench B=NAME CORNER=C`), at schematic level.

| block | figure | tt | ss | ff | budget |
|---|---|---|---|---|---|
| dco | band 0 top / bottom tap, F = 64 (GHz) | 6.681 / 2.417 | 4.274 / 1.831 | 10.51 / 3.630 | at least 4.0 at ss |
| dco | band 3 top / bottom tap, F = 64 (GHz) | 4.336 / 1.366 | 2.674 / 1.011 | 7.159 / 2.133 | at most 3.0 at ff |
| dco | ring power at 4.0 GHz (mW) | 3.07 | 4.60 | 2.29 | about 3 at tt |
| dco | mean fine step (% of f) | 0.025 | 0.015 | 0.040 | at most 0.05 |
| dco | fine range (coarse steps) | 3.71 | 4.08 | 3.57 | at least 1.33 |
| dco | frequency 2 to 4 ns against 10 to 14 ns after en (%) | +0.004 | +0.011 | +0.001 | within 0.1 |
| dco | clk_dco duty at 4.0 GHz (%) | 49.6 | 49.2 | 49.6 | near 50 |
| ldo | input-pair gm, taps 0 / 64 / 127 (mS) | 11.4 / 12.4 / 12.5 | 7.23 / 8.13 / 8.35 | 17.5 / 18.7 / 18.7 | at least 7 |
| ldo | vdd rejection at 1 / 2.5 / 10 MHz, worst tap (dB) | 64.8 / 60.2 / 48.3 | 42.8 / 42.7 / 41.0 | 63.0 / 60.8 / 51.8 | at least 38 |
| ldo | phase margin, worst tap (°) | 63.2 | 73.0 | 56.8 | at least 45 |
| ldo | vreg at tap 127, ring running (mV) | 571.5 | 543.5 | 600.1 | at most 545 at ss |
| ldo | vreg noise at 100 kHz, LDO alone (nV/√Hz) | 2.91 | 3.89 | 2.20 | at most 4 |
| ladder | tap 0 / tap 127 (fraction of vdd) | 0.53951 / 0.82038 | 0.53998 / 0.82015 | 0.53942 / 0.82043 | 0.54 to 0.82 |
| ladder | worst error 4 ns after the bypass opens (tap steps) | -0.08 | -0.33 | +0.40 | within 0.1 |
| tdc | step / widest code (ps) | 5.28 / 5.69 | 7.24 / 7.28 | 4.01 / 4.67 | at most 8 at ss |
| tdc | range early / late (ps) | 103.2 / 108.0 | 142.0 / 147.6 | 78.6 / 82.0 | at least 75 at ff |
| tdc | zero (ps) | -2.2 | 1.7 | -0.6 | within 10 |
| div | count, N = 12 to 16 at 4 GHz | 12 to 16 | 12 to 16 | 12 to 16 | exact |
| div | highest counting frequency (GHz) | 11.15 | 7.9 | 14.4 | 1.2 times the top code |
| div | duty at N = 16 (%) | 43.4 | 43.2 | 43.6 | near 50 |
| buf | duty at the 100 fF spine (%) | 50.22 | 50.11 | 50.23 | 45 to 55 |

The LDO figures come from `tb/ldo.sp` with the DCO itself as the load, the TDC's widest code from `tb/tdc_sweep.sp`, and the divider's speed from `tb/div_speed.sp`. The misses (the ladder at its top taps hot and after the bypass opens, the vreg noise through the ladder, the divider's duty at N = 16, the TDC's step with doubled wire loads) are described in the block notes in `doc/notes/` and listed in `signoff/pending`.

## Run time

`bash .ci/run` on a clean clone of commit 14f6993 with an empty HOME, on this machine's eight cores, took 45 minutes 50 seconds of wall time and 92 CPU-minutes (`/usr/bin/time`), with the verdict SIGNOFF OPEN; the 250 ns transistor run of `make full-loop` shared the machine with it. The loop bench at tt sets the wall time: tuning and the TDC bench take about five minutes, then the settling run (2,345 CPU-seconds in that run) and the ten-cycle transistor run (2,557 CPU-seconds for 60.8 ns, 42.0 a simulated ns) go side by side; the bench's own `cpu_s` was 5,238.6. On two cores the same work needs about an hour.

## Using it

The project needs ngspice 45, Verilator, Yosys, Icarus Verilog and the ASAP7 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges what the project builds. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make lock` | builds the co-simulation library and runs the closed-loop bench at tt: the tuning points on transistors, the TDC bench for Kp, then the settling run and the ten-cycle transistor run side by side, about an hour |
| `make full-loop` | the whole loop on transistors for 250 ns at tt from a 60 ps phase error, about 3.3 CPU-hours; not in CI. Its one run missed the lock time and error (`doc/full-loop.md`) |
| `make blocks` | the sign-off blocks bench at one corner |
| `make test` | runs the project's own tests, then `signoff run signoff/lovat.toml`, and prints the open items |
| `make bench B=dco CORNER=ss` | one block bench at one corner |

`bash .ci/run` does all the set-up on a fresh machine (a Python venv with the pinned packages in `requirements.txt`) and then `make test`.

## Layout

| folder | contents |
|---|---|
| ip/ | one hand-written subcircuit a block, with `wire.spice` (0.15 fF on every local net) and `wire_double.spice` |
| build/kit/ | the kit's cells with only the capacitance of their extracted wiring, written by `make kit` from the kit's SPICE netlist and given to signoff through each kit cell's `netlist` key (`doc/notes/loop-run-cost.md`); not committed |
| tb/ | ngspice benches, one a block, and the loop decks |
| rtl/ | the logic and the d_cosim wrapper, with `build_cosim.sh` |
| sim/ | the bench runner, the edge measurements and the closed-loop bench |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design notes, the design review and the co-simulation interface |
| tests/ | tests of the measurement code and the logic's unit benches |
