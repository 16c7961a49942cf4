# Loop logic

`lovat_logic` is the loop core. It runs on ref_clk except for a four-bit Gray counter on div_clk, and it takes its configuration as plain input ports that the register block holds. Under it sit the TDC decode (`lovat_tdc_decode`), the frequency detector (`lovat_fd`), the search (`lovat_search`), the PI (`lovat_pi`), the handover (`lovat_handover`), the calibration (`lovat_cal`) and the sequencer (`lovat_seq`). This page covers what the core does as built, and `doc/cosim.md` covers the co-simulation wrapper and the older ports.

## Cold start

From reset the analog sees the preset codes with `ldo_en` high, so the DCO, the divider and the reference watchdog run before the first reference edge. The sequencer holds the ladder bypass for `bypass_cycles`, then the search runs the band SAR, the tap SAR, the linear steps and the fine SAR over the long window. It restarts the divider from a reference edge, closes the PI on the searched fine word and lets it slew (below). When the phase has stayed within `lock_window` for `lock_count` cycles, the calibration runs, and lock is asserted after the next such run. A cold start in the unit bench takes about 127 µs of search and 1,650 cycles from the PI's closing to lock, most of it calibration.

In track start (`track_start` high) the PI closes at the first reference edge on the preset codes, no calibration ever runs, and lock follows the first run in the window. The co-simulation wrapper ties the new inputs so that this path is the one the loop decks see.

| state | code | what happens |
|---|---|---|
| START | 0 | preset codes, one cycle after reset, enable or a restart request |
| HOLD | 1 | ladder bypass before the search |
| SEARCH | 2 | FD search, cold or from the linear steps |
| RESTART | 3 | divider restart, two cycles |
| CLOSING | 4 | two cycles, then the PI is loaded and closed |
| TRACK | 5 | PI closed, handovers, lock and the loss-of-lock rules |
| CAL | 6 | gain normalisation and ratio calibration |
| MEASURE | 7 | PI holds, FD measures the drift |
| OUTAGE | 8 | reference lost, codes held |
| OFF | 9 | enable low, LDO off, preset codes |

`state` gives the code. STATUS's older three-bit field (`status[2:0]`) shows 8 and 9 as 7.

## Saturated TDC words

Only a rising edge inside the delay line (newest stage high, oldest low) is read as a phase. Every other word is saturated, including a falling edge in the line, which would otherwise read as a small phase half a period away. A saturated word reads ±20 with the sign of the last in-range word, so it keeps the side on which the phase left the range. That is the order of the two edges, and it holds while the phase wraps, where the level of div_clk would follow the duty cycle (at 46.5% duty the level gives the wrong average). We chose a kept sign over an edge-order flop because it needs only two ordinary flops on ref_clk and no flop clocked by div_clk near the TDC.

A divider restart clears the history. The first saturated word after it takes the level of div_clk once, which is right because the restart leaves the edge within half a period. A word that comes back into range on the other side from where it left is a slip.

## Slew after a restart

The restart leaves up to a DCO period of phase error, more than the TDC's ±100 ps. For 64 cycles after every restart the integrator is frozen on every saturated cycle while the proportional path acts, so the PI slews the phase into range without winding up its integrator. The loss-of-lock rules are masked for the same 64 cycles. Over restarts from 199 ps early to 199 ps late, the unit bench saw at most 13 frozen cycles and relock within 1,515 cycles, calibration included.

## Calibration

Calibration first waits for the integrator to settle: averages over 128 cycles, with two in a row within half a fine LSB of the one before. The gain step then freezes the integrator and drives the proportional path with a fixed code of 4 TDC LSBs at unit norm. It times the phase ramp from -16 to +16 LSBs and sets the norm so that the loop gain is 28/256 (0.109) a reference cycle, and then runs the phase back by half the ramp. The ratio step reads the settled integrator, steps the tap up (down from tap 127) with the current ratio as the preload, reads it again, steps back and reads it a third time. The two moves are the up and down ratios.

