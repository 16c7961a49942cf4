# Temperature ramp on measured block figures

The ramp bench (`.venv/bin/python -m bench.ramp`, the signoff bench `ramp`, which was `model.ramp` in the runs below) runs the model's ramp from -40 to 125 °C in 200 µs on three parameter files that it measures itself on transistors, at the corner's process and the bench's supply. Signoff runs it at tt, ss and ff, each at 0.665 and 0.735 V. The loop locks cold at -40 °C, so the ratio is calibrated once there, and the model interpolates every figure linearly in temperature between the three files.

## What is measured where

`bench.blocks.model_parameters(point, folder)` writes a whole parameter file at one point. The ramp calls its parts so that the figures that move with temperature are measured at each of the three temperatures and the rest once, at the bench's own temperature (25 °C at tt, 125 °C at ss, -40 °C at ff). The runs go two at a time through `sim.tuning.parallel`.

| figure | runs | where |
|---|---|---|
| every band at tap 64 and fine word 64 | `tb/loop_tune.sp`, four runs | -40 °C |
| the curve of the band that the band SAR takes for 4.0 GHz (taps 0, 64 and 127) | `tb/loop_tune.sp`, three runs | -40, 25 and 125 °C |
| fine gain (`dco_fine_rel`) and lag (`dco_fine_tau`) | fine word 0 to 127 and back at 4 ns, at 4.0 GHz's tap, `tb/loop_tune.sp` | -40, 25 and 125 °C |
| ladder taps, drift and pole | `tb/ladder.sp`, one operating point at tap 63 and its ac run | -40, 25 and 125 °C |
| LDO offset and settling | `tb/ldo.sp`, the running-ring step at tap 64 | -40, 25 and 125 °C |
| TDC step, zero and pairing | `tb/tdc.sp` at -160, -12 and 8 ps | bench's temperature |
| divider restart window | `tb/div.sp`, N = 16 at four phases | bench's temperature |
| divider count (`div_fmax`) | `tb/div_speed.sp`, one trial at 1.2 times the fastest run | bench's temperature |
| ladder release | `tb/ladder.sp`, tap 63 to 64 | bench's temperature |

The bands that the loop does not use are needed only if it searches again. At -40 °C each of them takes the measured band's curve scaled to its own probe at tap 64, so the band SAR sees the probed frequencies. At 25 and 125 °C they are the cold fits moved by as much as the measured band's frequency at tap 64 has moved. The bench stops if the model's own band SAR on the cold file takes another band than the transistor probes did.

The ladder's levels come from a single operating point because each operating point of `tb/ladder.sp` costs about 8 CPU-seconds (gmin stepping through the 512 switches), and the tap voltages of every tap are in that one solution. The drift is read at tap 63, where the blocks bench reads it at tap 64.

## Results

Each row is one `signoff sim signoff/lovat.toml ramp --corner C --at vdd=V` run on commit 1d5a4df, one after another so that no more than two ngspice processes ran at once. The bench's figures are from the model fed by transistor runs.

| corner | vdd (V) | cold codes (band, tap, fine) | handovers | slips | phase_err_ps | handover_step_pct | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 0.735 | 1, 50, 64 | 3 | 0 | 17.84 | 0.0629 | 404.0 |
| tt | 0.665 | 0, 61, 54 | 6 | 0 | 70.78 | 0.2067 | 383.1 |
| ss | 0.735 | 0, 65, 68 | 8 | 0 | 25.62 | 0.0550 | 401.6 |
| ss | 0.665 | 0, 98, 68 | 8 | 0 | 26.97 | 0.0898 | 381.6 |
| ff | 0.735 | 3, 46, 69 | 2 | 0 | 22.49 | 0.0796 | 444.6 |
| ff | 0.665 | 2, 62, 60 | 4 | 0 | 89.69 | 0.2477 | 411.4 |

The limits are no slip and 60 ps (ramp_slips, ramp_phase) and the stretch figure of 0.1% (handover_step). No run slipped and lock never fell. The phase error and the handover step miss at 0.665 V at tt and ff.

