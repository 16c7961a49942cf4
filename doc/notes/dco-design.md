# DCO (lovat_dco)

The DCO is a five-stage inverter ring supplied from vreg, with switched capacitance on its five nodes and an AC-coupled level restorer that gives a full-swing clock on vdd. The LDO sets the coarse frequency through vreg, a two-bit band adds fixed capacitance for range, and a 7-bit fine bank trims within one LDO tap. While en is low the ring is held in a fixed state and clk_dco rests at vss, so every deck that holds the DCO has a dc operating point and the ring starts the same way each time en rises.

## Ports

| port | direction | meaning |
|---|---|---|
| vreg | supply in | ring supply from the LDO, 0.36 to 0.60 V |
| en | in, 0 to vdd | high runs the ring. Low holds it, with clk_dco at vss |
| band0, band1 | in, 0 to vdd | band code, band1 weighs twice band0. High adds capacitance, so a higher band is slower |
| fine_t0 .. fine_t6 | in, 0 to vdd | thermometer part of the fine word, 16 LSBs each |
| fine_b0 .. fine_b3 | in, 0 to vdd | binary part of the fine word, 1, 2, 4 and 8 LSBs |
| clk_dco | out, 0 to vdd | restored clock to the prescaler and the output buffer |
| vdd, vss | supply | restorer supply and ground |

The fine word is F = 16 (number of fine_t high) + sum(fine_b_i 2^i), 0 to 127. A higher F gives a lower frequency. The logic raises the thermometer lines in order from t0.

## Ring

