# Loop model

The model is the loop with every analog block replaced by a real-number SystemVerilog module and the logic kept as its own RTL (`rtl/lovat_top.sv`, with the register block, the reference watchdog and the loop core). It runs in Verilator with `--timing`, and a 250 ns phase step takes a few hundredths of a CPU-second once built. The build takes about 50 CPU-seconds.

Every block reads its figures from a parameter file that the blocks bench writes from its transistor runs at the corner. Given several files, each figure is interpolated linearly in temperature between them (held at the end values outside), so a temperature ramp sees its blocks move.

## Blocks

| module | what it does |
|---|---|
| `lovat_regulator_model` | vref sits on the selected tap while the bypass is closed; as it opens, vref takes the residual `ladder_release_v` and then relaxes with `ladder_tau` to the tap plus `ladder_drift_v`. vreg follows vref plus `ldo_offset` with `ldo_tau`. Both lags are stepped exactly, so the step size only sets how fresh vreg is. |
| `lovat_dco_model` | f = (a0 + a1 x + a2 x²)(1 + `dco_fine_rel` (F − 64)) with x = vreg − 0.45 V and F the fine word after a first-order lag of `dco_fine_tau`. Each half period is placed from the ideal time of the last edge, so rounding to the 1 fs precision never accumulates. Below a tenth of a0 the ring stalls. |
| `lovat_div_model` | counts N = 12 + s rising clk_dco edges and gives div_clk a fixed delay after the counted edge. A restart seen at a reference edge loads the count on the next clk_dco edge, so the first divided edge lands between `div_restart_early` and one DCO period (at 16 `f_ref`) above it. Above `div_fmax` every second clk_dco edge is lost. |
| `lovat_tdc_model` | tap k reads div_clk at `tdc_zero` − (k − 19.5) `tdc_step` from the reference edge, so a rising edge at `tdc_zero` reads 20 passed taps and the odd taps come out inverted, as `lovat_tdc_decode` expects. With `tdc_paired` the taps share thresholds in pairs, and taps beyond `tdc_range` copy the last live one. A saturated word reads the level of div_clk, as the line does. |
| `lovat_model` | the four blocks around `lovat_top`, the phase error at every reference edge (the nearest divided edge less the reference edge, positive when late) and a count of reference periods that hold other than one divided edge once lock has been seen |

The assertions count into `assertions = N`, which the runner requires to be 0 unless the caller judges it:

| assertion | where |
|---|---|
| the ladder select is one-hot | regulator |
| fine_t is a thermometer code | DCO |
| band is known | DCO |
| s is at most 4 | divider |
| lock, once asserted, is held in a clean run | `lovat_model` |

## Parameter file

One `name value` pair a line in SI units, and `#` starts a comment. `model/params.py` rejects a file with a missing, unknown, repeated or unparsed key, and the SystemVerilog reader stops on a line it can't parse or a key it can't find.

| key | meaning |
|---|---|
| corner, vdd, temp_c | the corner's name, supply (V) and temperature (C) |
| f_ref | reference frequency (Hz) |
| ladder_v0, ladder_v_step | vref at tap 0 and its step a tap (V) |
| ladder_tau | vref filter time constant with the bypass open (s) |
| ladder_drift_v | vref's final offset from its tap after the bypass opens, from leakage (V, signed) |
| ladder_release_v | vref less its tap just after the bypass and the ladder's hold switch have opened, which the switches' charge leaves (V, signed) |
| ldo_offset, ldo_tau | vreg − vref at the DCO load (V) and the LDO's settling time constant (s) |
| dco_b{0,1,2,3}_a0, _a1, _a2 | DCO frequency at fine word 64 against vreg − 0.45 V for each band (Hz, Hz/V, Hz/V²) |
| dco_fine_rel | relative frequency change a fine LSB (negative: a higher word is slower) |
| dco_fine_tau | first-order lag of a fine-word change (s) |
| div_fmax | highest DCO frequency that the divider counts right (Hz) |
| div_restart_early, div_restart_late | range of the first divided edge after a restart against the reference edge (s, signed). The late end must lie within one DCO period above the early end. |
| tdc_step, tdc_zero | TDC step (s) and the phase (t_div − t_ref) at which the code reads 0 (s) |
| tdc_range | codes each side of zero before saturation |
| tdc_paired | 1 if codes move in pairs, else 0 |

## Running it