| limit | value |
|---|---|
| gain step time-out | 1,024 cycles |
| accepted norm | 24 to 192 |
| settling time-out, and the ratio readings' time-out | 8,192 cycles each |
| accepted ratio | 2 to 120 fine LSBs |

A step that times out or lands out of range raises `cal_failed` and leaves the value in use before it (the register's `norm`, the ratios in use), and the loop goes on to lock. `cal_failed` stays until the next calibration starts. The gain step runs only with `norm_enable` high. Calibration runs after a cold start, after an N load and after every re-entry, and never in track start.

## Handover

When the integrator leaves the inner window the tap steps by one and the integrator is moved by the tracked ratio (1/16 LSB resolution). 256 cycles after a step taken in lock, the integrator's own correction, less its drift over a 256-cycle period just before the step, moves the ratio used by a quarter of it. The up and down ratios are tracked apart and read back as `ratio_up_tracked` and `ratio_down_tracked`. `ratio_load` overrides both from `ratio_up` and `ratio_down`. The inner window must be wider than the larger ratio with some margin, because a preload that lands outside the window steps the tap straight back.

## Loss of lock and re-entry

The sequencer leaves TRACK (or CAL, for the last two) for a drift measurement on any of these. The first four act only once lock has been asserted in the TRACK stay, and outside the slew time.

| rule | cause code |
|---|---|
| the `slip_limit`-th slip (0 turns it off) | 1 |
| integrator at 0 or 127 | 2 |
| more than `saturation_limit` saturated cycles in a row (0 turns it off) | 3 |
| duty-cycled FD window more than `fd_outer` counts from its target | 4 |
| no lock 4,096 cycles after entering TRACK | 5 |
| `ref_lost` high | 6 |
| `ndiv_load` | 7 |

A phase error past twice the lock window only lowers lock until the next run in the window, as before, and raises no flag.

After a loss the PI holds its fine word, and the FD measures the drift over 2^fd_log2m cycles, starting four cycles after the loss. Within `fd_deadzone` counts the loop re-enters at the PI alone, with a divider restart and the integrator as it was. Within `fd_outer` it re-enters at the linear steps from the tap in use, and beyond that at the SAR. A loss at a rail always moves the tap, so it re-enters no finer than the linear steps. `lock_lost` pulses for one cycle on every loss from lock, and `lost_cause` keeps the code of the last re-entry. An N load re-enters the same way with its new N, and so does the end of an outage. Lock drops at the first reference edge that sees `ref_lost`, and the codes hold until it falls.

In lock the FD sleeps `fd_sleep` reference cycles between windows, and more than four saturated cycles in a row wake it at once, with the saturation rule off too. With the rule on, a long saturation ends lock at once and the FD is measuring four cycles later. The acquisition time-out cannot be turned off.

## Ports added to lovat_logic

The ports of the first landing are listed in `doc/cosim.md`. The inactive value is the one that gives the first landing's behaviour, and the co-simulation wrapper ties each input to it.

| port | direction | width | meaning | inactive value |
|---|---|---|---|---|
| enable | in | 1 | loop and LDO on. Low holds the preset codes with the LDO off, and high again starts as from reset | 1 |
| restart_request | in | 1 | one-cycle pulse: start again as from reset | 0 |
| ndiv_load | in | 1 | one-cycle pulse: an NDIV write was accepted | 0 |
| ref_lost | in | 1 | level, already in the ref_clk domain | 0 |
| norm_enable | in | 1 | run the gain step and use its norm | 0 |
| ratio_load | in | 1 | one-cycle pulse: load `ratio_up` and `ratio_down` as the tracked ratios | 0 |
| fd_outer | in | 8 | outer deadzone half-width, div_clk counts in a 2^fd_log2m window | 255 |
| fd_sleep | in | 12 | reference cycles the FD sleeps between windows in lock (T_dc) | 4095 |
| slip_limit | in | 3 | slips that end lock, 0 for none | 0 |
| saturation_limit | in | 4 | saturated cycles in a row allowed in lock, 0 for no limit | 0 |
| lock_lost | out | 1 | one-cycle pulse on a loss from lock | |
| lost_cause | out | 3 | cause code of the last re-entry | |
| cal_failed | out | 1 | the last calibration failed a step | |
| state | out | 4 | sequencer state code | |
| ratio_up_tracked | out | 7 | tracked up ratio, rounded | |
| ratio_down_tracked | out | 7 | tracked down ratio, rounded | |
| norm_used | out | 8 | norm in use (64 during the gain step) | |

The unit benches run with enable 1, fd_outer 8, fd_sleep 1024, slip_limit 2 and saturation_limit 4, and we suggest these as the register block's reset values.

## Frequency detector timing

Only the FD's four-bit Gray counter and its reset synchroniser run on div_clk, a few gates deep. The ref_clk side synchronises the Gray code through two flops and extends it to 22 bits, which holds while fewer than 16 div_clk edges fall in a reference cycle. The top code (band 0, tap 127) runs at 10.7 GHz at ff as the divider bench measured it (11.2 GHz as first built), which is div_clk at 890 to 930 MHz at N = 12. The flow must declare div_clk at 1,075 ps (930 MHz), make ref_clk and div_clk asynchronous clock groups, and hold the four Gray bits from their div_clk flops to the first ref_clk flops within one div_clk period (a data-path-only max delay), so that a sample never sees two of them change. The reference watchdog on div_clk must meet the same clock.

The search does not trust a divider past its limit. A faster code (band no higher, tap no lower) that counts more than `fd_deadzone` below the last sound reading is taken as too fast and set aside, so the SAR and the linear steps turn back instead of running to the top code. Bands overlap, so two codes that differ the other way in band and tap are never compared.

## Unit benches

`bash tests/logic/run.sh` lints the RTL with `verilator --lint-only -Wall` and runs every bench in Icarus. The benches that close a loop use `tests/logic/loop_harness.sv`: a DCO with bands 12% apart, 0.4% a tap and 0.008% a fine LSB (about 50 fine LSBs a tap), a divider with a restart offset and a limit above which it gives every second edge, and a 5 ps TDC whose line holds the last 40 steps of div_clk.

| bench | what it checks | result |
|---|---|---|
| pi_decode_tb | decode, tap decode, PI gains, rails, sigma-delta | 160 checks |
| tdc_sign_tb | saturated sign kept through saturation, falling edge, clear, slips, a phase wrapping at 46.5% duty | mean e +19.05 where the level would give -2.35 |
| fd_tb | FD counts at 250, 234, 930 and 3,704 MHz of div_clk over 256 cycles | 256, 240, 952 and 3,792, each within an edge |
| cold_start_tb | cold start, calibration, lock, handovers under a 1.5% drift | ratios 52/52, lock 1,643 cycles after closing |
| restart_tb | 16 restarts from 199 ps early to 199 ps late | at most 13 frozen cycles, relock within 1,515 cycles |
| seq_tb | slips, saturation, outage, N 16 to 15 with a load and 15 to 16 without, rail, FD duty-cycling and waking, enable, restart request | every cause and re-entry level as in the table above, and lock lost 9 cycles after the unannounced N change |
| handover_tb | ratios 25% off each way, a 3% drift ramp each way | 66 to 55 (DCO 53.9) and 38 to 51 (DCO 52.7), 2 LSB of phase error after the fourth step |
| cal_tb | gain with 1.3x fine gain and with Kp 30% low, a wandering DCO, a dead tap | loop gain 0.107 and 0.109 against 0.109, both failures flagged |
| search_tb | divider limits of 4.10 and 4.02 GHz, and none | locked within 0.1%, tap below 127 |

Runs of this tree gave 0 failures in 487 checks, for 95 to 116 CPU-seconds on the shared machine. Two of the first landing's benches changed on purpose. `pi_decode_tb` now takes the phase through the range before it reads the bottom rail, because a word that jumps from +20 to -20 keeps its side. `cold_start_tb` runs in the shared harness and waits up to 80 µs for lock instead of 4 µs, because calibration now comes first, and it checks the calibrated ratios.