Each stage is an LVT inverter of 1680 fins (nfin = 16, nf = 105) at twice the minimum length, for lower flicker noise. Its size sets the ring current (6.9 mA at 4.0 GHz, tt), which is the 3 mW of the power plan. Each node carries 438 fF of fixed capacitance (430 fF on ring1, which also carries the restorer's 8 fF), which puts band 0 at F = 64 near 4.27 GHz at ss with vreg = 0.545 V.

## Enable

The stage that drives ring1 is a NAND: a 1680-fin NMOS with its gate on en (l = 20 nm) sits under the stage's NMOS, and a 128-fin PMOS from vreg holds ring1 high while en is low. The held state is ring1, ring3 and ring5 at vreg, ring2 and ring4 at vss. When en rises, ring1 falls and the ring runs from its first edge.

The series device has its gate at vdd, so it is about three times as strong as the stage's device, but ring1 still falls more slowly than the other nodes and a capacitor on ring1 is worth about 13% more. The fine bank is placed around this (see below and dco-fine-bank-enable.md). The hold is far larger than leakage needs, because with 4 fins the operating point failed at some vreg (dco-operating-point.md).

A ballast of 608 fins (l = 40 nm) from vreg to vss has its gate at vreg while en is low and at vss while it is high, through an inverter on vreg. With Vgs = Vds = vreg it draws about the ring's running current (within 15% from 0.36 to 0.60 V at every corner), so the LDO sits at its working load while the ring is held and sees little step when it starts. The LDO alone at no load has no operating point that ngspice finds.

## Band

Each node has an NMOS switch (288 fins for band0, 560 for band1) to 172 fF (band0) or 343 fF (band1). The switches are sized for an RC near 4 ps. While a band bit is low, each of its plates is held at vss by a 2-fin NMOS driven from the inverted bit (a 2-fin inverter on vdd in the DCO), so the plate does not drift and the ring's frequency is steady from its first nanosecond (dco-startup-drift.md). The switches pass the node fully only up to about vdd minus a threshold, so the band step is a little smaller at the top of the vreg range. The band sizes come from the two range ends, which sit at opposite corners:

| end | condition | needs |
|---|---|---|
| top | ss, 125 °C, vreg = 0.545 V, band 0, F = 64 | at least 4.0 GHz |
| bottom | ff, -40 and 125 °C, vreg = 0.397 V, band 3, F = 64 | at most 3.0 GHz |

At 0.397 V the ring runs faster hot than cold (the threshold drop wins over mobility), so ff at 125 °C sets the bottom end. At 0.545 V ss at 125 °C is slower than ss at -40 °C.

## Fine bank

The fine capacitors are NMOS MOS capacitors with source and drain on a ring node and the gate on the control line. A gate at vdd inverts the channel over most of the node swing, and a gate at 0 leaves only the fringe. Every bit is built from the same 15-fin finger at l = 40 nm and weighted by nf (1, 2, 4, 8 and 16 fingers), because the fringe capacitance of a finger does not scale with nfin.

The nodes are not worth the same. Against ring3 and ring4, a capacitor is worth 13% more on ring1, 1.3% more on ring2 and 1.9% less on ring5 (tt, 4.0 GHz point). So ring1 carries no bit, all four binary bits and t4 sit on ring2, t1 and t5 on ring3, t2 and t6 on ring4, and t0 and t3 on ring5. The 15 binary LSBs then weigh a little more than 15, and every thermometer bit a little less than 16 or about 16, so each carry F = 16k - 1 to 16k is a step of 0.5 to 1 LSB.

Each gate is filtered by a resistor from the control line and a capacitor to vss of about twelve times the gate capacitance, scaled with the bit so that every bit has RC = 0.84 ns at tt. Without it the ring's displacement current bounced the kit buffer that drives the line and the bank was not monotonic at F = 15 to 16 (see dco-fine-bank-bounce.md). The filter delays a fine-word change by a first-order lag of 0.84 ns at tt, 1.0 ns at ss and 0.67 ns at ff, which the loop must count as latency.

The relative weight of the bank grows at low vreg, where the MOS capacitors stay inverted over the whole swing. This tracks the coarse step, which also grows at low vreg.

## Level restorer

ring1 drives an 8 fF capacitor into an inverter on vdd whose input is held at its own trip point by a 40 kΩ feedback resistor. The restorer therefore needs no dc level from the ring and works at any vreg. Two more inverters (3 and 6 fins) square the edge and drive clk_dco. The restorer draws from vdd, not from vreg. While en is low a 4-fin PMOS pulls the restorer's input to vdd against the feedback resistor, so clk_dco rests at vss (under 0.1 mV at every corner) and the divider and spine buffer behind it have a dc state.

## Operating point

No deck of the DCO uses `uic` or `.ic`. ngspice finds the operating point with the ring held by gmin or source stepping at most values of vreg, but at about one in ten both fail with every iterate at NaN. Every deck that holds the DCO therefore sets `optran 1 1 1 20p 20n 2n` in its control section, so that ngspice falls back to a 20 ns transient with the supplies ramped over 2 ns (dco-operating-point.md). tb/loop_tune.sp is the deck that proves it: the LDO, the DCO, an INVx2 kit load and 3 fF for the prescaler, with the LDO enabled and en low at the operating point. Every run of the blocks bench starts from it.

## Testbench

tb/dco.sp feeds vreg from a source through 0.5 Ω with 10 pF (standing for the LDO output), drives en and all thirteen control lines from kit buffers (BUFx2_ASAP7_75t_L) on sources, and loads clk_dco with a kit INVx2 (the output buffer's first stage, with 4 fF behind it) and 3 fF for the prescaler. en rises at 100 ps in every run. A .control loop sweeps band, vreg and F with alterparam. Frequency is taken on clk_dco from the first rising edge after 2 ns to the last one before the end of the run. The range ends run to 5 ns with a largest step of 50 steps a cycle of the fastest end. The runs at the 4.0 GHz point take 1 ps steps, because at 50 steps a cycle the frequency reads about 0.1% low and the fine steps are about 0.02% of f. The bench finds the vreg for 4.0 GHz in band 0 at F = 64 by three secant steps, and measures power, duty cycle, the start-up, the fine steps and one tap step there. The vreg values printed are the source setting (vreg_set) and the mean at the ring (vreg), which is lower by the drop across 0.5 Ω.

| figure | meaning |
|---|---|
| clk_dco_held_v | clk_dco at the operating point, en low |
| f_bottom_ghz_bandB, f_top_ghz_bandB | F = 64, vreg at the bottom (0.54 vdd) and top (0.82 vdd) tap |
| fmin_ghz, fmax_ghz | band 3 at the bottom tap, band 0 at the top tap |
| vreg_set_4ghz_v, vreg_4ghz_v | vreg for 4.0 GHz in band 0 at F = 64 |
| ireg_ma, ring_power_mw | ring current and power from vreg at that point |
| duty_pct | clk_dco duty cycle at that point |
| f_2_4ns_ghz, f_10_14ns_ghz, start_drift_pct | mean frequency from 2 to 4 ns and from 10 to 14 ns after the start, and their difference |
| steady_after_en_ns | from en at vdd / 2 to the end of the last period that differs from the 10 to 14 ns mean by more than 0.1% |
| lsb_first_pct, lsb_boundary_pct, lsb_mean_pct | fine step F = 0 to 1, F = 15 to 16, and range / 127, in % of f |
| coarse_step_pct | one tap (0.28 vdd / 127) up from the 4.0 GHz point |
| fine_range_pct, fine_range_steps, overlap_pct | F = 0 to 127, in % of f, in coarse steps, and the overlap of adjacent taps as a share of the fine range |
| f_half_vdd_ghz, duty_half_vdd_pct | band 0 with vreg = vdd / 2, the lowest vreg the restorer must take |

The bench needs `.options klu` (see dco-bench-solver.md). It takes about 4 CPU-minutes at tt.

## Results

Each column is one run of `.venv/bin/python -m sim.deck tb/dco.sp --corner CORNER --out build/runs/dco/dco-CORNER`.

| figure | tt (0.70 V, 25 °C) | ss (0.665 V, 125 °C) | ff (0.735 V, -40 °C) |
|---|---|---|---|
| clk_dco with en low (V) | 1.0e-6 | 4.6e-5 | 2.0e-8 |
| band 0, top tap (GHz) | 6.681 | 4.274 | 10.51 |
| band 0, bottom tap (GHz) | 2.417 | 1.831 | 3.630 |
| band 1, top tap (GHz) | 5.702 | 3.601 | 9.140 |
| band 1, bottom tap (GHz) | 1.925 | 1.444 | 2.941 |
| band 2, top tap (GHz) | 4.947 | 3.087 | 8.057 |
| band 2, bottom tap (GHz) | 1.600 | 1.191 | 2.476 |
| band 3, top tap (GHz) | 4.336 | 2.674 | 7.159 |
| band 3, bottom tap (GHz) | 1.366 | 1.011 | 2.133 |
| vreg at the ring for 4.0 GHz, band 0 (V) | 0.447 | 0.519 | 0.405 |
| ring current at 4.0 GHz (mA) | 6.875 | 8.867 | 5.661 |
| ring power at 4.0 GHz (mW) | 3.070 | 4.598 | 2.293 |
| clk_dco duty cycle at 4.0 GHz (%) | 49.6 | 49.2 | 49.6 |
| 2 to 4 ns against 10 to 14 ns (%) | +0.004 | +0.011 | +0.001 |
| steady after en (ns) | 1.01 | 1.50 | 0.75 |
| fine step F = 0 to 1 (% of f) | 0.0261 | 0.0155 | 0.0420 |
| fine step F = 15 to 16 (% of f) | 0.0172 | 0.0071 | 0.0317 |
| mean fine step (% of f) | 0.0253 | 0.0152 | 0.0404 |
| coarse (tap) step (% of f) | 0.865 | 0.474 | 1.435 |
| fine range (% of f) | 3.208 | 1.934 | 5.131 |
| fine range (coarse steps) | 3.709 | 4.077 | 3.574 |
| overlap of adjacent taps (% of fine range) | 73.0 | 75.5 | 72.0 |
| band 0 at vreg = vdd / 2 (GHz) | 1.847 | 1.503 | 2.636 |
| duty cycle at vreg = vdd / 2 (%) | 49.7 | 49.8 | 49.4 |

Against the budgets: band 0 reaches 4.27 GHz at ss with vreg = 0.545 V (4.0 needed, and 4.0 GHz takes 0.519 V at the ring), band 3 stays at 2.13 GHz at ff with vreg = 0.397 V (3.0 allowed), the largest fine step is 0.042% at ff (0.05% allowed), the fine range is at least 3.57 coarse steps (1.33 needed, so adjacent taps overlap by at least 72%), the restorer runs at vreg = vdd / 2 with its duty cycle within 0.6% of 50%, and the frequency from 2 to 4 ns is within 0.011% of that from 10 to 14 ns (0.1% allowed). The ring takes 3.07 mW at 4.0 GHz at tt, about 2% over the 3 mW of the power plan. Every band spans more than a factor of 2.5 over the taps at every corner, so adjacent bands overlap widely. Band 0 alone covers 3.0 to 4.0 GHz at tt and ss. At ff band 0 bottoms out at 3.63 GHz, so 3.0 GHz takes band 2 or 3 (band 1 reaches only 2.94 GHz at its bottom tap).

## Blocks bench

`.venv/bin/python -m sim.blocks --corner CORNER --out build/runs/dco/blocks-CORNER` runs the LDO and DCO together (tb/loop_tune.sp) with vref at each tap's dc level: the four range ends at F = 64, then F = 0 and 127 at two adjacent taps near 4.0 GHz and near 3.0 GHz. Each run starts from the operating point with en low, releases the ring at 100 ps, and measures from 4 to 8 ns, because the LDO takes until about 4 ns to settle from what is left of the load step. Its largest step gives 50 steps a cycle: from the process's ceiling for a point of unknown frequency, and from 1.1 times the target near 4.0 and 3.0 GHz. A run that turns out faster than its step allows is run once more. Its frequencies read about 0.1% low against 1 ps steps, which does not matter for range and overlap.

| figure | tt | ss | ff |
|---|---|---|---|
| fmax_ghz (band 0, tap 127, F = 64) | 6.768 | 4.315 | 10.70 |
| fmin_ghz (band 3, tap 0, F = 64) | 1.361 | 1.032 | 2.126 |
| overlap near 4.0 GHz (%) | 72.7 (band 0, taps 46 and 47) | 75.1 (band 0, taps 111 and 112) | 72.5 (band 0, taps 7 and 8) |
| overlap near 3.0 GHz (%) | 66.8 (band 0, taps 17 and 18) | 69.9 (band 0, taps 59 and 60) | 57.2 (band 3, taps 21 and 22) |
| overlap_pct | 66.84 | 69.86 | 57.17 |
| cpu_s | 183.0 | 153.4 | 264.0 |

Each of the 12 runs of a corner found its operating point with en low. The supply ramp was needed in 2 runs at ss and 5 at ff, and there vreg at the operating point matched the runs at the same tap to within 15 µV. Before the enable, each run lasted 14 ns at 1 ps steps and was measured from 10 to 14 ns.

## Open points

- No .noise or impulse sensitivity run has been made yet, so the ring's share of the jitter budget is unchecked.
- The reachable top is not bounded: band 0 at tap 127 and F = 64 runs at 6.77 GHz at tt, 4.32 GHz at ss and 10.7 GHz at ff in the blocks bench, and F = 0 adds about 2.5%. Raising the fixed capacitance could take at most about 6% off every frequency before ss misses 4.0 GHz at 0.545 V, which would not bring ff near the divider's range, so it was not done.
- The crossings were run on a short deck (build/runs/dco/probe_ss.sp and probe_ff.sp, tb/dco.sp's circuit at one point, frequency from 2 to 6 ns at 2 ps steps), not on tb/dco.sp. Band 0 at 0.545 V gave 4.77 GHz at ss, -40 °C (`--corner ss --temp -40`), and band 3 at 0.397 V gave 2.70 GHz at ff, 125 °C (`--corner ff --temp 125`), so both range ends hold there too.
- The fine range in coarse steps was measured only at the 4.0 GHz point of each corner. The coarse step is largest at ff near the bottom tap (about 2% of f at 0.37 V from the tuning table), where the fine range has not been measured.
- Nothing is drawn, and the doubled wire load has not been run. A ring node carries about 0.5 pF against 0.15 fF of wire, so we expect little change there.
