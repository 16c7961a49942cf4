# Closed loop: simulation time

## What failed

The first loop bench could not close the loop in CI. Its settling run cost about 32 CPU-seconds a simulated ns at tt, because `.tran 2p` made 2 ps its largest step and the kit cells' extracted RC netlists doubled the device work, so a run past 160 ns took well over an hour a corner. It was stopped once at 33 ns by 'Timestep too small' at a 3 ps step. The whole transistor deck (ladder, LDO, DCO, divider, TDC, buffer) found no operating point behind the DCO's self-biased restorer, so the ten-cycle transistor run did not exist.

## Cause

Device evaluation dominates: each BSIM-CMG instance costs about 10 µs a Newton iteration, with about 2.4 iterations a time point, and the TDC's 40 kit flops are most of the settling run. No deck with a flop in it ran at a largest step above 2 ps. The whole transistor deck still defeats gmin and source stepping with the ring held, and with the logic co-simulated each new state of the TDC's flops sent XSPICE back to a fresh operating point.

## Fix

The levers and their measured costs are in `loop-run-cost.md`. The kit cells are now their extracted netlists with every resistor shorted, which halves the cost and runs through the TDC's flops where the schematics stopped. The settling run keeps its 2 ps largest step and runs 169.5 ns.

The DCO got an enable that holds the ring stopped, with clk_dco at vss, and a ballast that gives the LDO its working load while held (`dco-operating-point.md`). The ten-cycle transistor deck (`tb/loop_transistor.sp`) powers up from 0 V over 0.5 ns with the ring held and the logic in reset, in place of a dc operating point, and releases the ring at 2.7 ns. Every control line of the logic starts at its reset level, so the ladder, the regulator and the divider power up at the lock codes. The run places the reference against the settled ring's divided clock from its own control lines, so the loop closes on the lock codes with a small phase error (`loop-transistor-phase.md`).

In a probe run at tt (`.venv/bin/python -m sim.loop --corner tt --only transistor`, made while the bench still moved the ring's release rather than the reference; its folder was not kept), the ring was within 0.01% of 4.004 GHz from 12 ns on. vreg stayed near 0.18 V until the ring was released and reached 0.49 V only by about 8 ns. That was the co-simulated logic's bypass standing low until the first reference edge (`logic-cosim-reset.md`); with the reset acting from time 0, vreg reached 0.41 V at 2.5 ns, before the ring's release at 2.7 ns, and the ring was within 0.03% of 4.004 GHz by 8 ns (the transistor run of `loop-transistor-phase.md`).

The ten-cycle deck's start has changed since: vref and the fine gates now start at their working levels and the ring is released at 1 ns (`loop-transistor-phase.md`, `loop-run-cost.md`).

The 250 ns run of the whole loop on transistors is `make full-loop`. At the transistor deck's 47 CPU-seconds a simulated ns it takes about 3.5 CPU-hours.
