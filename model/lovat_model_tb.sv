// Cases of the loop model, chosen by +case=NAME
`timescale 1ns/1fs

module lovat_model_tb;

  import lovat_params::*;

  real  temp_c;
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  bit   clean = 1'b0;
  logic lock, div_clk, clk_dco;

  logic       track_start = 1'b0;
  logic [4:0] ndiv = 5'd16;
  logic [1:0] preset_band = 2'd1;
  logic [6:0] preset_tap = 7'd64, preset_fine = 7'd64;
  logic [2:0] kp_mant = 3'd3, kp_shift = 3'd2;
  logic [7:0] norm = 8'd64;
  logic [6:0] window_low = 7'd32, window_high = 7'd95, ratio_up = 7'd50, ratio_down = 7'd50;
  logic [7:0] bypass_cycles = 8'd64;
  logic [3:0] fd_log2m = 4'd8, fd_log2m_long = 4'd11;
  logic [7:0] fd_deadzone = 8'd2;
  logic [4:0] lock_window = 5'd4;
  logic [7:0] lock_count = 8'd8;

  lovat_model model (.*);

  // Reference: edges from an ideal time base, which a case can start, stop or shift
  real ref_period;
  real ref_next = -1.0;

  initial begin : reference
    forever begin
      wait (ref_next >= 0.0);
      if (ref_next > seconds()) #((ref_next - seconds()) * 1e9);
      else #0.001;
      if (ref_next < 0.0 || ref_next > seconds() + 1e-15) continue;
      ref_clk = 1'b1;
      ref_next += ref_period;
      #(ref_period / 2 * 1e9) ref_clk = 1'b0;
    end
  end

  function automatic int plusarg(string name, int fallback);
    int found = fallback;
    void'($value$plusargs({name, "=%d"}, found));
    return found;
  endfunction

  // From lock at the preset codes, with the reference placed so that the first
  // divided edge comes step_ps late
  task automatic phase_step();
    real   first_div;
    int    cycles = plusarg("cycles", 63);
    real   step = plusarg("step_fs", 60000) * 1e-15;
    track_start   = 1'b1;
    ndiv          = 5'(plusarg("ndiv", 16));
    preset_band   = 2'(plusarg("band", 1));
    preset_tap    = 7'(plusarg("tap", 64));
    preset_fine   = 7'(plusarg("fine", 64));
    kp_mant       = 3'(plusarg("kp_mant", 3));
    kp_shift      = 3'(plusarg("kp_shift", 2));
    norm          = 8'(plusarg("norm", 64));
    window_low    = 7'd0;
    window_high   = 7'd127;
    bypass_cycles = 8'd0;
    clean         = 1'b1;
    #20;
    @(posedge div_clk);
    first_div = seconds();
    ref_next = first_div + ref_period - step;
    #((ref_period / 2 - step) * 1e9) rst_n = 1'b1;
    repeat (cycles) @(posedge ref_clk);
    #(ref_period * 1e9);
  endtask

  // Register values of the logic bench, each from +NAME=value
  task automatic configure();
    track_start   = 1'(plusarg("track_start", 0));
    ndiv          = 5'(plusarg("ndiv", 16));
    preset_band   = 2'(plusarg("band", 1));
    preset_tap    = 7'(plusarg("tap", 100));
    preset_fine   = 7'(plusarg("fine", 64));
    kp_mant       = 3'(plusarg("kp_mant", 3));
    kp_shift      = 3'(plusarg("kp_shift", 2));
    norm          = 8'(plusarg("norm", 64));
    window_low    = 7'(plusarg("window_low", 32));
    window_high   = 7'(plusarg("window_high", 95));
    ratio_up      = 7'(plusarg("ratio_up", 37));
    ratio_down    = 7'(plusarg("ratio_down", 37));
    bypass_cycles = 8'(plusarg("bypass_cycles", 64));
    fd_log2m      = 4'(plusarg("fd_log2m", 8));
    fd_log2m_long = 4'(plusarg("fd_log2m_long", 11));
    fd_deadzone   = 8'(plusarg("fd_deadzone", 2));
    lock_window   = 5'(plusarg("lock_window", 4));
    lock_count    = 8'(plusarg("lock_count", 32));
  endtask

  // Figures of a run, printed as name = value
  real released = -1.0;
  real first_lock = -1.0;
  int  lock_falls = 0;

  always @(posedge lock) if (first_lock < 0.0) first_lock = seconds();
  always @(negedge lock) if (first_lock >= 0.0) lock_falls++;

  function automatic real worst_error(int cycles);
    real worst = 0.0;
    int  last = model.errors.size();
    for (int k = last - cycles; k < last; k++)
      if (k >= 0 && !(absolute(model.errors[k]) <= worst)) worst = absolute(model.errors[k]);
    return worst;
  endfunction

  task automatic settle_after_lock(real limit_us, int cycles);
    real limit = limit_us * 1e-6;
    while (first_lock < 0.0 && seconds() - released < limit) @(posedge ref_clk);
    if (first_lock < 0.0) begin
      $display("locked = 0");
      return;
    end
    $display("locked = 1");
    $display("lock_us = %0.3f", (first_lock - released) * 1e6);
    repeat (cycles) @(posedge ref_clk);
    #(ref_period * 0.6e9);
    $display("error_ps = %0.2f", worst_error(cycles / 2) * 1e12);
    $display("lock_falls = %0d", lock_falls);
    $display("dco_mhz = %0.3f", model.frequency / 1e6);
  endtask

  task automatic start_reference(real at);
    ref_next = at;
    #((at - seconds() - ref_period / 2) * 1e9) rst_n = 1'b1;
    released = seconds();
  endtask

  // Cold start with the reference's first edge placed k/16 of a period along
  task automatic cold_start();
    configure();
    clean = 1'b1;
    start_reference(100e-9 + plusarg("phase", 0) / 16.0 * ref_period);
    settle_after_lock(plusarg("limit_us", 400), 400);
  endtask

  task automatic cold_lock();
    real limit = plusarg("limit_us", 400) * 1e-6;
    configure();
    start_reference(100e-9 + plusarg("phase", 0) / 16.0 * ref_period);
    while (first_lock < 0.0 && seconds() - released < limit) @(posedge ref_clk);
  endtask

  // The restart's first counted edge is moved to landing_fs from the reference edge
  // by a phase kick of the DCO right after the divider loads.
  task automatic restart_landing();
    real target = plusarg("landing_fs", 0) * 1e-15;
    real natural;
    configure();
    clean = 1'b1;
    start_reference(100e-9);
    wait (model.restart === 1'b1);
    @(model.divider.loaded_at);
    natural = model.divider.loaded_at + (ndiv - 1) / model.frequency + model.divider.delay
              - (model.divider.armed_at + ref_period);
    model.dco.kick = target - natural;
    @(posedge div_clk);
    #(ref_period * 0.6e9);
    $display("landing_ps = %0.2f", model.errors[model.errors.size() - 1] * 1e12);
    settle_after_lock(plusarg("limit_us", 400), 400);
    if (first_lock >= 0.0) $display("restart_to_lock_us = %0.3f", (first_lock - model.divider.armed_at) * 1e6);
  endtask

  // After lock the DCO's phase jumps by half a reference period
  task automatic forced_slip();
    real limit = plusarg("relock_limit_us", 100) * 1e-6;
    logic [1:0] band_before;
    logic [6:0] tap_before;
    cold_lock();
    repeat (200) @(posedge ref_clk);
    band_before = model.band;
    tap_before = model.tap;
    first_lock = -1.0;
    lock_falls = 0;
    model.dco.kick = ref_period / 2;
    released = seconds();
    fork
      begin
        @(negedge lock);
        $display("lock_drop_cycles = %0d", int'((seconds() - released) / ref_period));
      end
      repeat (1000) @(posedge ref_clk);
    join_any
    disable fork;
    while (lock !== 1'b1 && seconds() - released < limit) @(posedge ref_clk);
    if (lock === 1'b1) begin
      $display("relock_us = %0.3f", (seconds() - released) * 1e6);
      $display("band_moved = %0d", model.band != band_before);
      $display("tap_moved = %0d", model.tap > tap_before ? model.tap - tap_before : tap_before - model.tap);
      repeat (400) @(posedge ref_clk);
      #(ref_period * 0.6e9);
      $display("error_ps = %0.2f", worst_error(200) * 1e12);
    end
  endtask

  // N from 16 to 15 in lock
  task automatic ndiv_change();
    cold_lock();
    repeat (200) @(posedge ref_clk);
    ndiv = 5'd15;
    released = seconds();
    fork
      begin
        @(negedge lock);
        $display("lock_drop_cycles = %0d", int'((seconds() - released) / ref_period));
      end
      repeat (1000) @(posedge ref_clk);
    join_any
    disable fork;
    first_lock = -1.0;
    if (lock !== 1'b1) settle_after_lock(plusarg("relock_limit_us", 400), 400);
    else $display("dco_mhz = %0.3f", model.frequency / 1e6);
  endtask

  // Stops the reference for gap_us with a 30 ps runt every 500 ns, then starts it again
  // at an offset of a third of a period
  task automatic reference_gap(real gap_us);
    real resume_at = seconds() + gap_us * 1e-6;
    ref_next = -1.0;
    #(ref_period * 1e9);
    while (seconds() + 500e-9 < resume_at) begin
      #500;
      ref_clk = 1'b1;
      #0.03 ref_clk = 1'b0;
    end
    ref_next = resume_at + ref_period / 3;
  endtask

  bit lock_fell = 1'b0;

  task automatic relock_after(real from, real limit_us);
    real limit = limit_us * 1e-6;
    while (lock !== 1'b1 && seconds() - from < limit) @(posedge ref_clk);
    $display("lock_fell = %0d", lock_fell);
    if (lock !== 1'b1) return;
    $display("relock_us = %0.3f", (seconds() - from) * 1e6);
    repeat (400) @(posedge ref_clk);
    #(ref_period * 0.6e9);
    $display("error_ps = %0.2f", worst_error(200) * 1e12);
  endtask

  // No reference from power-up for 20 us, runts only, then a clean one
  task automatic reference_missing();
    configure();
    #100 rst_n = 1'b1;
    released = seconds();
    reference_gap(20);
    @(posedge ref_clk);
    relock_after(seconds(), plusarg("limit_us", 400));
  endtask

  // The reference stops for 5 us in lock
  task automatic reference_outage();
    cold_lock();
    repeat (200) @(posedge ref_clk);
    fork
      begin
        @(negedge lock);
        lock_fell = 1'b1;
      end
    join_none
    reference_gap(5);
    @(posedge ref_clk);
    relock_after(seconds(), plusarg("relock_limit_us", 400));
  endtask

  // From lock at the start temperature, temp_c ramps to end_c over ramp_us
  task automatic temperature_ramp();
    real start_c = plusarg("start_c", -40);
    real end_c = plusarg("end_c", 125);
    real ramp = plusarg("ramp_us", 200) * 1e-6;
    real began, worst_step, worst = 0.0;
    real f_before;
    int  steps = 0, first_error, handovers = 0;
    logic [6:0] tap_before;
    temp_c = start_c;
    cold_lock();
    clean = 1'b1;
    repeat (400) @(posedge ref_clk);
    began = seconds();
    first_error = model.errors.size();
    worst_step = 0.0;
    while (seconds() - began < ramp) begin
      tap_before = model.tap;
      f_before = model.frequency;
      repeat (4) @(posedge ref_clk);
      temp_c = start_c + (end_c - start_c) * (seconds() - began) / ramp;
      if (model.tap != tap_before) begin
        handovers++;
        repeat (4) @(posedge ref_clk);
        if (absolute(model.frequency / f_before - 1.0) > worst_step) worst_step = absolute(model.frequency / f_before - 1.0);
      end
    end
    repeat (100) @(posedge ref_clk);
    for (int k = first_error; k < model.errors.size(); k++)
      if (!(absolute(model.errors[k]) <= worst)) worst = absolute(model.errors[k]);
    $display("handovers = %0d", handovers);
    $display("phase_err_ps = %0.2f", worst * 1e12);
    $display("handover_step_pct = %0.4f", worst_step * 100);
    $display("lock_falls = %0d", lock_falls);
  endtask

  // runs are bounded by simulated time
  initial begin
    automatic int stop_us = plusarg("stop_us", 2);
    #(stop_us * 1000.0);
    fail($sformatf("case %s did not finish within %0d us", name, stop_us));
  end

  string name, path;

  initial begin
    temp_c = plusarg("start_c", 25);
    ref_period = 1.0 / value("f_ref", temp_c);
    if (!$value$plusargs("case=%s", name)) fail("no case given (+case=NAME)");
    case (name)
      "phase_step": phase_step();
      "cold_start": cold_start();
      "restart_landing": restart_landing();
      "forced_slip": forced_slip();
      "ndiv_change": ndiv_change();
      "reference_missing": reference_missing();
      "reference_outage": reference_outage();
      "temperature_ramp": temperature_ramp();
      default: fail($sformatf("no case %s", name));
    endcase
    if ($value$plusargs("errors=%s", path)) model.write_errors(path);
    $display("slips = %0d", model.slips);
    $display("assertions = %0d", violations);
    $display("unpaired = %0d", model.unpaired);
    $display("lovat_model_complete");
    $finish;
  end

endmodule