The files show what the loop sees. A tap is worth fewer fine LSBs as the ring warms, by 1.6 to 1.7 times over the range at every corner, and the ring itself moves in either direction:

| corner | vdd (V) | loop's band at tap 64, -40 / 25 / 125 °C (GHz) | fine LSBs a tap at 4.0 GHz, -40 / 25 / 125 °C | 4.0 GHz's tap, -40 / 25 / 125 °C |
|---|---|---|---|---|
| tt | 0.735 | 4.522 / 4.309 / 4.266 | 27.3 / 21.9 / 16.7 | 50 / 54 / 53 |
| tt | 0.665 | 4.105 / 4.077 / 4.254 | 27.7 / 22.5 / 17.6 | 61 / 62 / 54 |
| ss | 0.735 | 3.972 / 3.786 / 3.767 | 26.2 / 21.0 / 16.0 | 65 / 72 / 75 |
| ss | 0.665 | 2.974 / 2.960 / 3.119 | 24.5 / 19.7 / 14.9 | 98 / 105 / 108 |
| ff | 0.735 | 4.689 / 4.457 / 4.382 | 26.6 / 21.8 / 16.5 | 46 / 49 / 49 |
| ff | 0.665 | 4.072 / 4.032 / 4.180 | 25.9 / 21.1 / 16.4 | 62 / 63 / 57 |

## Miss at low supply

At 0.665 V the ring is barely slower at 25 °C than at -40 °C at a fixed tap and clearly faster at 125 °C, the temperature inversion of a low gate drive. At tt and ff the tap for 4.0 GHz therefore hardly moves until well past 25 °C, and the first handover comes late in the ramp, downwards. In the dev run at tt (below) it came at 182.2 µs of the run, about 100 µs into the ramp and near 45 °C. That handover preloads the fine word with the ratio calibrated at -40 °C, about 6 LSBs more than the ring needs by then, and the phase runs to 70 to 90 ps before the integrator takes it back. Later handovers carry the tracked ratio and stay within about 18 ps. Where the ring slows as it warms (every corner at 0.735 V, and ss at 0.665 V), the first handover comes early, while the cold ratio is still close, and the ramp stays within 27 ps. This is the mechanism of `doc/notes/model-ramp-handover.md`, with the measured ratio moving as much as the round values assumed but the first handover coming later.

The fix lies in the logic, not in the bench, and the next section gives it. The bench was not changed to meet the row.

| run | what | phase_err_ps at tt, 0.665 V | run |
|---|---|---|---|
| dev run | the bench as first built, every band probed at each temperature | 71.96 | `.venv/bin/python -m model.ramp --corner tt --vdd 0.665` on 9eeb14e, 528.8 CPU-s, and the same figures from `signoff sim signoff/lovat.toml ramp --corner tt --at vdd=0.665`, 447.1 CPU-s |
| first run of the six | the loop's band alone at 25 and 125 °C, with largest steps of its own | 71.18 | the signoff run on 726db15, 395.5 CPU-s |
| table above | the cold runs' largest steps at every temperature | 70.78 | the signoff run on 1d5a4df, 383.1 CPU-s |

Between the first two rows only the largest step of the tuning runs at 25 and 125 °C changed (their tap-0 runs went from 4.9 ps to 10.5 ps), and the step moved the handover step from 0.170% to 0.208%. Trap integration reads a ring slower at a larger step, so the bench now reuses the cold runs' steps at every temperature, and the ramp sees the ring's own drift and not a change of step. At ss and 0.735 V on 726db15 the LDO's deck found no operating point at -40 °C (gmin and source stepping both failed), as the crossing run of the LDO bench had found before, so the LDO's step now starts from a supply ramp (`optran`), as `tb/loop_tune.sp` does. At tt and 25 °C that gave the same offset and time constant to the last digit printed.

## Fix at low supply

