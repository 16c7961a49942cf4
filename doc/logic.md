# Loop logic

`lovat_logic` is the loop core. It runs on ref_clk except for a four-bit Gray counter on div_clk, and it takes its configuration as plain input ports that the register block holds. Under it sit the TDC decode (`lovat_tdc_decode`), the frequency detector (`lovat_fd`), the search (`lovat_search`), the PI (`lovat_pi`), the handover (`lovat_handover`), the calibration (`lovat_cal`) and the sequencer (`lovat_seq`). This page covers what the core does as built, and `doc/cosim.md` covers the co-simulation wrapper and the older ports.

## Start-up

From reset the analog sees the preset codes with `ldo_en` high, so the DCO, the divider and the reference watchdog run before the first reference edge. Both starts then run the same sequence. The sequencer holds the ladder bypass for `bypass_cycles`, restarts the divider from a retimed reference edge, closes the PI and lets it slew with its integrator frozen (below). The PI starts in its acquisition gear. When the phase has stayed within `lock_window` for `lock_count` cycles, the calibration runs, and lock is asserted after the next such run. Lock also waits until the slew and the acquisition gear are over, which matters only for a wake-up from standby, the one re-entry that does not calibrate.

A cold start (`track_start` low) runs the search between the bypass and the restart: the band SAR, the tap SAR, the linear steps and the fine SAR over the long window. It takes about 127 µs of search in the unit bench and 1,643 cycles from the PI's closing to lock, most of it calibration.

A track start (`track_start` high) skips the search and closes the PI on the preset codes. Because the bypass opens when HOLD ends, it always opens at least four cycles before the PI closes, and vref has settled on the preset tap by then. For example, with the reset `bypass_cycles` of 64 the restart comes 256 ns after the reset is released. On the logic bench's round values (`track_start_phase_00` to `15`), the first divided edge landed from -132.1 to +91.9 ps, the phase was within 20 ps 4 to 72 ns after the restart and within 4.3 ps from 160 ns to 1 µs, and lock was asserted 7.20 to 7.21 µs after the restart, once the calibration was done (`.venv/bin/python -m model.logic_bench` on 5724f82).

| state | code | what happens |
|---|---|---|
| START | 0 | preset codes, one cycle after reset, enable or a restart request |
| HOLD | 1 | ladder bypass before the search or the restart |
| SEARCH | 2 | FD search, cold or from the linear steps |
| RESTART | 3 | divider restart, two cycles |
| CLOSING | 4 | two cycles, then the PI is loaded and closed |
| TRACK | 5 | PI closed, acquisition gear, handovers, lock and the loss-of-lock rules |
| CAL | 6 | gain normalisation and ratio calibration |
| MEASURE | 7 | PI holds, FD measures the drift |
| OUTAGE | 8 | reference lost, codes held |
| OFF | 9 | enable low, LDO off, preset codes |
| STANDBY | 10 | loop open on the codes in use, LDO and DCO running |

`state` gives the code. STATUS's older three-bit field (`status[2:0]`) shows 8 to 10 as 7.

## Saturated TDC words

Only a rising edge inside the delay line (newest stage high, oldest low) is read as a phase. Every other word is saturated, including a falling edge in the line, which would otherwise read as a small phase half a period away. A saturated word reads ±20 with the sign of the last in-range word, so it keeps the side on which the phase left the range. That is the order of the two edges, and it holds while the phase wraps, where the level of div_clk would follow the duty cycle (at 46.5% duty the level gives the wrong average). We chose a kept sign over an edge-order flop because it needs only two ordinary flops on ref_clk and no flop clocked by div_clk near the TDC.

A divider restart clears the history. The first saturated word after it takes the level of div_clk once, which is right because the restart leaves the edge within half a period. A word that comes back into range on the other side from where it left is a slip.

A saturated word never counts as within `lock_window`, whatever LOCK.window holds. Its ±20 would otherwise pass a window of 20, and a wake-up whose restart landed 150 ps out could lock with the TDC out of range (the design review, R44). The same rule keeps the calibration from starting on saturated words.

## Slew after a restart

The restart leaves up to a DCO period of phase error, more than the TDC's ±100 ps. For 64 cycles after every restart the integrator is frozen on every saturated cycle while the proportional path acts, so the PI slews the phase into range without winding up its integrator. The loss-of-lock rules are masked for the same 64 cycles, and lock is not asserted before they end. This holds after a track start's restart as after a cold start's. Over restarts from 199 ps early to 199 ps late, the unit bench saw at most 8 frozen cycles and relock within 1,387 cycles, calibration included.

## Acquisition gear

