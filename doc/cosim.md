# Co-simulation of the logic

The loop decks run the logic inside ngspice as a d_cosim instance. The model is `lovat_cosim`, a wrapper around `lovat_logic` with one input vector `din[156:0]` and one output vector `dout[168:0]`. Verilator builds it into `build/cosim/lovat_cosim.so`:

```
rtl/build_cosim.sh
```

The script runs ngspice's `vlnggen` with our own shim (`rtl/cosim/verilator_shim.cpp`) ahead of the stock one on the sourcepath, because the stock shim handles ports of at most 32 bits. In our shim, bit k of the port is position k of the vector on the instance line, so the instance lists `din[0]` first and `dout[0]` first. Every output bit is reported at the first step, so no bridge starts at its undefined level. A build takes about 20 s.

## Instance

```
alogic [drst dref ddiv dq0 dq1 ... dq39 dtrack ...] [o_ldo_en o_bypass ... o_sel127] null lovat_cosim
.model lovat_cosim d_cosim simulation="../../../cosim/lovat_cosim.so" delay=10p queue_size=256
```

The `simulation` path is taken from the run folder, here `build/runs/WORKER/NAME`. A deck that is run elsewhere, or written by a script, gives the absolute path of `build/cosim/lovat_cosim.so`. The `delay` must be set, since the default of 1 ns shifts every control line by a quarter of a reference cycle. Register inputs are tied to two constant digital nodes, one from vdd and one from vss through an adc_bridge, and the same node may appear at any number of positions.

Inputs pass an `adc_bridge` with `in_low = in_high = vdd/2` and 1 ps delays, and outputs a `dac_bridge` with `out_high = vdd`, 10 ps edges and `out_undef = vdd/2`. `tb/cosim_smoke.sp` contains the complete form.

## Timing

Every register is on the rising edge of ref_clk except the frequency detector's Gray counter, which runs on div_clk. The TDC word is registered at the ref_clk edge after the one that the TDC sampled, and the fine word changes one edge later, so a TDC sample reaches `fine_t` and `fine_b` two reference cycles after the edge that took it. The first TDC word after reset is dropped, because the TDC flops may not have sampled yet.

From reset, `ldo_en` is high, `bypass` is high and band, tap and fine show the preset codes, before any ref_clk edge. Both starts then run the sequence of `doc/logic.md`: `bypass` falls after `bypass_cycles` edges (HOLD, at least four cycles before the PI closes), a track start skips the search, `restart` comes from a flop and is high for `RESTART_CYCLES` (2) cycles, and the PI closes `CLOSE_DELAY` (2) cycles after it falls, with the integrator loaded with `preset_fine` and frozen on each saturated cycle for the 64 cycles of the slew. The PI starts in its acquisition gear (`gear_kp`, `gear_ki`, `gear_cycles`) and steps down to `kp_mant`, `kp_shift` and the tracking Ki after it. `bypass` is high again for one cycle at every tap change.

The wrapper ties the inputs that the loop decks do not drive to their inactive values: enable high, no restart request, N load, reference loss, gain step (`norm_enable` low) or ratio load, the outer deadzone at 255, the FD asleep for 4,095 cycles, and the slip and saturation rules off. The integrator at a rail and no lock within 4,096 cycles still lead to a re-entry, as they cannot be turned off. The calibration's ratio step waits for two settled 128-cycle averages of the integrator, so it cannot start within a loop deck's run. `sim/cosim.py` fills the three gear fields with the register block's reset values when a deck leaves them out.

A positive e (div_clk early, DCO fast) raises the fine word, which slows the DCO.

## Smoke test

`tb/cosim_smoke.sp` runs the logic in track mode at N = 16 with Kp = 4 fine LSBs per TDC LSB (kp_mant 4, kp_shift 4, norm 64). The TDC word gives e = +5 until just after the ref_clk edge at 33 ns and e = -5 after it. The figures below come from `.venv/bin/python -m sim.deck tb/cosim_smoke.sp --corner tt --out build/runs/logic/cosim_smoke-tt`, which took 4.0 min for 61 ns with 17 kit INVx2 cells (68 devices).

