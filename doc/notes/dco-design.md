# DCO (lovat_dco)

The DCO is a five-stage inverter ring supplied from vreg, with switched capacitance on its five nodes and an AC-coupled level restorer that gives a full-swing clock on vdd. The LDO sets the coarse frequency through vreg, a two-bit band adds fixed capacitance for range, and a 7-bit fine bank trims within one LDO tap. Every gate inside the ring's load is driven between vss and vreg by inverters of the DCO's own, so vdd reaches the ring's frequency only through the LDO. While en is low the ring is held in a fixed state and clk_dco rests at vss, so every deck that holds the DCO has a dc operating point and the ring starts the same way each time en rises.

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

## Gate drivers

The control lines come from kit buffers on vdd. Each line feeds a pair of inverters on vreg inside the DCO: the first gives the inverted bit (gp), the second the bit (gn). The band's NMOS switches and the lower fine capacitors take gn, and the band's PMOS switches, the plate holds and the upper fine capacitors' channels take gp, so nothing in the ring's load sits at vdd. A line at vdd only sets how hard the first inverter holds its output. The first cut had the band switches' gates at vdd, and their conduction near the top of the ring's swing gave the ring -0.92 GHz/V from vdd outside vreg (dco-supply-direct-path.md).

## Enable

The stage that drives ring1 is a NAND: a 3360-fin NMOS with its gate on en_gate (l = 20 nm) sits under the stage's NMOS, and a 128-fin PMOS from vreg holds ring1 high while en is low. en_gate comes from a 32-fin inverter on vreg whose input is en inverted by a 4-fin inverter on vdd. While the ring runs, en_gate sits at vreg through a PMOS whose gate is at vss, and while en is low it is held at vss by an NMOS whose gate is at vdd, whatever vreg does on the way to the operating point. The held state is ring1, ring3 and ring5 at vreg, ring2 and ring4 at vss. When en rises, ring1 falls and the ring runs from its first edge.

The series device's gate is at vreg, so it is built twice the size of the stage's device. With its gate at vdd, as in the first cut, it carried +0.12 GHz/V of the path from vdd. The hold is far larger than leakage needs, because with 4 fins the operating point failed at some vreg (dco-operating-point.md).

A ballast of 608 fins (l = 40 nm) from vreg to vss has its gate at vreg while en is low and at vss while it is high, through an inverter on vreg. With Vgs = Vds = vreg it draws about the ring's running current (within 15% from 0.36 to 0.60 V at every corner), so the LDO sits at its working load while the ring is held and sees little step when it starts. The LDO alone at no load has no operating point that ngspice finds.

## Band

Each node has a switch to 172 fF (band0) or 343 fF (band1): an NMOS with its gate on gn and a PMOS with its gate on gp side by side (288 fins each for band0, 560 for band1). The NMOS conducts over the lower part of the node's swing and the PMOS over the upper part, whatever vdd is. While a band bit is low, each of its plates is held at vss by a 2-fin NMOS on gp, so the plate does not drift and the ring's frequency is steady from its first nanosecond (dco-startup-drift.md). The band sizes come from the two range ends, which sit at opposite corners:

| end | condition | needs |
|---|---|---|
| top | ss, 125 °C, vreg = 0.545 V, band 0, F = 64 | at least 4.0 GHz |
| bottom | ff, -40 and 125 °C, vreg = 0.397 V, band 3, F = 64 | at most 3.0 GHz |

At 0.397 V the ring runs faster hot than cold (the threshold drop wins over mobility), so ff at 125 °C sets the bottom end. At 0.545 V ss at 125 °C is slower than ss at -40 °C.

## Fine bank

Each fine bit is a pair of NMOS capacitors on a ring node. The lower one has its channel on the node and its gate on gn, and is inverted over the lower part of the swing while gn is at vreg. The upper one has its gate on the node and its channel on gp, and is inverted over the upper part of the swing while gp is at vss. Off, gn is at vss and gp at vreg, and only the fringe is left. A PMOS with its channel on the node and its gate on gp would do the upper part as well, but with its well at vreg it left the sparse solver with no operating point in the regulator's noise deck. Every bit is built from the same 15-fin finger at l = 40 nm, two fingers of each capacitor an LSB, and weighted by nf (2, 4, 8, 16 and 32 fingers of each), because the fringe capacitance of a finger does not scale with nfin. The drivers are scaled with the bit too (four fins an LSB), so the ring's displacement current bounces every bit's gate alike and every bit keeps its share. There is no filter on the gates, and a bit turns on and off within about 0.07 ns, so a carry moves the bank the same way in both directions (dco-fine-lag.md).

