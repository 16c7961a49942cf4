// Loss of lock and re-entry: slips, N changes with and without a load, a reference outage, a long saturation,
// the fine word at a rail, FD duty-cycling in lock, and the enable and restart controls
`timescale 1ns/1fs

module seq_tb;

  localparam logic [3:0] SEARCH = 4'd2, CAL = 4'd6, MEASURE = 4'd7, OUTAGE = 4'd8, OFF = 4'd9;
  localparam logic [2:0] SLIP = 3'd1, RAIL = 3'd2, SATURATION = 3'd3, REFERENCE = 3'd6, NDIV = 3'd7;

  loop_harness h ();

  // what happened since the last clear
  int   losses, searches, full_searches, linear_searches, calibrations, restarts, outages, offs, fd_windows;
  int   cycle_count, last_window, shortest_gap, lost_at, measured_at, kicked_at, woken_at;
  int   handover_steps, geared_saturated, saturated_words, railed;
  logic [2:0] cause;
  logic [3:0] state_before = '0;

  task automatic clear_counts();
    losses = 0;
    searches = 0;
    full_searches = 0;
    linear_searches = 0;
    calibrations = 0;
    restarts = 0;
    outages = 0;
    offs = 0;
    fd_windows = 0;
    last_window = -1;
    shortest_gap = 1 << 30;
    lost_at = -1;
    measured_at = -1;
    kicked_at = -1;
    woken_at = -1;
    handover_steps = 0;
    saturated_words = 0;
    railed = 0;
  endtask

  // raise the drift until the integrator reaches a word
  task automatic raise_drift_to(input logic [6:0] word);
    while (h.dut.integral_word < word) begin
      @(posedge h.ref_clk);
      h.drift += 0.004 / 2000.0;
    end
  endtask

  always @(negedge h.ref_clk) begin
    cycle_count++;
    if (h.lock_lost) begin
      losses++;
      cause = h.lost_cause;
      lost_at = cycle_count;
    end
    if (h.dut.search_start) full_searches++;
    if (h.dut.search_linear) linear_searches++;
    if (h.state != state_before) begin
      if (h.state == SEARCH) searches++;
      if (h.state == CAL) calibrations++;
      if (h.state == OUTAGE) outages++;
      if (h.state == OFF) offs++;
    end
    if (h.restart && h.state != state_before) restarts++;
    if (h.dut.saturated && kicked_at < 0) kicked_at = cycle_count;
    if (h.dut.seq_fd_start && h.state == 4'd5 && kicked_at >= 0 && woken_at < 0) woken_at = cycle_count;
    if (h.dut.nudge_valid) handover_steps++;
    if (h.dut.e_valid && h.dut.saturated) saturated_words++;
    if (h.dut.integral_word == 7'd0 || h.dut.integral_word == 7'd127) railed++;
    // over the whole bench, never a saturated word at the gains of a handover's gear
    if (h.dut.seq.handover_gear && h.dut.e_valid && h.dut.saturated && h.dut.pi.gear) geared_saturated++;
    if (h.dut.seq_fd_start) begin
      if (h.state == MEASURE && measured_at < 0) measured_at = cycle_count;
      if (h.lock) begin
        fd_windows++;
        if (last_window >= 0 && cycle_count - last_window < shortest_gap) shortest_gap = cycle_count - last_window;
        last_window = cycle_count;
      end
    end
    state_before = h.state;
  end

  int  cycles, start_word, wound, back_steps, worst_after;
  bit  back_in_range, gear_started;
  logic [6:0] tap_before;
  logic [1:0] band_before;

  initial begin
    cycle_count = 0;
    clear_counts();
    h.power_up();
    h.wait_lock(60000, cycles);
    h.result.check("cold start locks", cycles >= 0);

    // FD duty-cycling in lock: a window of 256 cycles after every 1024 asleep
    clear_counts();
    repeat (4000) @(posedge h.ref_clk);
    $display("in lock: %0d FD windows in 4000 cycles, shortest gap %0d", fd_windows, shortest_gap);
    h.result.check("FD wakes in lock", fd_windows == 3);
    h.result.check("FD sleeps fd_sleep cycles between windows", shortest_gap >= 1024 + 256);
    h.result.check("no loss in a quiet lock", losses == 0);

    // a 3% frequency kick makes the phase wrap, the second slip ends the lock, and with the
    // kick gone the FD finds no drift and the PI alone relocks
    clear_counts();
    h.saturation_limit = 4'd0;
    h.drift = 0.03;
    wait (h.lock_lost);
    h.drift = 0.0;
    h.wait_lock(4000, cycles);
    $display("slips: cause %0d, relock %0d cycles after the loss, %0d searches", cause, cycles, searches);
    h.result.check("two slips end the lock", losses == 1 && cause == SLIP);
    h.result.check("re-entry at the PI alone after slips", searches == 0 && restarts == 1);
    h.result.check("relock within 4000 cycles of a slip loss", cycles >= 0);
    h.result.check("calibrated again after the re-entry", calibrations == 1 && h.cal_failed == 1'b0);
    h.saturation_limit = 4'd4;

    // with the saturation rule off, a few saturated cycles still wake the FD, which finds no drift
    repeat (500) @(posedge h.ref_clk);
    clear_counts();
    h.saturation_limit = 4'd0;
    h.kick(0.3);
    repeat (1000) @(posedge h.ref_clk);
    $display("saturation with the rule off: FD woken %0d cycles after the kick", woken_at - kicked_at);
    h.result.check("a few saturated cycles wake the FD", woken_at > kicked_at && woken_at - kicked_at <= 10);
    h.result.check("and with no drift the lock stands", losses == 0);
    h.saturation_limit = 4'd4;

    // a long saturation: the FD wakes at once and the PI alone relocks
    repeat (500) @(posedge h.ref_clk);
    clear_counts();
    h.kick(0.3);
    wait (h.lock_lost);
    h.wait_lock(4000, cycles);
    $display("saturation: cause %0d, FD %0d cycles after the loss, relock after %0d cycles", cause,
             measured_at - lost_at, cycles);
    h.result.check("a long saturation ends the lock", losses == 1 && cause == SATURATION);
    h.result.check("the FD measures within 8 cycles of the loss", measured_at >= 0 && measured_at - lost_at <= 8);
    h.result.check("re-entry at the PI alone after a saturation", searches == 0 && restarts == 1);
    h.result.check("relock within 4000 cycles of a saturation loss", cycles >= 0);

    // reference outage of 2 us: lock drops at once and the loop re-enters with a restart when it ends
    repeat (500) @(posedge h.ref_clk);
    clear_counts();
    tap_before = h.tap;
    band_before = h.band;
    @(negedge h.ref_clk) h.ref_lost = 1'b1;
    @(posedge h.ref_clk);
    #1 h.result.check("lock drops at the first edge of ref_lost", h.lock == 1'b0);
    repeat (2) @(posedge h.ref_clk);
    h.ref_running = 1'b0;
    #2000;
    h.result.check("codes held and the LDO on through the outage", h.ldo_en && h.tap == tap_before && h.band == band_before);
    h.ref_running = 1'b1;
    repeat (20) @(posedge h.ref_clk);
    h.result.check("waits in the outage state while ref_lost is high", h.state == OUTAGE);
    @(negedge h.ref_clk) h.ref_lost = 1'b0;
    h.wait_lock(4000, cycles);
    $display("outage: cause %0d, relock %0d cycles after ref_lost fell", cause, cycles);
    h.result.check("outage flagged as a reference loss", losses == 1 && cause == REFERENCE && outages == 1);
    h.result.check("re-entry with a divider restart after the outage", restarts == 1);
    h.result.check("relock within 4000 cycles of the reference's return", cycles >= 0);

    // N from 16 to 15 in lock: lock drops on the load and the SAR finds 3.75 GHz
    repeat (500) @(posedge h.ref_clk);
    clear_counts();
    h.pulse_ndiv(5'd15);
    #1 h.result.check("lock drops on an N load", h.lock == 1'b0);
    h.wait_lock(60000, cycles);
    $display("N 16 to 15: cause %0d, relock after %0d cycles at %0.0f ppm, band %0d tap %0d", cause, cycles,
             h.error_ppm(), h.band, h.tap);
    h.result.check("N load reported as the cause", losses == 1 && cause == NDIV);
    h.result.check("6% of drift re-enters at the SAR", full_searches == 1 && linear_searches == 0);
    h.result.check("relock at N = 15 within 60000 cycles", cycles >= 0);
    h.result.check("locked within 0.1% of 3.75 GHz", h.error_ppm() < 1000.0 && h.error_ppm() > -1000.0 && h.s == 3'd3);
    h.result.check("recalibrated after the N change", calibrations == 1 && h.cal_failed == 1'b0);

    // N back to 16 with no load pulse: the phase runs through the TDC every 15 cycles, and the
    // saturation or the second slip must end the lock where the first landing stayed locked
    repeat (500) @(posedge h.ref_clk);
    clear_counts();
    @(negedge h.ref_clk) h.ndiv = 5'd16;
    repeat (100) @(posedge h.ref_clk);
    $display("N 15 to 16 unannounced: lock lost %0d cycles after the change", lost_at - cycle_count + 100);
    h.wait_lock(60000, cycles);
    $display("N 15 to 16 unannounced: cause %0d, relock after %0d cycles at %0.0f ppm", cause, cycles, h.error_ppm());
    h.result.check("an unannounced N change ends the lock", losses == 1 && (cause == SATURATION || cause == SLIP));
    h.result.check("and re-enters at the SAR", full_searches == 1);
    h.result.check("relock at N = 16 within 0.1%", cycles >= 0 && h.error_ppm() < 1000.0 && h.error_ppm() > -1000.0);

    // no handovers and a 1.5% drift: the integrator reaches its rail and the linear steps move the tap
    repeat (500) @(posedge h.ref_clk);
    clear_counts();
    tap_before = h.tap;
    h.window_low = 7'd0;
    h.window_high = 7'd127;
    fork
      for (int i = 0; i < 2000 && !h.lock_lost; i++) begin
        @(posedge h.ref_clk);
        h.drift += 0.015 / 2000.0;
      end
      wait (h.lock_lost);
    join
    h.wait_lock(60000, cycles);
    $display("rail: cause %0d, relock after %0d cycles, tap %0d to %0d", cause, cycles, tap_before, h.tap);
    h.result.check("integrator at its rail ends the lock", losses == 1 && cause == RAIL);
    h.result.check("a rail re-enters at the linear steps", linear_searches == 1 && full_searches == 0);
    h.result.check("the tap moved down", h.tap < tap_before);
    h.result.check("relock within 60000 cycles of a rail loss", cycles >= 0);
    h.window_low = 7'd32;
    h.window_high = 7'd95;

    // one saturated word inside a handover's gear: a step in lock, then one divided edge 130 ps late
    repeat (500) @(posedge h.ref_clk);
    clear_counts();
    raise_drift_to(7'd96);
    @(negedge h.ref_clk);
    h.result.check("a handover step in lock on a word in range", handover_steps == 1 && h.lock && !h.dut.saturated);
    repeat (8) @(posedge h.ref_clk);
    saturated_words = 0;
    h.kick(0.13);
    wait (h.kick_pending == 0.0);
    h.kick(-0.13);
    repeat (300) @(posedge h.ref_clk);
    $display("one saturated word in a handover's gear: %0d saturated, %0d at the gear's gains", saturated_words,
             geared_saturated);
    h.result.check("the kick saturates one word", saturated_words == 1);
    h.result.check("the word is taken at the tracking gains", geared_saturated == 0);
    h.result.check("and the lock stands", losses == 0 && h.lock);

    // A phase kick with the saturation rule off winds the integrator on saturated words of the wrong sign, and a
    // second kick brings the word back in range. The window's top is lowered to just under the integrator on that
    // word, so the step falls on it as it would on a wind-up that crossed the window there.
    repeat (500) @(posedge h.ref_clk);
    raise_drift_to(7'd80);
    repeat (300) @(posedge h.ref_clk);
    clear_counts();
    h.saturation_limit = 4'd0;
    start_word = h.dut.integral_word;
    h.kick(-0.05);
    wait (h.kick_pending == 0.0);
    h.kick(0.35);
    for (int i = 0; i < 400 && h.dut.integral_word < 7'd94; i++) @(negedge h.ref_clk);
    wound = int'(h.dut.integral_word) - start_word;
    h.kick(h.true_e * 0.005);
    do @(negedge h.ref_clk); while (!(h.dut.e_valid && !h.dut.saturated));
    h.window_high = h.dut.integral_word - 7'd1;
    #0.1 back_in_range = h.dut.nudge_valid && !h.dut.saturated && handover_steps == 0;
    @(negedge h.ref_clk);
    h.window_high = 7'd95;
    gear_started = h.dut.gear && h.dut.seq.handover_gear;
    saturated_words = 0;
    back_steps = handover_steps;
    worst_after = 0;
    repeat (400) begin
      @(negedge h.ref_clk);
      if (h.true_e > worst_after || -h.true_e > worst_after) worst_after = h.true_e < 0 ? -h.true_e : h.true_e;
    end
    $display("step on the first word back in range: wound %0d words, then at most %0d LSB, %0d saturated words and %0d steps",
             wound, worst_after, saturated_words, handover_steps - back_steps);
    h.result.check("the kick winds the integrator to the window's top", wound >= 10 && start_word + wound >= 94);
    h.result.check("the step falls on the first word back in range", back_in_range);
    h.result.check("and starts the handover's gear", gear_started);
    h.result.check("no saturated word after the step", saturated_words == 0);
    h.result.check("the lock stands and the integrator stays off its rails", losses == 0 && railed == 0 && h.lock);
    h.saturation_limit = 4'd4;
    h.result.check("never a saturated word at a handover gear's gains", geared_saturated == 0);

    // enable low turns the LDO off and holds the preset codes, without a loss flag
    repeat (500) @(posedge h.ref_clk);
    clear_counts();
    @(negedge h.ref_clk) h.enable = 1'b0;
    repeat (10) @(posedge h.ref_clk);
    #1;
    h.result.check("enable low: LDO off, lock low", h.ldo_en == 1'b0 && h.lock == 1'b0 && h.state == OFF);
    h.result.check("enable low: preset codes", h.tap == h.preset_tap && h.band == h.preset_band && h.fine == h.preset_fine);
    h.result.check("enable low raises no loss flag", losses == 0);
    @(negedge h.ref_clk) h.enable = 1'b1;
    h.wait_lock(60000, cycles);
    h.result.check("a cold start after enable locks", cycles >= 0 && full_searches == 1);

    // a restart request runs the cold start again
    clear_counts();
    @(negedge h.ref_clk) h.restart_request = 1'b1;
    @(negedge h.ref_clk) h.restart_request = 1'b0;
    #1 h.result.check("restart request drops lock and holds the bypass", h.lock == 1'b0 && h.bypass == 1'b1);
    h.wait_lock(60000, cycles);
    h.result.check("a restart request relocks through the cold start", cycles >= 0 && full_searches == 1 && losses == 0);

    h.result.finish("logic_seq");
  end

endmodule
