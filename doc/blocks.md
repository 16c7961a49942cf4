# Blocks bench

The blocks bench (`bench/blocks.py`, the sign-off bench `blocks`) puts every analog block on transistors at one corner, measures what the loop's model needs, writes the model's parameter file into its run folder, and then gives the rows that come from the model fed by those runs. Nothing is stored between runs, so every figure belongs to the corner's own transistor runs or to the model fed by them, and each printed line says which.

```
.venv/bin/python -m bench.blocks --corner tt    # or make blocks CORNER=tt
```

Under signoff the corner, header and netlist come from signoff's environment and the run folder is `$SIGNOFF_DIR`. Otherwise the runs go to `build/blocks/CORNER`.

The parts run side by side. Each part starts on a thread of its own once the parts that it waits for (the table's last column) have ended, and the bench holds its ngspice processes to four at once. When more runs wait than there are free slots, the part listed earlier in `main()` goes first. The tuning chain is listed first because the jitter estimate waits for it, and the ladder's long run starts beside it. No figure depends on the order in which the runs end. A part that fails fails the bench, no part starts after that, and every part that failed prints its error.

Each part's CPU seconds are the sum of its own ngspice runs, each read from the rusage of its process when it is reaped. The line `other child processes` gives the rest of the children's time, which is the model's build and runs, and `cpu_s` the whole. On commit b940dbd, `signoff sim signoff/lovat.toml blocks --corner ss` took 3 min 23 s of wall time and 726.9 CPU-seconds (56.5 of them in the model's build), and printed every figure exactly as the bench did with its parts one after another (CI's run of commit f66a50e, which took 661.6 CPU-seconds without the build).

## Parts

| part | runs | deck | gives | waits for |
|---|---|---|---|---|
| tuning | 12 curve points (every band at taps 0, 64 and 127, fine word 64), then fine words 0 and 127 at each N's codes and at the tap above those for 3.0 and 4.0 GHz | `tb/loop_tune.sp` | range, overlap, the DCO's curves, the fine gain at each N | none |
| exact codes and fine lag | the codes for 3.0 and 4.0 GHz, and a fine-word step each way at 4.0 GHz's band and tap | `tb/loop_tune.sp` | the records for the duty runs, `dco_fine_tau` | tuning |
| ladder | operating points and the ac run at tap 63, one tap up from tap 0 and one down from tap 127 | `tb/ladder.sp`, cut | `ladder_*`, `bypass_release_lsb` | none |
| LDO | tap 64 only, its operating point and its 16 ns run, without the ac, noise, rejection and dc runs | `tb/ldo.sp`, cut | `ldo_offset`, `ldo_tau` | none |
| TDC | five offsets at a 2 ps largest step, without the +160 ps range run | `tb/tdc.sp`, cut | `tdc_step`, `tdc_zero`, `tdc_paired` | none |
| divider limit | one trial of N = 12 and 16 at 1.2 times the top code's frequency | `tb/div_speed.sp`, cut | `div_fmax` | tuning |
| divider restart | N = 16 at four of the eight phases, up to the first counted edge | `tb/div.sp`, cut | `div_restart_early`, `div_restart_late` | none |
| ripple | 2 mV on vdd at 50 and 100 MHz with the ring running and vref from a source, and an ac run with the ladder in and the ring held | `tb/loop_tune.sp`, `tb/ripple_ac.sp` | `ripple_pp_ps`, and `direct_gain_ghz_v`, the gain from vdd to frequency beyond vreg | exact codes and fine lag, TDC |
| fine carry (tt and ss) | the fine word toggled every reference cycle across 47/48 and 63/64 at 4.0 GHz's band and tap, one run a pair | `tb/dco_carry.sp` | `carry_error_lsb` | exact codes and fine lag |
| duty | the spine buffer driven by the recorded clk_dco at 3.0 and 4.0 GHz | `tb/buf_dco.sp` | `duty_min_pct`, `duty_max_pct` | exact codes and fine lag |
| model phase step | the real-number model's 60 ps step at N = 16 from the parameter file | `model/run.py` | the difference from `model/response.py` | every part above but ripple and fine carry (the parameter file) |
| jitter (ss only) | the budget's kicks, frozen instants and regulator noise | `model/budget.py` | `jitter_ps` | exact codes and fine lag, TDC |

The cut decks are the block benches themselves with named lines removed or changed (`sim/parameters.py`), and a deck that no longer holds those lines fails the bench. Why each cut is safe, and what the first cuts got wrong, is in `doc/notes/blocks-short-runs.md`.

## Parameter file

The file is `lovat.params` in the run folder, one `name value` pair a line in SI units. Its keys are the model's (`model/params.py`). The table says where each one comes from.

| key | taken from |
|---|---|
| `ladder_v0`, `ladder_v_step` | the ladder's taps 0 and 127 at their operating points, each tap's own level (vref less its offset) |
| `ladder_tau` | the filter pole at tap 63 with the bypass open, from the ac run |
| `ladder_drift_v` | vref less its tap at tap 64 at the operating point, which is where the leakage leaves it |
| `ladder_release_v` | vref less its tap 4 ns after the hold switch opens, in whichever of the two tap changes leaves more |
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

The bandwidth and peaking come from `model/response.py` at each N from 12 to 16. The DCO gain is the one measured at that N's codes, the TDC step and the fine lag are the corner's, and Kp is chosen once for N = 16 by `model.loop.proportional_gain`, as the loop bench sets it. The norm is the one that `lovat_cal`'s gain step would set: it drives four TDC LSBs into the proportional path at unit norm (64), counts the cycles that the phase takes to cross 32 LSBs, and sets norm to that count times 7/8, within 24 to 192. For example, a loop gain of 0.055 a cycle at unit norm crosses in 145 cycles and gets norm 126, which brings the gain to 0.108 against the target of 28/256. The constants are `lovat_cal`'s, written again in `model/response.py`.

A chip out of reset does not get that Kp. The rows `reset_bandwidth_low`, `reset_bandwidth_high`, `reset_peaking` and `reset_norm_margin` take the LOOP register's reset Kp, read from `rtl/lovat_regs.sv`, at N = 16 in every band whose curve reaches 4.0 GHz, since a track start may take another band than the search. The bench measures the fine word's ends at each such band's tap for 4.0 GHz (at most two runs a band beside the tuning's), and a norm that the gain step reads outside 24 to 192 is held to the nearer bound, as `lovat_cal` does. The margin is the smaller of the read norm over 24 and 192 over it (`doc/notes/logic-cal-norm-range.md`).

