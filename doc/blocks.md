# Blocks bench

The blocks bench (`sim/blocks.py`, the sign-off bench `blocks`) puts every analog block on transistors at one corner, measures what the loop's model needs, writes the model's parameter file into its run folder, and then gives the rows that come from the model fed by those runs. Nothing is stored between runs, so every figure belongs to the corner's own transistor runs or to the model fed by them, and each printed line says which.

```
.venv/bin/python -m sim.blocks --corner tt      # or make blocks CORNER=tt
```

Under signoff the corner, header and netlist come from signoff's environment and the run folder is `$SIGNOFF_DIR`. Otherwise the runs go to `build/blocks/CORNER`. The bench runs at most two ngspice processes at once, one part after another, and prints each part's CPU seconds and `cpu_s` for the whole.

## Parts

| part | runs | deck | gives |
|---|---|---|---|
| tuning | 12 curve points (every band at taps 0, 64 and 127, fine word 64), then fine words 0 and 127 at each N's codes and at the tap above those for 3.0 and 4.0 GHz | `tb/loop_tune.sp` | range, overlap, the DCO's curves, the fine gain at each N |
| exact codes and fine lag | the codes for 3.0 and 4.0 GHz, and a fine-word step each way at 4.0 GHz's band and tap | `tb/loop_tune.sp` | the records for the duty runs, `dco_fine_tau` |
| ladder | operating points and the ac run at tap 63 | `tb/ladder.sp`, cut | `ladder_*` |
| LDO | tap 64 only, without the 210 ns rejection run and the dc sweep | `tb/ldo.sp`, cut | `ldo_offset`, `ldo_tau` |
| TDC | five offsets at a 2 ps largest step, without the +160 ps range run | `tb/tdc.sp`, cut | `tdc_step`, `tdc_zero`, `tdc_paired` |
| divider limit | one trial of N = 12 and 16 at 1.2 times the top code's frequency | `tb/div_speed.sp`, cut | `div_fmax` |
| divider restart | N = 16 at four of the eight phases, up to the first counted edge | `tb/div.sp`, cut | `div_restart_early`, `div_restart_late` |
| ripple | 2 mV on vdd at 50 and 100 MHz with the ring running, and an ac run with it held | `tb/loop_tune.sp` with the ladder, `tb/ripple_ac.sp` | `ripple_pp_ps` |
| duty | the spine buffer driven by the recorded clk_dco at 3.0 and 4.0 GHz | `tb/buf_dco.sp` | `duty_min_pct`, `duty_max_pct` |
| model phase step | the real-number model's 60 ps step at N = 16 from the parameter file | `model/run.py` | the difference from `model/response.py` |
| jitter (ss only) | the budget's kicks, frozen instants and regulator noise | `model/budget.py` | `jitter_ps` |

The cut decks are the block benches themselves with named lines removed or changed (`sim/parameters.py`), and a deck that no longer holds those lines fails the bench. Why each cut is safe, and what the first cuts got wrong, is in `doc/notes/blocks-short-runs.md`.

## Parameter file

The file is `lovat.params` in the run folder, one `name value` pair a line in SI units. Its keys are the model's (`model/params.py`). The table says where each one comes from.

| key | taken from |
|---|---|
| `ladder_v0`, `ladder_v_step` | the ladder's taps 0 and 127 at their operating points, each tap's own level (vref less its offset) |
| `ladder_tau` | the filter pole at tap 63 with the bypass open, from the ac run |
| `ladder_drift_v` | vref less its tap at tap 64 at the operating point, which is where the leakage leaves it |
| `ldo_offset`, `ldo_tau` | vreg less vref with the ring running, and the time constant of a 10 mV vref step, at tap 64 |
| `dco_bN_a0`, `_a1`, `_a2` | the quadratic through the band's three points at fine word 64, against the vreg that each run measured |
| `dco_fine_rel` | the fine gain between words 0 and 127 at 4.0 GHz's codes, over the frequency there |
| `dco_fine_tau` | the mean of the two fine-word steps' mean delays (`doc/notes/dco-fine-lag.md`) |
| `div_fmax` | the frequency of the passing trial, a lower bound above every frequency the codes reach |
| `div_restart_early`, `div_restart_late` | the earliest landing, and the latest plus an eighth of a DCO period for the phase that is not run |
| `tdc_step`, `tdc_zero` | the line step and the zero of the fit through the offsets inside the range |
| `tdc_range` | 20, the line's taps each side of the reference delay |
| `tdc_paired` | 1 when the fitted code step is 1.5 line steps or more |

## Loop rows