The acquisition gear (Kp x 2 and Ki x 8 for 64 cycles by reset) now runs again after every handover step in TRACK, as well as after the PI closes. The preload error of the first handover stays, but the loop pulls it in about twice as fast, so the phase that it builds up is smaller. A saturated TDC word ends a handover's gear (`doc/notes/logic-handover-gear.md`). The tracking gains, which the bandwidth and peaking rows judge, do not change.

Each attempt was run on the six saved sets of parameter files of the 1d5a4df runs, with `.venv/bin/python -m model.ramp --params F-40 --params F25 --params F125 --out DIR`, two runs at a time. Each run took 58 to 67 CPU-seconds, the model's build included.

| attempt | commit | phase_err_ps, tt 0.735 / tt 0.665 / ss 0.735 / ss 0.665 / ff 0.735 / ff 0.665 | handover_step_pct, same order |
|---|---|---|---|
| none, the ratio calibrated at -40 °C preloaded at the first handover | 9b450b5 (tt and ff at 0.665 V only, the rest from the table above) | 17.84 / 70.78 / 25.62 / 26.97 / 22.49 / 89.69 | 0.0629 / 0.2067 / 0.0550 / 0.0898 / 0.0796 / 0.2477 |
| 1: the gear after every handover step | 16d6a2b | 8.94 / 40.68 / 14.29 / 16.43 / 12.26 / 53.60 | 0.0629 / 0.1699 / 0.0836 / 0.0567 / 0.0435 / 0.1700 |

The two model runs of the first row (62.5 CPU-s at tt, 61.4 at ff) gave the signoff runs' figures to the last digit, so the saved files stand in for the transistor runs. Every run slipped 0 times and lock never fell. The gear cut the largest phase error by 40 to 50% everywhere, and the six runs now meet 60 ps. The handover step still misses the 0.1% stretch figure at 0.665 V at tt and ff, because the first preload is still the cold ratio. At ss and 0.735 V it rose from 0.0550 to 0.0836%, because the doubled Kp adds its own kick to the fine word after the step.

df43466 adds the saturation guard, which does not act on a ramp. Under signoff it gave the figures below.

| corner | vdd (V) | slips | phase_err_ps | handover_step_pct | cpu_s |
|---|---|---|---|---|---|
| tt | 0.665 | 0 | 40.68 | 0.1699 | 437.4 |
| ff | 0.665 | 0 | 53.6 | 0.17 | 475.1 |

Each row is one `signoff sim signoff/lovat.toml ramp --corner C --at vdd=0.665` run on df43466, the bench measuring its own files on transistors. They repeat the model runs on the saved files to the digits printed. The four runs at 0.735 V and at ss were not repeated under signoff, and their figures in the table above come from the model on the saved files at 16d6a2b.

The handover gear now has its own gains, Kp x 2 and Ki x 4, and starts on no step that reverses the one before within 256 cycles (`doc/notes/logic-handover-gear.md`). All six corners and supplies were run again under signoff on 452e1d9, one `signoff sim signoff/lovat.toml ramp --corner C` at a time, each measuring its own files on transistors. The CI run on f66a50e, with Ki x 8, is given beside each figure.

| corner | vdd (V) | slips | phase_err_ps (f66a50e) | handover_step_pct (f66a50e) | cpu_s |
|---|---|---|---|---|---|
| tt | 0.665 | 0 | 42.12 (40.68) | 0.133 (0.1699) | 359.6 |
| tt | 0.735 | 0 | 10.14 (8.94) | 0.0629 (0.0629) | 379.0 |
| ss | 0.665 | 0 | 16.10 (16.43) | 0.0566 (0.0567) | 352.7 |
| ss | 0.735 | 0 | 14.73 (14.29) | 0.0873 (0.0836) | 361.6 |
| ff | 0.665 | 0 | 55.15 (53.60) | 0.17 (0.1700) | 392.7 |
| ff | 0.735 | 0 | 12.98 (12.26) | 0.0435 (0.0435) | 420.8 |

