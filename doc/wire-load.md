# Wire loads

Nothing analog is drawn, so every local net of every block carries an estimated wire load, `{cw}` in the subcircuits
of `ip/`. The estimate is 0.15 fF (`ip/wire.spice`). To see how much the design leans on that estimate we run the
whole sign-off a second time with every wire load doubled to 0.30 fF (`ip/wire_double.spice`), which the
configuration's `wireload` entry switches: `make wireload` runs `signoff run signoff/lovat.toml -D
wireload=wire_double`, at every corner, outside CI.

## What the switch reaches

Every subcircuit of `ip/` writes its wire loads as `{cw}` and no file holds a wire load of its own (a search of `ip/`,
`tb/`, `sim/` and `model/` for 0.15 fF finds only `ip/wire.spice`). The loop decks take the blocks of `ip/` and so
carry the same loads. Signoff's header includes the file that the entry names, and every run of a bench at signoff's
corner includes that header. A run at other conditions than signoff's corner (the ramp bench's temperatures) writes
its own header, and it now names the same wire-load file as signoff's header (`sim.spice.signoff_wire`). The kit
cells carry the capacitance of their own extracted wiring, which the switch does not touch, and the logic's flow has
no wire-load estimate of ours, so its rows do not move.

## The doubled-load run

`make wireload` ran on commit c40f68d (the design of today's circuits, before the ramp and flow benches and the
model match were added to the sign-off), on a machine shared with other runs. Its spec check took 5,401 seconds and
passed 20 of its 31 items. The loop bench at ff did not finish: signoff stopped it at the bench's 90-minute wall-clock
limit while its settling and ten-cycle runs were still going, so the loop rows have no figure at ff with doubled loads.
The run was stopped after its spec check, so the faults check did not run and there is no report.json; the
table takes each figure from the run's values.csv and, where a row's value at a corner is missing there because
another corner failed, from that bench's own log. The earlier start of `make wireload` on 10c67fc lost the loop bench
at every corner to the runner's wall-clock time-out (`doc/notes/sim-cpu-limits.md`) and the mismatch bench at ss to
its power-up window (`doc/notes/mismatch-power-up-wire-double.md`); both were mended before this run.

The 0.15 fF column is the clean-clone CI run of commit 7f05320, which has the same circuits. The ramp, model-match
and flow rows have no figure in either column: the ramp bench and the model match were not part of the sign-off at
7f05320 or c40f68d, and the flow has no estimated wire load of ours, so its rows cannot move. Their figures at
0.15 fF are in the datasheet.

## The ramp bench and the loop bench at ff, doubled loads on 3f7df8a

Two later runs, outside CI and outside `make wireload`, on commit 3f7df8a, whose circuits and logic are those of
d907183 (the release run, whose figures are the 0.15 fF column below); the handover gear's later gains (f2274fc) are
not in them. Both build folders were lost when the machine was shut down, so the figures are those that the runs
printed to their terminal logs.

`signoff sim signoff/lovat.toml ramp -D wireload=wire_double -j 1 --out build/wd-ramp`: 2,348 CPU-s, 1,472 s wall.

| run | ramp_slips 0.15 / 0.30 fF | ramp_phase (ps, at most 60) 0.15 / 0.30 fF | handover_step (%, at most 0.1, stretch) 0.15 / 0.30 fF |
|---|---|---|---|
| tt 0.665 V | 0 / 0 | 40.68 / 49.53 | 0.1699 / 0.2343 |
| tt 0.735 V | 0 / 0 | 8.94 / 8.93 | 0.0629 / 0.0271 |
| ss 0.665 V | 0 / no figure | 16.43 / no figure | 0.0567 / no figure |
| ss 0.735 V | 0 / 0 | 14.29 / 8.01 | 0.0836 / 0.0483 |
| ff 0.665 V | 0 / 0 | 53.6 / 52.62 | 0.17 / 0.1695 |
| ff 0.735 V | 0 / 0 | 12.26 / 11.15 | 0.0435 / 0.0725 |

At ss and 0.665 V the bench stopped before its model ramp: "the divider did not count N = 12 and 16 at 1.2 times
the fastest code that the search reaches". With doubled loads the divider at the slow corner and low supply no longer
holds the 20% margin over the fastest code that the ramp's search can reach; this is a doubled-load miss and is
listed (wire-double:later-rows). ramp_phase keeps its limit everywhere that it has a figure; the stretch row
handover_step grows at tt and 0.665 V from 0.1699 to 0.2343%.

`signoff sim signoff/lovat.toml loop --corner ff -D wireload=wire_double -j 2 --out build/wd-loop-ff`: 4,516 CPU-s,
2,957 s wall. The bench ran its tuning, settling and ten-cycle runs and then stopped in the model match with
"track_start: no phase error was recorded at the restart's landing", so none of the loop rows has a doubled-load
figure at ff (wire-double:loop-ff). What the transistor runs printed before that was in the lost build folder.

The same command on 6900acd (`signoff sim signoff/lovat.toml loop --corner ff -D wireload=wire_double`, about 50
minutes of wall time) stopped with the same error, and its records show the cause. The tuning took band 3, tap 46
and word 56 (4.00009 GHz, -1.416 MHz a fine LSB). The settling run was normal, and its landing was 60.09 ps at edge
3. In the model, a divided edge that the divider's old count had scheduled came within the divider's output delay
after the restart loaded the count. The testbench's track start took that edge for the landing, waited 0.6 of a
reference period and found no error recorded yet. The testbench now waits out the divider's delay after the load
before it looks for the landing (`model/lovat_model_tb.sv`). The model's figures do not change where there was no
such edge: the ss records of `sim.loop --corner ss` on 1fa680d rematched with the fix give 15.458 and 3.715%, as
before, and the logic bench passes its 53 cases (`signoff sim signoff/lovat.toml logic`, 30.7 CPU-s).

The records of the 6900acd run, rematched from a script with the fixed testbench (the bench's own table, the fine lag
of 0.0443 ns and the zero behind the divider of -4.80 ps that it printed), give these doubled-load figures at ff. The
bench was not rerun whole with the fix, and power was not read.

| row | figure at ff, doubled loads | limit |
|---|---|---|
| lock_time | 84.0 ns | at most 160 |
| lock_error | 8.26 ps | at most 20 |
| transistor_count | 0 | 0 |
| transistor_sign | 0 | 0 |
| transistor_hold | 15.62 ps | at most 20 |
| model_match | 8.683% (settling 8.683, ten-cycle 3.643) | at most 20 |

## What moved

The oscillator and the model rows hardly move. The ring nodes carry about 0.5 pF each against a wire load of
0.15 fF, so the range, overlap and fine gain change in the third or fourth digit, and the loop is built again from
the measured gain at each corner: at tt the tuning found band 0, tap 46, word 55 and -1.458 MHz a fine LSB with
doubled loads, against word 56 and -1.435 MHz, and at ss the same band and tap with word 77 against 78.

The TDC is where the wire load counts, because its step is a loaded inverter delay. The loop bench's TDC run gave a
step of 8.30 ps at ss with doubled loads, against 7.27 ps (the block budget is 8 ps at ss, already listed as
`tdc-step-wire-double`), 5.91 ps at tt against 5.32 and 4.40 ps at ff against 4.07. A longer step raises Kp with it
and moves the TDC's zero: lock_offset grows from 8.18 to 11.58 ps at ss, and the model's lock from presets 0.1% off
from 72 to 80 ns at ss and from 76 to 88 ns at ff.

Two rows lose most of their margin in the ten-cycle transistor run. At tt its largest error over the ten periods is
19.73 ps against 20 (18.66 ps with the estimated loads), and at tt and ss one judged correction of five has the
wrong sign for its phase error. In both runs the error falls steadily from about +17.5 ps to about -19 ps over the
ten periods while the fine word climbs back from 4 to 6 LSBs below its start word, so the last judged edges see a
negative error with a correction that is still negative against the start word, although the word is moving the
right way. The sign check judges the word against the one at the start, so a preset that the loop has to pull by a
few LSBs reads as a wrong sign once the error crosses zero. This stands in `signoff/pending` as
`wire-double:transistor_sign`, with the missing ff figures as `wire-double:loop-ff`.

## Margins

<!-- wire-load table: written by python -m sim.doc_tables wire-load, not by hand -->
| Row | Where | Limit | 0.15 fF (CI of 7f05320) | margin | 0.30 fF (make wireload on c40f68d) | margin | move |
|---|---|---|---|---|---|---|---|
| range_low | tt | at most 3 GHz | 1.42 | 1.58 | 1.42 | 1.58 | -0.0003 |
| range_low | ss | at most 3 GHz | 1.075 | 1.925 | 1.075 | 1.925 | -0.0003 |
| range_low | ff | at most 3 GHz | 2.229 | 0.7708 | 2.229 | 0.7714 | -0.0006 |
| range_high | tt | at least 4 GHz | 6.764 | 2.764 | 6.763 | 2.763 | -0.0014 |
| range_high | ss | at least 4 GHz | 4.36 | 0.3599 | 4.359 | 0.3588 | -0.0011 |
| range_high | ff | at least 4 GHz | 10.59 | 6.587 | 10.58 | 6.585 | -0.0018 |
| coarse_overlap | tt | at least 25 % | 79.61 | 54.61 | 79.2 | 54.2 | -0.41 |
| coarse_overlap | ss | at least 25 % | 82.71 | 57.71 | 82.66 | 57.66 | -0.05 |
| coarse_overlap | ff | at least 25 % | 67.78 | 42.78 | 67.96 | 42.96 | 0.18 |
| lock_time_tt | tt | at most 160 ns | 76 | 84 | 84 | 76 | 8 |
| lock_error_tt | tt | at most 20 ps | 7.363 | 12.64 | 13.54 | 6.462 | 6.175 |
| lock_time | tt | at most 160 ns | 76 | 84 | 84 | 76 | 8 |
| lock_time | ss | at most 160 ns | 72 | 88 | 108 | 52 | 36 |
| lock_time | ff | at most 160 ns | 72 | 88 | no figure |  | no figure in one run |
| lock_error | tt | at most 20 ps | 7.363 | 12.64 | 13.54 | 6.462 | 6.175 |
| lock_error | ss | at most 20 ps | 10.97 | 9.034 | 6.571 | 13.43 | -4.395 |
| lock_error | ff | at most 20 ps | 3.868 | 16.13 | no figure |  | no figure in one run |
| transistor_count | tt | at most 0 | 0 | 0 | 0 | 0 | 0 |
| transistor_count | ss | at most 0 | 0 | 0 | 0 | 0 | 0 |
| transistor_count | ff | at most 0 | 0 | 0 | no figure |  | no figure in one run |
| transistor_sign | tt | at most 0 | 0 | 0 | 1 | -1 | 1 |
| transistor_sign | ss | at most 0 | 0 | 0 | 1 | -1 | 1 |
| transistor_sign | ff | at most 0 | 0 | 0 | no figure |  | no figure in one run |
| lock_offset | tt | at most 20 ps | 6.248 | 13.75 | 8.226 | 11.77 | 1.978 |
| lock_offset | ss | at most 20 ps | 8.177 | 11.82 | 11.58 | 8.419 | 3.404 |
| lock_offset | ff | at most 20 ps | 5.004 | 15 | 6.198 | 13.8 | 1.194 |
| bandwidth_low | tt | at least 4 MHz | 7.041 | 3.041 | 7.061 | 3.061 | 0.02 |
| bandwidth_low | ss | at least 4 MHz | 6.995 | 2.995 | 7.064 | 3.064 | 0.069 |
| bandwidth_low | ff | at least 4 MHz | 7.028 | 3.028 | 7.031 | 3.031 | 0.003 |
| bandwidth_high | tt | at most 14 MHz | 7.186 | 6.814 | 7.123 | 6.877 | -0.063 |
| bandwidth_high | ss | at most 14 MHz | 7.209 | 6.791 | 7.173 | 6.827 | -0.036 |
| bandwidth_high | ff | at most 14 MHz | 7.193 | 6.807 | 7.118 | 6.882 | -0.075 |
| peaking | tt | at most 2.5 dB | 0.964 | 1.536 | 0.963 | 1.537 | -0.001 |
| peaking | ss | at most 2.5 dB | 0.967 | 1.533 | 0.963 | 1.537 | -0.004 |
| peaking | ff | at most 2.5 dB | 0.964 | 1.536 | 0.965 | 1.535 | 0.001 |
| jitter | ss | at most 5 ps rms | 1.746 | 3.254 | 1.77 | 3.23 | 0.024 |
| jitter_stretch | ss | at most 4 ps rms (stretch) | 1.746 | 2.254 | 1.77 | 2.23 | 0.024 |
| ramp_slips | | at most 0 | no figure | | no figure | | no figure |
| ramp_phase | | at most 60 ps | no figure | | no figure | | no figure |
| handover_step | | at most 0.1 % (stretch) | no figure | | no figure | | no figure |
| ripple | tt | at most 25 ps pp | 2.79 | 22.21 | 2.348 | 22.65 | -0.442 |
| ripple | ss | at most 25 ps pp | 9.217 | 15.78 | 9.529 | 15.47 | 0.312 |
| ripple | ff | at most 25 ps pp | 4.093 | 20.91 | 3.669 | 21.33 | -0.424 |
| power | tt | at most 32 mW | 6.7 | 25.3 | 6.707 | 25.29 | 0.007 |
| model_match | | at most 20 % | no figure | | no figure | | no figure |
| logic_bench | tt | at most 0 | 0 | 0 | 0 | 0 | 0 |
| logic_cases | tt | at least 6 | 52 | 46 | 53 | 47 | 1 |
| logic_reset | tt | at most 0 | 0 | 0 | 0 | 0 | 0 |
| flow_setup | | at least 0 ns | no figure | | no figure | | no figure |
| flow_hold | | at least 0 ns | no figure | | no figure | | no figure |
| flow_routing | | at most 0 | no figure | | no figure | | no figure |
| duty_cycle_low | tt | at least 45 % (stretch) | 49.33 | 4.33 | 49.39 | 4.39 | 0.06 |
| duty_cycle_low | ss | at least 45 % (stretch) | 48.39 | 3.389 | 48.44 | 3.44 | 0.051 |
| duty_cycle_low | ff | at least 45 % (stretch) | 49.69 | 4.686 | 49.84 | 4.839 | 0.153 |
| duty_cycle_high | tt | at most 55 % (stretch) | 49.62 | 5.377 | 49.71 | 5.292 | 0.085 |
| duty_cycle_high | ss | at most 55 % (stretch) | 48.61 | 6.389 | 48.69 | 6.309 | 0.08 |
| duty_cycle_high | ff | at most 55 % (stretch) | 49.93 | 5.072 | 49.92 | 5.075 | -0.003 |
| preset_lock_time | tt | at most 160 ns | 68 | 92 | 76 | 84 | 8 |
| preset_lock_time | ss | at most 160 ns | 72 | 88 | 80 | 80 | 8 |
| preset_lock_time | ff | at most 160 ns | 76 | 84 | 88 | 72 | 12 |
| preset_lock_error | tt | at most 20 ps | 6.193 | 13.81 | 7.277 | 12.72 | 1.084 |
| preset_lock_error | ss | at most 20 ps | 6.851 | 13.15 | 12.1 | 7.897 | 5.252 |
| preset_lock_error | ff | at most 20 ps | 4.324 | 15.68 | 7.315 | 12.68 | 2.991 |
| bypass_release | tt | at most 0.1 tap steps | 0.0371 | 0.0629 | 0.0374 | 0.0626 | 0.0003 |
| bypass_release | ss | at most 0.1 tap steps | 0.0558 | 0.0442 | 0.0556 | 0.0444 | -0.0002 |
| bypass_release | ff | at most 0.1 tap steps | 0.0254 | 0.0746 | 0.0251 | 0.0749 | -0.0003 |
| transistor_hold | tt | at most 20 ps | 18.66 | 1.343 | 19.73 | 0.27 | 1.073 |
| transistor_hold | ss | at most 20 ps | 18.41 | 1.592 | 17.88 | 2.121 | -0.529 |
| transistor_hold | ff | at most 20 ps | 16.07 | 3.935 | no figure |  | no figure in one run |
| flow_unconstrained | | at most 0 | no figure | | no figure | | no figure |
| flow_clock_ports | | at most 0 | no figure | | no figure | | no figure |
| dco_direct_gain | tt | at most 0.1 GHz/V | 0.0252 | 0.0748 | 0.0209 | 0.0791 | -0.0043 |
| dco_direct_gain | ss | at most 0.1 GHz/V | 0.034 | 0.066 | 0.0453 | 0.0547 | 0.0113 |
| dco_direct_gain | ff | at most 0.1 GHz/V | 0.0442 | 0.0558 | 0.0329 | 0.0671 | -0.0113 |
| dco_carry | tt | at most 0.5 LSB | 0.049 | 0.451 | 0.037 | 0.463 | -0.012 |
| dco_carry | ss | at most 0.5 LSB | 0.073 | 0.427 | 0.062 | 0.438 | -0.011 |
<!-- end of wire-load table -->