## Supply ripple

The regulator and DCO deck runs at the band, tap and fine word for 4.0 GHz, with a 2 mV sine on vdd from 2 ns. From 1 ns after the sine starts, the rising edges of clk_dco over exactly one ripple period are fitted with an offset, a mean period and a sine and cosine at the ripple frequency, which gives the open-loop time error as a phasor against the sine. A run of one period at 1 MHz would last 1 µs, so only 50 and 100 MHz are run as transients. These runs hold vref with a source at the tap's level. With the ladder's 512 devices in, the deck costs about 3.8 CPU-seconds a simulated ns against 0.9 without them, and at 50 MHz a run with the ladder in read 1.50 ps against 1.58 ps without it. The ladder's own path is read by the ac run.

Each run also records ring1, ahead of the level restorer, and vreg. ring1's edges give the ring's own time error, and vreg's means over each clock period give its ripple. What ring1's frequency does beyond what that ripple explains at the band's gain to vreg is the gain from vdd straight to frequency (`direct_gain_ghz_v`, the worse of the two runs), and clk_dco's time error less ring1's is the restorer's delay, which moves the edges with vdd without moving the frequency (`doc/notes/dco-supply-direct-path.md`).

The rest of the band comes from an ac run of the same circuit with the ladder in and the ring held (vreg over vdd, 20 points a decade from 1 to 100 MHz), times the DCO's gain to vreg at the 4.0 GHz point from the band's curve. The largest direct gain and the largest restorer delay of the two runs are added to it at every frequency, magnitude to magnitude, because their phases are known at the transients' frequencies only, so the sum is an upper bound. Each open-loop amplitude is multiplied by the loop's error transfer at N = 16, and `ripple_pp_ps` is twice the worst of them, over the ac grid and the two transient runs. The ac run must start from a true operating point. ngspice falls back to a transient for one that it can't find, and an ac run from there has no loop gain in the LDO, so the runner refuses a run that took the fallback (`doc/notes/op-fallback.md`) and the bench runs the deck under KLU and then SPARSE.

