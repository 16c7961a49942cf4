# Registers and reference watchdog

The logic's top, `lovat_top`, holds three parts: the APB register block `lovat_regs` on pclk, the missing-reference watchdog `lovat_refmon` on div_clk, and the loop core `lovat_logic` on ref_clk. Software talks only to the register block. It keeps its own copy of the configuration on pclk and moves the whole of it into ref_clk at once, and it brings the core's status back the same way, so a field is never seen half written in the other domain.

## Top ports

| port | direction | width | clock | meaning |
|---|---|---|---|---|
| pclk | in | 1 | | APB clock |
| presetn | in | 1 | | APB reset, active low, asynchronous |
| psel, penable, pwrite | in | 1 each | pclk | APB3 control |
| paddr | in | 8 | pclk | byte address |
| pwdata | in | 32 | pclk | write data |
| prdata | out | 32 | pclk | read data, 0 outside a read |
| pready | out | 1 | pclk | low while presetn is low and for two pclk cycles after it rises, high otherwise (no other wait states) |
| pslverr | out | 1 | pclk | refused write or undefined address, in the access phase |
| ref_clk | in | 1 | | 250 MHz reference |
| div_clk | in | 1 | | divider output |
| rst_n | in | 1 | | loop reset, active low, asynchronous |
| tdc_q | in | 40 | ref_clk | TDC retiming flops |
| ldo_en | out | 1 | ref_clk | regulator enable |
| bypass | out | 1 | ref_clk | ladder filter bypass |
| band | out | 2 | ref_clk | DCO band |
| sel | out | 128 | ref_clk | ladder tap, one-hot |
| fine_t | out | 7 | ref_clk | fine word, thermometer part |
| fine_b | out | 4 | ref_clk | fine word, binary part |
| s | out | 3 | ref_clk | swallow count, N - 12 |
| restart | out | 1 | ref_clk | divider restart |
| lock | out | 1 | ref_clk | lock indicator from a ref_clk flop, cleared at once while the reference is missing |

## Register map

Every register is 32 bits wide. Reserved bits read 0. The reset values give a cold start at N = 16.

| address | register | access |
|---|---|---|
| 0x00 | CTRL | read, write |
| 0x04 | NDIV | read, write |
| 0x08 | PRESET | read, write |
| 0x0C | LOOP | read, write |
| 0x10 | FD | read, write |
| 0x14 | HANDOVER | read, write |
| 0x18 | LOCK | read, write |
| 0x1C | STATUS | read, write 1 to clear |