The bandwidth and peaking come from `model/response.py` at each N from 12 to 16. The DCO gain is the one measured at that N's codes, the TDC step and the fine lag are the corner's, and Kp is chosen once for N = 16 by `sim.loop.proportional_gain`, as the loop bench sets it. The norm is the one that `lovat_cal`'s gain step would set: it drives four TDC LSBs into the proportional path at unit norm (64), counts the cycles that the phase takes to cross 32 LSBs, and sets norm to that count times 7/8, within 24 to 192. For example, a loop gain of 0.055 a cycle at unit norm crosses in 145 cycles and gets norm 126, which brings the gain to 0.108 against the target of 28/256. The constants are `lovat_cal`'s, written again in `sim/blocks.py`.

## Supply ripple

The regulator and DCO deck runs with the ladder itself in place of the tap's source, at the band, tap and fine word for 4.0 GHz, with a 2 mV sine on vdd from 2 ns. From 1 ns after the sine starts, the rising edges of clk_dco over exactly one ripple period are fitted with an offset, a mean period and a sine and cosine at the ripple frequency, which gives the open-loop time error. A run of one period at 1 MHz would last 1 µs, and with the ladder's 512 devices the deck costs about 3.8 CPU-seconds a simulated ns against 0.9 without it, so only 50 and 100 MHz are run as transients.

The rest of the band comes from an ac run of the same circuit with the ring held (vreg over vdd, 20 points a decade from 1 to 100 MHz), times the DCO's gain to vreg at the 4.0 GHz point from the band's curve. The held ring misses the paths from vdd that do not pass through vreg, and the transient runs read 1.8 to 2.9 times more than the ac run at tt and 1.3 to 1.4 times more at ss. The ac reading is therefore scaled up by the largest of those ratios before it counts. Each open-loop amplitude is multiplied by the loop's error transfer at N = 16, and `ripple_pp_ps` is twice the worst of them.

## Results

The figures below come from one run at tt and one at ss with the bench as committed. ff was not run, and neither was signoff.

| figure | tt | ss | limit | source |
|---|---|---|---|---|
| `fmax_ghz`, highest frequency, band 0 at tap 127 | 6.7679 | 4.3151 | at least 4.0 | transistors |
| `fmin_ghz`, lowest frequency, band 3 at tap 0 | 1.3612 | 1.0316 | at most 3.0 | transistors |
| `overlap_pct` | 59.04 | 69.86 | at least 25 | transistors |
| `bw_min_mhz` | 7.335 | 7.492 | at least 4 | model fed by transistors |
| `bw_max_mhz` | 7.505 | 7.675 | at most 14 | model fed by transistors |
| `peaking_db` | 0.990 | 1.002 | at most 2.5 | model fed by transistors |
| `ripple_pp_ps` | 4.525 | 11.571 | at most 25 | transistors shaped by the model |
| `duty_min_pct` / `duty_max_pct` | 49.236 / 49.290 | 48.293 / 48.604 | 45 to 55 | transistors |
| `jitter_ps` | not run | 1.723 | at most 5 (4 stretch) | estimate (`model/budget.py`) |
| model phase step against `model/response.py` (% of 60 ps) | 8.22 | 8.92 | | model |
| `cpu_s` | 839.4 | 706.0 | 900, the bench's budget | |

The tt run was `.venv/bin/python -m sim.blocks --corner tt` and the ss run `.venv/bin/python -m sim.blocks --corner ss --out /tmp/blk/bench_ss`. At tt the worst ripple comes from the ac reading at 1 MHz (4.52 ps pp), scaled by 2.87 to the 50 MHz run, and the 50 MHz run itself gives 2.93 ps pp. At ss the worst ripple also sits at 1 MHz, from the ac reading scaled by 1.39, and the 50 MHz run gives 1.66 ps pp. The ac run does not tell which path carries the ripple at 1 MHz.

| part | tt (CPU-s) | ss (CPU-s) |
|---|---|---|
| tuning | 252.2 | 133.1 |
| exact codes and fine lag | 59.3 | 34.2 |
| ladder | 14.8 | 13.2 |
| LDO | 36.9 | 20.9 |
| TDC | 92.8 | 78.5 |
| divider limit | 47.0 | 53.8 |
| divider restart | 67.6 | 54.9 |
| ripple | 205.6 | 164.7 |
| duty | 2.5 | 1.7 |
| model phase step (Verilator build and run) | 60.6 | 46.2 |
| jitter | | 104.7 |
| `cpu_s` | 839.4 | 706.0 |

CPU seconds grow with the machine's load. The tt run shared the machine with more runs than the ss run did, and an earlier tt run of the same parts on a quieter machine took 636.3 CPU-seconds.

The tuning curves at tt (`doc/tuning_tt.png`) are drawn by `sim/tuning_plot.py` from the tt run's `blocks.json`:

```
.venv/bin/python -m sim.tuning_plot build/blocks/tt/blocks.json doc/tuning_tt.png
```
