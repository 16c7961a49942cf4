# DCO (lovat_dco)

The DCO is a five-stage inverter ring supplied from vreg, with switched capacitance on its five nodes and an AC-coupled level restorer that gives a full-swing clock on vdd. The LDO sets the coarse frequency through vreg, a two-bit band adds fixed capacitance for range, and a 7-bit fine bank trims within one LDO tap.

## Ports

| port | direction | meaning |
|---|---|---|
| vreg | supply in | ring supply from the LDO, 0.36 to 0.60 V |
| band0, band1 | in, 0 to vdd | band code, band1 weighs twice band0. High adds capacitance, so a higher band is slower |
| fine_t0 .. fine_t6 | in, 0 to vdd | thermometer part of the fine word, 16 LSBs each |
| fine_b0 .. fine_b3 | in, 0 to vdd | binary part of the fine word, 1, 2, 4 and 8 LSBs |
| clk_dco | out, 0 to vdd | restored clock to the prescaler and the output buffer |
| vdd, vss | supply | restorer supply and ground |

The fine word is F = 16 (number of fine_t high) + sum(fine_b_i 2^i), 0 to 127. A higher F gives a lower frequency. The thermometer lines can be set in any order, because every thermometer bit has the same weight.

## Ring

Each stage is an LVT inverter of 1680 fins (nfin = 16, nf = 105) at twice the minimum length, for lower flicker noise. Its size sets the ring current (6.8 mA at 4.0 GHz, tt), which is the 3 mW of the power plan. Each node carries 438 fF of fixed capacitance, which puts band 0 at F = 64 near 4.4 GHz at ss with vreg = 0.545 V. The ring starts from an .ic on alternate nodes in the testbench.

## Band

Each node has an NMOS switch (288 fins for band0, 560 for band1) to 172 fF (band0) or 343 fF (band1). The switches are sized for an RC near 4 ps. The switches pass the node fully only up to about vdd minus a threshold, so the band step is a little smaller at the top of the vreg range. The band sizes come from the two range ends, which sit at opposite corners:

| end | condition | needs |
|---|---|---|
| top | ss, 125 °C, vreg = 0.545 V, band 0, F = 64 | at least 4.0 GHz |
| bottom | ff, -40 and 125 °C, vreg = 0.397 V, band 3, F = 64 | at most 3.0 GHz |

At 0.397 V the ring runs faster hot than cold (the threshold drop wins over mobility), so ff at 125 °C sets the bottom end. At 0.545 V ss at 125 °C is slower than ss at -40 °C.

## Fine bank

The fine capacitors are NMOS MOS capacitors with source and drain on a ring node and the gate on the control line. A gate at vdd inverts the channel over most of the node swing, and a gate at 0 leaves only the fringe. Every bit is built from the same 15-fin finger at l = 40 nm and weighted by nf (1, 2, 4, 8 and 16 fingers), because the fringe capacitance of a finger does not scale with nfin. The eleven devices are spread over the five nodes.

Each gate is filtered by a resistor from the control line and a capacitor to vss of about twelve times the gate capacitance, scaled with the bit so that every bit has RC = 0.84 ns at tt. Without it the ring's displacement current bounced the kit buffer that drives the line and the bank was not monotonic at F = 15 to 16 (see dco-fine-bank-bounce.md). The filter delays a fine-word change by a first-order lag of 0.84 ns at tt, 1.0 ns at ss and 0.67 ns at ff, which the loop must count as latency.

The relative weight of the bank grows at low vreg, where the MOS capacitors stay inverted over the whole swing. This tracks the coarse step, which also grows at low vreg.

## Level restorer

ring1 drives an 8 fF capacitor into an inverter on vdd whose input is held at its own trip point by a 40 kΩ feedback resistor. The restorer therefore needs no dc level from the ring and works at any vreg. Two more inverters (3 and 6 fins) square the edge and drive clk_dco. The restorer draws from vdd, not from vreg.

## Testbench