For `gear_cycles` reference cycles after the PI closes, the proportional path is shifted up by `gear_kp` and the integral step by `gear_ki`. The PI then drops to the tracking gains (Kp from the mantissa and shift, Ki = Kp/64, one norm for both), which are the gains that the bandwidth and peaking rows judge. The integrator carries its value across the change, and by then the phase error is small, so the change leaves no visible step in the records. The reset values are Kp x 2 and Ki x 8 for 64 cycles (256 ns), so Ki is Kp/16 in the gear. Lock is asserted only after the gear has ended, so its gains never run with lock high. After a start, and after every re-entry that calibrates, this held already, because the calibration ends the gear before lock. A wake-up at the PI alone used to assert lock inside the gear (cycle 47 of 64 in `standby_tb`, the design review, R42), and the model now checks in every logic-bench case, as `standby_tb` does over its whole run, that lock is never high during the slew or this gear.

We chose the gear with the linear model (`model/response.py`, two cycles of latency and the fine lag), on the blocks bench's parameter files in `tests/cases/`. Each row below is the worst of four starts: a 60 ps phase error either way, with the oscillator 0.1% above and below its preset. The lock time counts from the PI's first sample, and the TDC is clipped at ±20 LSBs. The peaking is that of the gear's own gains, which hold for 64 cycles only.

| gear | lock at tt / ss / ff (ns) | largest error after 160 ns, tt / ss / ff (ps) | peaking in the gear, tt (dB) |
|---|---|---|---|
| tracking gains alone | 248 / 268 / 252 | 29.1 / 32.1 / 29.7 | |
| Kp x 2, Ki x 4, 64 cycles | 68 / 72 / 68 | 7.9 / 8.7 / 8.1 | 2.2 |
| Kp x 2, Ki x 8, 32 cycles | 64 / 72 / 68 | 5.4 / 5.5 / 5.4 | 3.8 |
| Kp x 2, Ki x 8, 64 cycles (reset) | 64 / 72 / 68 | 2.0 / 2.2 / 2.1 | 3.8 |
| Kp x 2, Ki x 16, 64 cycles | 64 / 68 / 64 | 0.9 / 2.1 / 0.6 | 7.5 |
| Kp x 1, Ki x 8, 64 cycles | 112 / 120 / 112 | 14.5 / 16.7 / 14.0 | 6.7 |
| Kp x 4, Ki x 16, 64 cycles | 140 / 144 / 108 | 18.1 / 13.1 / 10.7 | 18.8 |

The figures come from `.venv/bin/python -m model.response` at a0a0171 (under a CPU-second). Doubling Kp does most of the work, because it halves the phase error that the integrator has to remove, and Ki x 8 removes it within the gear. A longer gear changes nothing, and a shorter one leaves part of the offset to the slow tracking integrator. Ki x 16 settles a little better but rings at 7.5 dB, and Kp x 4 is too close to the limit that the three cycles of delay set.