`python -m model.run --params FILE --out DIR` builds the model into DIR/obj and runs the phase step: track start at the codes for 16 `f_ref` (from `model/params.py`) with Kp from `model.loop.proportional_gain`, calibration and lock, and then the reference moved 60 ps early. It runs with the whole fine range as the inner window and no gain step, so the norm stays at 64 as the linear response takes it. It writes DIR/phase_step/errors.txt, one row a reference cycle with the reference edge (s) and t_div − t_ref (s), from the moved edge on. `model.run.phase_step()` does the same for another script and takes the codes and Kp if the caller has its own.

`python -m model.run --params FILE --out DIR --case preset_lock` runs four track starts from the same codes with the register block's other reset values: the oscillator 0.1% above and below its preset (every band's fit scaled), and the first divided edge after the restart moved to 60 ps late and early by a phase kick of the DCO. Each record runs from that edge to 1 µs after the restart. The lock time counts from that edge to the first edge after the last error outside 20 ps, and the largest error is taken from 160 ns to the end. It prints one line a run and the worst as `preset_lock_ns` and `preset_lock_err_ps`, which the blocks bench prints too. A run whose last error is outside 20 ps gives its record's length as the lock time.

`python -m bench.ramp` is the ramp bench, and `model.ramp.ramp()` its model run. It takes three parameter files at -40, 25 and 125 °C (`--params`, three times) or measures them on transistors at the corner's process and supply through the parts of `bench.blocks.model_parameters(point, folder)`, as `doc/notes/model-ramp-measured.md` describes. The loop starts cold at -40 °C, so the ratio is calibrated there once, and the temperature then ramps to 125 °C in 200 µs. It prints `slips`, `phase_err_ps` and `handover_step_pct`. A handover's step is the DCO frequency three reference cycles after the tap moved against the cycle before, when vreg has settled and before the loop has answered the step's own phase error.

`python -m model.logic_bench` is the logic's self-checking bench. It builds the model once, runs each case from `model/logic_bench.py` in its own folder with the bench's round block values, or a corner's file where the case says so, prints one line a case and then `failures`, `cases`, the `reset_x_bits` of `tests/logic/reset.sh` and `cpu_s`. A case that fails stays in as a listed miss. Every case also fails on any assertion of the model, among them lock falling in a clean run and the core's lock high during the slew after a restart or the acquisition gear (`model/lovat_model.sv`).

The corner files in `tests/cases/` are copies of the parameter files that the blocks bench wrote at tt, ss and ff, each with a first line that names the command and the commit. `bash tests/cases/blocks_params.sh` runs the blocks bench at each corner in turn on a clean tree and writes them again (about 11 CPU-minutes a corner), and `COPY_ONLY=COMMIT bash tests/cases/blocks_params.sh` copies runs already in `build/blocks/` under the commit given. The ramp bench's files at ff and 0.665 V come the same way from `bash tests/cases/ramp_params.sh` (about 7 CPU-minutes), or `COPY_ONLY=COMMIT` for a run already in `build/ramp/ff_0.665v`.