| register | bits | field | reset | legal values | meaning |
|---|---|---|---|---|---|
| CTRL | 0 | enable | 1 | 0, 1 | loop on (low turns the LDO off and holds the preset codes, high again starts as from reset) |
| CTRL | 1 | track | 0 | 0, 1 | start mode: 0 runs the cold search, 1 tracks from the preset codes |
| CTRL | 2 | restart | 0 | 0, 1 | writing 1 requests a restart of the sequence, reads 0 |
| CTRL | 3 | standby | 0 | 0, 1 | 1 opens the loop on the codes in use once it is in lock, 0 wakes it up |
| NDIV | 4:0 | n | 16 | 12 to 16 | division ratio N |
| PRESET | 1:0 | band | 1 | 0 to 3 | preset band |
| PRESET | 14:8 | tap | 70 | 0 to 127 | preset ladder tap |
| PRESET | 22:16 | fine | 64 | 0 to 127 | preset fine word |
| PRESET | 31:24 | settle | 64 | 0 to 255 | ladder bypass after reset, in reference cycles |
| LOOP | 2:0 | kp_mant | 3 | 1 to 7 | Kp mantissa |
| LOOP | 6:4 | kp_shift | 1 | 0 to 7 | Kp shift |
| LOOP | 8 | norm_en | 1 | 0, 1 | run the gain step of the calibration and use its norm |
| LOOP | 11:10 | gear_kp | 1 | 0 to 3 | Kp in the acquisition gear after the PI closes, 2^gear_kp times the tracking Kp |
| LOOP | 14:12 | gear_ki | 3 | 0 to 7 | Ki in the acquisition gear after the PI closes, 2^gear_ki times the tracking Ki |
| LOOP | 23:16 | norm | 64 | 1 to 255 | normalisation factor (64 is 1.0), read back as the factor in use |
| LOOP | 31:24 | gear_cycles | 64 | 0 to 255 | reference cycles of the acquisition gear after the PI closes and of the handover gear (Kp x 2, Ki x 4) after every handover step, 0 for none |
| FD | 3:0 | log2m | 8 | 4 to 15 | FD window, 2^log2m reference cycles |
| FD | 7:4 | log2m_long | 11 | log2m to 15 | FD window of the fine search |
| FD | 15:8 | deadzone | 2 | 0 to 255 | inner deadzone half-width, in counts |
| FD | 23:16 | outer | 8 | deadzone to 255 | outer deadzone half-width, in counts |
| FD | 31:24 | sleep | 64 | 0 to 255 | T_dc, the FD's sleep between windows in lock, in units of 16 reference cycles |
| HANDOVER | 6:0 | window_low | 32 | below window_high | inner window, low end |
| HANDOVER | 14:8 | window_high | 95 | above window_low plus the larger ratio | inner window, high end |
| HANDOVER | 22:16 | ratio_up | 23 | 0 to 127 | fine LSBs per tap step up, read back as the tracked value |
| HANDOVER | 30:24 | ratio_down | 23 | 0 to 127 | fine LSBs per tap step down, read back as the tracked value |
| LOCK | 4:0 | window | 3 | 0 to 20 | lock window, in TDC LSBs (a saturated word never counts as inside it) |
| LOCK | 15:8 | count | 32 | 1 to 255 | cycles in a row within the window for lock |
| LOCK | 18:16 | slips | 2 | 0 to 7 | slips that end lock, 0 for no limit |
| LOCK | 23:20 | saturation | 4 | 0 to 15 | saturated cycles in a row allowed in lock, 0 for no limit |
| STATUS | 0 | lock | 0 | | lock, read as 0 while ref_lost is set |
| STATUS | 1 | lock_lost | 0 | | lock was lost (sticky) |
| STATUS | 2 | ref_lost | 0 | | reference missing, from the watchdog |
| STATUS | 3 | cal_failed | 0 | | the last calibration failed a step, held until the next calibration starts |
| STATUS | 4 | write_refused | 0 | | a write was refused (sticky) |
| STATUS | 7:5 | cause | 0 | | cause code of the last re-entry |
| STATUS | 11:8 | state | 0 | | sequencer state code |
| STATUS | 13:12 | band | | | band in use |
| STATUS | 22:16 | tap | | | tap in use |
| STATUS | 30:24 | fine | | | fine word in use |

The state and cause codes are those of the loop core (START 0 to STANDBY 10, and causes 1 to 7 from a slip to an N load), listed in `doc/logic.md`. In standby STATUS reads state 10, lock 0 and the held band, tap and fine word, and lock_lost is not set, because standby is not a loss. The standby bit of CTRL reads back as written, so software can tell a request that is still waiting for lock (CTRL bit 3 set, state not 10) from one that has been taken. A wake-up that follows an N load made in standby sets cause 7, and one that finds the reference missing sets cause 6. The sticky bits of STATUS are cleared by writing 1 to them. Writing 0, or writing to a read-only bit, does nothing, so STATUS can be written back with the value just read.

