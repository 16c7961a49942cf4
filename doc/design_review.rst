Design review
=============

The plan was reviewed against the specification before design work began, by reviewers who had no part in it.
Each finding below was worked through a concrete failing case. The last column names the test or run that covers
it; runs marked *planned* do not exist yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - At ff and 0.735 V a ladder fed from vdd lifts the lowest tap to about 0.42 V, so the slowest code runs near
       3.6 GHz and N = 12 and 13 cannot lock. At ss the top code was judged with the fine word at its rail.
     - high
     - A two-bit band chosen by the SAR ahead of the tap. Taps span 0.54 to 0.82 of vdd, set from opposite supply
       ends. The range is judged with the fine word at mid-range at both supplies and temperatures, and codes clamp.
     - range_low, range_high and coarse_overlap rows of the ``blocks`` bench at tt, ss and ff; each block's shortest bench at the four crossings (``doc/crossings.md``)
   * - R2
     - With 45 mV of dropout at ss the pass device is in triode and the LDO gives 21 to 27 dB, not 38.
     - high
     - vreg at most 0.545 V at 0.665 V (120 mV of dropout), with the ring and bands sized to reach 4.0 GHz there.
     - ``tb/ldo.sp`` rejection at 1, 2.5 and 10 MHz; ripple row of the ``blocks`` bench
   * - R3
     - 2 mV at 2.5 MHz reaches vreg through both the LDO and the ladder, 41 to 84 ps peak-to-peak against 25 ps.
     - high
     - An RC filter (pole at most 10 kHz) after the tap switches, bypassed for one reference cycle at each tap
       change, and 38 dB from the LDO, so vdd reaches vreg at least 33 dB down from 1 to 10 MHz.
     - ``tb/ladder.sp`` and ``tb/ldo.sp`` rejection; ripple row of the ``blocks`` bench (2.79, 9.22 and 4.09 ps pp at
       tt, ss and ff on 50d111c, after R24's fix)
   * - R4
     - 10 nV/√Hz of ladder noise at vreg gives 4.4 ps rms at 4 GHz.
     - high
     - vreg noise at most 4 nV/√Hz above 100 kHz: OTA input-pair gm of at least 7 mS and the ladder noise
       filtered by the vref RC. The budget integrates each term against the loop's own error transfer.
     - ``tb/ldo.sp`` and ``tb/ladder.sp`` .noise; jitter row of the ``blocks`` bench at ss through
       ``model/budget.py`` (1.72 ps rms in all, 1.52 ps from vreg against 1.8; ``doc/jitter-budget.md``)
   * - R5
     - The reference's clock buffer to 40 flops is missing from the div_clk path, so in lock div_clk sits 20 to
       45 ps from ref.
     - high
     - ref and div_clk each pass an identical clock buffer with equal loads, and the reference inverters carry the
       line's loads.
     - ``tb/tdc.sp`` zero at tt, ss and ff; the settling run's lock error; ``mismatch`` bench: the worst zero over 20
       seeds (lock_offset row)
   * - R6
     - About 2,400 devices at steps near 1 ps cannot run 250 ns in CI.
     - high
     - The specification's two runs in CI: the settling run with a fitted behavioural oscillator and divider, and
       ten reference cycles on transistors started in lock. The full 250 ns run is a make target.
     - the loop bench in CI at tt: settling run (lock_time_tt and lock_error_tt rows) and ten-cycle transistor run
       (transistor_count and transistor_sign rows), at tt, ss and ff since c02ec2d; ``make full-loop`` at tt
       (``doc/full-loop.md``)
   * - R7
     - After the linear steps the DCO is up to 1% off at an arbitrary phase, so a saturating TDC with a
       loss-of-lock rule re-enters for ever.
     - high
     - The FLL goes on to the fine word until the frequency is within 0.1%, the divider restarts from a retimed
       reference edge at the switch to the PI, div_clk is near 50% duty, and the saturation and slip rules are
       masked during acquisition.
     - ``tests/logic/cold_start_tb.sv`` and ``tests/logic/restart_tb.sv`` around a behavioural loop; ``tb/div.sp``
       restart latency; logic bench cold starts at 16 reference phases (``python -m model.logic_bench``)
   * - R8
     - The coarse step in fine LSBs falls by about 1.7 times from -40 to 125 °C, so one start-up ratio is 70% too
       large hot.
     - high
     - The ratio is tracked at every handover with separate up and down values: 256 cycles after a step in lock, the
       whole of the integrator's correction, less its drift, moves the ratio. lovat_cal recalibrates it after every
       cold start, N change and re-entry.
     - ``tests/logic/handover_tb.sv``; logic bench ramp case on round values; the ``ramp`` bench's rows at tt, ss
       and ff at both supplies on block figures measured at -40, 25 and 125 °C (ramp_phase within 60 ps everywhere
       once the acquisition gear runs after each handover, df43466; the handover_step stretch row misses at
       0.665 V, ``doc/notes/model-ramp-measured.md``)
   * - R9
     - With no reference at power-up the LDO is never enabled, so div_clk and the watchdog never run.
     - medium
     - The LDO is enabled at the preset codes from reset, registers sit on pclk with synchronisers, ref_lost is
       sticky in the div_clk domain, and the tap is held in binary and decoded.
     - ``tb/cosim_smoke.sp``; ``tests/logic/refmon_tb.sv`` (power-up without a reference, runts, outages) and
       ``tests/logic/top_tb.sv`` (lock pin and STATUS in an outage); logic bench missing-reference case at power-up
       with runts, and an outage in lock, each ending in ref_lost and a relock
   * - R10
     - An N change in lock slips through the TDC window every 15 cycles without tripping a saturation count.
     - medium
     - An accepted NDIV write gives the core a one-cycle load that drops lock and re-enters through the FD with
       recalibration; the second slip, a long saturation or the FD outside its outer deadzone ends lock without a
       load.
     - ``tests/logic/seq_tb.sv`` (N 16 to 15 with a load, 15 to 16 without) and ``tests/logic/regs_tb.sv``; logic
       bench N 16 to 15 in lock (lock drops, relock at 3.75 GHz)
   * - R11
     - Power-of-two loop gains leave the bandwidth anywhere from 4.7 to 11.4 MHz.
     - medium
     - Kp as a 3-bit mantissa and a shift, Ki = Kp/64 exactly, and one normalisation factor for both.
     - ``tests/logic/pi_decode_tb.sv`` (Ki = Kp/64, rails, sigma-delta average); bandwidth and peaking rows of the
       ``blocks`` bench

Second review
-------------

A second reading of the plan against the specification gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - A handover at the crest of 2 mV of ripple at ff connects vref to the unfiltered tap for a cycle and holds
       about a tap's worth of ripple when the bypass opens, which decays over 16 µs.
     - high
     - Not fixed. The handover deck with ripple (``tb/ladder_handover.sp``, ladder, LDO and DCO on transistors at ff
       and 0.735 V, a tap step at the crest of 2 mV of 1 MHz ripple) shows the case: 20 ns after the bypass opens
       the ring runs 0.758% faster than after the same step without ripple, against 0.1%, because the bypass ties
       vref to a tap of vdd and vref keeps the crest (1.29 mV) when it opens. A reference for the string that does
       not follow vdd would answer it; none has been tried (``handover-ripple`` in ``signoff/pending``).
     - ``.venv/bin/python -m sim.handover --corner ff --codes 3 48 36 --step 1``, one recorded run (1,522
       CPU-seconds), outside CI because of its cost (``doc/notes/regulator-handover-ripple.md``)
   * - S2
     - vref starts at 0 V and charges through the 10 kHz filter, so the first search runs with no DCO clock.
     - high
     - The logic holds bypass high asynchronously from reset and releases it only after a register-set number
       of reference cycles, and the first FD window starts after that.
     - ``tb/cosim_smoke.sp`` (bypass high in reset); ``tests/logic/cold_start_tb.sv``
   * - S3
     - Linear steps can stop on a tap from which the fine word cannot reach the 0.1% target.
     - medium
     - After the toggle the search keeps the nearer of the two bracketing taps, and when the fine SAR still ends
       outside the inner window it steps the tap once towards the target and repeats the fine SAR.
     - ``tests/logic/cold_start_tb.sv`` (the fine SAR is repeated after a tap step)
   * - S4
     - lovat_seq runs on the reference clock, so lock stays asserted while the reference is missing.
     - medium
     - lovat_refmon watches the reference from div_clk, which runs from reset. Its sticky flag gates the lock pin and
       shows in STATUS while ref_clk is stopped, and the core drops lock and holds its codes until the reference
       returns.
     - ``tests/logic/refmon_tb.sv`` and ``tests/logic/top_tb.sv``; logic bench outage in lock

Review of the first landing
---------------------------

The first landing was read as a design review, and the loop's run cost was measured on this machine. Each case
below names the change that answers it and the run that shows it; runs marked *planned* stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R12
     - ``.tran 2p`` pins every reference period at 2,000 time points, the kit cells' extracted RC netlists double
       the cost, and larger steps stop with 'Timestep too small'. The settling run would take about 90 CPU-minutes.
     - high
     - Every transient sets its own largest step: 2 ps where a flop sits in the deck (no larger step ran), and
       50 steps a DCO cycle in the regulator and DCO runs. The kit cells are their extracted netlists with every
       resistor shorted, which halves the cost; the schematics cost the same but stopped ngspice at the TDC's
       flops in 4 of 17 short runs, and signoff's own capacitance-only extraction has no asap7 deck. The
       reference is a pulse source into a kit buffer. The ten-cycle run still costs about 47 CPU-minutes at tt
       against 15, so sign-off runs the loop at tt alone (``transistor-run-cost`` in ``signoff/pending``).
     - ``doc/notes/loop-run-cost.md`` (lever table at tt); the loop bench prints each run's CPU seconds and time
       points a ns, and ``cpu_s``; the blocks bench prints each part's CPU seconds and ``cpu_s`` (784 at tt, 843 at ss)
   * - R13
     - The free-running ring and the self-biased restorer leave the whole transistor deck with no operating point.
     - high
     - The ring's last stage is a NAND with ``en``, ring1 is held at vreg and clk_dco at vss while ``en`` is low,
       and a ballast gives the LDO the ring's current while it is held. The whole deck still defeats gmin and
       source stepping, so the transistor run powers up from 0 V with the ring held, releases it at 2.7 ns, and
       places the reference against the settled ring's divided clock from its own control lines.
     - ``tb/dco.sp`` (started by ``en``); the ten-cycle transistor run in the loop bench
   * - R14
     - The band capacitors' bottom plates float while off, so the frequency falls for about 10 ns after a start.
     - high
     - Each off plate is held at vss by a 2-fin device on the inverted band bit.
     - ``tb/dco.sp``: 2 to 4 ns against 10 to 14 ns within 0.004% at tt and 0.001% at ff
   * - R15
     - The codes reach frequencies that the divider has not been shown to count.
     - high
     - The divider counts right up to 11.15 GHz at tt, 7.9 at ss and 14.4 at ff, above 1.2 times the top reachable
       frequency (6.77, 4.32 and 10.7 GHz). The search sets aside a faster code that reads slower than the last sound
       reading, and only a four-bit Gray counter runs on div_clk.
     - ``tb/div_speed.sp`` at tt, ss and ff; ``tests/logic/search_tb.sv`` and ``fd_tb.sv``; logic bench search
       against a divider that fails above 4.2 GHz; the flow's SDC with div_clk at 1,075 ps, timed at the slow and fast
       corners (``doc/flow.md``)
   * - R16
     - Leakage on the vref filter node undoes a tap change.
     - high
     - The leaking device was the bypass NMOS held off at vss (gate tunnelling); the bypass is a PMOS alone with
       charge compensation, and the filter is 33 MΩ and 2.3 pF. The error after the bypass opens still misses
       0.1 step at ss and ff, and the filter stays far from 1 MΩ (``doc/notes/regulator-filter-sizing.md``).
     - ``tb/ladder.sp`` tap up and down at tt, ss and ff; open parts in ``signoff/pending``; the model's regulator
       carries the drift as ``ladder_drift_v``
   * - R17
     - No loss-of-lock path, and a saturated TDC reads its sign from the level of div_clk.
     - high
     - A saturated TDC word keeps the sign of the last in-range word, which follows the order of the edges. The
       sequencer ends lock on the second slip, the integrator at a rail, a long saturation or the FD outside its
       outer deadzone, and re-enters at the PI alone, the linear steps or the SAR with a divider restart.
     - ``tests/logic/tdc_sign_tb.sv`` and ``seq_tb.sv``; logic bench forced slip (relock at the finest level, band
       and tap unchanged) and reference outage
   * - R18
     - The LDO bench loaded vreg with a quarter of the ring's current.
     - medium
     - ``tb/ldo.sp`` loads the LDO with lovat_dco at the band and fine word each tap needs; the LDO was resized for
       the real load (pass device 51,200 fins).
     - ``tb/ldo.sp`` at tt, ss and ff
   * - R19
     - The divider's restart leaves up to a DCO period of phase error, beyond the TDC's range.
     - medium
     - The restart spread is measured (-151 to +68 ps at N = 16 at tt, -173 to +46 ps at ff). For 64 cycles after
       every restart the integrator freezes on each saturated cycle while the proportional path slews, and the loss-
       of-lock rules are masked. A restart on the nearer DCO edge would move the window by half a period and centre
       it worse, so it was not built.
     - ``tb/div.sp`` restarts; ``tests/logic/restart_tb.sv`` (16 restarts from 199 ps early to 199 ps late, at most
       13 frozen cycles); logic bench cold starts with the first divided edge at eight points from -151 to +68 ps,
       and since R28 track starts from 16 reference phases (``track_start_phase_00`` to ``_15``) and the model's
       preset starts with the restart's first edge 60 ps early and late (``blocks`` bench)
   * - R20
     - The TDC counts in pairs, so its effective step is two line steps.
     - medium
     - Each clock buffer is split into even and odd halves, and the even half carries a trim, so both edge
       directions sample at the same time.
     - ``tb/tdc_sweep.sp`` at tt, ss and ff: DNL within ±0.21 step, widest code 7.28 ps at ss
   * - R21
     - The loop carries more delay than the bandwidth budget assumed.
     - medium
     - ``model/response.py`` carries two cycles of latency and the fine gates' lag as the blocks bench measures it,
       the mean of the mean delays of a fine-word step each way (1.12 ns at tt, 1.61 ns at ss, against the 0.84 ns
       RC). Peaking is 0.99 dB at tt and 1.00 dB at ss, so no cycle was cut.
     - bandwidth and peaking rows of the ``blocks`` bench
   * - R22
     - An out-of-range N is silently clamped.
     - low
     - The register block refuses a write with an out-of-range field, a set reserved bit or an undefined address,
       raises pslverr and the sticky write_refused bit in STATUS, and changes nothing.
     - ``tests/logic/regs_tb.sv`` (20 refused writes) and ``tests/logic/top_tb.sv`` (N = 17 leaves s); logic bench
       register case (five refused writes, registers and lock unchanged)
   * - R23
     - The kit flops keep their previous bit over 5.0 ps of D timing on the even taps and 1.5 ps on the odd ones at
       tt, so the TDC's code beside the zero depends on history and the loop can hold anywhere in that band.
     - medium
     - Not fixed. The mismatch bench takes each aperture in the middle of its window and prints both widths. A
       faster clock edge at the flop pins or another flop has not been tried.
     - ``mismatch`` bench (hysteresis_even_ps and hysteresis_odd_ps) at tt
   * - R24
     - 2 mV on vdd moves the DCO's frequency by about 1.8 MHz at tt outside vreg, so the ripple reaches 37.5 ps pp
       near 2 MHz.
     - high
     - Fixed. The band lines carried nearly all of the -0.87 MHz a mV: each band switch was an NMOS whose gate sat at
       vdd and conducted only in part near the top of the ring's swing. Every gate in the ring's load now swings
       between vss and vreg, driven by inverters on vreg inside the DCO: each band switch is an NMOS and a PMOS side
       by side, each fine bit an NMOS capacitor below and one above the node, and the enable's series device has its
       gate at vreg. The supply-path deck, rerun, gives at most 0.008 GHz/V from vdd outside vreg, and the blocks
       bench reads the gain beyond vreg from ring1 (``doc/notes/dco-supply-direct-path.md``).
     - ``dco_direct_gain`` row of the ``blocks`` bench (0.025, 0.034 and 0.044 GHz/V at tt, ss and ff on 50d111c,
       against 0.1); ripple row at tt, ss and ff; ``tb/dco_supply_path.sp`` at tt, ss and ff

Review of the logic, model and corners landing
----------------------------------------------

The landing with the whole logic, the real-number model, the jitter budget, the mismatch bench and the loop at ss
and ff was read as a design review, and its loop's response was recomputed with ``model/response.py``. Each case
below names the change that answers it and the test or run that shows it. Figures name their commit; the loop
bench's runs of c02ec2d were made by hand with ``.venv/bin/python -m sim.loop --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R25
     - The integral path is too slow to remove a preset error: the whole transistor loop at tt started 0.1% off its
       preset and was within 20 ps only from 212 ns, with 24.6 ps after 160 ns.
     - high
     - An acquisition gear: for ``gear_cycles`` (reset 64) after the PI closes, Kp is doubled and Ki multiplied by
       8 (LOOP fields ``gear_kp``, ``gear_ki``, ``gear_cycles``), then the tracking gains that the bandwidth and
       peaking rows judge. Presets for runs started in lock come from ``tb/loop_preset.sp``, which loads the ring
       as the loop deck does and runs at its 2 ps step.
     - ``preset_lock_time`` and ``preset_lock_error`` rows of the ``blocks`` bench: the model from preset codes
       0.1% above and below with the first divided edge 60 ps early and late, 68.0, 72.0 and 76.0 ns and 6.19, 6.85
       and 4.32 ps at tt, ss and ff (50d111c with ``doc/notes/model-restart-kick.md``); bandwidth and peaking rows
       in the tracking gear; ``make full-loop`` at tt (``doc/full-loop.md``)
   * - R26
     - Opening the ladder's bypass left vref a third of a tap off (-0.33 tap at ss, +0.40 at ff), and every
       ten-cycle run drifted from the logic's release.
     - high
     - The bypass is a 168-fin switch and a 24-fin hold switch that opens later, with the charge that the first one
       leaves drained before the second opens, so no fixed compensation has to track the channel charge. The taps
       sit in 16 groups of 8 behind 10 MΩ group-node resistors. The sequencer opens the bypass when HOLD ends, at
       least four cycles before the PI closes. The rest of the release step at tt and ss was the tuning (the
       integration step, the tap's nominal level against the string's, and the bypass step itself), which the preset
       deck of R25 removes (``doc/notes/loop-tuning.md``). The model's regulator adds the measured residual
       (``ladder_release_v``) at every bypass opening.
     - ``bypass_release`` row of the ``blocks`` bench (0.037, 0.056 and 0.025 tap at tt, ss and ff on 50d111c,
       0.069 at SS/0.665 V/-40 °C and 0.028 at FF/0.665 V/125 °C in ``tb/ladder.sp``); ``transistor_hold`` row of
       the ``loop`` bench (18.66, 18.41 and 16.07 ps at tt, ss and ff on c02ec2d, against 20); the handover with ripple of S1 misses
   * - R27
     - Track start never calibrated the coarse-to-fine ratio, and the reset ratio (50) was not the ring's.
     - high
     - The ratio is calibrated before lock after either start, after every N change and after every re-entry. Its
       reset, 23 fine LSBs a tap, is the ring's at tt from the DCO bench (0.864% over 0.0368%,
       ``doc/registers.md``).
     - logic bench ``track_start_handovers_tt``, ``_ss`` and ``_ff`` on the blocks bench's files with the reset
       ratio (three handovers each way, phase within 60 ps, lock held) and ``ndiv_16_to_15_in_track_start``, all
       passed in ``.venv/bin/python -m model.logic_bench`` on 756ad7d (52 cases, 0 failures)
   * - R28
     - Track start skipped the divider restart and the integrator's slew freeze, so the first phase error fell
       anywhere in the period.
     - high
     - Track start runs START, HOLD, RESTART, CLOSING and TRACK and skips only the search; the integrator freezes on
       saturated cycles for 64 cycles after the restart.
     - logic bench ``track_start_phase_00`` to ``_15`` (the first reference edge at 16 phases, reset
       ``bypass_cycles``; lock within 160 ns of the restart, the error within 20 ps out to 1 µs), passed on 756ad7d;
       the ten-cycle run follows the restart (``tb/loop_transistor.sp``, section 3a)
   * - R29
     - A carry in the fine word kicked the phase: the binary bits turned off 1.27 ns before the thermometer bit
       turned on, so a dither across a carry ran fast (-4.64 LSB at tt).
     - medium
     - The gate filters are gone, and every fine gate is driven by its own inverter pair on vreg sized with the bit,
       so a bit turns on and off within about 0.07 ns and the two directions differ by at most 18 ps. The model
       keeps one lag, their mean, and carries no delay for each bit (``doc/notes/dco-fine-lag.md``).
     - ``dco_carry`` row of the ``blocks`` bench at tt and ss (0.049 and 0.073 LSB on 50d111c, against 0.5); the
       carry bench ``.venv/bin/python -m sim.carry`` with 40 toggled cycles (0.053 and 0.038 LSB on 530fa50)
   * - R30
     - The lock indicator fell at every handover of a ramp while the phase stayed within the specification.
     - medium
     - Lock falls only on a loss that re-enters (a slip, a long saturation, the integrator at a rail, the FD outside
       its outer deadzone, a missing reference, an N change), and the ratio tracks the whole of each handover's
       measured error.
     - logic bench ramp case on round values: lock held through every handover, largest phase error 53.92 ps
       against 60 (756ad7d)
   * - R31
     - The loop at every corner did not fit the run-time budget.
     - high
     - The loop bench runs its two runs side by side; the ten-cycle run starts from a 6.5 ns probe; the mismatch
       bench's flop decks were cut (272, 355 and 296 CPU-seconds at tt, ss and ff). The loop bench took 4,097, 3,799
       and 4,296 CPU-seconds at tt, ss and ff on c02ec2d, against 95 CPU-minutes (5,700), and the blocks bench 950,
       809 and 880 on 50d111c. On a two-core machine the budget does not hold.
     - the README's Run time table from the final clean-clone run, with each bench's ``cpu_s``
   * - R32
     - The tuning read the tap from a three-point curve, so some targets got no preset at some corner.
     - medium
     - ``sim/tuning.py`` searches the band, the tap (SAR, then single steps) and the fine word on transistor runs as
       the logic's search does, and keeps the fine word within the inner window.
     - loop bench tuning at tt, ss and ff; ``.venv/bin/python -m sim.tuning --ndiv 12 16 --loaded`` at each corner
       (presets inside the inner window at every corner on 9635c76, ``doc/notes/loop-tuning.md``)

