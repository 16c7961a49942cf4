# Acquisition gear after a handover

## What failed

With the gear restarted on every handover step (16d6a2b), `seq_tb` failed its check that a lock with the saturation rule off survives a 300 ps phase kick with no drift. Lock fell, and the bench then ran past its 2 ms limit. Every other unit bench and all 53 cases of the logic bench passed.

## Trace

We ran `seq_tb` of 16d6a2b in Icarus with a monitor module beside it that printed the sequencer's and the PI's state at every reference cycle from the kick on (the monitor was not kept; three runs of 52 to 67 CPU-seconds). Cycle numbers count reference cycles from the bench's start. The harness's true phase error is in TDC LSBs of 5 ps, negative when the divided edge is late.

| cycle | event | tap | integrator word | gear count | TDC word | true error |
|---|---|---|---|---|---|---|
| 25,222 | first word after the kick, saturated | 52 | 58 | 0 | +20 | -61 |
| 25,222 to 25,289 | 68 saturated words at the tracking gains, fine word at 127 from 25,281 | 52 | 58 to 95 | 0 | +20 | -61 to -286 |
| 25,290 | integrator above the window's 95, step down on a saturated word, gear started | 52 to 51 | 96 to 44 | 64 | +20 | -290 |
| 25,291 to 25,306 | gear (Kp x 2, Ki x 8) on saturated words, about 4.4 words a cycle, phase wraps at 25,306 | 51 | 44 to 109 | 64 to 49 | +20 | -295 to +400 |
| 25,307 | second step down on a saturated word, gear started again | 51 to 50 | 114 to 66 | 64 | +20 | +393 |
| 25,308 to 25,322 | gear on saturated words | 50 | 66 to 127 | 64 to 50 | +20 | +385 to +232 |
| 25,323 | rail rule ends lock, cause 2 | 50 | 127 | 0 | +20 | +220 |
| 25,585 to 41,012 | linear steps (taps 51, 52, 53, 52), then the restart | 52 | | | | |
| 42,403 | lock again, after the calibration | 52 | 59 | | | |

The 300 ps kick takes the divided edge out of the TDC's ±100 ps in one cycle. A saturated word keeps the sign of the last word in range, which was on the early side, so the words read +20 while the edge was 61 LSBs late. The loop then drove the phase further out until it wrapped. At the tracking gains the integrator wound 38 words in 68 cycles and left the inner window. Each step restarted the gear on a saturated word, and Ki x 8 wound the integrator eight times as fast, into a second step 17 cycles later and the rail 16 cycles after that. The loop relocked 17,080 cycles after the loss. The bench's next case had kicked the divider during that search, so its wait for a loss never ended and the bench stopped at 2 ms.

The chain is therefore the one first assumed, and the rule that ended lock was the rail. What did the damage was the gear's raised Ki on saturated words of the wrong sign, not the gear after a step as such.

## Fix

A handover's gear is not started on a cycle whose TDC word is saturated, and a saturated word ends it (`handover_gear` in `rtl/lovat_seq.sv`). We kept this guard on the trace above. The guard acts on the step's own word, so a step on the first word back in range still starts the gear on a wound integrator. `seq_tb` now has that case: a kick with the saturation rule off winds the integrator 13 words on saturated words of the wrong sign, a second kick brings the word back in range, and the window's top is lowered to just under the integrator on that word so that the step falls there. The gear then runs on words in range, and the phase stays within 9 LSBs with no saturated word, lock held and the integrator off its rails. A scratch bench with the same case after a cold start (not kept) gave 9 LSBs both with the gear and with `gear_cycles` at 0, so the gear does no harm on words in range. It only brought the step back that the wound integrator called for sooner (16 cycles after the step against about 60).

The saturated word that ended the gear was still taken at the gear's gains, because the PI's gear came from the count, which cleared only at the end of that cycle. The PI's gear is now gated by the same cycle's end condition. `seq_tb` checks it with one divided edge 130 ps late eight cycles into a handover's gear. On the RTL of ef1ace7 the new `seq_tb` failed that check and the bench-wide check that no saturated word is ever taken at a handover gear's gains (2 of 49 checks, 21.1 CPU-seconds). On 452e1d9 it passed all 49.

The gear's gains were Kp x 2 and Ki x 8, the register values of the gear after the PI closes, which peak at up to 3.26 dB on the normalised loop while lock is asserted. The handover gear now has its own fixed gains, Kp x 2 and Ki x 4, which peak at 1.86 dB at most over tt, ss and ff and the norm's ±10% (the table in the logic document, section "Handover gear").

A window narrower than a ratio made the tap step back and forth and kept the gear on for as long as that lasted. A step that reverses the one before within 256 cycles now starts no gear and ends a running one. In `handover_tb`, an inner window of 32 to 56 with a ratio of 43 gave 117 steps in 2,000 cycles with the gear on for 1,999 of them on the RTL of ef1ace7 (10.5 CPU-seconds), and 66 steps with the gear on for 14 cycles on 452e1d9 (12.7 CPU-seconds). The tap still steps back and forth, because the ratio outgrows the window.

Under signoff the six ramp runs on 452e1d9 gave 0 slips and at most 55.15 ps (ff, 0.665 V), against 53.60 ps with Ki x 8 on f66a50e (`doc/notes/model-ramp-measured.md`). In `standby_tb` the wake-up after the +0.6% step back relocked 713 cycles after the wake-up, against 635 on ef1ace7, and still at the PI alone.

The gear after the PI closes is unchanged. With no handover step the sequencer's handover flag stays low, so the PI sees the register gains and the same gear as before. Of the logic bench's 53 cases, the 49 without a handover gave per-cycle phase records identical to those of the run on f66a50e.