A write to FD takes effect at the next FD window. The loop core latches log2m, deadzone and outer at the start of every window, so a window under way, in lock or in a re-entry's drift measurement, keeps the length and deadzones that it started with. A write to HANDOVER overrides the tracked ratios with the written ones, so a read-modify-write of the window also reloads the ratios just read. The norm written to LOOP is used until a gain step replaces it, which happens only with norm_en set. A gain step that reads a norm outside 24 to 192 sets the nearer bound and raises cal_failed. The reset values follow the loop core's unit benches (fd_outer 8, T_dc 1,024 cycles, two slips, four saturated cycles). Kp resets to 3 x 2^1 / 16 (0.375 fine LSBs a TDC LSB), which is no corner's own choice: it puts the norm that the gain step reads near the middle of its range over every corner, band and crossing measured, 45 to 99 (`doc/notes/logic-cal-norm-range.md`). At norm 64, before the first calibration, it gives 0.64 to 1.40 times the target loop gain over the same points. The acquisition gear's reset (Kp x 2 and Ki x 8 for 64 cycles) is the choice shown in `doc/logic.md`. In `tests/logic/reset_values_tb.sv` the loop core runs on the register block's reset values around the unit benches' behavioural loop, with a DCO of the ring's steps at tt (0.035% of f a fine LSB, 23 fine LSBs a tap). A cold start there locked after 19,149 reference cycles at band 0, tap 58 and fine word 63, and its gain step set the norm to 65 (the unit benches in the clean-clone CI run of 89c7383).

The ratio's reset, 23 fine LSBs a tap, is the ring's own at tt. It is the DCO bench's coarse (tap) step over its mean fine step at 4.0 GHz in band 0, 0.864% over 0.0368% (23.5), from the table of results in `doc/notes/dco-design.md` (`tb/dco.sp` at commit 530fa50). The same ratio is 14.2 at ss and 34.0 at ff. It is `RATIO_RESET` in `rtl/lovat_regs.sv`, and the logic bench reads it from there. The ratio also depends on the codes, because the coarse step grows at low vreg. On the blocks bench's parameter files of commit 50d111c it is 24.8 at tt at band 0, tap 45, and 43.0 at ff at band 0, tap 7, the codes for 4.0 GHz in band 0 (on the ff file `model/params.py` itself now picks band 3, tap 46). Every start calibrates it before lock, so the reset value only sets the preload of the calibration's first tap step (`doc/logic.md`).

## Refused writes

A write is refused when its address is not one of the eight above (paddr 0x20 and up, or not a multiple of 4), when it sets a reserved bit, or when a field is outside the legal values in the table. A HANDOVER write is also refused when window_high - window_low is not larger than the larger of ratio_up and ratio_down, because the preload after a handover would then land outside the window and step the tap straight back. For example, writing 17 to NDIV, 0x00400020 to LOOP (mantissa 0), 0x32322060 to HANDOVER (window low above high) or 0x3f175f20 to HANDOVER (window 32 to 95, 63 wide, with a down ratio of 63) is refused, while 0x3e175f20 (a down ratio of 62) is taken. A calibrated or tracked ratio can still grow past the window while the loop runs, and the loop core then holds each handover step until its preload lands inside the window (the loop logic document, section Handover). A refused write raises pslverr in its access phase, sets write_refused and changes nothing, on either side of the clock crossing. A read of an undefined address returns 0 with pslverr and does not set write_refused.

## Clock crossing

Every accepted write marks the configuration as pending. When the handshake is free, the whole configuration is captured into a hold register, and a request crosses into ref_clk through two flops. The ref_clk side then loads the held word in one cycle and answers with an acknowledge that crosses back the same way. Writes that arrive while a transfer is under way are merged into the next one. An accepted NDIV write gives the core a one-cycle ndiv_load pulse on the cycle that the new N arrives, as do the CTRL restart bit (restart_request) and a HANDOVER write (ratio_load). Back-to-back NDIV writes can merge, in which case the core sees one ndiv_load with the last N.

The status snapshot (loss of lock, cause, state, codes, tracked ratios and the norm in use) returns to pclk through a second handshake that runs all the time. A one-cycle lock_lost pulse from the core is held until the next snapshot has taken it, so the sticky bit never misses one. The ref_lost bit of STATUS comes straight from the watchdog's flag on div_clk through two pclk flops, because the ref_clk side stops with the reference.

