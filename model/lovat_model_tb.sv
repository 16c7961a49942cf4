// Cases of the loop model, chosen by +case=NAME
`timescale 1ns/1fs

module lovat_model_tb;

  import lovat_params::*;

  localparam logic [7:0] CTRL = 8'h00, NDIV = 8'h04, PRESET = 8'h08, LOOP = 8'h0C, FD = 8'h10, HANDOVER = 8'h14,
                         LOCK = 8'h18, STATUS = 8'h1C;

  real         temp_c;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  bit          clean = 1'b0;
  logic        lock, div_clk, clk_dco;

  lovat_model model (.*);

  always #5 pclk = !pclk;

  // Both resets fall at 1 ns: a two-state simulator sees no edge in a reset that starts low.
  initial begin
    #1;
    presetn = 1'b0;
    rst_n   = 1'b0;
  end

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

  // APB
  bit bus_busy = 1'b0;

  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data, output logic [31:0] read,
                     output logic error);
    while (bus_busy) @(posedge pclk);
    bus_busy = 1'b1;
    @(negedge pclk);
    psel   = 1'b1;
    pwrite = write;
    paddr  = address;
    pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    // pready as the slave holds it up to the edge that ends the access
    while (!pready) @(negedge pclk);
    @(posedge pclk);
    read  = prdata;
    error = pslverr;
    @(negedge pclk);
    psel     = 1'b0;
    penable  = 1'b0;
    pwrite   = 1'b0;
    bus_busy = 1'b0;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    logic        error;
    apb(1'b1, address, data, ignored, error);
    if (error) fail($sformatf("the write of %h to %h was refused", data, address));
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] data);
    logic error;
    apb(1'b0, address, '0, data, error);
  endtask

  // Sticky STATUS flags, polled every 200 ns
  bit ref_lost_seen = 1'b0, cal_failed_seen = 1'b0;

  initial begin : status_poll
    logic [31:0] status;
    wait (presetn === 1'b1);
    forever begin
      #200;
      read_register(STATUS, status);
      ref_lost_seen   |= status[2];
      cal_failed_seen |= status[3];
    end
  end

  // Calibrations that have ended, counted where the loop leaves CAL. The block
  // waits on the state itself, because one on an edge of the bench's own ref_clk
  // never ran in this simulator.
  localparam logic [3:0] CAL_STATE = 4'd6;

  int         calibrations = 0;
  logic [3:0] state_seen = 4'd0;

  always @(model.logic_top.state) begin
    if (state_seen == CAL_STATE && model.logic_top.state != CAL_STATE) calibrations++;
    state_seen = model.logic_top.state;
  end

  // Register values from +NAME=value, written while the loop is held in reset
  task automatic configure();
    write_register(CTRL, {29'd0, 1'b0, 1'(plusarg("track_start", 0)), 1'b1});
    write_register(NDIV, 32'(plusarg("ndiv", 16)));
    write_register(PRESET, {8'(plusarg("bypass_cycles", 64)), 1'b0, 7'(plusarg("fine", 64)), 1'b0,
                            7'(plusarg("tap", 70)), 6'd0, 2'(plusarg("band", 1))});
    write_register(LOOP, {8'(plusarg("gear_cycles", 64)), 8'(plusarg("norm", 64)), 1'b0, 3'(plusarg("gear_ki", 3)),
                          2'(plusarg("gear_kp", 1)), 1'b0, 1'(plusarg("norm_enable", 1)), 1'b0,
                          3'(plusarg("kp_shift", 2)), 1'b0, 3'(plusarg("kp_mant", 3))});
    write_register(FD, {8'(plusarg("fd_sleep", 64)), 8'(plusarg("fd_outer", 8)), 8'(plusarg("fd_deadzone", 2)),
                        4'(plusarg("fd_log2m_long", 11)), 4'(plusarg("fd_log2m", 8))});
    write_register(HANDOVER, {1'b0, 7'(plusarg("ratio_down", 34)), 1'b0, 7'(plusarg("ratio_up", 34)), 1'b0,
                              7'(plusarg("window_high", 95)), 1'b0, 7'(plusarg("window_low", 32))});
    write_register(LOCK, {8'd0, 4'(plusarg("saturation_limit", 4)), 1'b0, 3'(plusarg("slip_limit", 2)),
                          8'(plusarg("lock_count", 32)), 3'd0, 5'(plusarg("lock_window", 3))});
  endtask

  task automatic power_up();
    #20 presetn = 1'b1;
    configure();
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
    $display("cal_failed_seen = %0d", cal_failed_seen);
  endtask

  // Reference cycles until the phase error has stayed within window for 32 cycles
  task automatic settle_cycles(real window, int limit, output int cycles);
    int held = 0;
    cycles = 0;
    while (held < 32 && cycles < limit) begin
      @(posedge ref_clk);
      #(ref_period * 0.6e9);
      cycles++;
      held = absolute(model.errors[model.errors.size() - 1]) <= window ? held + 1 : 0;
    end
    cycles -= held;
  endtask

  task automatic start_reference(real at);
    ref_next = at;
    #((at - seconds() - ref_period / 2) * 1e9) rst_n = 1'b1;
    released = seconds();
  endtask

  // Track start at the preset codes; once locked, calibrated and settled the
  // reference moves step_fs early, and the record starts at that edge.
  task automatic phase_step();
    int  cycles = plusarg("cycles", 63);
    real step = plusarg("step_fs", 60000) * 1e-15;
    clean = 1'b1;
    model.record_from = 1.0;
    power_up();
    #20;
    @(posedge div_clk);
    start_reference(seconds() + ref_period);
    settle_after_lock(plusarg("limit_us", 20), 400);
    @(posedge ref_clk);
    clean = 1'b0;
    ref_next -= step;
    model.record_from = ref_next - ref_period / 4;
    repeat (cycles) @(posedge ref_clk);
    #(ref_period * 1e9);
  endtask

  // Cold start with the reference's first edge placed k/16 of a period along
  task automatic cold_start();
    clean = 1'b1;
    power_up();
    start_reference(1e-6 + plusarg("phase", 0) / 16.0 * ref_period);
    settle_after_lock(plusarg("limit_us", 400), 400);
  endtask

  // Track start with the reference's first edge k/16 of a period along. The first
  // divided edge after the restart can be moved to landing_fs, and the record runs
  // from that edge to record_ns after the reference edge that took the restart.
  // With flag_limit_us the run then waits that long for the lock flag, which
  // follows the calibration.
  task automatic track_start();
    logic [31:0] loop_read;
    int  landing_fs;
    bit  moved = $value$plusargs("landing_fs=%d", landing_fs);
    real restart_at, natural;
    clean = 1'b1;
    model.record_from = 1.0;
    power_up();
    start_reference(1e-6 + plusarg("phase", 0) / 16.0 * ref_period);
    wait (model.restart === 1'b1);
    @(model.divider.loaded_at);
    restart_at = model.divider.armed_at;
    natural = model.divider.loaded_at + (12 + model.s - 1) / model.frequency + model.divider.delay
              - (restart_at + ref_period);
    if (moved) model.dco.kick = landing_fs * 1e-15 - natural;
    model.record_from = restart_at + 0.75 * ref_period;
    $display("restart_ns = %0.4f", restart_at * 1e9);
    // A divided edge that the old count had scheduled can still come within the
    // divider's delay after the load, so the landing is the first edge after it.
    #(model.divider.delay * 1e9);
    @(posedge div_clk);
    #(ref_period * 0.6e9);
    if (model.errors.size() == 0) fail("no phase error was recorded at the restart's landing");
    $display("landing_ps = %0.2f", model.errors[0] * 1e12);
    while (seconds() < restart_at + plusarg("record_ns", 1000) * 1e-9) @(posedge ref_clk);
    model.record_from = 1.0;
    while (first_lock < 0.0 && seconds() < restart_at + plusarg("flag_limit_us", 0) * 1e-6) @(posedge ref_clk);
    $display("locked = %0d", first_lock >= 0.0);
    if (first_lock >= 0.0) $display("lock_flag_us = %0.3f", (first_lock - restart_at) * 1e6);
    $display("lock_falls = %0d", lock_falls);
    $display("cal_failed_seen = %0d", cal_failed_seen);
    $display("dco_mhz = %0.3f", model.frequency / 1e6);
    read_register(LOOP, loop_read);
    $display("norm_used = %0d", loop_read[23:16]);
  endtask

  // Track start, calibration and lock at start_c; the temperature then runs to
  // end_c over leg_us and back, and the blocks drift between their files.
  task automatic track_drift();
    real        start_c = plusarg("start_c", 25);
    real        end_c = plusarg("end_c", 26);
    real        leg = plusarg("leg_us", 50) * 1e-6;
    real        limit = plusarg("limit_us", 400) * 1e-6;
    real        began, share, worst = 0.0;
    int         first_error, down = 0, up = 0, unpaired = 0;
    logic [6:0] tap_last;
    logic [31:0] ratios;
    temp_c = start_c;
    clean = 1'b1;
    power_up();
    start_reference(1e-6);
    while (first_lock < 0.0 && seconds() - released < limit) @(posedge ref_clk);
    $display("locked = %0d", first_lock >= 0.0);
    if (first_lock < 0.0) return;
    first_error = model.errors.size();
    $display("calibrated = %0d", calibrations > 0);
    read_register(HANDOVER, ratios);
    $display("ratio_up_calibrated = %0d", ratios[22:16]);
    $display("ratio_down_calibrated = %0d", ratios[30:24]);
    tap_last = model.tap;
    began = seconds();
    while (seconds() - began < 2 * leg) begin
      @(posedge ref_clk);
      share = (seconds() - began) / leg;
      temp_c = share < 1.0 ? start_c + (end_c - start_c) * share : end_c - (end_c - start_c) * (share - 1.0);
      if (model.tap < tap_last) down++;
      if (model.tap > tap_last) up++;
      tap_last = model.tap;
    end
    temp_c = start_c;
    repeat (2000) @(posedge ref_clk);
    for (int k = first_error; k < model.errors.size(); k++) begin
      if (model.errors[k] != model.errors[k]) unpaired++;
      else if (absolute(model.errors[k]) > worst) worst = absolute(model.errors[k]);
    end
    read_register(HANDOVER, ratios);
    $display("unpaired_in_lock = %0d", unpaired);
    $display("handovers_down = %0d", down);
    $display("handovers_up = %0d", up);
    $display("phase_err_ps = %0.2f", worst * 1e12);
    $display("ratio_up_tracked = %0d", ratios[22:16]);
    $display("ratio_down_tracked = %0d", ratios[30:24]);
    $display("lock_falls = %0d", lock_falls);
    $display("cal_failed_seen = %0d", cal_failed_seen);
  endtask

  task automatic cold_lock();
    real limit = plusarg("limit_us", 400) * 1e-6;
    power_up();
    start_reference(1e-6);
    while (first_lock < 0.0 && seconds() - released < limit) @(posedge ref_clk);
  endtask

  // The restart's first counted edge is moved to landing_fs from the reference edge
  // by a phase kick of the DCO right after the divider loads.
  task automatic restart_landing();
    real target = plusarg("landing_fs", 0) * 1e-15;
    real natural;
    int  cycles;
    clean = 1'b1;
    power_up();
    start_reference(1e-6);
    wait (model.restart === 1'b1);
    @(model.divider.loaded_at);
    natural = model.divider.loaded_at + (12 + model.s - 1) / model.frequency + model.divider.delay
              - (model.divider.armed_at + ref_period);
    model.dco.kick = target - natural;
    @(posedge div_clk);
    #(ref_period * 0.6e9);
    $display("landing_ps = %0.2f", model.errors[model.errors.size() - 1] * 1e12);
    settle_cycles(plusarg("settle_window_fs", 20000) * 1e-15, 1000, cycles);
    $display("settle_cycles = %0d", cycles);
    settle_after_lock(plusarg("limit_us", 400), 400);
  endtask

  // lock must drop within a set number of cycles of a disturbance
  task automatic watch_drop(real from);
    fork
      begin
        @(negedge lock);
        $display("lock_drop_cycles = %0d", int'((seconds() - from) / ref_period));
      end
      repeat (1000) @(posedge ref_clk);
    join_any
    disable fork;
  endtask

  // After lock the DCO's phase jumps by half a reference period
  task automatic forced_slip();
    real        limit = plusarg("relock_limit_us", 100) * 1e-6;
    int         cycles;
    logic [1:0] band_before;
    logic [6:0] tap_before;
    cold_lock();
    repeat (200) @(posedge ref_clk);
    band_before = model.band;
    tap_before = model.tap;
    model.dco.kick = ref_period / 2;
    released = seconds();
    fork
      watch_drop(released);
      begin
        settle_cycles(plusarg("settle_window_fs", 20000) * 1e-15, 2000, cycles);
        $display("settle_cycles = %0d", cycles);
      end
    join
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
    int earlier;
    cold_lock();
    $display("calibrated = %0d", calibrations > 0);
    repeat (200) @(posedge ref_clk);
    earlier = calibrations;
    write_register(NDIV, 32'd15);
    released = seconds();
    watch_drop(released);
    first_lock = -1.0;
    if (lock !== 1'b1) settle_after_lock(plusarg("relock_limit_us", 400), 400);
    else $display("dco_mhz = %0.3f", model.frequency / 1e6);
    $display("calibrations_after = %0d", calibrations - earlier);
  endtask

  // Refused writes in lock: each must raise pslverr and leave every register and the loop as they were
  task automatic register_writes();
    logic [7:0]  addresses[5] = '{NDIV, NDIV, LOOP, HANDOVER, 8'h20};
    logic [31:0] values[5] = '{32'd17, 32'd11, 32'h00400020, 32'h32322060, 32'h1};
    logic [31:0] earlier[5], later[5], ignored, status;
    logic        error;
    int          refused = 0, changed = 0;
    clean = 1'b1;
    cold_lock();
    repeat (200) @(posedge ref_clk);
    foreach (earlier[k]) read_register(NDIV + 8'(4 * k), earlier[k]);
    foreach (addresses[k]) begin
      apb(1'b1, addresses[k], values[k], ignored, error);
      refused += error;
    end
    repeat (100) @(posedge ref_clk);
    foreach (later[k]) begin
      read_register(NDIV + 8'(4 * k), later[k]);
      changed += later[k] != earlier[k];
    end
    read_register(STATUS, status);
    $display("refused = %0d", refused);
    $display("write_refused_flag = %0d", status[4]);
    $display("changed = %0d", changed);
    $display("lock_falls = %0d", lock_falls);
    $display("dco_mhz = %0.3f", model.frequency / 1e6);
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
    $display("ref_lost_seen = %0d", ref_lost_seen);
    if (lock !== 1'b1) return;
    $display("relock_us = %0.3f", (seconds() - from) * 1e6);
    repeat (400) @(posedge ref_clk);
    #(ref_period * 0.6e9);
    $display("error_ps = %0.2f", worst_error(200) * 1e12);
  endtask

  // No reference from power-up for 20 us, runts only, then a clean one
  task automatic reference_missing();
    power_up();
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

  // From lock at the start temperature, temp_c ramps to end_c over ramp_us. A handover's
  // frequency step is taken from the edge before the tap moved to three cycles after,
  // when vreg has settled and before the loop has answered the step's own phase error.
  task automatic temperature_ramp();
    real start_c = plusarg("start_c", -40);
    real end_c = plusarg("end_c", 125);
    real ramp = plusarg("ramp_us", 200) * 1e-6;
    real began, step, worst_step = 0.0, worst = 0.0;
    real f_last;
    int  first_error, handovers = 0;
    logic [6:0] tap_last;
    temp_c = start_c;
    cold_lock();
    clean = 1'b1;
    repeat (400) @(posedge ref_clk);
    began = seconds();
    first_error = model.errors.size();
    tap_last = model.tap;
    f_last = model.frequency;
    while (seconds() - began < ramp) begin
      @(posedge ref_clk);
      temp_c = start_c + (end_c - start_c) * (seconds() - began) / ramp;
      if (model.tap != tap_last) begin
        handovers++;
        repeat (3) @(posedge ref_clk);
        step = absolute(model.frequency / f_last - 1.0);
        if (step > worst_step) worst_step = step;
      end
      tap_last = model.tap;
      f_last = model.frequency;
    end
    repeat (100) @(posedge ref_clk);
    for (int k = first_error; k < model.errors.size(); k++)
      if (!(absolute(model.errors[k]) <= worst)) worst = absolute(model.errors[k]);
    $display("handovers = %0d", handovers);
    $display("phase_err_ps = %0.2f", worst * 1e12);
    $display("handover_step_pct = %0.4f", worst_step * 100);
    $display("lock_falls = %0d", lock_falls);
  endtask

  // Standby in lock at start_c while the temperature steps to end_c, then the
  // wake-up. The relock time runs from the end of the CTRL write that clears
  // standby to the lock pin.
  localparam logic [3:0] STANDBY_STATE = 4'd10;

  task automatic standby_step();
    real         hold = plusarg("standby_us", 20) * 1e-6;
    real         limit = plusarg("relock_limit_us", 100) * 1e-6;
    real         asked, began, woken, f_held;
    int          changes = 0, pi_cycles = 0, fd_windows = 0, full_searches = 0, linear_searches = 0;
    int          restarts = 0, calibrations_before, slips_at_lock;
    logic [1:0]  band_held, band_locked;
    logic [6:0]  tap_held, fine_held, tap_locked, fine_locked;
    logic [31:0] ratios_before, ratios_after, loop_before, loop_after, status;
    bit          restart_before = 1'b0;
    temp_c = plusarg("start_c", 25);
    cold_lock();
    if (first_lock < 0.0) begin
      $display("locked = 0");
      return;
    end
    repeat (400) @(posedge ref_clk);
    read_register(HANDOVER, ratios_before);
    read_register(LOOP, loop_before);
    write_register(STATUS, 32'h2);

    // standby
    band_locked = model.band;
    tap_locked = model.tap;
    fine_locked = model.logic_top.fine;
    write_register(CTRL, {28'd0, 1'b1, 1'b0, 1'(plusarg("track_start", 0)), 1'b1});
    asked = seconds();
    while (model.logic_top.state != STANDBY_STATE && seconds() - asked < limit) @(posedge ref_clk);
    $display("standby_entered = %0d", model.logic_top.state == STANDBY_STATE);
    @(posedge ref_clk);
    #(ref_period * 0.6e9);
    band_held = model.band;
    tap_held = model.tap;
    fine_held = model.logic_top.fine;
    f_held = model.frequency;
    $display("codes_kept_at_entry = %0d", band_held == band_locked && tap_held == tap_locked &&
             (fine_held > fine_locked ? fine_held - fine_locked : fine_locked - fine_held) <= 7'd1);
    began = seconds();
    temp_c = plusarg("end_c", 35);
    while (seconds() - began < hold) begin
      @(posedge ref_clk);
      #(ref_period * 0.1e9);
      if ({model.band, model.tap, model.logic_top.fine} != {band_held, tap_held, fine_held}) changes++;
      if (model.logic_top.core.pi_closed) pi_cycles++;
      if (model.logic_top.core.fd_start) fd_windows++;
    end
    read_register(STATUS, status);
    $display("standby_step_pct = %0.3f", (model.frequency / f_held - 1.0) * 100);
    $display("codes_changed = %0d", changes);
    $display("pi_cycles_in_standby = %0d", pi_cycles);
    $display("fd_windows_in_standby = %0d", fd_windows);
    $display("status_standby = %0d", status[11:8] == STANDBY_STATE);
    $display("status_lock = %0d", status[0]);
    $display("status_lock_lost = %0d", status[1]);
    $display("status_codes_held = %0d", {status[13:12], status[22:16], status[30:24]} == {band_held, tap_held, fine_held});
    $display("ldo_on_in_standby = %0d", model.ldo_en === 1'b1);

    // wake-up
    calibrations_before = calibrations;
    write_register(CTRL, {28'd0, 1'b0, 1'b0, 1'(plusarg("track_start", 0)), 1'b1});
    woken = seconds();
    while (lock !== 1'b1 && seconds() - woken < limit) begin
      @(posedge ref_clk);
      #(ref_period * 0.1e9);
      if (model.logic_top.core.search_start) full_searches++;
      if (model.logic_top.core.search_linear) linear_searches++;
      if (model.restart && !restart_before) restarts++;
      restart_before = model.restart;
    end
    $display("relocked = %0d", lock === 1'b1);
    $display("slips_in_standby = %0d", model.slips);
    if (lock !== 1'b1) return;
    $display("relock_us = %0.3f", (seconds() - woken) * 1e6);
    $display("wake_restarts = %0d", restarts);
    $display("wake_full_searches = %0d", full_searches);
    $display("wake_linear_searches = %0d", linear_searches);
    slips_at_lock = model.slips;
    repeat (400) @(posedge ref_clk);
    #(ref_period * 0.6e9);
    read_register(HANDOVER, ratios_after);
    read_register(LOOP, loop_after);
    $display("wake_calibrations = %0d", calibrations - calibrations_before);
    $display("ratios_kept = %0d", ratios_after[30:16] == ratios_before[30:16]);
    $display("norm_kept = %0d", loop_after[23:16] == loop_before[23:16]);
    $display("slips_after_relock = %0d", model.slips - slips_at_lock);
    $display("error_ps = %0.2f", worst_error(200) * 1e12);
    $display("dco_mhz = %0.3f", model.frequency / 1e6);
    $display("cal_failed_seen = %0d", cal_failed_seen);
  endtask

  // Track start to the first lock, or a line that says there was none
  task automatic first_lock_after(real limit_us);
    real limit = limit_us * 1e-6;
    power_up();
    start_reference(1e-6);
    while (first_lock < 0.0 && seconds() - released < limit) @(posedge ref_clk);
    $display("locked = %0d", first_lock >= 0.0);
  endtask

  // An FD write of log2m to fd_to while a window runs, in lock or, with
  // during_measure, in the drift measurement of a re-entry after a half-period
  // kick. The write must wait for the next window in either case.
  localparam logic [3:0] MEASURE_STATE = 4'd7;

  task automatic fd_window_write();
    bit          measuring = plusarg("during_measure", 0) != 0;
    int          log2m = plusarg("fd_to", 9);
    real         limit = plusarg("relock_limit_us", 100) * 1e-6;
    real         began;
    int          full_searches = 0, linear_searches = 0, restarts = 0, windows = 0, losses = 0;
    bit          restart_before = 1'b0, window_running;
    logic [31:0] status;
    first_lock_after(plusarg("limit_us", 400));
    if (first_lock < 0.0) return;
    repeat (400) @(posedge ref_clk);
    write_register(STATUS, 32'h2);

    // a window of the drift measurement, or of the duty-cycled FD in lock
    began = seconds();
    if (measuring) begin
      model.dco.kick = ref_period / 2;
      while (model.logic_top.state != MEASURE_STATE && seconds() - began < limit) @(posedge ref_clk);
    end else begin
      clean = 1'b1;
    end
    while (!(model.logic_top.core.fd_busy && model.logic_top.core.fd_owned) && seconds() - began < limit)
      @(posedge ref_clk);
    repeat (64) @(posedge ref_clk);
    write_register(FD, {8'(plusarg("fd_sleep", 64)), 8'(plusarg("fd_outer", 8)), 8'(plusarg("fd_deadzone", 2)),
                        4'(plusarg("fd_log2m_long", 11)), 4'(log2m)});
    while (model.logic_top.core.fd_log2m != 4'(log2m) && seconds() - began < limit) @(posedge ref_clk);
    #(ref_period * 0.1e9);
    window_running = model.logic_top.core.fd_busy && model.logic_top.core.fd_owned &&
                     (measuring ? model.logic_top.state == MEASURE_STATE : lock === 1'b1);
    $display("write_in_window = %0d", window_running);

    began = seconds();
    if (!measuring) begin
      repeat (plusarg("watch_cycles", 4000)) begin
        @(posedge ref_clk);
        #(ref_period * 0.1e9);
        if (model.logic_top.core.fd_done && model.logic_top.core.fd_owned) windows++;
        if (model.logic_top.core.lock_lost) losses++;
      end
      read_register(STATUS, status);
      $display("fd_windows_after = %0d", windows);
      $display("losses = %0d", losses);
      $display("status_lock_lost = %0d", status[1]);
      $display("lock_at_end = %0d", lock === 1'b1);
      $display("lock_falls = %0d", lock_falls);
      return;
    end
    while (lock !== 1'b1 && seconds() - began < limit) begin
      @(posedge ref_clk);
      #(ref_period * 0.1e9);
      if (model.logic_top.core.search_start) full_searches++;
      if (model.logic_top.core.search_linear) linear_searches++;
      if (model.restart && !restart_before) restarts++;
      restart_before = model.restart;
    end
    $display("relocked = %0d", lock === 1'b1);
    $display("reentry_full_searches = %0d", full_searches);
    $display("reentry_linear_searches = %0d", linear_searches);
    $display("reentry_restarts = %0d", restarts);
  endtask

  // Track start and lock at start_c, a drift over leg_us to end_c that moves the
  // integrator near one end of the inner window without a handover, then a
  // half-period kick. The re-entry at the PI alone calibrates from there, and the
  // ratios are read in 1/16 LSB as the calibration stores them.
  task automatic calibration_reentry();
    real        start_c = plusarg("start_c", 25);
    real        end_c = plusarg("end_c", 26);
    real        leg = plusarg("leg_us", 30) * 1e-6;
    real        limit = plusarg("relock_limit_us", 100) * 1e-6;
    real        began;
    int         earlier, full_searches = 0, linear_searches = 0, restarts = 0, tap_steps = 0;
    int         word_at_cal = -1;
    bit         restart_before = 1'b0;
    logic [6:0] tap_before;
    temp_c = start_c;
    first_lock_after(plusarg("limit_us", 400));
    if (first_lock < 0.0) return;
    $display("calibrations_at_lock = %0d", calibrations);

    tap_before = model.tap;
    began = seconds();
    while (seconds() - began < leg) begin
      @(posedge ref_clk);
      temp_c = start_c + (end_c - start_c) * (seconds() - began) / leg;
      if (model.tap != tap_before) tap_steps++;
      tap_before = model.tap;
    end
    temp_c = end_c;
    repeat (2000) @(posedge ref_clk);
    $display("drift_tap_steps = %0d", tap_steps);
    $display("word_before_kick = %0d", model.logic_top.core.integral_word);

    // the re-entry, up to the end of its calibration
    earlier = calibrations;
    tap_before = model.tap;
    model.dco.kick = ref_period / 2;
    began = seconds();
    while (calibrations == earlier && seconds() - began < limit) begin
      @(posedge ref_clk);
      #(ref_period * 0.1e9);
      if (model.logic_top.core.search_start) full_searches++;
      if (model.logic_top.core.search_linear) linear_searches++;
      if (model.restart && !restart_before) restarts++;
      restart_before = model.restart;
      if (model.logic_top.state == CAL_STATE && word_at_cal < 0) word_at_cal = model.logic_top.core.integral_word;
    end
    $display("reentry_calibrated = %0d", calibrations > earlier);
    $display("reentry_full_searches = %0d", full_searches);
    $display("reentry_linear_searches = %0d", linear_searches);
    $display("reentry_restarts = %0d", restarts);
    $display("word_at_calibration = %0d", word_at_cal);
    $display("reentry_cal_failed = %0d", model.logic_top.core.cal_failed);
    $display("tap_kept = %0d", model.tap == tap_before);
    $display("ratio_up_stored = %0.4f", model.logic_top.core.handover.up_q / 16.0);
    $display("ratio_down_stored = %0.4f", model.logic_top.core.handover.down_q / 16.0);
  endtask

  // One key at a list of temperatures, to check the reader and its interpolation
  task automatic parameters();
    real   temps[6] = '{-40.0, 0.0, 25.0, 80.0, 125.0, 150.0};
    string key = "dco_b0_a0";
    void'($value$plusargs("key=%s", key));
    foreach (temps[k]) $display("at_%0d = %.9e", k, value(key, temps[k]));
  endtask

  // runs are bounded by simulated time
  initial begin
    automatic int stop_us = plusarg("stop_us", 2);
    #(stop_us * 1000.0);
    fail($sformatf("case %s did not finish within %0d us", name, stop_us));
  end

  string name, path;

  initial begin
    temp_c = 25.0;
    ref_period = 1.0 / value("f_ref", temp_c);
    if (!$value$plusargs("case=%s", name)) fail("no case given (+case=NAME)");
    case (name)
      "parameters": parameters();
      "phase_step": phase_step();
      "cold_start": cold_start();
      "track_start": track_start();
      "track_drift": track_drift();
      "restart_landing": restart_landing();
      "forced_slip": forced_slip();
      "ndiv_change": ndiv_change();
      "register_writes": register_writes();
      "reference_missing": reference_missing();
      "reference_outage": reference_outage();
      "temperature_ramp": temperature_ramp();
      "standby_step": standby_step();
      "fd_window_write": fd_window_write();
      "calibration_reentry": calibration_reentry();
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