Measured one bit at a time at tt (4.2 GHz, band 0, vreg 0.455 V from a source, build/runs/bits-v6-tt), the seven thermometer bits lie within 1.0% of each other on ring2 to ring5, and the 15 binary LSBs weigh 0.95 of a thermometer bit. ring1 carries no bit because the enable's series device makes its capacitance worth more (dco-fine-bank-enable.md). The binary bits and t4 sit on ring2, t1 and t5 on ring3, t2 and t6 on ring4, and t0 and t3 on ring5.

The pair covers less of the swing at low vreg, where the thresholds take a larger share of it, so the bank's relative weight changes little between corners (a mean step of 0.034 to 0.042% of f at the 4.0 GHz point), while the coarse step grows at low vreg. With one finger of each an LSB the fine range was only 1.71 coarse steps at the 4.0 GHz point at ff, so the bank was doubled. Gate capacitors on the fine gates drew charge from vreg at every word change and were taken out (dco-fine-gate-charge.md).

## Level restorer

ring1 drives an 8 fF capacitor into an inverter on vdd whose input is held at its own trip point by a 40 kΩ feedback resistor. The restorer therefore needs no dc level from the ring and works at any vreg. Two more inverters (3 and 6 fins) square the edge and drive clk_dco. The restorer draws from vdd, not from vreg. While en is low a 4-fin PMOS pulls the restorer's input to vdd against the feedback resistor, so clk_dco rests at vss (under 0.1 mV at every corner) and the divider and spine buffer behind it have a dc state. Being on vdd, the restorer's delay follows vdd: clk_dco's edges move against ring1's by -43 ps/V at tt, -65 at ss and -26 at ff (two dc runs 10 mV apart). That moves the output's phase, not the ring's frequency, and the blocks bench reads it apart from the gain to frequency (dco-supply-direct-path.md).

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

Each column is one run of `.venv/bin/python -m sim.deck tb/dco.sp --corner CORNER --out build/runs/dco-v7-CORNER` on commit 530fa50, which took 373, 349 and 339 CPU-seconds at tt, ss and ff.

| figure | tt (0.70 V, 25 °C) | ss (0.665 V, 125 °C) | ff (0.735 V, -40 °C) |
|---|---|---|---|
| clk_dco with en low (V) | 9.6e-7 | 4.6e-5 | 2.0e-8 |
| band 0, top tap (GHz) | 6.672 | 4.317 | 10.38 |
| band 0, bottom tap (GHz) | 2.409 | 1.842 | 3.581 |
| band 1, top tap (GHz) | 5.594 | 3.565 | 8.889 |
| band 1, bottom tap (GHz) | 1.974 | 1.493 | 2.996 |
| band 2, top tap (GHz) | 4.781 | 3.008 | 7.734 |
| band 2, bottom tap (GHz) | 1.659 | 1.242 | 2.564 |
| band 3, top tap (GHz) | 4.135 | 2.572 | 6.793 |
| band 3, bottom tap (GHz) | 1.418 | 1.052 | 2.223 |
| vreg at the ring for 4.0 GHz, band 0 (V) | 0.447 | 0.516 | 0.407 |
| ring current at 4.0 GHz (mA) | 6.972 | 8.878 | 5.802 |
| ring power at 4.0 GHz (mW) | 3.117 | 4.578 | 2.359 |
| clk_dco duty cycle at 4.0 GHz (%) | 49.6 | 49.3 | 49.6 |
| 2 to 4 ns against 10 to 14 ns (%) | +0.000 | +0.000 | +0.000 |
| steady after en (ns) | 0.41 | 0.40 | 0.43 |
| fine step F = 0 to 1 (% of f) | 0.0373 | 0.0347 | 0.0429 |
| fine step F = 15 to 16 (% of f) | 0.0315 | 0.0302 | 0.0344 |
| mean fine step (% of f) | 0.0368 | 0.0339 | 0.0416 |
| coarse (tap) step (% of f) | 0.864 | 0.482 | 1.416 |
| fine range (% of f) | 4.667 | 4.302 | 5.288 |
| fine range (coarse steps) | 5.40 | 8.92 | 3.74 |
| overlap of adjacent taps (% of fine range) | 81.5 | 88.8 | 73.2 |
| band 0 at vreg = vdd / 2 (GHz) | 1.841 | 1.511 | 2.603 |
| duty cycle at vreg = vdd / 2 (%) | 49.8 | 49.9 | 49.6 |