tb/dco.sp feeds vreg from a source through 0.5 Ω with 10 pF (standing for the LDO output), drives all thirteen control lines from kit buffers (BUFx2_ASAP7_75t_L) on dc sources, and loads clk_dco with a kit INVx2 (the output buffer's first stage, with 4 fF behind it) and 3 fF for the prescaler. A .control loop sweeps band, vreg and F with alterparam. Frequency is taken on clk_dco from the second rising edge to the last one before the end of each run (3 to 12 cycles). The bench finds the vreg for 4.0 GHz in band 0 at F = 64 by three secant steps, and measures power, duty cycle, the fine steps and one tap step there. The vreg values printed are the source setting (vreg_set) and the mean at the ring (vreg), which is lower by the drop across 0.5 Ω.

| figure | meaning |
|---|---|
| f_bottom_ghz_bandB, f_top_ghz_bandB | F = 64, vreg at the bottom (0.54 vdd) and top (0.82 vdd) tap |
| fmin_ghz, fmax_ghz | band 3 at the bottom tap, band 0 at the top tap |
| vreg_set_4ghz_v, vreg_4ghz_v | vreg for 4.0 GHz in band 0 at F = 64 |
| ireg_ma, ring_power_mw | ring current and power from vreg at that point |
| duty_pct | clk_dco duty cycle at that point |
| lsb_first_pct, lsb_boundary_pct, lsb_mean_pct | fine step F = 0 to 1, F = 15 to 16, and range / 127, in % of f |
| coarse_step_pct | one tap (0.28 vdd / 127) up from the 4.0 GHz point |
| fine_range_pct, fine_range_steps, overlap_pct | F = 0 to 127, in % of f, in coarse steps, and the overlap of adjacent taps as a share of the fine range |
| f_half_vdd_ghz, duty_half_vdd_pct | band 0 with vreg = vdd / 2, the lowest vreg the restorer must take |

The bench holds 119 BSIM-CMG devices (37 of them in the DCO) and simulates about 48 ns. It needs `.options klu` (see dco-bench-solver.md).

## Results

Each column is one run of `.venv/bin/python -m sim.deck tb/dco.sp --corner CORNER --out build/runs/dco/dco-CORNER`.

| figure | tt (0.70 V, 25 °C) | ss (0.665 V, 125 °C) | ff (0.735 V, -40 °C) |
|---|---|---|---|
| band 0, top tap (GHz) | 6.962 | 4.435 | 11.0 |
| band 0, bottom tap (GHz) | 2.468 | 1.867 | 3.719 |
| band 1, top tap (GHz) | 5.952 | 3.744 | 9.594 |
| band 1, bottom tap (GHz) | 1.964 | 1.473 | 3.014 |
| band 2, top tap (GHz) | 5.160 | 3.208 | 8.449 |
| band 2, bottom tap (GHz) | 1.634 | 1.215 | 2.537 |
| band 3, top tap (GHz) | 4.522 | 2.779 | 7.507 |
| band 3, bottom tap (GHz) | 1.396 | 1.032 | 2.186 |
| vreg at the ring for 4.0 GHz, band 0 (V) | 0.441 | 0.508 | 0.402 |
| ring current at 4.0 GHz (mA) | 6.761 | 8.612 | 5.599 |
| ring power at 4.0 GHz (mW) | 2.984 | 4.374 | 2.253 |
| clk_dco duty cycle at 4.0 GHz (%) | 49.6 | 49.2 | 49.4 |
| fine step F = 0 to 1 (% of f) | 0.0272 | 0.0165 | 0.0433 |
| fine step F = 15 to 16 (% of f) | 0.0279 | 0.0164 | 0.0432 |
| mean fine step (% of f) | 0.0263 | 0.0159 | 0.0418 |
| coarse (tap) step (% of f) | 0.865 | 0.395 | 1.492 |
| fine range (% of f) | 3.334 | 2.021 | 5.304 |
| fine range (coarse steps) | 3.855 | 5.115 | 3.555 |
| overlap of adjacent taps (% of fine range) | 74.1 | 80.5 | 71.9 |
| band 0 at vreg = vdd / 2 (GHz) | 1.878 | 1.528 | 2.688 |
| duty cycle at vreg = vdd / 2 (%) | 49.3 | 49.5 | 49.1 |

Against the budgets: band 0 reaches 4.43 GHz at ss with vreg = 0.545 V (4.0 needed), band 3 stays at 2.19 GHz at ff with vreg = 0.397 V (3.0 allowed), the largest fine step is 0.043% at ff (0.05% allowed), the fine range is at least 3.6 coarse steps (1.33 needed, so adjacent taps overlap by at least 72%), and the ring takes 3.0 mW at 4.0 GHz at tt. Every band spans more than a factor of 2.5 over the taps at every corner, so adjacent bands overlap widely. Band 0 alone covers 3.0 to 4.0 GHz at tt and ss. At ff band 0 bottoms out at 3.72 GHz, so 3.0 GHz takes band 2 or 3 (band 1 reaches only 3.01 GHz at its bottom tap).

## Open points

- No .noise or impulse sensitivity run has been made yet, so the ring's share of the jitter budget is unchecked.
- The crossings were run on a short deck with ideal control drive and a one-cycle frequency (build/runs/dco/probe.sp, `--corner ss --temp -40` and `--corner ff --temp 125`), not on tb/dco.sp. Band 0 at 0.545 V gave 5.01 GHz at ss, -40 °C, and band 3 at 0.397 V gave 2.78 GHz at ff, 125 °C, so both range ends hold there too.
- The fine range in coarse steps was measured only at the 4.0 GHz point of each corner. The coarse step is largest at ff near the bottom tap (about 2% of f at 0.37 V from the tuning table), where the fine range has not been measured.
- Nothing is drawn, and the doubled wire load has not been run. A ring node carries about 0.5 pF against 0.15 fF of wire, so we expect little change there.
