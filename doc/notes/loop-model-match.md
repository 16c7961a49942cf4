# Loop bench: the model against the transistor runs

The loop bench ends by running the real-number model (the SystemVerilog blocks around the logic's own RTL) beside each of its two runs and comparing the phase error at every reference edge. `model_error_pct` is the largest absolute difference over the compared edges as a share of the 60 ps step, the worse of the two comparisons. The bench prints each part (`model_error_settle_pct`, `model_error_transistor_pct`), the edge that gave it and what the comparison leaves out. The code is in `model/match.py`, called from `bench/loop.py`.

## Parameter file

Every entry comes from the bench's own runs at the corner. Nothing is read from another bench or a stored table.

| entries | taken from |
|---|---|
| `dco_b*_a0`, `dco_fine_rel` | the tuning's preset frequency and fine gain at the loop deck's loading, as a straight line in the fine word |
| `dco_b*_a1`, `dco_b*_a2` | 0, because the tap stays at its preset in both runs (the inner window is the whole fine range) |
| `dco_fine_tau` | the mean of two fine-word steps (to 0 and back) at the preset codes on the tuning deck, as in the blocks bench; 1 ps for the settling run, whose oscillator follows the word at once |
| `tdc_step`, `tdc_zero`, `tdc_paired` | the bench's TDC run (tb/tdc.sp, div_clk from a kit BUFx2 as in the settling deck); for the ten-cycle comparison `tdc_zero` is the zero behind the divider's output stage (below) |
| regulator entries | the tuning deck's tap levels and the measured vreg, with lags of one reference period; with no vreg term they do not reach the frequency |
| `div_fmax`, `div_restart_*` | twice the fastest fine-range frequency, and a window that only sets where the model would land, since the bench places the landing itself |

The model then runs its track start with the registers, codes and Kp of the runs. The lag runs and the model's build cost about 90 CPU-seconds a corner, and the two model runs a few hundredths of a second.

## Lining the runs up

Neither run shows the divider's restart landing. The settling run's d_osc divider ignores the restart, and the ten-cycle run moves its reference around it. Both show the first move of the fine word, which comes right after the edge at which the PI closes. In the sequencer that is RESTART_CYCLES + CLOSE_DELAY edges after the divider's launching edge, so the landing is three edges before it. We take that edge in each run as the model's first recorded edge.

- Settling run: the model's landing is moved to the run's error at that edge (62.0 ps at tt for the 60 ps start), and every later edge is compared to the end of the run.
- Ten-cycle run: the judged edges start after the landing, so the model's landing is set back by its own drift over those edges and the model is checked to pass the first judged error within 0.5 ps. The ten judged periods are compared.

The bench fails if the word does not start at the preset, never moves, or the model misses its target.

## What it leaves out

The settling run's oscillator and divider are behavioural, so its comparison covers only the TDC on transistors and the co-simulated logic. The ring, regulator and divider are compared on the ten-cycle run alone, which is ten periods long and starts near lock. The ladder bypass's release step (R26 in the design review) drifts the transistor ring in that run, and the model here has no regulator term for it. Edges before the restart's landing are not compared.

## Ten-cycle run: the first judged edge is one edge early

The word's first move in the ten-cycle run at tt on 7f05320 came after the third judged edge (32.53 ns, judged edges from 24.50 ns), where the deck expects it after the second. The restart line is a flop on ref_clk, and the divider takes it at the next reference edge. The control section's `launch` is the last reference edge when the line rises, so it is the edge before the divider's launching edge, and the divided edge that it reads 0.3 ns after the following edge is the last one before the restart. The first judged edge is therefore one edge before the first one whose sample the PI acts on. The model match does not depend on this, because it lines up on the word.

## Results

`.venv/bin/python -m sim.loop --corner tt --out build/loop/tt` on 8d7eea7 gave the same runs as the saved ones (first settling error 60.4 ps, the same ten transistor errors) and these figures:

| figure | value |
|---|---|
| model_error_settle_pct | 13.514 (39 edges from edge 3, worst at edge 39, 157.02 ns: model -4.64 ps, run -12.75 ps) |
| model_error_transistor_pct | 8.183 (11 judged edges, worst at edge 10, 64.50 ns: model -8.24 ps, run -13.15 ps) |
| model_error_pct | 13.514 |
| model_cpu_s (lag runs, build and both model runs) | 76.8 |
| cpu_s of the whole bench | 4,530.4 (tuning 1,059.9, settling 1,679.8, ten-cycle run 2,283.9), on a machine shared with other runs |

The bench was not run at ss or ff with the comparison.

The comparison was first run on the saved records of the clean-clone CI run of 7f05320, by calling `model/match.py` from a scratch script (model runs only, about 0.03 CPU-seconds each after a 60 CPU-second build). Those records carry no TDC zero or fine lag, so at tt the ones that this bench measured on 8d7eea7 (-2.01 ps and 0.0496 ns) were used, and at ss and ff the blocks bench's from the same CI run stood in. The ss and ff rows are therefore a forecast, not the bench's figure.

| corner | records | settling part (%) | ten-cycle part (%) | model_error_pct | worst edge |
|---|---|---|---|---|---|
| tt | 7f05320, this bench's zero and lag | 13.51 | 8.18 | 13.51 | settling edge 39 (157.0 ns), model -4.64 ps, run -12.75 ps |
| ss | 7f05320, the blocks bench's zero and lag | 19.38 | 19.84 | 19.84 | ten-cycle edge 10 (64.6 ns), model -1.97 ps, run -13.88 ps |
| ff | 7f05320, the blocks bench's zero and lag | 8.01 | 9.57 | 9.57 | ten-cycle edge 10 (64.4 ns), model -5.69 ps, run -11.43 ps |

At ss the ten-cycle run keeps falling after the model has levelled off, about 1.5 ps a period more than the model over its last five periods. A drift of the ring after the ladder bypass opens (R26) would do that, and the model here has no regulator term for it. ss is the corner where the row is at risk.

## ss: the ten-cycle run needs the TDC's zero behind the divider

### What failed

The clean-clone CI run of 1fa680d failed `model_match` at ss with 21.572% against 20. The loop bench at ss on the same commit (`.venv/bin/python -m sim.loop --corner ss` with its `--out` in a folder outside the project, 4,019.8 CPU-s) gave the same runs and figures: 15.458% against the settling run and 21.572% against the ten-cycle run, worst at its last edge (model -0.93 ps, run -13.88 ps). Both runs start alike, and from the first correction on the run falls about 1.5 ps a period faster than the model.

### Cause

The ring is not the cause. Over the run's 16-cycle groups its frequency follows the word at -1.33 MHz a fine LSB, the tuning's -1.339, and the model's frequency at each word is within 0.1 MHz of it. The logic's corrections are larger in the run (-4 and -5 LSB against the model's -3), so the transistor TDC reads a larger code at the same phase error. The model's TDC zero is the TDC bench's, 1.35 ps at ss, where div_clk comes from a kit BUFx2 driven by an ideal edge. In the ten-cycle run div_clk comes from the divider's output stage, whose slower edge moves the flops' decision. The mismatch bench's nominal netlist has that stage, and its zero is -5.03 ps at ss (-4.35 at tt and -3.68 at ff in the mismatch bench's results table).

On the saved records of that ss run, the model match run again from a script with the zero changed and nothing else gave 3.72% for the ten-cycle comparison with -5.03 ps. With the flops' hysteresis added to the model's TDC as well (7.67 ps even and 2.84 ps odd, a one-off change to `lovat_tdc_model.sv` that was not kept), it gave 0.52% for the ten-cycle run and 14.56% for the settling run. The hysteresis stays out of the model (the TDC flops' hysteresis is an open item in signoff/pending).

### Fix

The loop bench runs the mismatch bench's nominal netlist without seeds beside its two long runs (`nominal_zero` in `bench/mismatch.py`: the power-up, the nominal run and the search of the four nominal flops, 20.9 CPU-s at ss), and the ten-cycle comparison takes that zero. The settling deck drives div_clk from a kit BUFx2, as the TDC bench does, so its comparison keeps the TDC bench's zero. The bench prints both zeros and the two hysteresis widths.

`nominal_zero` at ss gave -5.027 ps, the mismatch bench's own figure, and hysteresis of 7.67 and 2.84 ps. The same script on the ss records with this code gave `model_error_transistor_pct` 3.715 (model -11.65 ps against the run's -13.88 at edge 10) and `model_error_settle_pct` 15.458, so `model_error_pct` 15.458 at ss. At tt the whole bench with this change (`.venv/bin/python -m sim.loop --corner tt` on 4f06023 with its `--out` in a folder outside the project, 4,342.8 CPU-s: tuning 556.5, settling 1,566.7, ten-cycle run 2,183.5, the zero's job beside them) measured a zero of -4.35 ps behind the divider against the TDC bench's -2.01, and hysteresis of 5.03 and 1.75 ps. It gave `model_error_transistor_pct` 6.113 (model -9.48 ps against the run's -13.15 at edge 10), against 8.183 with the TDC bench's zero on 8d7eea7, and `model_error_settle_pct` 8.818, so `model_error_pct` 8.818. ff was not rerun before CI, so its figure with this change comes from CI's run.
