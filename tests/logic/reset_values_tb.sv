// Cold start of the loop core on the register block's reset values
`timescale 1ns/1fs

module reset_values_tb;

  loop_harness h ();

  logic        pclk = 1'b0, presetn = 1'b0;
  logic [31:0] prdata;
  logic        pready, pslverr;

  always #5 pclk = !pclk;

  `include "regs_config.svh"

  lovat_regs regs (
    .pclk, .presetn, .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'h00), .pwdata(32'd0), .prdata, .pready,
    .pslverr, .ref_clk(h.ref_clk), .rst_n(h.rst_n), .configured, .enable, .track_start, .restart_request, .standby,
    .ndiv, .ndiv_load, .preset_band, .preset_tap, .preset_fine, .bypass_cycles, .kp_mant, .kp_shift, .gear_kp,
    .gear_ki, .gear_cycles, .norm_enable, .norm,
    .fd_log2m, .fd_log2m_long, .fd_deadzone, .fd_outer, .fd_sleep, .window_low, .window_high, .ratio_up, .ratio_down,
    .ratio_load, .lock_window, .lock_count, .slip_limit, .saturation_limit, .lock(h.lock), .lock_lost(h.lock_lost),
    .cal_failed(h.cal_failed), .lost_cause(h.lost_cause), .state(h.state), .band(h.band), .tap(h.tap), .fine(h.fine),
    .ratio_up_tracked(h.ratio_up_tracked), .ratio_down_tracked(h.ratio_down_tracked), .norm_used(h.norm_used),
    .ref_lost(1'b0)
  );

  // The register block's ref_clk side takes the place of the harness's register
  // contents once it is out of reset. Before that its outputs are unknown, and
  // unknown codes would give the harness's divider a zero period.
  always @* if (!$isunknown({enable, track_start, ndiv, preset_band, preset_tap, preset_fine, kp_mant, kp_shift})) begin
    h.enable           = enable;
    h.track_start      = track_start;
    h.restart_request  = restart_request;
    h.standby          = standby;
    h.ndiv             = ndiv;
    h.ndiv_load        = ndiv_load;
    h.preset_band      = preset_band;
    h.preset_tap       = preset_tap;
    h.preset_fine      = preset_fine;
    h.bypass_cycles    = bypass_cycles;
    h.kp_mant          = kp_mant;
    h.kp_shift         = kp_shift;
    h.gear_kp          = gear_kp;
    h.gear_ki          = gear_ki;
    h.gear_cycles      = gear_cycles;
    h.norm_enable      = norm_enable;
    h.norm             = norm;
    h.fd_log2m         = fd_log2m;
    h.fd_log2m_long    = fd_log2m_long;
    h.fd_deadzone      = fd_deadzone;
    h.fd_outer         = fd_outer;
    h.fd_sleep         = fd_sleep;
    h.window_low       = window_low;
    h.window_high      = window_high;
    h.ratio_up         = ratio_up;
    h.ratio_down       = ratio_down;
    h.ratio_load       = ratio_load;
    h.lock_window      = lock_window;
    h.lock_count       = lock_count;
    h.slip_limit       = slip_limit;
    h.saturation_limit = saturation_limit;
  end

  int onehot_bad = 0;
  always @(posedge h.ref_clk) if ($countones(h.sel) != 1) onehot_bad++;

  int cycles;

  initial begin
    // the ring's steps at tt: 0.035% of f a fine LSB and 23 fine LSBs a tap
    h.fine_gain = 0.00035;
    h.tap_gain = 0.008;
    #3 presetn = 1'b1;
    h.power_up();
    h.wait_lock(60000, cycles);
    $display("cold start on the reset values: lock after %0d cycles at band %0d, tap %0d, fine %0d, %0.0f ppm",
             cycles, h.band, h.tap, h.fine, h.error_ppm());
    $display("calibration: norm %0d, ratios %0d up and %0d down, cal_failed %0d", h.norm_used, h.ratio_up_tracked,
             h.ratio_down_tracked, h.cal_failed);
    h.result.check("cold start locks on the reset values", cycles >= 0);
    h.result.check("within 0.1% at lock", h.error_ppm() < 1000.0 && h.error_ppm() > -1000.0);
    h.result.check("N = 16", h.s === 3'd4);
    h.result.check("calibration passed", h.cal_failed === 1'b0);

    repeat (2000) @(posedge h.ref_clk);
    h.result.check("lock held for 2,000 cycles", h.lock === 1'b1);
    h.result.check("one-hot tap on every cycle", onehot_bad == 0);
    h.result.finish("logic_reset_values");
  end

endmodule
