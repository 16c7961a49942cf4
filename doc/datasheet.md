# lovat-tile datasheet

lovat-tile is an integer-N all-digital PLL that clocks one core cluster at 3.0 to 4.0 GHz from a 250 MHz reference, with N from 12 to 16. It carries its own supply regulator. It is a pre-layout design on the ASAP7 LVT FinFET models for 0.665 to 0.735 V and -40 to 125 °C. The analog blocks are hand-written SPICE subcircuits simulated in ngspice at schematic level with estimated wire loads of 0.15 fF on every local net. The logic is synthesisable SystemVerilog, and it has been taken through the kit's stock OpenROAD flow on its own.

Nothing analog is drawn. Every figure below is marked by where it comes from: the schematic (transistors), the real-number model fed by transistor runs, or the logic's own benches and layout. No figure comes from an extracted layout.

## Block diagram

```
                 +---------------------------------------------------------------+
ref_clk ──► buf ─┼─► TDC (40-stage flash line, 40 kit flops) ──► tdc_q[39:0] ──┐ |
                 |        ▲ div_clk                                            │ |
                 ├─► restart retiming ─► divider (TSPC 2/3, P = 6, S = N-12)   ▼ |
                 |                           ▲ clk_dco     │ div_clk     logic (ref_clk):
                 |                           │             └──────────► FD, SAR, linear
vdd ──► ladder (128 taps) ─► RC filter ─► vref ─► LDO ─► vreg          steps, PI, handover,
                 |   ▲ sel (one-hot)                        │           calibration, sequencer,
                 |   └────────────────────────────────────┐ ▼           watchdog (div_clk),
                 |                             DCO: 5-stage ring,       APB registers (pclk)
                 |                             band, fine bank ◄─────── band, fine_t, fine_b
                 |                                  │
                 |                    level restorer ─► clk_dco ─► buffer ─► clk_out (100 fF spine)
                 +---------------------------------------------------------------+
```

The ring's coarse frequency is set by a two-bit band and by vreg, which follows the ladder tap through the LDO. The fine frequency is set by a switched-capacitor bank on the ring nodes, seven thermometer bits and four binary bits (a 7-bit word, 0 to 127). The TDC measures the divided clock against the reference in steps of one inverter delay. The logic runs on the reference clock except for the FD's Gray counter and the watchdog, which run on div_clk, and the register block on pclk.

## Pins

| pin | direction | meaning |
|---|---|---|
| ref_clk | in | 250 MHz reference |
| clk_out | out | output clock into the 100 fF spine, N x 250 MHz |
| pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB3 slave |
| prdata[31:0], pready, pslverr | out | APB3 slave |
| rst_n | in | loop reset, active low, asynchronous |
| lock | out | lock indicator, registered on ref_clk, low while the reference is missing |
| vdd, vss | supply | 0.665 to 0.735 V |

## Modes

| mode | how it is entered | what it does |
|---|---|---|
| cold start | reset with CTRL.track = 0 (reset value) | the LDO is enabled at the preset codes, the ladder bypass is held, the FD searches band, tap and fine word (SAR, single tap steps, fine SAR over a long window), the divider restarts from a retimed reference edge, the PI closes in its acquisition gear, the ratio and loop gain are calibrated and lock is asserted |
| track from preset codes | CTRL.track = 1, written while rst_n is low, with the codes in PRESET | the same sequence without the search: hold, restart, close on the preset codes, calibrate, lock |
| standby | CTRL.standby = 1 while locked | the band, tap, fine word, tracked ratios and norm are kept; the FD and the PI stop; clearing the bit relocks from the finest level that covers the drift, with a divider restart |
| off | CTRL.enable = 0 | the LDO is off and the preset codes are held; enable high again starts as from reset |