The lower Ki costs 0.4 to 1.6 ps of phase error at five of the six points and gains 0.3 ps at ss and 0.665 V. The largest, 55.15 ps at ff and 0.665 V, is within the 60 ps row with 4.85 ps to spare. The handover step at tt and 0.665 V fell from 0.1699% to 0.133%, still above the 0.1% stretch figure, and at ss and 0.735 V it rose from 0.0836% to 0.0873%.

The other ideas were not tried, because the first one met the row. A fresh ratio at the first handover would also bring the handover step down. It needs a tap step in lock that is not a handover (the calibration's own ratio step carries the error of the ratio in use), and so it costs its own excursion, which is why we took the gear first.

## The model's codes

`model/params.py` used to pick the model's codes for a frequency as the nearest over every band and tap, which at ff took band 0, tap 7 where the logic's band SAR and the loop bench's tuning take band 3, tap 46. It now follows `lovat_search` with an ideal comparator: the band SAR at tap 64 and fine word 64, the tap SAR, single tap steps until the comparison turns, and the fine SAR, which moves the tap while the word ends outside the inner window. On the committed corner files it gives band 0, tap 46 at tt, band 0, tap 108 at ss and band 3, tap 46 at ff. The ramp's cold codes, the blocks bench's model rows and the logic bench's track starts all take this choice.

`.venv/bin/python -m sim.blocks --corner tt --out build/blocks_check/tt` on bc9fc7a (639.1 CPU-s) gave the rows below, against the figures of `doc/blocks.md` and of the README's run on 50d111c. The model now steps from band 0, tap 46, word 62 in place of band 1, tap 70, word 45.

| figure | this run | `doc/blocks.md` (0b3a873) | README (50d111c) | limit |
|---|---|---|---|---|
| `bw_min_mhz` / `bw_max_mhz` | 7.041 / 7.186 | 7.335 / 7.505 | 7.04 / 7.19 | 4 to 14 |
| `peaking_db` | 0.964 | 0.990 | 0.96 | at most 2.5 |
| `preset_lock_ns` / `preset_lock_err_ps` | 72.0 / 5.398 | | 68.0 / 6.19 | at most 160 / 20 |
| model phase step against `model/response.py` (% of 60 ps) | 7.91 | 8.82 | 6.94 | |

The bandwidth and peaking come from the transistor tuning's own codes and did not move. The logic bench (`.venv/bin/python -m model.logic_bench` on 7d3ed39, 96.2 CPU-s) passed all 52 cases on the new choice.

## Run time

The bench takes 380 to 445 CPU-seconds a run against its budget of 300, and 250 to 300 s of wall time with its two ngspice processes. The cold temperature takes 74 to 103 CPU-seconds, each of the other two 48 to 77, the TDC, divider and release together 137 to 155, and the model's Verilator build and ramp 51 to 58. The runs held once are the most expensive part: the TDC's three runs and the divider's restarts carry kit flops at a 2 ps largest step, and the release is a 24 ns transient of the whole ladder. The six runs add 40.4 CPU-minutes to CI. What was not tried to save time: two of the divider's restart phases in place of four (its window would lose its check against one DCO period), and the LDO's step inside the fine-word runs.

## Cutting the run time

The model's build turned out to be the largest single item after the ladder release. A scratch run of each deck alone at tt, 0.665 V and 25 °C on 9b450b5 (one ngspice process each, CPU time of the children) gave the costs below. The model's build is `model.run.build` timed on its own.

| part | CPU-s |
|---|---|
| ladder release, `tb/ladder.sp` tap 63 to 64 | 60.7 |
| divider restart, `tb/div.sp` | 31.7 |
| divider count, `tb/div_speed.sp` | 30.9 |
| TDC, `tb/tdc.sp` at three phases | 26.7 |
| LDO step, `tb/ldo.sp` | 13.3 |
| fine-word step, one direction | 9.1 |
| ladder levels and pole, `tb/ladder.sp` | 7.2 |
| one tuning run at tap 64 | 5.7 |
| model build (Verilator) | 55.3 |

The ramp itself takes 3 to 4 CPU-seconds of the model's part. The ramp passes every parameter file and option to the binary as plusargs, so the binary depends only on the sources. It is now kept under `build/model/`, in a folder named by a hash of the sources, of `model/run.py` (which holds the build command) and of the Verilator version, and every later run of the ramp with the same sources reuses it. A build goes to a scratch folder and is renamed into place, so that runs at several corners started at once never see a half-built binary.

The transistor runs were left as they were, because no cut was found that keeps their figures. The TDC and divider decks carry kit flops at their 2 ps step, and the release must run to 4 ns after the hold switch opens, which is up to 21.6 ns at ss (hold delay 11.6 ns in the bypass injection note). Shorter runs of the other decks were not tried.

| corner | vdd (V) | slips | phase_err_ps | handover_step_pct | model build (CPU-s) | cpu_s | cpu_s on 1d5a4df |
|---|---|---|---|---|---|---|---|
| tt | 0.665 | 0 | 70.78 | 0.2067 | 56.0, built | 387.4 | 383.1 |
| ff | 0.735 | 0 | 22.49 | 0.0796 | 0.1, reused | 405.0 | 444.6 |

Both rows are `signoff sim signoff/lovat.toml ramp --corner C --at vdd=V` on 3434b0b, run one after the other. The six parameter files are identical to those of the runs on 1d5a4df, and the figures agree to the last digit printed. The cut saves about 55 CPU-seconds on every run but the first after a change of the sources, which is about 4.6 CPU-minutes of the six runs in CI. That is short of the 100 CPU-seconds a run that the bench needs to come down to 300. The transistor parts of the ff run came to 401 CPU-seconds against about 390 on 1d5a4df, so the other runs on the machine move a run's total by about as much as the build.

Two further cuts were not made. The ladder's levels at the bench's own temperature could come from the release deck, whose first operating point is the same, which saves one operating point (about 7 CPU-seconds). The blocks, loop and logic benches build the same model, and they would share the binary if `model.run.build` kept it in the same way.

## Handover steps that wait for the window

A handover step now waits until its preload lands inside the inner window, and the stored ratios are held to what the window can take (`doc/notes/logic-handover-ratio-growth.md`). The core also leaves reset two reference cycles later, behind its reset synchroniser. Both move the ramp's handovers. On the same six parameter files, measured on transistors by `python -m model.ramp --corner C --vdd 0.665` (tt on 51ac503, ff on 4f06023), the model ran once with the logic before the change and once with it:

| corner | vdd (V) | logic | handovers | slips | phase_err_ps | handover_step_pct |
|---|---|---|---|---|---|---|
| tt | 0.665 | before (95bb234) | 6 | 0 | 42.12 | 0.1330 |
| tt | 0.665 | after (51ac503) | 5 | 0 | 51.67 | 0.1970 |
| ff | 0.665 | before (4f06023) | 4 | 0 | 55.15 | 0.1700 |
| ff | 0.665 | after (51ac503) | 4 | 0 | 55.34 | 0.2481 |

The phase stays within its 60 ps, with less room at tt. The stretch row handover_step moves further from its 0.1%. ss and the 0.735 V runs were not repeated outside CI.

## Files at 75 °C and ramps from track starts

The bench now measures its files at 75 °C as well, because at 0.735 V the ring's drift at 4.0 GHz's tap turns near there and a line from 25 to 125 °C misses the turn. It also runs the model's ramp again from a track start at -40 °C at every tap of the cold band that holds 4.0 GHz (rows `ramp_start_slips` and `ramp_start_phase`). On the RTL of 2f00e45 a start at ff and 0.665 V reached 64.53 ps. The logic now moves both ratios at every tracked step and refreshes them after 4,096 cycles without one, and in the clean-clone CI run of 89c7383 the six points gave 8.84 to 13.42 ps from the cold start and at most 16.71 ps from the track starts, with handover steps of at most 0.0807% (`doc/notes/logic-ratio-refresh.md`).