| case | what is driven | pass conditions |
|---|---|---|
| cold_start_phase_00 to 15 | cold start with the first reference edge at k/16 of a period | lock within 250 µs, phase error within 20 ps, lock held, 4.0 GHz within 0.1%, no cal_failed |
| restart_landing_-151ps to +68ps | cold start with the restart's first divided edge moved to eight points of the restart spread | as a cold start, and the phase within 20 ps for 32 cycles within 250 cycles of the landing |
| reference_missing_at_power_up | no reference for 20 µs after reset, a 30 ps runt every 500 ns, then a clean one | ref_lost in STATUS, lock within 250 µs of the reference, phase error within 20 ps |
| reference_outage_in_lock | the reference stops for 5 µs in lock, with runts, and returns a third of a period off | ref_lost in STATUS, lock drops, relock within 40 µs, phase error within 20 ps |
| ratio_calibration_fails | every tap gives the same vref, so a tap step moves the fine word by nothing | cal_failed in STATUS, lock within 250 µs, phase error within 20 ps |
| ndiv_16_to_15_in_lock | NDIV written to 15 in lock | lock drops within 16 cycles, relocks within 250 µs at 3.75 GHz within 0.1%, phase error within 20 ps, no cal_failed |
| forced_slip_relock | the DCO's phase jumps by half a reference period in lock | lock drops within 16 cycles, phase within 20 ps within 506 cycles, relock within 40 µs, band and tap unchanged |
| register_writes_out_of_range | NDIV 17 and 11, LOOP with mantissa 0, HANDOVER with its window reversed, address 0x20 | five pslverr, write_refused in STATUS, NDIV to HANDOVER read back unchanged, lock held |
| search_with_divider_limit | div_fmax at 4.2 GHz, below the first tap trial of band 0 | as a cold start |
| temperature_ramp_handovers | blocks at -40, 25 and 125 °C, a cold lock at -40 °C and a ramp to 125 °C in 200 µs | no slip, phase error within 60 ps, at least three handovers, lock held |
| temperature_ramp_turning_drift | the ramp bench's files at ff and 0.665 V (`tests/cases/ramp_ff_0.665v_*.params`, at -40, 25, 75 and 125 °C), a track start at band 2, tap 61 at -40 °C with Kp as the ramp bench chooses it, and the ramp to 125 °C in 200 µs; the drift turns, so the first steps down come late | no slip, phase error within 60 ps, at least three handovers, lock held |
| standby_temperature_step | cold lock on the ramp's files at 25 °C, standby for 20 µs while the temperature steps to 35 °C, then wake-up | standby taken with the codes, ratios and norm kept, no PI cycle and no FD window in standby, STATUS shows standby and not lock, the LDO on; relock within one FD window and 250 cycles (plus 0.5 µs) of the wake-up with one divider restart, no search and no calibration, no slip after relock, phase error within 20 ps, 4.0 GHz within 0.1%, no cal_failed |
| track_start_phase_00 to 15 | track start at the round values' codes for 4.0 GHz with the reset bypass_cycles, the first reference edge at k/16 of a period | phase within 20 ps by 160 ns after the reference edge that takes the restart and within it to 1 µs, lock within 60 µs and held, no slip, no cal_failed |
| track_start_handovers_tt, _ss, _ff | track start on `tests/cases/blocks_C.params` at its codes for 4.0 GHz, Kp from `model.loop.proportional_gain` and the reset ratio; after lock the oscillator speeds up by the inner window and three taps at 0.045% a µs and comes back | lock and calibration, at least three handovers each way, phase within 60 ps from lock on, lock held, no slip, no unpaired edge, no cal_failed |
| fd_log2m_8_to_9_in_lock, _8_to_7_in_lock | track start at the round values' codes; in lock, FD.log2m written to 9 or 7 64 cycles into a window | the write lands inside the window, lock held with no loss and no lock_lost in STATUS, at least two windows after it |
| fd_log2m_8_to_9_in_measure, _8_to_7_in_measure | as above, with a half-period phase kick first and the write 64 cycles into the drift measurement's window | the write lands inside the window, relock with one divider restart and no search |
| calibration_from_reentry_near_top, _near_bottom | track start on `tests/cases/blocks_ff.params` at band 0, tap 7 (about 43 fine LSBs a tap) and the reset ratio; a drift over 6 µs that moves the integrator to 88 or 38 with no handover, and before a refresh step is due, then a half-period kick | re-entry at the PI alone with one restart and the tap kept, the calibration starting within 4 of the integrator word named, no cal_failed, both stored ratios within 5% of the file's own |
| ndiv_16_to_15_in_track_start | NDIV written to 15 in lock after a track start | lock drops within 16 cycles, a calibration after the change, relock within 250 µs at 3.75 GHz within 0.1%, phase error within 20 ps, no cal_failed |

## Results

Every figure below was made at a0a0171.

| run | figure |
|---|---|
| `python -m model.logic_bench` | 52 cases, 52 passed; `reset_x_bits = 0`; 119.1 CPU-seconds with the build |
| `python -m model.logic_bench`, the ramp case | 6 handovers, no slip, largest phase error 53.92 ps, lock held (`doc/notes/model-ramp-handover.md`) |
| `python -m model.logic_bench`, track start on the corner files | largest phase error in lock 10.26 ps at tt, 7.29 at ss and 15.89 at ff over 8, 6 and 8 handovers, ratios calibrated to 39, 33 and 50 |
| `python -m model.run` with the bench's round values | band 1, tap 74, fine word 70; the error stays near 59 ps for three cycles, is within 20 ps from the ninth and undershoots to about -8 ps |
| `python -m model.run` with `tests/cases/blocks_tt.params` | band 1, tap 70, fine word 45; within 20 ps from the tenth cycle (36 ns after the step), 78.6 CPU-seconds |
| `python -m model.run --case preset_lock` with `tests/cases/blocks_C.params` | lock 72.0, 76.0 and 72.0 ns and at most 5.75, 7.05 and 3.26 ps from 160 ns at tt, ss and ff |
| `python -m model.ramp` with the bench's round files | 6 handovers, no slip, largest phase error 54.23 ps, largest handover step 0.110%, lock fell 0 times, 85.3 CPU-seconds |

The ramp on measured files, at every corner and both supplies, is in `doc/notes/model-ramp-measured.md`.