For example, at tt on commit 530fa50 the runs read a gain beyond vreg of -0.011 + 0.008j GHz/V at 50 MHz and -0.025 + 0.004j at 100 MHz, and the worst ripple is 2.79 ps pp near 4 MHz, from 1.61 ps of open-loop time error of which 0.84 ps comes through vreg.

## Results

The figures below come from one run at tt and one at ss with the bench's code as of 0b3a873. ff was not run, and neither was signoff.

| figure | tt | ss | limit | source |
|---|---|---|---|---|
| `fmax_ghz`, highest frequency, band 0 at tap 127 | 6.7679 | 4.3151 | at least 4.0 | transistors |
| `fmin_ghz`, lowest frequency, band 3 at tap 0 | 1.3611 | 1.0312 | at most 3.0 | transistors |
| `overlap_pct` | 59.04 | 69.86 | at least 25 | transistors |
| `bw_min_mhz` | 7.335 | 7.492 | at least 4 | model fed by transistors |
| `bw_max_mhz` | 7.505 | 7.675 | at most 14 | model fed by transistors |
| `peaking_db` | 0.990 | 1.002 | at most 2.5 | model fed by transistors |
| `ripple_pp_ps` | 37.496 | 12.802 | at most 25 | transistors shaped by the model |
| `duty_min_pct` / `duty_max_pct` | 49.236 / 49.290 | 48.293 / 48.604 | 45 to 55 | transistors |
| `jitter_ps` | not run | 1.723 | at most 5 (4 stretch) | estimate (`model/budget.py`) |
| model phase step against `model/response.py` (% of 60 ps) | 8.82 | 8.11 | | model |
| `cpu_s` | 784.1 | 842.6 | 900, the bench's budget | |

The tt run was `.venv/bin/python -m sim.blocks --corner tt` and the ss run `.venv/bin/python -m sim.blocks --corner ss` with its `--out` in a folder outside the project. At tt the worst ripple is 37.5 ps pp at 2.0 MHz, nearly all of it from the gain beyond vreg (38.7 ps of open-loop time error, of which 1.6 ps come through vreg), so the ripple row fails there (`doc/notes/dco-supply-direct-path.md`). At ss the gain beyond vreg is 0.13 GHz/V, and the worst, 12.8 ps pp, sits at 1 MHz, where the path through vreg gives 19.2 ps of the 29.4 ps of open-loop time error. The model's phase step differs from the linear response by at most 5.3 ps at tt and 4.9 ps at ss, over the 60 cycles compared. Those runs used the model as first merged (279fe2b). With the model of f348cb8 the same comparison on the tt run's parameter file gives 4.1 ps (6.8%), from a call of the bench's `model_step` alone.

| part | tt (CPU-s) | ss (CPU-s) |
|---|---|---|
| tuning | 303.1 | 197.3 |
| exact codes and fine lag | 61.6 | 47.5 |
| ladder | 15.7 | 17.0 |
| LDO | 25.1 | 27.5 |
| TDC | 106.8 | 104.9 |
| divider limit | 68.2 | 72.7 |
| divider restart | 79.3 | 99.5 |
| ripple | 62.5 | 52.3 |
| duty | 2.9 | 2.6 |
| model phase step (Verilator build and run) | 58.8 | 67.4 |
| jitter | | 153.9 |
| `cpu_s` | 784.1 | 842.6 |

The ladder part now runs one tap up from tap 0 and one down from tap 127, 24 ns each, for `bypass_release_lsb`. On commit 0725fcb, `signoff sim signoff/lovat.toml blocks --corner ff` gave `bypass_release_lsb` = 0.0254 (the row bypass_release holds it to 0.1) and `cpu_s` = 716.2, of which the ladder took 233.1 CPU-seconds against about 16 before. Since then the ladder's cut also drops its two noise runs, which took about 48 CPU-seconds of a scratch run at ff, and the two tap changes take about 120 CPU-seconds each. The tt and ss columns above predate it.

CPU seconds grow with the machine's load, which stood at a load average of 3 to 5 on its eight cores during these runs. An earlier form of the bench, whose ripple transients carried the ladder, took 636.3 CPU-seconds at tt on a quieter machine and 842.3 under load.

The tuning curves at tt (`doc/tuning_tt.png`) are drawn by `sim/tuning_plot.py` from the tt run's `blocks.json`:

```
.venv/bin/python -m sim.tuning_plot build/blocks/tt/blocks.json doc/tuning_tt.png
```
