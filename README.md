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

Every analog block exists as a first-cut transistor subcircuit with its own bench, and the loop's logic runs in ngspice through d_cosim and Verilator. The closed loop has not yet locked in a simulation, so no lock figure is given here. The loop bench's settling run at tt, with its codes and gain from transistor runs at the corner, took the phase error from 60.1 ps to 30.2 ps over its first eight reference edges before ngspice stopped at 33 ns (`doc/notes/loop-simulation-time.md`). The settling run (behavioural oscillator and divider, the TDC on transistors, the logic co-simulated) is built, but with the logic it runs at about half a minute of CPU per simulated nanosecond at tt, and it must reach past 160 ns. The whole transistor deck has no DC operating point yet. Both are described in `doc/notes/loop-simulation-time.md` and stand in `signoff/pending`, which CI prints with every other open item.

## Results

The sign-off bench `blocks` runs the LDO and the DCO on transistors at each corner, with vref at the ladder tap's dc level and the fine word at mid-range, and takes the frequency from 10 to 14 ns after the start. The overlap is taken at two pairs of adjacent taps, the ones nearest 3.0 GHz and 4.0 GHz, and not at every pair in between or across a band change. The figures below come from `.venv/bin/python -m sim.blocks --corner C` (schematic), one run a corner.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| highest frequency, band 0 at tap 127 (GHz) | 7.015 | 4.559 | 11.166 | at least 4.0 |
| lowest frequency, band 3 at tap 0 (GHz) | 1.415 | 1.067 | 2.222 | at most 3.0 |
| least overlap of adjacent taps near 3.0 and 4.0 GHz (% of the fine range) | 67.0 | 66.8 | 56.4 | at least 25 |

The block benches give the figures below, each from `make bench B=NAME CORNER=C` (that is, `.venv/bin/python -m sim.deck tb/NAME.sp --corner C`), at schematic level. The DCO bench measures within 2.5 ns of the start while the ring is still settling (`doc/notes/dco-startup-drift.md`), so its frequencies read high by several percent.

| block | figure | tt | ss | ff | budget | bench |
|---|---|---|---|---|---|---|
| dco | band 0, top tap, F = 64, start-up (GHz) | 6.96 | 4.435 | 11.0 | at least 4.0 at ss | tb/dco.sp |
| dco | band 3, bottom tap, F = 64, start-up (GHz) | 1.40 | 1.03 | 2.186 | at most 3.0 at ff | tb/dco.sp |
| dco | ring power at 4.0 GHz (mW) | 2.98 | 4.37 | 2.25 | about 3 at tt | tb/dco.sp |
| dco | largest fine step (% of f) | 0.028 | 0.016 | 0.043 | at most 0.05 | tb/dco.sp |
| dco | fine range (coarse steps) | 3.86 | 5.12 | 3.56 | at least 1.33 | tb/dco.sp |
| dco | clk_dco duty at 4.0 GHz (%) | 49.6 | 49.2 | 49.4 | near 50 | tb/dco.sp |
| ldo | input-pair gm (mS), taps 0 / 64 / 127 | 7.19 / 8.01 / 8.07 | 4.6 to 5.4 | | at least 7 | tb/ldo.sp |
| ldo | vdd rejection at 10 MHz (dB), worst tap | 40.7 | 30.1 | | at least 38 | tb/ldo.sp |
| ldo | phase margin (°), worst tap | 54.6 | | | at least 45 | tb/ldo.sp |
| ldo | vreg at the top tap (mV) | 575.5 | 548.8 | | at most 545 at ss | tb/ldo.sp |
| ladder | vref span (fraction of vdd) | 0.538 to 0.811 | | | 0.54 to 0.82 | tb/ladder.sp |
| ladder | vref noise at 1 MHz (nV/√Hz) | 1.45 | | | at most 2 | tb/ladder.sp |
| tdc | step (ps) | 5.09 | 7.02 | 3.86 | at most 8 at ss | tb/tdc.sp |
| tdc | range early / late (ps) | 99.4 / 104.3 | 137.3 / 143.4 | 75.4 / 78.8 | at least 75 at ff | tb/tdc.sp |
| tdc | zero (ps) | -1.0 | 3.7 | 0.4 | within 10 | tb/tdc.sp |
| div | count, N = 12 to 16 at 4 GHz | 12, 13, 14, 15, 16 | 12, 13, 14, 15, 16 | | exact | tb/div.sp |
| buf | duty at the 100 fF spine (%) | 50.2 | 50.1 | 50.2 | 45 to 55 | tb/buf.sp |

The misses at ss (LDO gm, rejection and headroom), the ladder's span, the TDC's paired codes and the divider's unmeasured speed margin are described in the block notes in `doc/notes/` and listed in `signoff/pending`.

## Using it

The project needs ngspice 45, Verilator, Yosys, Icarus Verilog and the ASAP7 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges what the project builds. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make lock` | builds the co-simulation library and runs the closed-loop bench at tt (`CORNER=ss` or `ff` for another): the tuning points on transistors, the TDC bench for Kp, then the settling run, which takes hours and has not yet been run to its end |
| `make blocks` | the sign-off blocks bench at one corner |
| `make test` | runs the project's own tests, then `signoff run signoff/lovat.toml`, and prints the open items |
| `make bench B=dco CORNER=ss` | one block bench at one corner |

`bash .ci/run` does all the set-up on a fresh machine (a Python venv with the pinned packages in `requirements.txt`) and then `make test`.

## Layout

| folder | contents |
|---|---|
| ip/ | one hand-written subcircuit a block, with `wire.spice` (0.15 fF on every local net) and `wire_double.spice` |
| tb/ | ngspice benches, one a block, and the loop decks |
| rtl/ | the logic and the d_cosim wrapper, with `build_cosim.sh` |
| sim/ | the bench runner, the edge measurements and the closed-loop bench |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design notes, the design review and the co-simulation interface |
| tests/ | tests of the measurement code and the logic's unit benches |