Standby holds the codes and runs the oscillator open loop. It is not a power-down, because the LDO, DCO, divider, buffer, TDC and watchdog keep running. A drift in standby within the FD's inner deadzone wakes up at the PI alone: in the logic bench's standby case (a 10 °C step in standby, the DCO 0.290% slow, model on the bench's round values, commit 5724f82) the loop relocked 1.348 µs after the CTRL write, most of it the FD's 256-cycle window, with no search and no calibration. Lock rises only after the slew and the acquisition gear that follow the wake-up's divider restart. A larger drift wakes up at the linear steps or the SAR, with a calibration (`doc/logic.md`, section Standby).

## Start-up sequence

| step | state | time (250 MHz reference) |
|---|---|---|
| reset released; the core leaves reset once the configuration has crossed from pclk | START | about 100 ns after rst_n rises, with pclk at 100 MHz |
| ladder bypass held while vref and the LDO settle on the preset tap | HOLD | PRESET.settle cycles, 64 by reset (256 ns) |
| FD search (cold start only) | SEARCH | about 127 µs in the logic's unit bench |
| divider restart from a retimed reference edge | RESTART | 2 cycles |
| PI loaded and closed | CLOSING | 2 cycles |
| acquisition gear (Kp x 2, Ki x 8), then tracking gains; a handover gear (Kp x 2, Ki x 4) runs for 64 cycles after every handover step | TRACK | 64 cycles by reset |
| phase within 20 ps of lock | TRACK | 68 to 76 ns from the first edge after the restart, from presets 0.1% off and a 60 ps error (model, every corner) |
| ratio and gain calibration, then lock asserted | CAL, TRACK | about 8.2 µs after the restart in a track start (model, round values) |

The phase is within the specification's lock window long before the lock indicator rises, because calibration waits for the integrator to settle and takes three readings of a tap step. The times of the model come from the blocks bench and the logic bench (`doc/logic.md`).

## Register map

Every register is 32 bits wide on APB at pclk. The bit-level map, reset values and legal ranges are in `doc/registers.md`. A write out of range is refused with pslverr, sets STATUS.write_refused and changes nothing.

| address | register | contents |
|---|---|---|
| 0x00 | CTRL | enable, start mode (cold or track), restart, standby |
| 0x04 | NDIV | N, 12 to 16 |
| 0x08 | PRESET | band, tap and fine preset codes, bypass time after reset |
| 0x0C | LOOP | Kp mantissa and shift, normalisation enable and factor, acquisition gear |
| 0x10 | FD | window, long window, inner and outer deadzones, sleep in lock |
| 0x14 | HANDOVER | inner window, ratio up and down (tracked values on read) |
| 0x18 | LOCK | lock window and count, slips and saturated cycles that end lock |
| 0x1C | STATUS | lock, lock_lost, ref_lost, cal_failed, write_refused, cause, state, band, tap, fine |

## Figures

<!-- figures table: written by python -m sim.doc_tables datasheet, not by hand -->
| Row | Figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| range_low | lowest DCO frequency over the coarse codes, with the fine word at mid-range | at most 3 GHz | 1.42 | 1.075 | 2.229 | schematic |
| range_high | highest DCO frequency over the coarse codes, with the fine word at mid-range | at least 4 GHz | 6.764 | 4.36 | 10.59 | schematic |
| coarse_overlap | least overlap of adjacent coarse codes that serve 3.0 to 4.0 GHz, as a share of the fine range | at least 25 % | 79.61 | 82.71 | 67.78 | schematic |
| lock_time_tt | time after which the phase error stays within 20 ps | at most 160 ns | 76 |  |  | settling run (TDC on transistors, oscillator and divider behavioural) |
| lock_error_tt | largest phase error from 160 ns to the end of the run | at most 20 ps | 8.239 |  |  | settling run (TDC on transistors, oscillator and divider behavioural) |
| lock_time | time after which the phase error stays within 20 ps | at most 160 ns | 76 | 72 | 72 | settling run (TDC on transistors, oscillator and divider behavioural) |
| lock_error | largest phase error from 160 ns to the end of the run | at most 20 ps | 8.239 | 10.73 | 7.19 | settling run (TDC on transistors, oscillator and divider behavioural) |
| transistor_count | reference cycles of the transistor run whose divided clock does not count N DCO cycles | at most 0 | 0 | 0 | 0 | transistor loop (ten reference cycles) |
| transistor_sign | reference cycles of the transistor run whose fine-word correction has the wrong sign for the phase error | at most 0 | 0 | 0 | 0 | transistor loop (ten reference cycles) |
| lock_offset | worst TDC zero, with the divider output stage, over 20 fixed seeds at 10 mV threshold sigma per device, untrimmed | at most 20 ps | 6.248 | 8.177 | 5.004 | schematic |
| bandwidth_low | smallest closed-loop bandwidth | at least 4 MHz | 7.041 | 6.995 | 7.028 | model |
| bandwidth_high | largest closed-loop bandwidth | at most 14 MHz | 7.186 | 7.209 | 7.193 | model |
| peaking | largest jitter-transfer peaking | at most 2.5 dB | 0.964 | 0.967 | 0.964 | model |
| jitter | integrated jitter, an estimate from device noise, impulse sensitivity and quantisation | at most 5 ps rms |  | 1.746 |  | model |
| jitter_stretch | integrated jitter, stretch goal | at most 4 ps rms (stretch) |  | 1.746 |  | model |
| ramp_slips | cycle slips during the ramp | at most 0 | 0 (vdd=0.665), 0 (vdd=0.735) | 0 (vdd=0.665), 0 (vdd=0.735) | 0 (vdd=0.665), 0 (vdd=0.735) | model |
| ramp_phase | largest phase error during the ramp, across every coarse handover | at most 60 ps | 13.42 (vdd=0.665), 8.84 (vdd=0.735) | 8.84 (vdd=0.665), 11.38 (vdd=0.735) | 9.55 (vdd=0.665), 10.59 (vdd=0.735) | model |
| handover_step | largest frequency step at a coarse handover after ratio calibration, stretch goal | at most 0.1 % (stretch) | 0.0638 (vdd=0.665), 0.0499 (vdd=0.735) | 0.0378 (vdd=0.665), 0.0282 (vdd=0.735) | 0.0807 (vdd=0.665), 0.056 (vdd=0.735) | model |
| ripple | added peak-to-peak jitter, regulator and DCO transistors shaped by the model's loop response | at most 25 ps pp | 2.79 | 9.217 | 4.093 | schematic, shaped by the model |
| power | supply power of every analog block in the locked transistor loop | at most 32 mW | 6.7 |  |  | transistor loop (ten reference cycles) |
| model_match | largest difference of the phase-step responses, model against transistors, as a share of the 60 ps step | at most 20 % | 8.816 | 15.46 | 11.21 | model against transistors |
| logic_bench | failed checks of the self-checking bench, loops closed around the model | at most 0 | 0 |  |  | logic bench |
| logic_cases | cases run: cold lock, drift relock, coarse handover, missing reference, failed ratio calibration, registers | at least 6 | 60 |  |  | logic bench |
| logic_reset | output bits still unknown after reset | at most 0 | 0 |  |  | logic bench |
| flow_setup | worst setup slack at the slow and fast corners with 5% derate | at least 0 ns | 0.6732 |  |  | logic layout |
| flow_hold | worst hold slack at the slow and fast corners with 5% derate | at least 0 ns | 0.0177 |  |  | logic layout |
| flow_routing | violations left after detailed routing | at most 0 | 0 |  |  | logic layout |
| duty_cycle_low | lowest duty cycle at the 100 fF spine | at least 45 % (stretch) | 49.33 | 48.39 | 49.69 | schematic |
| duty_cycle_high | highest duty cycle at the 100 fF spine | at most 55 % (stretch) | 49.62 | 48.61 | 49.93 | schematic |
| preset_lock_time | time from the first edge at 60 ps after which the phase error stays within 20 ps, presets 0.1% off | at most 160 ns | 72 | 68 | 76 | model |
| preset_lock_error | largest phase error from 160 ns to 1 us in the same runs | at most 20 ps | 5.397 | 6.837 | 4.173 | model |
| bypass_release | worst vref error 4 ns after the ladder's bypass opens and 4 ns after its hold switch opens, one tap up from tap 0 and one down from tap 127 | at most 0.1 tap steps | 0.0371 | 0.0558 | 0.0254 | schematic |
| reset_bandwidth_low | smallest closed-loop bandwidth with the LOOP register at its reset value, N = 16, every band that reaches 4.0 GHz, norm from the gain step | at least 4 MHz | 7.071 | 7.065 | 6.892 | model |
| reset_bandwidth_high | largest closed-loop bandwidth with the LOOP register at its reset value, N = 16, every band that reaches 4.0 GHz, norm from the gain step | at most 14 MHz | 7.141 | 7.065 | 7.035 | model |
| reset_peaking | largest jitter-transfer peaking with the LOOP register at its reset value, N = 16, every band that reaches 4.0 GHz, norm from the gain step | at most 2.5 dB | 0.962 | 0.962 | 0.974 | model |
| reset_norm_margin | smallest ratio of the norm that the gain step reads at the reset Kp to the nearer bound of its range, every band that reaches 4.0 GHz | at least 1.5 | 2.526 | 1.939 | 1.875 | model |
| ramp_start_slips | cycle slips during the ramp, worst of the track starts at -40 C | at most 0 | 0 (vdd=0.665), 0 (vdd=0.735) | 0 (vdd=0.665), 0 (vdd=0.735) | 0 (vdd=0.665), 0 (vdd=0.735) | model |
| ramp_start_phase | largest phase error during the ramp across every coarse handover, worst of the track starts at -40 C | at most 60 ps | 16.71 (vdd=0.665), 12.87 (vdd=0.735) | 9.39 (vdd=0.665), 11.89 (vdd=0.735) | 10.46 (vdd=0.665), 12.62 (vdd=0.735) | model |
| transistor_hold | largest phase error over the ten judged periods of the transistor run, started 16 ps from lock | at most 20 ps | 18.66 | 18.41 | 16.07 | transistor loop (ten reference cycles) |
| flow_unconstrained | timing endpoints that no clock or delay constrains at both corners, after synthesis and again on the layout | at most 0 | 0 |  |  | logic layout |
| flow_clock_ports | clocks of the SDC that sit on no port of the synthesised netlist | at most 0 | 0 |  |  | logic layout |
| logic_power | logic power at tt in lock at 4.0 GHz, from the RTL loop's switching replayed on the routed netlist with its parasitics | at most 0.5 mW (stretch) | 0.7853 |  |  | logic layout, with the logic bench's activity |
| dco_direct_gain | largest gain from vdd to the DCO's frequency outside vreg, from the ripple transients at 50 and 100 MHz | at most 0.1 GHz/V | 0.0252 | 0.034 | 0.0442 | schematic |
| dco_carry | mean period with the fine word toggled across a carry every reference cycle, against the two static words, worse of 47/48 and 63/64 | at most 0.5 LSB | 0.049 | 0.073 |  | schematic |

Every figure above is from the clean-clone CI run of commit 89c7383 (.ci/run, which runs signoff run signoff/lovat.toml).
<!-- end of figures table -->

Rows marked "settling run" close the loop with a behavioural oscillator and divider fitted to the transistor tuning runs at the corner, the TDC on transistors and the logic co-simulated. Rows marked "transistor loop" put every analog block on transistors for ten reference cycles started in lock. The whole loop on transistors for 250 ns at tt (`make full-loop`) locked within 20 ps 60.0 ns from a 61.8 ps start and held 7.61 ps after 160 ns, and is recorded in `doc/full-loop.md` with its misses. Jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in a transient (`doc/jitter-budget.md`). The bandwidth and peaking rows are those of the tracking gains. They, the ramp rows and the loop bench's rows run with Kp set by the bench from the gains that it measured at the corner (7 x 2^0 / 16 at tt, 5 x 2^1 / 16 at ss, 5 x 2^0 / 16 at ff, and the ramp's from its files at -40 °C), not with the LOOP register's reset Kp, 3 x 2^1 / 16. The rows `reset_bandwidth_low`, `reset_bandwidth_high`, `reset_peaking` and `reset_norm_margin` give the loop at the reset Kp, with the norm that its gain step sets, in every band that reaches 4.0 GHz. After every handover step a gear with its own gains (Kp x 2, Ki x 4) runs for 64 cycles while lock stays asserted. It peaks at 1.86 dB at most, but its bandwidth of 18.1 to 23.6 MHz stands open in `signoff/pending` (handover-gear-bandwidth). The flow rows come from CI's flow bench of that run, which runs the whole flow through detailed routing (`doc/flow.md`). A row that is not met stands in `signoff/pending` with its figure and reason.