Review of the standby state
---------------------------

The standby state (CTRL bit 3) was reviewed on its own against the requirements and the plan, with the RTL, the
logic document and the register map, and its cases were worked in scratch Icarus benches of the unit benches'
behavioural loop. Each case below names its fix and the test that covers it, on commit 83d27f2.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R33
     - Standby was taken on any TRACK cycle, before lock and during the acquisition gear, and held the PI's output
       word with its proportional kick: a request with the restart landing 200 ps early held fine word 125 to 126
       against an integrator of 59 (0.53% off for the whole standby), and a -0.6% drift then woke up at the linear
       steps with a calibration (17,624 cycles) where an entry from lock woke up at the PI alone (330 cycles).
     - high
     - Standby is taken only in lock, and on entry the fine word is the integrator's word rounded to the nearest
       LSB with the sigma-delta residue cleared (``doc/notes/logic-standby-entry.md``).
     - ``standby_tb``: requests during starts with the restart landing ±200 ps and 3 cycles after a wake-up, lock
       high before every entry, the held word within 1 LSB of the integrator, a -0.6% step woken at the PI alone
       (54 checks, 0 failures); logic bench ``standby_temperature_step`` (relock 1.304 µs at the PI alone)
   * - R34
     - Nothing watches the drift in standby: about 27 °C of change on the model's files leaves the FD's inner
       deadzone, so the wake-up goes to the linear steps and a calibration, and the output runs open loop
       meanwhile.
     - medium
     - None in the logic. ``doc/logic.md`` states the drift against each wake-up path (PI alone up to about 0.8%,
       linear steps to about 3.1%, the SAR beyond) and that the output runs free in standby; the datasheet says so.
     - ``standby_tb`` 0.3% and 1.5% steps; logic bench standby case (0.290% for 10 °C)
   * - R35
     - STATUS's cause went stale after a wake-up: after an N load in standby the wake-up re-entered with cause 7
       and the register still read 3, and a wake-up into an outage did not record 6.
     - low
     - The cause is written on every step into the drift measurement or the outage with a cause.
     - ``standby_tb``: cause 6 after the outage case and 7 after the N-load case
   * - R36
     - Standby saves almost no power: the LDO, DCO, divider, buffer, TDC, watchdog and FD counter keep running and
       the logic has no clock gating.
     - low
     - None: standby holds the codes for a fast relock and is not a power-down. ``doc/logic.md`` and the datasheet
       say so, and give no standby power figure.
     - none (a statement in the documents)

