# Co-simulated logic: the reset did not act until the first clock

## What failed

In the whole transistor deck the regulator's output stayed near 0.2 V until about 1.5 ns after the first reference edge, whenever that edge came, so the ring started at a time set by the reference. Two 7 ns runs of `tb/loop_transistor.sp` at tt, with the first reference edge at 2 ns and at 3.5 ns and every other line the same, saved the logic's driven lines: the ladder's bypass stood at 0 V until the first reference edge and rose to 0.7 V 0.5 ns after it; the LDO's enable and the tap's select line stood at 0.7 V from the power-up. vref followed the bypass, vreg followed vref, and the first DCO edge came at 4.03 ns and 5.55 ns. Moving the reference to start the ten-cycle run in lock therefore moved the divided clock with it (`loop-transistor-phase.md`).

## Cause

Verilator gives every input 0 before its first evaluation, so a reset that is low from time 0 makes no falling edge, and a flop with an asynchronous reset (`always_ff @(posedge clk or negedge rst_n)`) keeps Verilator's zero until its clock's first edge. The sequencer's `hold` flop, which resets to 1 and drives the bypass, read 0 through the power-up. The lines tied to constants or to the register inputs (the LDO's enable, the band, the tap, the fine word) were right from the start, which hid the fault from the bridges' start levels. An event-driven simulator, and the silicon, see the reset at once.

## Fix

`rtl/build_cosim.sh` builds the library with Verilator's `--x-initial-edge`, which treats the first value of an input as a change from X, so the held reset is a falling edge at the first evaluation. A 3 ns logic-only deck then gave the bypass at 0.7 V at 1 ns, before the first reference edge at 2 ns, where the library built without it gave 0 V. `tests/test_cosim.py` keeps that deck as a test: every driven line at 1 ns must stand at its reset level, with every bridge started low so that the bridges' start levels cannot stand in for the logic. The test fails on the library built without the option.