| figure | value | expected |
|---|---|---|
| fine_preset (5 ns, in reset) | 64 | preset_fine |
| fine_positive_e (32 ns) | 86 | 64 + 20 + about 5/16 a cycle |
| fine_negative_e (60 ns) | 45 | falls by 40 at the step, then about 5/16 a cycle |
| latency_cycles | 2.008 | 2, plus the bridge and inverter delays |
| onehot_min, onehot_max | 1, 1 | exactly one sel line high |
| bypass_at_reset, ldo_en_at_reset | 0.7 V, 0.7 V | high before the first edge |
| bypass_in_track (20 ns) | 0 | released with bypass_cycles = 0 |

## din

| bits | signal | meaning |
|---|---|---|
| 0 | rst_n | Asynchronous reset, active low |
| 1 | ref_clk | Reference clock, 250 MHz |
| 2 | div_clk | Divider output, counted by the frequency detector |
| 42:3 | tdc_q[39:0] | TDC retiming flops (QN outputs, odd stages inverted) |
| 43 | track_start | Start mode: 1 tracks from the preset codes, 0 runs the cold search |
| 48:44 | ndiv[4:0] | Division ratio N, 12 to 16 |
| 50:49 | preset_band[1:0] | Preset band |
| 57:51 | preset_tap[6:0] | Preset ladder tap |
| 64:58 | preset_fine[6:0] | Preset fine word, also the integrator preload in track mode |
| 67:65 | kp_mant[2:0] | Kp mantissa |
| 70:68 | kp_shift[2:0] | Kp shift |
| 78:71 | norm[7:0] | Loop-gain normalisation, 64 = 1.0 |
| 85:79 | window_low[6:0] | Inner window, low end |
| 92:86 | window_high[6:0] | Inner window, high end |
| 99:93 | ratio_up[6:0] | Fine LSBs added to the integrator at a tap step up |
| 106:100 | ratio_down[6:0] | Fine LSBs taken from the integrator at a tap step down |
| 114:107 | bypass_cycles[7:0] | Reference cycles of ladder bypass after reset |
| 118:115 | fd_log2m[3:0] | Frequency detector window, 2^fd_log2m reference cycles |
| 122:119 | fd_log2m_long[3:0] | Window of the fine search, 2^fd_log2m_long reference cycles |
| 130:123 | fd_deadzone[7:0] | Deadzone half-width in div_clk counts |
| 135:131 | lock_window[4:0] | Lock window in TDC LSBs |
| 143:136 | lock_count[7:0] | Cycles in the window before lock |
| 145:144 | gear_kp[1:0] | Acquisition gear: Kp times 2^gear_kp |
| 148:146 | gear_ki[2:0] | Acquisition gear: Ki times 2^gear_ki |
| 156:149 | gear_cycles[7:0] | Reference cycles in the acquisition gear after the PI closes |

## dout

| bits | signal | meaning |
|---|---|---|
| 0 | ldo_en | LDO enable, high from reset |
| 1 | bypass | Ladder filter bypass |
| 2 | restart | Divider restart request |
| 3 | lock | Lock |
| 5:4 | band[1:0] | DCO band |
| 12:6 | fine_t[6:0] | Fine bank thermometer, fine_t[i] = (F[6:4] > i) |
| 16:13 | fine_b[3:0] | Fine bank binary bits, F[3:0] |
| 19:17 | s[2:0] | Swallow count, N - 12 |
| 26:20 | status[6:0] | {fd_above, fd_below, search phase[1:0], sequencer state[2:0]} |
| 33:27 | fine[6:0] | Fine word F, for benches |
| 40:34 | tap[6:0] | Tap code, for benches |
| 168:41 | sel[127:0] | One-hot ladder select |

The status field reads as follows.

| status bits | value | meaning |
|---|---|---|
| 2:0 | 0 | reset, before the first edge |
| 2:0 | 1 | ladder bypass hold before the search |
| 2:0 | 2 | search |
| 2:0 | 3 | divider restart |
| 2:0 | 4 | closing delay |
| 2:0 | 5 | track (PI closed) |
| 2:0 | 6 | calibration |
| 2:0 | 7 | drift measurement, reference outage or enable low |
| 4:3 | 0 to 3 | search phase: band SAR, tap SAR, linear steps, fine SAR |
| 5 | 1 | last window below the deadzone |
| 6 | 1 | last window above the deadzone |