Against the budgets: band 0 reaches 4.32 GHz at ss with vreg = 0.545 V (4.0 needed, and 4.0 GHz takes 0.516 V at the ring), band 3 stays at 2.22 GHz at ff with vreg = 0.397 V (3.0 allowed), the largest fine step measured is 0.043% at ff (0.05% allowed), the fine range is at least 3.74 coarse steps (1.33 needed), the restorer runs at vreg = vdd / 2 with its duty cycle within 0.5% of 50%, and the frequency from 2 to 4 ns is within 0.001% of that from 10 to 14 ns (0.1% allowed). The ring takes 3.12 mW at 4.0 GHz at tt, about 4% over the 3 mW of the power plan. Every band spans more than a factor of 2.5 over the taps at every corner, so adjacent bands overlap widely. Band 0 alone covers 3.0 to 4.0 GHz at tt and ss. At ff band 0 bottoms out at 3.58 GHz, so 3.0 GHz takes band 2 or 3 (band 1 reaches 3.00 GHz only at its bottom tap).

The carries F = 16k - 1 to 16k are steps of 0.8 to 1.2 LSB. The carry bench (below) read the static words 47 and 48 at 0.0426% of f apart at tt and 0.0364% at ss, and 63 to 64 at 0.028% and 0.030%.

## Carry bench

`.venv/bin/python -m sim.carry --corner CORNER` (now `bench.carry`) runs tb/dco_carry.sp, the LDO and DCO with vref from a source and every line from a kit buffer, in band 0 at the level of vref that gives 4.0 GHz at F = 64 (found by the deck in four short runs). For each pair (47 and 48, 63 and 64) one run holds word a, then word b, then toggles between them every 4 ns for 40 reference cycles. bench/carry.py reads the mean period of each static word over 12 ns, from 4 ns after the start or after the step to b so that the LDO has settled, and of the toggling from its second pair to its last, where both ends sit at the same point of the toggling. The figure is the toggling's period less the mean of the two static periods, in fine LSBs of period taken from word 47 to word 64 across both runs. A largest step of 4.5 ps gives 50 steps a cycle.

| figure | tt | ss | limit |
|---|---|---|---|
| vref for 4.0 GHz at F = 64 (V) | 0.4495 | 0.5182 | |
| fine LSB (fs of period) | 91.00 | 84.07 | |
| words 47 and 48 (LSB) | +0.016 | +0.014 | within 0.5 |
| words 63 and 64 (LSB) | +0.053 | -0.038 | within 0.5 |
| `carry_error_lsb` | 0.053 | 0.038 | at most 0.5 |
| cpu_s | 493.7 | 422.5 | |

Each column is one run on commit 530fa50. The DCO of commit d161109, with its gate filters, read -4.64 and -4.66 LSB on the same deck at tt (365 CPU-seconds, build/runs/carry-old-tt): the binary bits turned off 1.27 ns before the thermometer bit turned on (dco-fine-lag.md). The blocks bench's shorter case (static words over 6 ns, three toggled pairs) read 0.049 LSB at tt and 0.073 LSB at ss on the same commit.

## Blocks bench

`.venv/bin/python -m sim.blocks --corner CORNER --out build/runs/dco/blocks-CORNER` (now `bench.blocks`) runs the LDO and DCO together (tb/loop_tune.sp) with vref at each tap's dc level: the four range ends at F = 64, then F = 0 and 127 at two adjacent taps near 4.0 GHz and near 3.0 GHz. Each run starts from the operating point with en low, releases the ring at 100 ps, and measures from 4 to 8 ns, because the LDO takes until about 4 ns to settle from what is left of the load step. Its largest step gives 50 steps a cycle: from the process's ceiling for a point of unknown frequency, and from 1.1 times the target near 4.0 and 3.0 GHz. A run that turns out faster than its step allows is run once more. Its frequencies read about 0.1% low against 1 ps steps, which does not matter for range and overlap.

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
