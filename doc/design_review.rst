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
     - range_low, range_high and coarse_overlap rows of the ``blocks`` bench at tt, ss and ff; crossing runs at 0.735 V hot and 0.665 V cold (*planned*)
   * - R2
     - With 45 mV of dropout at ss the pass device is in triode and the LDO gives 21 to 27 dB, not 38.
     - high
     - vreg at most 0.545 V at 0.665 V (120 mV of dropout), with the ring and bands sized to reach 4.0 GHz there.
     - ``tb/ldo.sp`` rejection at 1, 2.5 and 10 MHz; ripple row (*planned*)
   * - R3
     - 2 mV at 2.5 MHz reaches vreg through both the LDO and the ladder, 41 to 84 ps peak-to-peak against 25 ps.
     - high
     - An RC filter (pole at most 10 kHz) after the tap switches, bypassed for one reference cycle at each tap
       change, and 38 dB from the LDO, so vdd reaches vreg at least 33 dB down from 1 to 10 MHz.
     - ``tb/ladder.sp`` and ``tb/ldo.sp`` rejection; ripple row (*planned*)
   * - R4
     - 10 nV/√Hz of ladder noise at vreg gives 4.4 ps rms at 4 GHz.
     - high
     - vreg noise at most 4 nV/√Hz above 100 kHz: OTA input-pair gm of at least 7 mS and the ladder noise
       filtered by the vref RC. The budget integrates each term against the loop's own error transfer.
     - ``tb/ldo.sp`` and ``tb/ladder.sp`` .noise; jitter row (*planned*)
   * - R5
     - The reference's clock buffer to 40 flops is missing from the div_clk path, so in lock div_clk sits 20 to
       45 ps from ref.
     - high
     - ref and div_clk each pass an identical clock buffer with equal loads, and the reference inverters carry the
       line's loads.
     - ``tb/tdc.sp`` zero at tt, ss and ff; the settling run's lock error; lock_offset row (*planned*)
   * - R6
     - About 2,400 devices at steps near 1 ps cannot run 250 ns in CI.
     - high
     - The specification's two runs in CI: the settling run with a fitted behavioural oscillator and divider, and
       ten reference cycles on transistors started in lock. The full 250 ns run is a make target.
     - settling run in ``sim/loop.py``, built but too slow for CI so far (``doc/notes/loop-simulation-time.md``); the ten-cycle transistor run and the full run (*planned*)
   * - R7
     - After the linear steps the DCO is up to 1% off at an arbitrary phase, so a saturating TDC with a
       loss-of-lock rule re-enters for ever.
     - high
     - The FLL goes on to the fine word until the frequency is within 0.1%, the divider restarts from a retimed
       reference edge at the switch to the PI, div_clk is near 50% duty, and the saturation and slip rules are
       masked during acquisition.
     - ``tests/logic/cold_start_tb.sv`` cold start around a behavioural loop; ``tb/div.sp`` restart latency
   * - R8
     - The coarse step in fine LSBs falls by about 1.7 times from -40 to 125 °C, so one start-up ratio is 70% too
       large hot.
     - high
     - The ratio is tracked at every handover with separate up and down values, and recalibrated after every N
       change and re-entry.
     - ramp rows at both supplies (*planned*, with lovat_cal)
   * - R9
     - With no reference at power-up the LDO is never enabled, so div_clk and the watchdog never run.
     - medium
     - The LDO is enabled at the preset codes from reset, registers sit on pclk with synchronisers, ref_lost is
       sticky in the div_clk domain, and the tap is held in binary and decoded.
     - ``tb/cosim_smoke.sp`` (ldo_en high and one-hot tap in reset); missing-reference case (*planned*)
   * - R10
     - An N change in lock slips through the TDC window every 15 cycles without tripping a saturation count.
     - medium
     - An accepted NDIV write drops lock and restarts from the FD with recalibration, and a slip detector
       declares loss of lock on the second slip.
     - register case of the logic bench (*planned*)
   * - R11
     - Power-of-two loop gains leave the bandwidth anywhere from 4.7 to 11.4 MHz.
     - medium
     - Kp as a 3-bit mantissa and a shift, Ki = Kp/64 exactly, and one normalisation factor for both.
     - ``tests/logic/pi_decode_tb.sv`` (Ki = Kp/64, rails, sigma-delta average); bandwidth rows (*planned*, model)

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
     - Not fixed yet. The handover bench with ripple does not exist, so the case stands on the pending list.
     - handover bench with ripple (*planned*)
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
     - Not built yet: ref_lost will clear lock asynchronously and set the sticky loss-of-lock bit once
       lovat_refmon exists.
     - missing-reference case (*planned*)