Review of the handover gear
---------------------------

The change that runs the acquisition gear again after every handover step (commits 16d6a2b and df43466) was
reviewed on its own, by reading the RTL, the logic document and the two notes; nothing was simulated for the
review. R38 to R40 have since been mended. R37's peaking is mended, and the gear's bandwidth stands in
``signoff/pending`` as ``handover-gear-bandwidth``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R37
     - The gear now runs while lock is asserted: for 64 cycles after every handover the loop runs at Kp x 2 and
       Ki x 8, whose peaking is 3.8 dB at tt against the specification's 2.5 dB, while the peaking and bandwidth
       rows judge the tracking gains alone (0.96 dB). The gear's bandwidth and peaking at ss and ff, under the norm's
       ±10%, and its share of the jitter and ripple rows were not computed.
     - medium
     - The handover gear has its own gains, Kp x 2 and Ki x 4 (``HANDOVER_GEAR_KP`` and ``HANDOVER_GEAR_KI`` in
       ``rtl/lovat_logic.sv``). On the blocks run of f66a50e they peak at 1.38 to 1.86 dB over tt, ss and ff at 0.9
       to 1.1 of the normalised gain (Ki x 8 gave 2.80 to 3.26 dB there). Their bandwidth is 18.1 to 23.6 MHz, above
       the bandwidth row's 14 MHz, and a Kp within it (x 1) leaves the gear little use, so the bandwidth and the
       share of jitter and ripple stay open (pending ``handover-gear-bandwidth``).
     - ``python -m model.response --handover`` on the blocks run's corner folders (the logic document, section
       "Handover gear"); the six ``ramp`` runs on 452e1d9 (0 slips, at most 55.15 ps at ff and 0.665 V)
   * - R38
     - The failure that led to the saturation guard was not traced: on 16d6a2b ``seq_tb`` lost lock after a 300 ps
       kick with the saturation rule off and did not relock within 2 ms, and the guard acts only when the step's own
       word is saturated, so a step on the first word back in range still starts Ki x 8 on a wound-up integrator.
     - medium
     - Traced. The kick's saturated words read the wrong sign and the integrator left the window on them. Each of two
       steps restarted the gear on saturated words, which wound the integrator to its rail, and the rail rule ended
       lock. The guard is kept. A step on the first word back in
       range after a 13-word wind-up runs the gear on words in range and holds the phase within 9 LSBs
       (``doc/notes/logic-handover-gear.md``).
     - ``seq_tb``: a kick that winds the integrator and a second kick that brings the word back in range on the step
       cycle
   * - R39
     - A saturated word still gets one cycle at the gear's gains, because the gear is decoded from its count, which
       clears only at the end of the cycle that sees the word (about 1 fine LSB of wind-up against 0.125 at the
       tracking gains).
     - low
     - The PI's gear is gated by the same cycle's end condition (``handover_gear_end`` in ``rtl/lovat_seq.sv``).
     - ``seq_tb``: one saturated word eight cycles into a handover's gear, and a bench-wide check that no saturated
       word is taken at a handover gear's gains (both failed on the RTL of ef1ace7)
   * - R40
     - A tap that steps back and forth (a window narrower than a calibrated ratio, such as 32 to 56 with a ratio of
       43) now keeps the gear on for as long as it lasts, with lock held.
     - low
     - A step that reverses the one before within 256 cycles starts no gear and ends a running one. A handover
       step also waits until its preload lands inside the window, so a ratio that outgrows the window no longer
       steps the tap back and forth (the note "Handover ratios wider than the inner window").
     - ``handover_tb``: a window of 32 to 56 with a ratio of 43 (gear on for 14 of 2,000 cycles, against 1,999 on
       the RTL of ef1ace7, and no step at all on 51ac503); ``ratio_limit_tb``