Both resets are asynchronous. `lovat_top` passes each through a synchroniser of two flops on its own clock (`lovat_reset_sync`), which asserts at once and releases on the second rising edge of that clock, and the register block and the watchdog's ref_clk side take the synchronised resets. An APB access that would end in the two pclk cycles after presetn rises meets pready low and waits, so it is taken once the register block is out of reset. The watchdog's div_clk side has its own synchroniser on rst_n, so it leaves reset without a reference. In what follows rst_n stands for the synchronised loop reset.

The core is held in reset after rst_n rises until a copy arrives that was taken after pclk saw rst_n high. Software can therefore hold rst_n low, write the configuration (track start, for example) and release rst_n, and the core starts on what was written. With pclk at 100 MHz the core leaves reset about 100 ns after rst_n rises. Note that pclk must run for the loop to start.

Each side can be reset alone. A reset of the ref_clk side is seen on pclk and queues a new copy, and so does a status snapshot from a ref_clk side that has not been configured yet, which covers a reset pulse too short for pclk to see. A pclk reset queues a copy too, so both sides agree again afterwards. When the copy after a pclk reset changes N, the core gets an ndiv_load.

The times below come from `tests/logic/regs_tb.sv` (run by `bash tests/logic/run.sh`) with pclk at 100 MHz and ref_clk at 250 MHz. That bench drives `lovat_regs` alone, so in `lovat_top` the reset's two ref_clk edges through its synchroniser come on top of the reset times.

| figure | value |
|---|---|
| NDIV write to ndiv_load, handshake idle | 35 ns |
| NDIV write to ndiv_load, behind another transfer | 65 ns |
| longest gap between STATUS snapshots | 80 ns |
| rst_n rising to the core's reset release | 103 ns |
| 1 ns rst_n pulse to the core's reset release | 67 ns |

While the reference is missing, writes are still accepted on pclk and STATUS still answers, with ref_lost set and the rest as it was when ref_clk stopped. The core stops with ref_clk and cannot drop lock itself until the reference returns. The lock pin of `lovat_top` is therefore a ref_clk flop whose D is the core's lock gated by the flag's ref_clk copy, and the flag itself clears the flop at once. The flag falls only while its ref_clk copy is still high, so the flop's D is low when the clear is released, and the pin moves only on a ref_clk edge or with the flag's rise (the note "Lock pin: a gate after the flops"). The pin rises one reference cycle after the core's lock. The STATUS lock bit, which crosses into pclk through its own two flops, reads 0 while ref_lost is set. A reference lost while lock is high sets lock_lost at once. The pending configuration reaches the core when ref_clk returns, and the core then re-enters as described in `doc/logic.md`.

The top-level bench `tests/logic/top_tb.sv` (ideal clocks, TDC at zero error) writes track start and a lock count of 8 while rst_n is low and then checks the lock pin, the N writes and an outage through the whole top. A monitor beside it allows the lock pin to change only on a rising ref_clk edge or, for a fall, at the rise of the watchdog's flag, and never to be high with the flag high or with the core's lock low on the edge before. The figures come from `bash tests/logic/run.sh` on 51ac503.

| case | result |
|---|---|
| track start written under reset | lock 2,740 div_clk cycles after rst_n rises, after the bypass, the restart and the calibration |
| N written to 13, 17 (refused) and 16 | s follows the accepted writes, lock again after 2,914 cycles |
| reference stops in lock | lock pin low after 37 div_clk cycles, STATUS reads ref_lost and lock_lost |
| reference returns | ref_lost clears, lock again after 2,872 cycles |
| the whole run | the lock pin changed 5 times, once at the flag's rise and otherwise on ref_clk edges |

The ideal TDC of this bench never sees a tap step, so each of its ratio calibrations fails and the loop locks with the ratios in use. Most of each lock time above is the calibration's settling and its three readings.

`tests/logic/reset_sync_tb.sv` releases rst_n and presetn between clock edges and just after one, and checks that each synchronised reset rises exactly on the second rising edge of its clock and that both fall at once with the core's reset. With ref_clk stopped, rst_n still resets the ref_clk side at once and holds it, the lock pin falls, and the watchdog leaves reset on div_clk and raises its flag. It also makes a write as presetn rises, which waited one pclk cycle on pready and was taken. It passed its 13 checks on 51ac503 (the note "Resets released without a synchroniser").

