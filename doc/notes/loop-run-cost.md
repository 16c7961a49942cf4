# Closed loop: what each simulation lever costs

The settling run is the loop's most expensive deck, and the TDC's 40 kit flops are most of it. We timed its first 10 ns at tt, with the logic co-simulated and one ngspice thread, one lever at a time. The figures are ngspice's own `rusage` (analysis time and transient time points). The runs shared the machine with other benches, and the CPU seconds of one deck doubled between a quiet machine and a load of 13 on its eight cores, so only runs made side by side are compared below.

| lever | largest step | result | CPU-s for 10 ns | time points |
|---|---|---|---|---|
| kit cells as their extracted RC netlists, reference from an XSPICE oscillator | 2 ps | ran | 291.1 | 5,041 |
| kit cells as their schematics (the kit's CDL), reference from an XSPICE oscillator, run beside the row above | 2 ps | ran | 138.7 | 5,041 |
| schematics, reference from a pulse source into a kit buffer, with the logic's input loads on the TDC bits (quiet machine) | 2 ps | ran | 155.7 | 5,061 |
| the same, under a load of 13 | 2 ps | ran | 330.5 | 5,068 |
| kit cells with only the capacitance of their extraction, otherwise the same, run beside the row above | 2 ps | ran | 325.5 | 5,069 |
| schematics, XSPICE oscillator reference | 3 ps | stopped at 3.124 ns, 'Timestep too small' | | |
| schematics, XSPICE oscillator reference | 10 ps | stopped at 3.025 ns, 'Timestep too small' | | |
| schematics, pulse reference behind 100 Ω | 10 ps | stopped at 1.035 ns, the first reference edge | | |
| schematics, pulse reference behind 100 Ω | 50 ps | stopped at 1.031 ns, the first reference edge | | |
| kit cells as signoff's capacitance-only extraction | | can't run: `signoff sim` answers that asap7 has no deck for drawn layouts | | |

The TDC alone, without the logic, with both clocks from pulse sources into kit buffers and the kit cells as schematics, took 163.1 CPU-s for 13 ns at a 2 ps largest step (12.5 CPU-s a simulated ns). At 4, 10 and 25 ps it stopped at the first reference edge ('trouble with node ref'), and at 10 ps it stopped there too with `method=gear`, with `chgtol=1e-12 trtol=20`, with `xmu=0.2` and with `reltol=1e-2`. The largest step therefore stays at 2 ps in every deck that holds a flop.

## The schematics stopped at the TDC's flops

The schematics halve the cost, but a settling run with them stopped at 1.124 ns with 'Timestep too small' (cause unrecorded, step 2.5e-24 s), while the same deck with the divided clock 0.1 ps away ran, and a second one stopped at 61.1 ns, both where the reference edge clocks the TDC's flops. To see how often, the TDC alone was run to 0.7 ns with the divided clock from 0 to 46 ps behind the reference, in 2 ps steps, one run each:

| kit cells | runs that stopped |
|---|---|
| schematics | 4 of 17 |
| schematics with `cshunt=1e-18` (1 aF on every node) | 4 of 17 |
| extracted RC netlists | 0 of 15 |
| extracted netlists with every resistor shorted, every capacitor kept | 0 of 24 |

The schematics leave the nodes inside each flop's device stacks with only the devices' own charge, and a flop whose clock meets a moving D can leave ngspice with no solution at some step. The wiring capacitance of the extraction removes that, and its resistors are what cost the time. So the kit cells are now the kit's extracted netlists with every parasitic resistor shorted and every capacitor kept, parallel ones summed: `make kit` writes them into build/kit (sim/spice.py), the runner includes them, and signoff gets them through the `netlist` key of each kit cell. This is the capacitance-only view that signoff would extract itself, built here from the kit's own extraction because signoff's extraction has no asap7 deck. The scratch decks of these runs were not kept.

## The ten-cycle transistor run

The whole transistor deck holds about 2,680 devices: the TDC 1,206, the ladder 517, the logic's output buffers 626 (128 HB1xp67 on the select lines, 19 BUFx2 on the others), the divider 150, the TDC bits' input loads 80, the DCO 57 and the rest a few dozen. Ten reference cycles alone are 40 ns. These levers were tried earlier at tt on this deck or on its parts, one run each, with the kit cells as capacitance-only netlists:

| lever | result |
|---|---|
| the TDC bench with a largest step of 5 or 10 ps | stopped with 'Timestep too small' at 57.5 ps, as the supplies come up, with a singular matrix at a node inside a flop's device stack |
| the same at 5 ps with `rshunt=1e9`, with `cshunt=1e-17`, and with both | stopped at the same point |
| the same at 5 ps with a 200 ps supply ramp, with and without KLU | stopped at 417.5 ps, at the first clock edge into the line |
| the settling run's first 10.5 ns with a largest step of 5 and 10 ps | stopped at 1.127 and 1.045 ns, the first reference edge |
| `bypass=1` on the settling run at 2 ps | the same 12,566 Newton iterations and 5,315 time points, no saving |
| `reltol=3e-3` on the settling run at 2 ps | 12,447 iterations, within the machine's spread |
| the whole transistor deck's operating point with the ring held, supplies at dc, with and without `rshunt=1e12` | no answer after 10 CPU-minutes each, stopped |

## The loop bench

The loop bench prints the CPU seconds of its tuning (with the TDC run beside it) as `tuning_cpu_s`, of the offset and settling runs together as `settle_cpu_s`, of the ten-cycle run as `transistor_cpu_s`, and its whole CPU time as `cpu_s`. Each run's analysis time and time points a simulated ns are in its log line. The budget is 95 CPU-minutes a corner with the two runs side by side.

## Levers for the loop at every corner

Each row below is one run at tt with the lever in place, on this machine with other benches sharing it (load average 3 to 5), so figures within about 10% are not told apart. The earlier figures are those of `loop-transistor-phase.md` and of sign-off's run of 8aaf97a (README, Run time).

| lever | before | after |
|---|---|---|
| ten-cycle run: vref and the fine gates start at their working levels, the supplies come up in 50 ps, the ring is released at 1 ns, the probe at 6.5 ns reads the divided period from the ring's edges over its last 1.5 ns, the reference runs from 3.5 ns so the probe reads its path delay, the logic is released at the probe, and the run ends 0.5 ns after its last judged edge | 60.8 ns, 2,853 CPU-s (46.9 a ns, 516 time points a ns) | 49.2 ns, 2,142.9 CPU-s (43.5 a ns, 518 time points a ns) |
| the 128 select lines behind a kit HB1xp67 (4 devices) in place of a BUFx2 (6), in a 13 ns slice of the ten-cycle run | 49.6 CPU-s a ns, 520 time points a ns (689.4 CPU-s for 13.9 ns) | 42.8 CPU-s a ns, 520 time points a ns (564.5 CPU-s for 13.2 ns) |
| settling run ends one reference period after the 160 ns mark, not two | 169.5 ns | 165.5 ns, 2,391.5 CPU-s (14.4 a ns, 505 time points a ns) |
| offset run (logic held in reset) stops after the first reference edge, whose error is all that it reads | 9.5 ns | 1.5 ns, 29.7 CPU-s |
| TDC run for Kp: three offsets at a 2 ps largest step, from the bench's six at 1 ps | 180.1 CPU-s, step 5.28 ps | 49.9 CPU-s, step 5.32 ps, the same Kp |

The whole bench at tt (`.venv/bin/python -m sim.loop --corner tt` on commit b351f8b, 42.5 minutes of wall time) took 4,429.0 CPU-seconds, 73.8 CPU-minutes: 555.6 for the tuning with the TDC run beside it, 2,060.8 for the offset and settling runs and 1,812.6 for the ten-cycle run, which ran 49.2 ns at 36.8 CPU-seconds a ns. Sign-off's run of 8aaf97a took 7,505.8 at tt. The ss and ff corners have not been run with this bench; the earlier ten-cycle runs cost 21% (ss) and 30% (ff) more a simulated ns than at tt (`loop-corners.md`), and the ff search took a third preset run (`loop-tuning.md`), so about 85 CPU-minutes is expected there.

The first, third and fourth rows are from `.venv/bin/python -m sim.loop --corner tt` on commit 4a7c159, whose ten-cycle run ran to its end and wrote its records but printed an error at every step, because the restart line that its stop condition reads was not saved, so the bench gave no figures and they were read from the records; the same deck on b351f8b took 1,812.6 CPU-s in the run above, which shows the machine's spread. The second row is from short runs of `sim.loop.transistor` with one judged cycle (not kept), and the fifth from `sim.loop.tdc_step` alone. The select lines stay still in every loop run and still pass a kit buffer, as the plan asks. The preset deck has the same buffers, since it must load the ring as the loop deck does. A BUFx2 on each select line in place of the HB1xp67 moved the preset deck's frequency by 7 ppm, and one BUFx2 shared by the low lines by about 200 ppm (`loop-tuning.md`).

The 12 ns power-up of the old ten-cycle run was not the regulator. From 0 V the ladder's filter charges through the closed bypass with a time constant near 1 ns, and the fine gates behind their 0.84 ns RC took about 8 ns to come within 1 mV, and the ring ran about 0.3% fast 1 to 2 ns after its release (`loop-tuning.md`). Started at their levels, in the slices of the second row the ring's frequency from 6 to 7 ns was within 20 ppm of that from 7 to 8 ns.

Levers not taken: kit inverters in place of buffers on the still lines would save another 256 devices, but they need a bridge with inverted levels in `sim/cosim.py`; the settling run cannot end before the first reference edge after 160 ns; and a larger largest step still stops at the TDC's flops.
