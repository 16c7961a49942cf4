# Resets released without a synchroniser

## What failed

rst_n reset the ref_clk flops of the register block (the configured flag, the configuration's destination word, the status source and the N and lock_lost flops) and of the watchdog (the Gray counter and its flag's synchroniser) directly. presetn did the same for every pclk flop. Neither was synchronised, so a release close to a clock edge could leave some flops of one domain in reset for one more cycle than others, or metastable. The flow's SDC timed rst_n and presetn as inputs on ref_clk and pclk, which holds only if whatever drives them releases them in step with those clocks.

## Cause

The resets were treated as synchronous inputs. Only the two div_clk domains (the watchdog's and the FD's Gray counters) had synchronisers of their own, because no one could drive a reset in step with div_clk.

## Fix

`lovat_top` now holds one reset synchroniser for each of ref_clk and pclk (`ref_reset` and `apb_reset`, `rtl/lovat_reset_sync.sv`). Each asserts its output at once and releases it on the second rising edge of its own clock after the input rises. The register block and the watchdog's ref_clk side take the synchronised resets, and the watchdog's div_clk synchroniser still takes rst_n itself, so the watchdog leaves reset and raises its flag with no reference at all. The core's reset is `configured`, which was already a ref_clk flop.

The co-simulation wrapper instantiates `lovat_logic` with rst_n from the deck, and nothing in `lovat_logic` changed for this, so the loop decks see the same cycle timing from the reset's release through the divider restart and the PI. The model runs `lovat_top`, and there the core now leaves reset two reference cycles later, which moves the phase at which every later event meets the reference. On the logic bench's round values the temperature ramp's largest error went from 38.19 to 36.46 ps and its largest handover step from 0.0701 to 0.0497%, and the standby case relocked 1.312 µs after its wake-up against 1.304 (`.venv/bin/python -m model.logic_bench --only temperature` on an export of 1fa680d, 62.0 CPU-seconds, against `signoff sim signoff/lovat.toml logic` on 51ac503, all 53 cases passed, 103.7 CPU-seconds with the model's build). A tree of 1fc0682 with the handover of 1fa680d gave the same ramp figures as 1fc0682 itself (36.32 ps and 0.0899%, 70.3 CPU-seconds), so these moves come from the top and not from the handover.

## Two traps on the way

The first version used two `lovat_sync` flops that clear to 0. In Icarus and in silicon their output falls with rst_n, but in the model's Verilator build, which is two-state, it starts at 0 and never falls, so the register block's ref_clk flops took their reset values only at the first reference edge. Until then the regulator enable read 0, the DCO did not run, and the model's `phase_step` and `track_start` cases waited for a divided edge until their time-out (`tests/test_model_run.py` and `tests/test_match.py`, 4 failures on 1fc0682). `lovat_reset_sync` sets its flops instead and drives their inverse, which falls at 1 ns in the model as rst_n does, and the same tests passed.

The pclk side then ignored an access that ended within two pclk edges of presetn rising, because the register block was still in reset. The model's first CTRL write came that early, so its track start became a cold start. `lovat_top` now holds pready low until the pclk side is out of reset, so an APB master waits, and the model's APB task samples pready before the edge that ends an access, as a master does. `tests/logic/reset_sync_tb.sv` makes a write as presetn rises and reads it back: it waited one pclk cycle and was taken.

## Checks

`tests/logic/reset_sync_tb.sv` also releases rst_n and presetn between clock edges and just after one, and checks that each synchronised reset rises exactly on the second edge of its clock, that both fall at once with the core's reset, that rst_n asserts the ref_clk side with ref_clk stopped, and that the watchdog then raises its flag without a reference. `tests/logic/reset.sh` still gives 0 unknown output bits. Both passed on 51ac503 (`bash tests/logic/run.sh`, 13 checks in `reset_sync_tb`), and the full unit tests (`pytest -q tests`) passed 349 of 349 there.

In the SDC, rst_n and presetn keep their input delays, and every path from them is a false path. The synchronised resets are timed as recovery and removal on their own clocks, and the synchronised rst_n into the register block's pclk synchroniser is held by that synchroniser's maximum delay.