## Power

Power at 4.0 GHz (N = 16) in lock at tt:

| part | mW | from |
|---|---|---|
| analog supply, every block on transistors, at the loop bench's codes for 4.0 GHz (band 0, tap 46, fine word 56) | 6.700 | transistor loop, last reference period of the ten-cycle run (clean-clone CI run of 89c7383) |
| logic | 0.785 | the RTL loop's switching in lock over four FD periods, replayed on the routed netlist and read with the typical Liberty and the routed parasitics (the flow bench in the same run) |
| total | 7.485 | the goal `total_power_mw` of the same run, against the specification's 32 mW |

The analog figure holds at those codes. The same frequency in a higher band runs at a higher vreg and draws more. In the tuning deck at tt (`tb/loop_tune.sp`: the LDO and DCO, with the spine buffer's first inverter and the prescaler's input as load), band 3, tap 116, fine word 40 drew 11.71 mW at 3.996 GHz, against 5.80 mW at band 0, tap 46, fine word 56 (`sim.tuning.tune_point` at tt on d6ba8a7, one run each). A track start from presets in a higher band therefore draws more than the table gives, though still far within the specification's 32 mW.

The logic's power is nearly all clocking (0.361 mW in the clock network and 0.383 mW in the flops), because its flops run at 250 MHz with no clock gating. Sign-off adds the analog and logic figures of each run as the goal `total_power_mw` (`doc/flow.md`, Logic power).

## Doubled wire loads

With every estimated wire load doubled to 0.30 fF, the margins move as `doc/wire-load.md` gives, row by row and corner by corner.

## Plots

| plot | file |
|---|---|
| tuning curves at tt | `doc/tuning_tt.png` |
| lock transient, settling run at tt | `doc/lock_tt.png` |
| lock transient, whole transistor loop at tt | `doc/lock_full_tt.png` |
| phase noise by source at ss (estimate) | `doc/phase_noise_ss.png` |
