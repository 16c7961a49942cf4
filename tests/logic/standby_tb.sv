// Standby in lock across a frequency step, the wake-up at the PI alone and at the linear steps, and requests
// made during a start and just after a wake-up
`timescale 1ns/1fs

module standby_tb;

  localparam logic [3:0] SEARCH = 4'd2, HOLD = 4'd1, CAL = 4'd6, TRACK = 4'd5, OUTAGE = 4'd8, STANDBY = 4'd10;
  localparam logic [2:0] REFERENCE = 3'd6, NDIV = 3'd7;

  loop_harness h ();

  // what happened since the last clear
  int losses, searches, full_searches, linear_searches, calibrations, restarts, fd_starts, pi_steps, tap_steps;
  int code_changes;
  logic [3:0] state_before = '0;

  // over the whole bench
  int         entries, entries_unlocked, lock_in_acquisition, lock_out_of_range, in_range_run, saturated_words;
  logic       lock_before = 1'b0;
  logic [1:0] band_held;
  logic [6:0] tap_held, fine_held;
  bit         holding = 1'b0;

  task automatic clear_counts();
    losses = 0;
    searches = 0;
    full_searches = 0;
    linear_searches = 0;
    calibrations = 0;
    restarts = 0;
    fd_starts = 0;
    pi_steps = 0;
    tap_steps = 0;
    code_changes = 0;
  endtask

  always @(negedge h.ref_clk) begin
    if (h.lock_lost) losses++;
    if (h.dut.search_start) full_searches++;
    if (h.dut.search_linear) linear_searches++;
    if (h.state != state_before) begin
      if (h.state == SEARCH) searches++;
      if (h.state == CAL) calibrations++;
    end
    if (h.restart && h.state != state_before) restarts++;
    if (h.dut.fd_start) fd_starts++;
    if (h.dut.pi_closed) pi_steps++;
    if (h.dut.step_up || h.dut.step_down) tap_steps++;
    if (holding && {h.band, h.tap, h.fine} != {band_held, tap_held, fine_held}) code_changes++;
    if (h.state == STANDBY && state_before != STANDBY) begin
      entries++;
      if (!lock_before) entries_unlocked++;
    end
    // Lock stays low through the slew and the acquisition gear, and it rises only
    // after lock_count words in a row inside the TDC's range.
    if (h.lock && (h.dut.seq.slew != 0 || (h.dut.seq.gear_count != 0 && !h.dut.seq.handover_gear)))
      lock_in_acquisition++;
    if (h.lock && !lock_before && in_range_run < h.lock_count) lock_out_of_range++;
    if (h.dut.e_valid) begin
      in_range_run = h.dut.saturated ? 0 : in_range_run + 1;
      saturated_words += h.dut.saturated;
    end
    if (h.restart) saturated_words = 0;
    state_before = h.state;
    lock_before = h.lock;
  end

  function automatic bit near_integrator();
    return (h.fine > h.dut.integral_word ? h.fine - h.dut.integral_word : h.dut.integral_word - h.fine) <= 7'd1;
  endfunction

  task automatic hold_codes();
    band_held = h.band;
    tap_held = h.tap;
    fine_held = h.fine;
    holding = 1'b1;
  endtask

  // Enter standby and stay there for a number of cycles with the DCO moved by step. The codes
  // at entry must be those of the lock, within the sigma-delta's one LSB on the fine word.
  task automatic stand_by(input real step, input int cycles);
    logic [1:0] band_locked;
    logic [6:0] tap_locked, fine_locked;
    @(negedge h.ref_clk) begin
      band_locked = h.band;
      tap_locked = h.tap;
      fine_locked = h.fine;
      h.standby = 1'b1;
    end
    repeat (4) @(posedge h.ref_clk);
    #1;
    h.result.check_value("standby entered from lock", h.state, STANDBY);
    hold_codes();
    h.result.check("codes at entry are those of the lock", band_held == band_locked && tap_held == tap_locked &&
                   (fine_held > fine_locked ? fine_held - fine_locked : fine_locked - fine_held) <= 7'd1);
    clear_counts();
    h.drift += step;
    repeat (cycles) @(posedge h.ref_clk);
    #1;
  endtask

  int         cycles;
  logic [6:0] ratio_up_before, ratio_down_before;
  logic [7:0] norm_before;
  logic [2:0] cause_before;
  real        offsets[2] = '{-0.2, 0.2};

  initial begin
    entries = 0;
    entries_unlocked = 0;
    lock_in_acquisition = 0;
    lock_out_of_range = 0;
    in_range_run = 0;
    saturated_words = 0;

    // track start at the codes for 4.0 GHz, with the gain step on so that a norm is kept
    h.track_start = 1'b1;
    h.norm_enable = 1'b1;
    h.preset_band = 2'd0;
    h.preset_tap = 7'd52;
    h.preset_fine = 7'd59;
    h.power_up();
    h.wait_lock(8000, cycles);
    h.result.check("track start locks", cycles >= 0 && h.cal_failed === 1'b0);
    repeat (500) @(posedge h.ref_clk);

    // presets that differ from the codes in use, which standby must not load
    h.preset_band = 2'd1;
    h.preset_tap = 7'd70;
    h.preset_fine = 7'd64;

    // standby across a 0.3% step of the DCO, within the FD's deadzone
    ratio_up_before = h.ratio_up_tracked;
    ratio_down_before = h.ratio_down_tracked;
    norm_before = h.norm_used;
    cause_before = h.lost_cause;
    stand_by(0.003, 2000);
    h.result.check_value("standby state", h.state, STANDBY);
    h.result.check("lock low in standby, with no loss flag", h.lock == 1'b0 && losses == 0);
    h.result.check("LDO on and bypass open in standby", h.ldo_en == 1'b1 && h.bypass == 1'b0);
    h.result.check("band, tap and fine word held in standby", code_changes == 0);
    h.result.check("PI, FD and handover stopped in standby", pi_steps == 0 && fd_starts == 0 && tap_steps == 0);
    h.result.check("no divider restart in standby", restarts == 0 && h.restart == 1'b0);
    h.result.check("old status field shows standby as 7", h.status[2:0] == 3'd7);
    holding = 1'b0;
    clear_counts();
    @(negedge h.ref_clk) h.standby = 1'b0;
    h.wait_lock(1000, cycles);
    $display("standby across a 0.3%% step: relock %0d cycles after the wake-up, %0d searches, %0d calibrations",
             cycles, searches, calibrations);
    h.result.check("relock within 1000 cycles of the wake-up", cycles >= 0);
    h.result.check("wake-up at the PI alone, with one divider restart", searches == 0 && restarts == 1);
    h.result.check("wake-up keeps the ratios and the norm without a calibration",
                   calibrations == 0 && h.ratio_up_tracked == ratio_up_before &&
                   h.ratio_down_tracked == ratio_down_before && h.norm_used == norm_before);
    h.result.check("wake-up is no loss", losses == 0 && h.lost_cause == cause_before);
    h.result.check("locked within 0.1%", h.error_ppm() < 1000.0 && h.error_ppm() > -1000.0);
    repeat (500) @(posedge h.ref_clk);

    // a 1.5% step is outside the deadzone: the linear steps move the tap and the ratios are calibrated again
    stand_by(0.015, 500);
    h.result.check("band, tap and fine word held in standby", code_changes == 0);
    holding = 1'b0;
    clear_counts();
    @(negedge h.ref_clk) h.standby = 1'b0;
    h.wait_lock(60000, cycles);
    $display("standby across a 1.5%% step: relock %0d cycles after the wake-up, %0d linear and %0d full searches",
             cycles, linear_searches, full_searches);
    h.result.check("relock after a step outside the deadzone", cycles >= 0);
    h.result.check("wake-up at the linear steps, with no SAR", linear_searches == 1 && full_searches == 0);
    h.result.check("calibrated again after the linear steps", calibrations == 1 && h.cal_failed == 1'b0);
    h.result.check("locked within 0.1% after the linear steps", h.error_ppm() < 1000.0 && h.error_ppm() > -1000.0);
    // the step back ends that lock, and the loop re-enters and locks again
    h.drift = 0.0;
    fork
      wait (h.lock_lost);
      repeat (10000) @(posedge h.ref_clk);
    join_any
    disable fork;
    h.wait_lock(60000, cycles);
    h.result.check("relock after the step back", cycles >= 0);
    repeat (500) @(posedge h.ref_clk);

    // the reference goes missing in standby and is still missing at the wake-up
    stand_by(0.0, 200);
    h.ref_lost = 1'b1;
    repeat (100) @(posedge h.ref_clk);
    #1 h.result.check_value("standby holds while ref_lost is high", h.state, STANDBY);
    holding = 1'b0;
    @(negedge h.ref_clk) h.standby = 1'b0;
    repeat (20) @(posedge h.ref_clk);
    #1 h.result.check_value("a wake-up with the reference missing waits in the outage", h.state, OUTAGE);
    @(negedge h.ref_clk) h.ref_lost = 1'b0;
    h.wait_lock(8000, cycles);
    h.result.check("relock after the reference returns, calibrated as after an outage",
                   cycles >= 0 && calibrations == 1 && losses == 0);
    h.result.check_value("lost_cause of a wake-up into the outage", h.lost_cause, REFERENCE);
    repeat (500) @(posedge h.ref_clk);

    // an N load in standby: the wake-up finds 6% of drift, searches and calibrates
    stand_by(0.0, 200);
    h.pulse_ndiv(5'd15);
    repeat (100) @(posedge h.ref_clk);
    #1 h.result.check_value("standby holds through an N load", h.state, STANDBY);
    holding = 1'b0;
    @(negedge h.ref_clk) h.standby = 1'b0;
    h.wait_lock(60000, cycles);
    $display("N load in standby: relock %0d cycles after the wake-up, %0d full searches, %0d calibrations, %0.0f ppm",
             cycles, full_searches, calibrations, h.error_ppm());
    h.result.check("an N load in standby relocks through the SAR with a calibration",
                   cycles >= 0 && full_searches == 1 && calibrations == 1 && h.s == 3'd3);
    h.result.check("locked within 0.1% of 3.75 GHz", h.error_ppm() < 1000.0 && h.error_ppm() > -1000.0);
    h.result.check_value("lost_cause of a wake-up after an N load", h.lost_cause, NDIV);
    h.pulse_ndiv(5'd16);
    h.wait_lock(60000, cycles);
    repeat (500) @(posedge h.ref_clk);

    // A request made with a restart request waits for lock, and so does one made 3 cycles after a
    // wake-up. The restart lands 200 ps early or late, so the PI closes on a large phase step.
    h.preset_band = 2'd0;
    h.preset_tap = 7'd52;
    h.preset_fine = 7'd59;
    foreach (offsets[i]) begin
      h.restart_offset = offsets[i];
      clear_counts();
      @(negedge h.ref_clk) h.restart_request = 1'b1;
      @(negedge h.ref_clk) begin
        h.restart_request = 1'b0;
        h.standby = 1'b1;
      end
      repeat (10) @(posedge h.ref_clk);
      #1 h.result.check_value("standby waits while the bypass is held", h.state, HOLD);
      fork
        wait (h.state == STANDBY);
        repeat (20000) @(posedge h.ref_clk);
      join_any
      disable fork;
      #1 h.result.check_value($sformatf("standby taken after a start (restart %0.0f ps)", offsets[i] * 1000.0),
                              h.state, STANDBY);
      h.result.check("standby taken after the PI closed and calibrated", restarts == 1 && calibrations == 1);
      $display("standby after a start (restart %0.0f ps): fine word %0d, integrator word %0d", offsets[i] * 1000.0,
               h.fine, h.dut.integral_word);
      h.result.check("fine word held within 1 LSB of the integrator", near_integrator());

      // a 0.6% fall in standby stays within the deadzone
      hold_codes();
      h.drift -= 0.006;
      repeat (2000) @(posedge h.ref_clk);
      h.result.check("codes held in standby", code_changes == 0);
      holding = 1'b0;
      clear_counts();
      @(negedge h.ref_clk) h.standby = 1'b0;
      repeat (3) @(posedge h.ref_clk);
      @(negedge h.ref_clk) h.standby = 1'b1;
      fork
        wait (h.state == STANDBY);
        repeat (5000) @(posedge h.ref_clk);
      join_any
      disable fork;
      #1 h.result.check_value("a request 3 cycles after a wake-up is taken", h.state, STANDBY);
      $display("-0.6%% step after a start: %0d searches, %0d calibrations, %0d restarts, fine %0d, integrator %0d",
               searches, calibrations, restarts, h.fine, h.dut.integral_word);
      h.result.check("a -0.6% step wakes at the PI alone", searches == 0 && calibrations == 0 && restarts == 1);
      h.result.check("fine word held within 1 LSB of the integrator after a wake-up", near_integrator());

      // and the step back wakes at the PI alone too
      h.drift += 0.006;
      repeat (2000) @(posedge h.ref_clk);
      clear_counts();
      @(negedge h.ref_clk) h.standby = 1'b0;
      h.wait_lock(1000, cycles);
      $display("+0.6%% step back: relock %0d cycles after the wake-up", cycles);
      h.result.check("the step back relocks at the PI alone", cycles >= 0 && searches == 0 && calibrations == 0);
      repeat (500) @(posedge h.ref_clk);
    end
    h.restart_offset = 0.0;

    // A lock window of 20 would take in the saturated words, which read +-20. The restart
    // of a wake-up lands 150 ps late, outside the TDC's 100 ps. The smallest Kp keeps the
    // phase out of range for about 35 words, and a count of 64 runs past the slew and the
    // gear, so that the window rule alone decides when lock rises.
    stand_by(0.0, 200);
    holding = 1'b0;
    clear_counts();
    h.lock_window = 5'd20;
    h.lock_count = 8'd64;
    h.restart_offset = 0.15;
    h.kp_mant = 3'd1;
    h.kp_shift = 3'd0;
    @(negedge h.ref_clk) h.standby = 1'b0;
    h.wait_lock(2000, cycles);
    $display("lock window 20, restart 150 ps late: relock %0d cycles after the wake-up, %0d saturated words after the restart",
             cycles, saturated_words);
    h.result.check("the restart lands outside the TDC's range", saturated_words > 0);
    h.result.check("relock at the PI alone with a lock window of 20", cycles >= 0 && searches == 0 && restarts == 1);
    h.result.check("no lock before lock_count words in range", lock_out_of_range == 0);
    h.lock_window = 5'd3;
    h.lock_count = 8'd32;
    h.restart_offset = 0.0;
    h.kp_mant = 3'd7;
    h.kp_shift = 3'd2;
    repeat (500) @(posedge h.ref_clk);

    $display("standby entries: %0d, %0d of them without lock on the cycle before", entries, entries_unlocked);
    h.result.check("every standby entered from lock", entries == 9 && entries_unlocked == 0);
    $display("cycles with lock high during the slew or the acquisition gear: %0d", lock_in_acquisition);
    h.result.check("lock never high during the slew or the acquisition gear", lock_in_acquisition == 0);

    h.result.finish("logic_standby");
  end

endmodule