The real-number model confirms the choice. On the same files, track start from the preset codes with the first divided edge after the restart moved to 60 ps late and early, and the oscillator 0.1% above and below its preset, gave the figures below (`.venv/bin/python -m model.run --params tests/cases/blocks_C.params --case preset_lock --out DIR` at a0a0171, CPU seconds with the model's build). Here the lock time counts from that first edge, so it includes the two cycles before the PI closes. The blocks bench runs the same four cases on its own file at its corner and prints `preset_lock_ns` and `preset_lock_err_ps`, which the project rows `preset_lock_time` (at most 160 ns) and `preset_lock_error` (at most 20 ps) judge. At tt (`.venv/bin/python -m sim.blocks --corner tt` at a0a0171, 599.4 CPU-seconds for the whole bench) it printed 72.0 ns and 5.749 ps, the figures of the table.

| corner | codes | lock (ns, worst of four) | largest error from 160 ns to 1 µs (ps) | CPU seconds |
|---|---|---|---|---|
| tt | band 1, tap 70, fine 45 | 72.0 | 5.75 | 74.5 |
| ss | band 0, tap 109, fine 37 | 76.0 | 7.05 | 68.0 |
| ff | band 2, tap 35, fine 56 | 72.0 | 3.26 | 79.9 |

### Handover gear

A gear also runs for `gear_cycles` after every handover step in TRACK, with gains of its own: Kp x 2 and Ki x 4, fixed in `rtl/lovat_logic.sv` (`HANDOVER_GEAR_KP` and `HANDOVER_GEAR_KI`). The ratio lags the ring while the temperature moves, and at 0.665 V the first handover of a ramp can come 80 °C after the calibration, with a preload some 6 fine LSBs off. The doubled Kp roughly halves the phase that such a preload builds up, and the raised Ki takes the offset into the integrator within the gear. On the measured ramp files the gear (then Kp x 2 and Ki x 8) brought the largest phase error from 70.78 to 40.68 ps at tt and from 89.69 to 53.60 ps at ff (`doc/notes/model-ramp-measured.md`).

This gear runs while lock is asserted (lock waits for the acquisition gear but not for this one), so its gains must keep the peaking row's 2.5 dB at every corner and at both ends of the norm's ±10%. The table gives the gear's own bandwidth and peaking from `model/response.py` on the parameter files of the blocks bench's run on f66a50e, with Kp as that run chose it (7x2^0/16 at tt, 5x2^1/16 at ss, 5x2^0/16 at ff) and the norm that the gain step sets. Each cell lists the loop gain at 0.9, 1.0 and 1.1 times its normalised value. The last column is the largest phase error after a preload 6 fine LSBs off at the normalised gain, with the gear on for 64 cycles and the TDC clipped at ±20 LSBs.

| gear | tt (MHz / dB) | ss (MHz / dB) | ff (MHz / dB) | preload, tt / ss / ff (ps) |
|---|---|---|---|---|
| tracking gains | 6.14 / 1.04, 7.06 / 0.96, 8.08 / 0.90 | 6.09 / 1.04, 7.00 / 0.97, 8.01 / 0.91 | 6.18 / 1.03, 7.11 / 0.96, 8.14 / 0.90 | 68.3 / 65.2 / 68.5 |
| Kp x 1, Ki x 2 | 6.86 / 1.91, 7.81 / 1.79, 8.84 / 1.69 | 6.81 / 1.91, 7.74 / 1.80, 8.77 / 1.70 | 6.90 / 1.90, 7.86 / 1.78, 8.90 / 1.69 | 63.8 / 60.9 / 64.0 |
| Kp x 2, Ki x 2 | 17.77 / 0.69, 20.61 / 0.78, 23.13 / 1.22 | 17.61 / 0.69, 20.45 / 0.77, 22.98 / 1.17 | 17.92 / 0.68, 20.78 / 0.79, 23.31 / 1.23 | 41.4 / 39.5 / 41.5 |
| Kp x 2, Ki x 4 (chosen) | 18.25 / 1.38, 20.96 / 1.47, 23.38 / 1.85 | 18.10 / 1.38, 20.81 / 1.46, 23.24 / 1.81 | 18.40 / 1.38, 21.12 / 1.47, 23.55 / 1.86 | 40.7 / 38.8 / 40.9 |
| Kp x 2, Ki x 8 (before) | 19.09 / 2.80, 21.58 / 2.92, 23.84 / 3.25 | 18.94 / 2.80, 21.44 / 2.91, 23.71 / 3.22 | 19.23 / 2.80, 21.74 / 2.92, 24.01 / 3.26 | 39.6 / 37.7 / 39.7 |

The figures come from `.venv/bin/python -m model.response --handover DIR DIR DIR` at 44b2b1f (1.2 CPU-seconds), on the blocks bench's folders of a sign-off run of f66a50e (`build/signoff/lovat/spec/blocks/tt`, `ss` and `ff` of a checkout outside the project). It ends with `handover_gear_peaking_db = 1.861`. Kp x 2 and Ki x 4 peak at 1.86 dB at most and lose about 1 ps of what Ki x 8 did for a preload. The 3.8 dB quoted for Ki x 8 before came from the files in `tests/cases/` at unit norm, and on the normalised loop it is 2.80 to 3.26 dB.

Note that Kp x 2 triples the tracking bandwidth: the chosen gear has 18.1 to 23.6 MHz, above the 14 MHz of the bandwidth row. That row judges the tracking gains, as it does for the gear after the PI closes. A Kp that keeps within 14 MHz (Kp x 1) leaves the gear little use on a preload (63.8 against 68.3 ps at tt), so the bandwidth of the 256 ns after each step stays an open item, listed as `handover-gear-bandwidth` in `signoff/pending` (the design review, R37). A ramp over the whole temperature range takes 2 to 8 handovers, so the gear is on for at most about 2 µs of the 200 µs. Under signoff the six ramp runs with these gains gave 0 slips and at most 55.15 ps, at ff and 0.665 V (`doc/notes/model-ramp-measured.md`).

Three rules limit the handover gear (`doc/notes/logic-handover-gear.md`):

- A step on a saturated TDC word starts no gear.
- A saturated word ends a running gear, and that word is already taken at the tracking gains.
- A step that reverses the one before within 256 cycles (the ratio measurement) starts no gear and ends a running one. Such a step undoes the one before rather than following a drift, and the gear would only keep the tap stepping.

A phase kick in lock is therefore pulled in at the tracking gains, as before the gear ran after handovers. The gear after the PI closes keeps the register gains and is not ended by a saturated word, because the slew freeze already holds the integrator there.

## Calibration

Calibration first waits for the integrator to settle: averages over 128 cycles, with two in a row within half a fine LSB of the one before. The gain step then freezes the integrator and drives the proportional path with a fixed code of 4 TDC LSBs at unit norm. It times the phase ramp from -16 to +16 LSBs and sets the norm so that the loop gain is 28/256 (0.109) a reference cycle, and then runs the phase back by half the ramp. The ratio step reads the settled integrator, steps the tap with the current ratio as the preload, reads it again, steps back and reads it a third time. The two moves are the up and down ratios. The first step goes up when the integrator reads below 64 and down when it reads 64 or more (always up from tap 0 and down from tap 127), so its preload moves the integrator towards mid-range and away from the rails.

| limit | value |
|---|---|
| gain step time-out | 1,024 cycles |
| norm range | 24 to 192, a reading outside sets the nearer bound |
| settling time-out, and the ratio readings' time-out | 8,192 cycles each |
| accepted ratio | 2 to 120 fine LSBs |
| ratio reading whose window saw the integer word at 0 or 127 | fails |

A gain step whose reading falls outside the norm range sets the nearer bound, which is the loop gain closest to the target that the range allows, and raises `cal_failed`. Any other step that times out or lands out of range raises `cal_failed` and leaves the value in use before it (the register's `norm`, the ratios in use), and the loop goes on to lock. A clamped integrator reads the same average every window and would pass for settled, so a reading taken at a rail fails the same way, after the tap has stepped back. For example, on the blocks bench's ff file at band 0, tap 7 (43.0 fine LSBs a tap), a re-entry with the integrator at 88 used to step up into the rail and store 39.38 up and 38.44 down. It now steps down and stores 43.38 and 42.38 (`calibration_from_reentry_near_top`, `.venv/bin/python -m model.logic_bench` on 5724f82, and the note "Ratio calibration: a first step into the integrator's rail"). `cal_failed` stays until the next calibration starts. The gain step runs only with `norm_enable` high. Calibration runs once after either start, after an N load and after every re-entry.

Both steps move the phase before lock is asserted. The gain step sweeps it over ±16 TDC LSBs by design, which was 82 to 146 ps on the corner files. The ratio step's first tap step carries the error of the ratio in use. In a track start that is the reset ratio. On the blocks bench's ff file of commit d161109 the ring's ratio at the model's codes for 4.0 GHz (band 2, tap 35) was 50 fine LSBs against the reset of then, 34, and the phase went to -186 ps there (`doc/notes/logic-track-start-calibration.md`). On the files of 50d111c the reset is 23 and the ring's ratio is 24.8 at tt (band 0, tap 45) and 43.0 at ff in band 0 (tap 7), though on the ff file the model's codes for 4.0 GHz are now band 3, tap 46; the logic bench's track-start cases on them pass (756ad7d). Software that keeps the codes of an earlier lock for a track start can write the tracked ratios to HANDOVER with them. No handover is taken while the calibration runs, and a drift fast enough to keep the integrator's averages from settling ends it by the time-out with `cal_failed`. No bench drifts the loop during a calibration.

## Handover

When the integrator leaves the inner window the tap steps by one and the integrator is moved by the tracked ratio (1/16 LSB resolution). 256 cycles after a step taken in lock, the integrator's own correction, less its drift over a 256-cycle period just before the step, is added to the ratio used. The whole correction is taken because the ratio changes by about 1.7 times over the temperature range, and a quarter of it left the ratio about 6 LSB behind a ramp (`doc/notes/model-ramp-handover.md`). Every handover step in TRACK also starts the handover gear (above). The up and down ratios are tracked apart and read back as `ratio_up_tracked` and `ratio_down_tracked`. `ratio_load` overrides both from `ratio_up` and `ratio_down`. A preload that lands outside the inner window would step the tap straight back, so a step waits until its preload lands inside: a step down is taken once the integrator is above `window_high` and at least `window_low` plus the down ratio, and a step up once it is below `window_low` and at most `window_high` less the up ratio. While the ratios are narrower than the window, which the register block checks on a HANDOVER write (`doc/registers.md`), both conditions hold where the integrator leaves the window and the rule changes nothing. A calibrated ratio (up to 120) or a tracked one can grow past a narrow window while the loop runs. The fine word then runs past the window's edge before the step, and after it the step back would need the integrator a whole ratio beyond the other edge, so the tap does not step back and forth. For example, with the ring's 53 fine LSBs a tap against a window of 32 to 76, a 3% ramp each way took 14 steps in `ratio_limit_tb`, all landing inside the window and none reversing the one before until the ramp turned.

A step in one direction also moves the other direction's ratio by the same correction, so both follow the temperature while the tap steps either way, and a difference between the two that the calibration measured is kept. A long stretch with no step at all still leaves both behind, and where the drift turns late in a ramp the first step in the new direction came with a ratio from 100 K earlier (`doc/notes/logic-ratio-refresh.md`). So when no step has been measured for 4,096 reference cycles and the integrator has moved by 2 fine LSBs or more since the last measurement, the handover takes a refresh step towards the middle of the window, or the other way if only that one lands. It is taken only in lock, with the drift of the last two 256-cycle periods known, and only where its preload lands 8 fine LSBs inside the window, and it is tracked like any other step. A loop at a steady temperature takes none. At the specification's fastest ramp a ratio moves by about 1.1 fine LSBs in 4,096 cycles.

Every ratio, whether written, calibrated or tracked, is also held to the smaller of `126 - window_low` and `window_high - 1`, so that the integrator can reach the point of a step before the rail rule (below) ends lock. With the reset window of 32 to 95 that is 94 fine LSBs, and the limit binds only for a window near a rail (the note "Handover ratios wider than the inner window").

## Loss of lock and re-entry

The sequencer leaves TRACK (or CAL, for the last two) for a drift measurement on any of these. The first four act only once lock has been asserted in the TRACK stay, and outside the slew time.

| rule | cause code |
|---|---|
| the `slip_limit`-th slip (0 turns it off) | 1 |
| integrator at 0 or 127 | 2 |
| more than `saturation_limit` saturated cycles in a row (0 turns it off) | 3 |
| duty-cycled FD window more than `fd_outer` counts from its target, both taken at the window's start | 4 |
| no lock 4,096 cycles after entering TRACK | 5 |
| `ref_lost` high | 6 |
| `ndiv_load` | 7 |

Lock falls only on one of these losses, or when enable goes low or a restart is requested. Any other phase excursion, such as a handover's, leaves it asserted, because a cluster that waits on lock would otherwise stop at every handover. On the logic bench's ramp with round values, lock held through all six handovers, with at most 48.98 ps (`.venv/bin/python -m model.logic_bench` on 5724f82, all 59 cases passed in 99.2 CPU-seconds with the model's build). It was 36.46 ps before the calibration's first step followed the integrator, because that start now calibrates the tap below instead of the one above, whose cold up ratio is further from the ring's at the first handover (the note "Ratio calibration: a first step into the integrator's rail").

After a loss the PI holds its fine word, and the FD measures the drift over 2^fd_log2m cycles, starting four cycles after the loss. Within `fd_deadzone` counts the loop re-enters at the PI alone, with a divider restart and the integrator as it was. Within `fd_outer` it re-enters at the linear steps from the tap in use, and beyond that at the SAR. A loss at a rail always moves the tap, so it re-enters no finer than the linear steps. `lock_lost` pulses for one cycle on every loss from lock, and `lost_cause` keeps the code of the last re-entry, including an outage or an N load that interrupts a drift measurement. An N load re-enters the same way with its new N, and so does the end of an outage. Lock drops at the first reference edge that sees `ref_lost`, and the codes hold until it falls.

The FD latches log2m, `fd_deadzone` and `fd_outer` at the start of each window and takes its timer, its target and both comparisons from the latch, so a write to the FD register takes effect at the next window. A write of log2m from 8 to 9 inside a window used to read a distance of 256 and drop lock, and in a re-entry's measurement it sent a PI-alone re-entry to the SAR (the design review, R43). The logic bench writes log2m from 8 to 9 and from 8 to 7 inside a window in lock and in the measurement of a re-entry after a forced slip (`fd_log2m_8_to_9_in_lock` to `fd_log2m_8_to_7_in_measure`), and lock holds, or the re-entry stays at the PI alone.

In lock the FD sleeps `fd_sleep` reference cycles between windows, and more than four saturated cycles in a row wake it at once, with the saturation rule off too. With the rule on, a long saturation ends lock at once and the FD is measuring four cycles later. The acquisition time-out cannot be turned off.

## Standby

Standby opens the loop on the codes that it has. It is taken only in lock: while `standby` is high and lock is asserted, the sequencer goes from TRACK to STANDBY on the next reference cycle and keeps the band, the tap, both tracked ratios and the norm. On that cycle the PI parks the fine word on its integrator word, rounded to the nearest LSB, and clears the sigma-delta residue, so the held word carries neither the proportional term nor the sigma-delta's carry. The integrator takes that cycle's step as usual and then holds. In standby the FD runs no window, the handover takes no step and the divider is not restarted.

A request made anywhere else waits for lock. A request made with a start or during a re-entry therefore waits for the search, the restart, the slew, the calibration and the 32 cycles in `lock_window` that lock needs, and one made just after a wake-up waits until the loop has locked again. Enable low and a restart request act in standby as they do everywhere else.

We used to take standby on the first TRACK cycle and hold the PI's last output. A standby asked with a restart request that landed 200 ps early was then taken while the acquisition gear was still slewing, and it held the fine word at 125 against an integrator word of 59 when the present `standby_tb` ran on the RTL of 7e79006. A drift of -0.6% in standby then woke into a search instead of the PI alone. Both the lock condition and the rounded word are needed, because even in lock the PI output sits up to a proportional kick and one sigma-delta LSB away from the integrator.

Lock falls on entry. Standby is not a loss, so `lock_lost` does not pulse, the sticky bit in STATUS stays clear and `lost_cause` keeps its last code. STATUS shows state 10, lock 0 and the held band, tap and fine word. The sequencer ignores `ref_lost` in standby, and a reference that is still missing at wake-up sends it to OUTAGE as after any other loss.

Clearing `standby` wakes the loop through the drift measurement that a slip uses. The FD measures over 2^fd_log2m cycles, and within `fd_deadzone` the loop re-enters at the PI alone: the divider restarts from a retimed reference edge, the integrator carries on from its held value, and the slew freeze and the acquisition gear run as after any restart. Lock is asserted only once both have ended. A larger drift re-enters at the linear steps or the SAR, as a loss does. A wake-up at the PI alone keeps the ratios and the norm and runs no calibration. One that goes back to the search, or follows an N load made in standby, calibrates before lock as every re-entry does. A plain wake-up leaves `lost_cause` alone, but one that follows an N load made in standby writes 7, and one that goes into an outage writes 6.

### Drift in standby

Nothing bounds or watches the drift while the loop is open. The DCO runs free on the held codes, so the output frequency follows temperature and supply with no correction and its phase against the reference wanders. The lock pin stays low, no FD window runs, and the only way out is the wake-up. In the logic bench's standby case the DCO on the ramp's files fell 0.290% between 25 and 35 °C, which is 11.6 MHz at 4.0 GHz, and the model counted 16 slips in the 20 µs of standby.

The wake-up path depends only on the drift that the FD reads over its window. With the reset window of 256 cycles one count is 0.39% of f, and a count can be one off depending on where the window falls.

| FD distance at wake-up (reset registers) | drift | wake-up | shown by |
|---|---|---|---|
| up to `fd_deadzone` (2 counts) | up to about 0.8% | PI alone, no calibration, about 1.3 µs | logic bench 0.290%, `standby_tb` 0.3% and -0.6% |
| up to `fd_outer` (8 counts) | about 0.8% to 3.1% | linear steps from the held tap, then a calibration, about 70 µs | `standby_tb` 1.5% |
| beyond `fd_outer` | above about 3.1% | SAR, then a calibration, about 80 µs | `standby_tb` N from 16 to 15 (6.25%) |

At the 0.290% per 10 °C of the bench's files, about 27 °C of change in standby passes the inner deadzone and about 107 °C passes the outer one. That is a straight-line extrapolation from the one 10 °C step, and the transistor DCO's own temperature slope has not been run through this bench. A system that must wake at the PI alone should therefore leave standby before the die has moved by about 25 °C.

### Power in standby

Standby holds the codes. It is not a power-down. The LDO stays enabled on the held tap with the ladder bypass open, so vref does not have to settle again on wake-up. The LDO, the DCO, the divider, the output buffer, the TDC, the watchdog, the FD's Gray counter and the TDC decode keep running, and the logic has no clock gating, so every flop on ref_clk is still clocked. Only the toggling of the PI, the FD window, the handover and the calibration stops. No bench has measured what that saves, and we expect it to be small against the DCO and the divider.

### Results

| case | result |
|---|---|
| logic bench `standby_temperature_step`: cold lock at 25 °C on the ramp's files, 20 µs of standby with the temperature stepped to 35 °C (DCO 0.290% slow) | relock 1.348 µs after the CTRL write, at the PI alone with one divider restart, no search and no calibration, ratios and norm kept, 1.77 ps largest error over 200 cycles after 400 cycles of lock, no slip after the relock |
| `standby_tb`: 0.3% step of the DCO in standby | relock 332 cycles after the wake-up, at the PI alone |
| `standby_tb`: 1.5% step of the DCO in standby | linear steps, one calibration, relock 17,503 cycles after the wake-up |
| `standby_tb`: reference missing in standby and at the wake-up | STANDBY held, OUTAGE at the wake-up, relock with a calibration once the reference returns, `lost_cause` 6 |
| `standby_tb`: N from 16 to 15 in standby | STANDBY held, SAR and calibration at the wake-up, relock 19,594 cycles after it within 0.1% of 3.75 GHz, `lost_cause` 7 |
| `standby_tb`: request with a restart request, the restart landing 200 ps early and then 200 ps late | taken after the calibration and lock, fine word 59 against integrator word 59 and 59 against 58 |
| `standby_tb`: -0.6% step in that standby, and a request 3 cycles after the wake-up | PI alone, no search and no calibration, taken again after the relock with fine word 86 against integrator word 85 |
| `standby_tb`: +0.6% step back in the second standby | PI alone, relock 713 and 703 cycles after the wake-up |
| `standby_tb`: wake-up with `lock_window` 20, `lock_count` 64, Kp 1x2^0/16 and the restart 150 ps late | PI alone, relock 398 cycles after the wake-up, after 64 words in a row within the TDC's range |
| `standby_tb`: every entry of the bench | 9 entries, each with lock high on the cycle before |
| `standby_tb`: the whole run | lock never high during the slew or the acquisition gear |

Most of the 1.348 µs of the logic bench is the FD's 256-cycle window (1.024 µs). The rest is the CTRL write's crossing into ref_clk (about 35 ns), the four cycles before the FD starts, the restart and closing, and the 64 cycles of the slew and the acquisition gear, within which the pull-in after the restart and the 32 cycles within `lock_window` that lock needs have passed. Before lock waited for the gear, it came 1.312 µs after the write. The bench holds the relock to one FD window plus its 250-cycle settling allowance plus 0.5 µs (2.52 µs). The figures of the logic bench come from `.venv/bin/python -m model.logic_bench` on 5724f82, which passed all 59 cases in 99.2 CPU-seconds (`--only standby` runs this case alone). The relock time is a model figure on the bench's round values, not a schematic one. The `standby_tb` figures come from `bash tests/logic/run.sh` at the same commit.

## Ports added to lovat_logic

The ports of the first landing are listed in `doc/cosim.md`. The inactive value is the one that gives the first landing's behaviour, and the co-simulation wrapper ties each input to it.

| port | direction | width | meaning | inactive value |
|---|---|---|---|---|
| enable | in | 1 | loop and LDO on. Low holds the preset codes with the LDO off, and high again starts as from reset | 1 |
| restart_request | in | 1 | one-cycle pulse: start again as from reset | 0 |
| standby | in | 1 | level: open the loop on the codes in use, and wake up when it falls | 0 |
| ndiv_load | in | 1 | one-cycle pulse: an NDIV write was accepted | 0 |
| ref_lost | in | 1 | level, already in the ref_clk domain | 0 |
| norm_enable | in | 1 | run the gain step and use its norm | 0 |
| ratio_load | in | 1 | one-cycle pulse: load `ratio_up` and `ratio_down` as the tracked ratios | 0 |
| fd_outer | in | 8 | outer deadzone half-width, div_clk counts in a 2^fd_log2m window, latched with log2m and `fd_deadzone` at each window's start | 255 |
| fd_sleep | in | 12 | reference cycles the FD sleeps between windows in lock (T_dc) | 4095 |
| slip_limit | in | 3 | slips that end lock, 0 for none | 0 |
| saturation_limit | in | 4 | saturated cycles in a row allowed in lock, 0 for no limit | 0 |
| gear_kp | in | 2 | Kp in the acquisition gear after the PI closes, 2^gear_kp times the tracking Kp | |
| gear_ki | in | 3 | Ki in the acquisition gear after the PI closes, 2^gear_ki times the tracking Ki | |
| gear_cycles | in | 8 | cycles of the acquisition gear after the PI closes and of the handover gear after every handover step, 0 for none | 0 |
| lock_lost | out | 1 | one-cycle pulse on a loss from lock | |
| lost_cause | out | 3 | cause code of the last re-entry | |
| cal_failed | out | 1 | the last calibration failed a step | |
| state | out | 4 | sequencer state code | |
| ratio_up_tracked | out | 7 | tracked up ratio, rounded | |
| ratio_down_tracked | out | 7 | tracked down ratio, rounded | |
| norm_used | out | 8 | norm in use (64 during the gain step) | |

The unit benches run with enable 1, fd_outer 8, fd_sleep 1024, slip_limit 2 and saturation_limit 4, which are the register block's reset values, and with the gear at its reset values. The wrapper takes the three gear fields from its input vector, after the older fields, and `sim/cosim.py` gives them their reset values when a deck leaves them out.

## Frequency detector timing

Only the FD's four-bit Gray counter and its reset synchroniser run on div_clk, a few gates deep. The ref_clk side synchronises the Gray code through two flops and extends it to 22 bits, which holds while fewer than 16 div_clk edges fall in a reference cycle. The top code (band 0, tap 127) runs at 10.7 GHz at ff as the divider bench measured it (11.2 GHz as first built), which is div_clk at 890 to 930 MHz at N = 12. The flow must declare div_clk at 1,075 ps (930 MHz), make ref_clk and div_clk asynchronous clock groups, and hold the four Gray bits from their div_clk flops to the first ref_clk flops within one div_clk period (a data-path-only max delay), so that a sample never sees two of them change. The reference watchdog on div_clk must meet the same clock.

The search does not trust a divider past its limit. A faster code (band no higher, tap no lower) that counts more than `fd_deadzone` below the last sound reading is taken as too fast and set aside, so the SAR and the linear steps turn back instead of running to the top code. Bands overlap, so two codes that differ the other way in band and tap are never compared.

## Unit benches

`bash tests/logic/run.sh` lints the RTL with `verilator --lint-only -Wall` and runs every bench in Icarus. The benches that close a loop use `tests/logic/loop_harness.sv`: a DCO with bands 12% apart, 0.4% a tap and 0.008% a fine LSB (about 50 fine LSBs a tap), a divider with a restart offset and a limit above which it gives every second edge, and a 5 ps TDC whose line holds the last 40 steps of div_clk.

| bench | what it checks | result |
|---|---|---|
| pi_decode_tb | decode, tap decode, PI gains in both gears, rails, sigma-delta | 163 checks |
| tdc_sign_tb | saturated sign kept through saturation, falling edge, clear, slips, a phase wrapping at 46.5% duty | mean e +19.05 where the level would give -2.35 |
| fd_tb | FD counts at 250, 234, 930 and 3,704 MHz of div_clk over 256 cycles, and log2m written from 8 to 9 and 8 to 7 inside a window | 256, 240, 952 and 3,792, each within an edge, and 256 inside the deadzone after each write |
| cold_start_tb | cold start, calibration, lock, handovers under a 1.5% drift | ratios 52/52, lock 1,643 cycles after closing |
| restart_tb | 16 restarts from 199 ps early to 199 ps late | at most 8 frozen cycles, relock within 1,387 cycles |
| seq_tb | slips, saturation, outage, N 16 to 15 with a load and 15 to 16 without, rail, one saturated word in a handover gear, a handover step on the first word back in range after a wind-up, FD duty-cycling and waking, enable, restart request | every cause and re-entry level as in the table above, lock lost 9 cycles after the unannounced N change, no saturated word at the handover gear's gains |
| handover_tb | track start with its calibration, then ratios 25% off each way and a 3% drift ramp each way, a steady loop, then an inner window of 32 to 56 with a ratio of 43 | calibrated 52/52, then 66 to 54 (DCO 53.9) with the up ratio moved by the same correction to 26, and the up ratio to 53 (DCO 52.7); at most 9 LSBs of phase error after the fourth step, from a refresh step up that carried the presets' 28-LSB difference, and 1 LSB on the way back; no refresh step in 24,576 steady cycles, and no step in 2,000 cycles with the narrow window |
| ratio_limit_tb | ratios wider than the inner window: 70 loaded against a window of 24 to 80 with a 3% ramp, the ring's 53 against 32 to 76 with a ramp each way, a calibration against 8 to 40 | 7 steps with no reversal and the down ratio tracked to 54 (DCO 53.9), 14 steps with one reversal where the ramp turned, every step landing inside its window, the calibrated ratio held to 39 |
| cal_tb | gain with 1.3x fine gain and with Kp 30% low, a gain step below and above the norm range, a wandering DCO, a dead tap | loop gain 0.1092 and 0.1075 against 0.1094; norm 24 and 192 set, both flagged; both failures flagged |
| search_tb | divider limits of 4.10 and 4.02 GHz, and none | locked within 0.1%, tap below 127 |
| standby_tb | standby across DCO steps of 0.3% and 1.5%, an outage and an N load in standby, requests during a start with the restart 200 ps early and late and 3 cycles after a wake-up, with ±0.6% steps, a wake-up with a lock window of 20 and the restart 150 ps late, and lock against the slew and the acquisition gear over the whole run | codes, ratios and norm held, fine word within 1 LSB of the integrator, wake-up at the PI alone, the linear steps, the outage and the SAR, `lost_cause` 6 and 7, every entry from lock, no lock before 64 words in range, lock never high in the slew or the gear |

`bash tests/logic/run.sh` in the clean-clone CI run of 89c7383 gave 0 failures in 932 checks over the 16 benches, for 107.0 CPU-seconds beside the sign-off, and Verilator's lint gave no warning. Track start changed three benches on purpose. `pi_decode_tb` waits for the PI to close after the restart, and for the 64-cycle slew before it drives saturated words at the rails. `handover_tb` lets the track start calibrate and then loads the wrong ratios with `ratio_load`, since the calibration would otherwise replace them. `top_tb` waits up to 5,000 div_clk cycles for lock in track start, because the calibration comes before lock there too.