Review of the landing with the loop at every corner, the ramp, the flow and standby
-----------------------------------------------------------------------------------

The landing that put the loop bench at every corner in sign-off, with the ramp on measured block files, the logic's
flow and standby, was read as a design review. R41 to R44 came from reading the sequencer, the calibration and the
FD against the specification. Each was mended in ``rtl/`` and has a test of its own. R45 to R52 came from the
reference path, the TDC's flops, CI's run time, the runner and the power row; R49 to R52 are mended, and R45 to
R48 stand in ``signoff/pending`` until the reference path and the TDC's sampler are reworked. Every logic-bench case and
``standby_tb`` check named below failed on the RTL of a560994. The figures come from
``.venv/bin/python -m model.logic_bench`` and ``bash tests/logic/run.sh`` on 5724f82.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R41
     - At ff, 4.0 GHz in band 0 at tap 7 (about 43 fine LSBs a tap) and the window of 32 to 95, a re-entry at the
       PI alone started the calibration with the integrator at 90. The first tap step went up unless the tap was
       127, so the preload asked for 133 and the integrator clamped at 127.94, where both averages read the same
       and passed for settled. Both ratios were stored 12% low, and the next handover preloaded 5 to 10 LSBs short.
     - high
     - The first step goes up from the lower half of the integrator's range and down from the upper half, so its
       preload moves the integrator towards mid-range. A reading whose averaging window saw the integer word at 0
       or 127 fails the calibration, after the tap has stepped back (``rtl/lovat_cal.sv``,
       ``doc/notes/logic-cal-rail-clip.md``).
     - logic bench ``calibration_from_reentry_near_top`` and ``calibration_from_reentry_near_bottom`` on
       ``tests/cases/blocks_ff.params``: the integrator drifted to 88 and to 39, a forced slip and the re-entry at
       the PI alone, stored ratios 43.38 / 42.38 and 43.25 / 42.69 against the file's 43.00 / 43.07, within 5%
       (39.38 / 38.44 near the top on a560994)
   * - R42
     - A wake-up from standby at the PI alone runs no calibration, so lock rose after 32 words in the window
       (cycle 47 of the slew's 64) while the loss rules were still masked and the acquisition gear ran Kp x 2 and
       Ki x 8 (2.8 to 3.3 dB and 19 to 24 MHz on the normalised loop).
     - medium
     - Lock rises only once the slew and the acquisition gear are over (``acquiring`` in ``rtl/lovat_seq.sv``,
       ``doc/notes/logic-lock-in-acquisition.md``). The logic bench's wake-up relocks 1.348 µs after the CTRL write
       instead of 1.312. The handover gear still runs in lock, with a bandwidth above the bandwidth row: that is
       R37, which stays open as ``handover-gear-bandwidth``.
     - a check of the model (``model/lovat_model.sv``) in every logic-bench case, and one over the whole of
       ``standby_tb``, that lock is never high during the slew or the acquisition gear (49 such cycles in
       ``standby_tb`` on a560994)
   * - R43
     - The FD latched its timer at a window's start but took its target from the live log2m. A write of log2m
       from 8 to 9 inside a window read a distance of 256 against ``fd_outer`` of 8, so lock fell and a
       measurement, a restart and a calibration followed. In a re-entry's measurement it sent a PI-alone
       re-entry to the SAR.
     - medium
     - The FD latches log2m, ``fd_deadzone`` and ``fd_outer`` at the start of each window and takes its timer, target
       and comparisons from the latch, so an FD write takes effect at the next window (``rtl/lovat_fd.sv``,
       ``doc/notes/logic-fd-window-write.md``).
     - logic bench ``fd_log2m_8_to_9_in_lock`` and ``fd_log2m_8_to_7_in_lock`` (lock held, no loss) and
       ``fd_log2m_8_to_9_in_measure`` and ``fd_log2m_8_to_7_in_measure`` (re-entry at the PI alone, no search);
       ``fd_tb``: log2m written from 8 to 9 and 8 to 7 inside a window
   * - R44
     - LOCK.window accepts 20 and a saturated word decodes to ±20, so it passed the window rule, and a wake-up
       whose restart landed 150 ps out could lock with the TDC out of range.
     - low
     - A saturated word never counts as inside the lock window (``in_window`` in ``rtl/lovat_seq.sv``,
       ``doc/notes/logic-lock-window-saturation.md``).
     - ``standby_tb``: a wake-up with a window of 20, a lock count of 64, the smallest Kp and the restart 150 ps
       late, with no lock before 64 words in a row in range (lock 398 cycles after the wake-up)
   * - R45
     - The ladder's bypass samples vdd onto vref at every handover in lock. At ff and 0.735 V a tap step at the
       crest of 2 mV of 1 MHz ripple leaves the ring 0.758% fast 20 ns after the bypass opens, and the model's
       ramp on CI's ff, 0.735 V files with that residual at every opening reaches 64.68 and 60.46 ps against 60.
     - high
     - Not mended yet. A handover in lock must not carry vdd's instantaneous ripple onto vref: the tap can step
       through the filter without the bypass, with the preload spread along the filter's measured exponential.
     - planned: the ramp bench's case with the worst-phase residual at every handover (ff 0.735 V, tt 0.665 V);
       until then ``handover-ripple`` in ``signoff/pending``
   * - R46
     - The ladder's off bypass and hold PMOS conduct at the top taps at 125 °C: at ss they give 41.9 of vreg's
       46.8 nV/√Hz at 100 kHz, and at the hot crossings the top tap's pole is 65 to 97 kHz and vref sits 0.13 to
       0.20 tap off at the bottom taps.
     - high
     - Not mended yet. Nine recorded attempts on sizes show that no PMOS with its gate at vdd is off enough
       there, so the switch needs a gate beyond the rail or a filter whose off path does not lie across its
       resistor.
     - planned: the ladder bench at tt, ss, ff and the hot crossings, and a jitter row at ss; until then
       ``ldo-noise``, ``ladder-top-tap-hot``, ``ladder-vref-leakage``, ``jitter-vreg-bypass`` and the ladder
       crossings in ``signoff/pending``
   * - R47
     - The TDC's kit flops keep their previous bit over 5.0 ps of D timing at tt and 7.7 ps at ss on the even
       taps, more than a step, so the loop can rest anywhere within that band, and the model, which has no
       memory, follows the settling run at ss only within 15.5%.
     - medium
     - Not mended yet. A sharper sample clock at the flop pins, a sampler that clears its state every cycle, or
       another kit flop.
     - planned: hysteresis rows of the mismatch bench and a 10% model row; until then ``tdc-flop-hysteresis``
       in ``signoff/pending``
   * - R48
     - The handover gear (Kp x 2 and Ki x 4 for 64 cycles after every handover step) runs with lock high at 18.1
       to 23.6 MHz, against the bandwidth row's 14 (R37).
     - medium
     - Not mended yet. With a handover that does not sample the supply (R45) the preload should be exact enough
       for the gear to shrink or go.
     - planned: bandwidth and peaking judged for every gain set that runs in lock; until then
       ``handover-gear-bandwidth`` in ``signoff/pending``
   * - R49
     - CI's budget of 330 CPU-minutes left the flow bench stopping after global routing, so ``flow_routing`` was
       never judged in CI.
     - high
     - The budget is now 85 minutes and 430 CPU-minutes on eight cores, and the flow bench runs the whole stock
       flow through detailed routing (``flow/run.py``, ``doc/flow.md``).
     - ``flow_routing`` in every sign-off run (0 violations from ``signoff sim signoff/lovat.toml flow`` on
       4ce2f55, 2,444.1 CPU-s)
   * - R50
     - ``sim/spice.py`` accepted a run whose operating point came from ngspice's transient fallback, and a ladder
       run at ss once read vref 63 mV low that way.
     - medium
     - The runner refuses such a run unless the deck declares a ramped power-up with its reason, and the decks
       that hold the DCO declare theirs (``doc/notes/op-fallback.md``).
     - ``tests/test_spice.py``: a deck that forces the fallback fails, the same deck with a nodeset or an ``.ic``
       passes; ``bench/opscan.py`` over every deck at every point that a bench runs it at
   * - R51
     - The power row judged only the analog supply, and the logic's power was OpenSTA's vectorless estimate
       with default activity.
     - medium
     - The flow bench replays the RTL loop's own switching in lock at 4.0 GHz on the routed netlist and reads
       its power with the typical Liberty and the routed parasitics (``doc/notes/logic-power-replay.md``).
     - goal ``total_power_mw`` (``spec.power + spec.logic_power``, at most 32 mW) in every sign-off run; the
       stretch row ``logic_power`` against the architecture's 0.5 mW
   * - R52
     - ``doc/lock_full_tt.png`` plotted the run of 14f6993, which was within 20 ps only from 212 ns, while the
       text gave a later run.
     - low
     - ``make full-loop`` is rerun on the current design and the picture is drawn from that run.
     - ``doc/full-loop.md``
   * - R53
     - With the reset Kp (3 x 2^2 / 16) the gain step read norm 22 at ff, below its range, kept norm 64, and the
       loop ran at 29.3 MHz and 3.6 dB.
     - high
     - Kp resets to 3 x 2^1 / 16, and a norm out of range sets the nearer bound
       (``doc/notes/logic-cal-norm-range.md``).
     - ``reset_*`` rows of the ``blocks`` bench; ``tests/logic/cal_tb.sv``
   * - R54
     - The first handover each way preloaded the ratio calibrated at lock, 1.6 times too large where the drift
       turned late: 64.5 ps at ff and 0.665 V.
     - high
     - Each tracked step moves both ratios, and a refresh step remeasures them after 4,096 cycles of drift
       (``doc/notes/logic-ratio-refresh.md``).
     - ``ramp_start_phase`` row; ``temperature_ramp_turning_drift``; ``handover_tb``