For the flow, pclk, ref_clk and div_clk are asynchronous clock groups. The hold registers of `lovat_word_sync` feed the other clock's flops directly, and these paths and the input of every `lovat_sync` need a data-path maximum delay of one period of the receiving clock. The watchdog's two Gray bits into div_clk are held the same way, so that a sample never sees both change, and its div_clk side must meet the 1,075 ps div_clk that `doc/logic.md` gives for the FD. rst_n and presetn reach only the reset synchronisers, whose reset pins are false paths, and so is the watchdog's flag into the reset pin of the lock pin's flop.

## Reference watchdog

The watchdog runs on div_clk, which the DCO drives from reset at the preset codes, so it also works when no reference has ever arrived. Every reference edge steps a two-bit Gray counter on ref_clk, and div_clk samples the counter through two flops. A change of the sampled value is a reference edge. We use a Gray counter rather than a single toggle because a toggle sampled by a div_clk near half the reference rate can alias and look still, while the Gray counter repeats only every four reference edges.

An edge counts as steady when it follows the previous one within GAP = 8 div_clk cycles. The flag `lost` is set when LIMIT = 32 div_clk cycles pass without a steady edge. It is held until the reference has given RECOVER = 16 steady edges in a row and the ref_clk side has acknowledged the flag. The acknowledge is the flag itself, taken into ref_clk by two flops and returned by two flops on div_clk. The core sees the flag as ref_lost, on ref_clk, from the first few reference edges after the return until the flag clears, and it re-enters with a divider restart when ref_lost falls.

A runt on ref_clk, a pulse too short to clock a flop reliably, either clocks the Gray counter or it does not. Every state of a two-bit counter is legal, so a runt that leaves the counter in any state costs at most one false edge. Isolated runts are not steady edges, so they neither keep `lost` from rising nor clear it. A burst of a few runts can pass the acknowledge through, but it cannot give 16 steady edges, so `lost` stays set.

The figures below come from `tests/logic/refmon_tb.sv` (run by `bash tests/logic/run.sh`).

| case | result |
|---|---|
| power-up with no reference | lost set 36 div_clk cycles after rst_n rises, held through 20 spaced runts, a burst of six runts and a jump of the Gray counter |
| reference stops, div_clk near ref_clk | lost after 35 to 37 div_clk cycles |
| reference stops, div_clk at 3.6 times ref_clk | lost after 35 div_clk cycles |
| reference returns, div_clk near ref_clk | lost clears after 21 div_clk cycles, ref_lost high for at least 3 ref_clk cycles |
| reference returns, div_clk at 3.6 times ref_clk | lost clears after 66 div_clk cycles |
| steady reference, div_clk at 0.6, 1 and 3.6 times ref_clk | lost never set |

## Reset test

`tests/logic/reset.sh` builds `tests/logic/reset_tb.sv` with every RTL file in Icarus (`iverilog -g2012`) and runs it. The testbench holds both resets low with the three clocks running and every input at a known level, releases them, and counts the output bits of `lovat_top` that are X or Z: in reset, one and four ref_clk cycles after it, three pclk cycles after it and 44 ref_clk cycles after it. It also reads every register once and counts prdata then. It prints the sum as `reset_x_bits = N`. The script fails when the testbench does not build or prints no figure, and sign-off judges the figure itself. The testbench drives both resets from unknown to low at 1 ns. A reset that is declared low from time 0 makes no falling edge in Icarus, so the flops with asynchronous resets would keep X until their first clock edge, and a bench that turns the codes into a frequency before then sees unknown codes.

On the design as committed the figure is 0. Three copies of the RTL outside the project, each with one fault, gave non-zero figures: pready left undriven gave 13 (one bit at each of the 13 points), the core's norm_used left unconnected gave 8 (the norm field of the LOOP read), and the sequencer's restart flop without a reset value gave 13.
