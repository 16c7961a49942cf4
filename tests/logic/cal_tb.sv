// Loop-gain normalisation and ratio calibration, and two ratio calibrations that must fail without a hang
`timescale 1ns/1fs

module cal_tb;

  localparam real GAIN_TARGET = 28.0 / 256.0;
  localparam real FINE_GAIN = 0.00008;

  loop_harness h ();

  // loop gain a reference cycle: Kp in fine LSBs a TDC LSB times the TDC LSBs a cycle that one fine LSB makes
  function automatic real loop_gain();
    return h.kp_mant * (2.0 ** h.kp_shift) / 16.0 * h.norm_used / 64.0 * h.fine_gain * h.ref_period / h.TDC_STEP;
  endfunction

  // relative frequency step of one tap, in fine LSBs
  function automatic real tap_ratio();
    return (h.dco_hz(h.band, h.tap + 1, 7'd64) / h.dco_hz(h.band, h.tap, 7'd64) - 1.0) / h.fine_gain;
  endfunction

  bit  wander = 1'b0;
  real wander_drift = 0.0;
  int  wander_step = 0;

  // a triangle of 3 fine LSBs and 600 cycles keeps every integrator average moving
  always @(posedge h.ref_clk) begin
    if (wander) begin
      wander_step = (wander_step + 1) % 600;
      wander_drift = 3.0 * FINE_GAIN * (wander_step < 300 ? wander_step : 600 - wander_step) / 300.0;
      h.drift = wander_drift;
    end
  end

  int  cycles, cal_cycles;
  real gain;
  logic [6:0] up_before, down_before;

  task automatic timed_calibration();
    wait (h.state == 4'd6);
    cal_cycles = 0;
    while (h.state == 4'd6) begin
      @(posedge h.ref_clk);
      cal_cycles++;
    end
  endtask

  // A calibration whose gain step reads a norm out of range. The loop closes on
  // a register norm near the bound but not on it, and normalisation is enabled
  // once the calibration has started.
  task automatic out_of_range(input string name, input real fine_scale, input logic [2:0] mantissa,
                              input logic [7:0] closing_norm, input logic [7:0] bound);
    h.norm_enable = 1'b0;
    h.norm = closing_norm;
    h.fine_gain = fine_scale * FINE_GAIN;
    h.kp_mant = mantissa;
    h.pulse_ndiv(5'd16);
    wait (h.state == 4'd6);
    h.norm_enable = 1'b1;
    timed_calibration();
    h.wait_lock(60000, cycles);
    gain = loop_gain();
    $display("%s: norm %0d, loop gain %0.4f against %0.4f, failed %0d", name, h.norm_used, gain, GAIN_TARGET,
             h.cal_failed);
    h.result.check($sformatf("%s: the nearer bound of the norm's range, and the step failed", name),
                   h.norm_used == bound && h.cal_failed == 1'b1);
    h.result.check($sformatf("%s: the loop locks after the failure", name), cycles >= 0);
  endtask

  initial begin
    // a DCO with 30% more fine gain than the design
    h.norm_enable = 1'b1;
    h.fine_gain = 1.3 * FINE_GAIN;
    h.power_up();
    h.wait_lock(60000, cycles);
    gain = loop_gain();
    $display("fine gain x1.3: norm %0d, loop gain %0.4f against %0.4f, ratio %0d/%0d against %0.1f", h.norm_used, gain,
             GAIN_TARGET, h.ratio_up_tracked, h.ratio_down_tracked, tap_ratio());
    h.result.check("locks after calibration", cycles >= 0 && h.cal_failed == 1'b0);
    h.result.check("normalised loop gain within 10%", gain > 0.9 * GAIN_TARGET && gain < 1.1 * GAIN_TARGET);
    h.result.check("ratio up within 10%", h.ratio_up_tracked > 0.9 * tap_ratio() && h.ratio_up_tracked < 1.1 * tap_ratio());

    // a Kp register 30% low
    h.fine_gain = FINE_GAIN;
    h.kp_mant = 3'd5;
    @(negedge h.ref_clk) h.restart_request = 1'b1;
    @(negedge h.ref_clk) h.restart_request = 1'b0;
    h.wait_lock(60000, cycles);
    gain = loop_gain();
    $display("Kp mantissa 5: norm %0d, loop gain %0.4f against %0.4f", h.norm_used, gain, GAIN_TARGET);
    h.result.check("locks after calibration", cycles >= 0 && h.cal_failed == 1'b0);
    h.result.check("normalised loop gain within 10%", gain > 0.9 * GAIN_TARGET && gain < 1.1 * GAIN_TARGET);

    // without normalisation the register's norm stands
    h.norm_enable = 1'b0;
    h.kp_mant = 3'd7;
    repeat (10) @(posedge h.ref_clk);
    h.result.check("register norm without normalisation", h.norm_used == h.norm);

    // A fine gain 3.5 times the design needs a norm of 17, below NORM_MIN, and a
    // Kp of 2^2 / 16 with the design's gain one of 437, above NORM_MAX. Each step
    // sets the nearer bound and fails.
    out_of_range("fine gain x3.5", 3.5, 3'd7, 8'd28, 8'd24);
    out_of_range("Kp 2^2/16", 1.0, 3'd1, 8'd160, 8'd192);
    h.fine_gain = FINE_GAIN;
    h.kp_mant = 3'd7;
    h.norm = 8'd64;
    h.norm_enable = 1'b0;

    // an integrator that never settles: the ratio step times out, the ratios stay and the loop relocks
    up_before = h.ratio_up_tracked;
    down_before = h.ratio_down_tracked;
    wander = 1'b1;
    h.pulse_ndiv(5'd16);
    timed_calibration();
    h.wait_lock(20000, cycles);
    $display("wandering DCO: calibration ended after %0d cycles, failed %0d, lock after %0d more", cal_cycles,
             h.cal_failed, cycles);
    h.result.check("calibration that cannot converge fails", h.cal_failed == 1'b1);
    h.result.check("ratio time-out of 8192 cycles", cal_cycles >= 8192 && cal_cycles < 8300);
    h.result.check("ratios kept after the failure", h.ratio_up_tracked == up_before && h.ratio_down_tracked == down_before);
    h.result.check("the loop locks after the failure", cycles >= 0);
    wander = 1'b0;
    h.drift = 0.0;

    // a tap that does nothing: the ratio is out of range
    repeat (1000) @(posedge h.ref_clk);
    h.pulse_ndiv(5'd16);
    wait (h.state == 4'd6);
    h.tap_gain = 0.0;
    timed_calibration();
    h.tap_gain = 0.004;
    h.wait_lock(20000, cycles);
    $display("dead tap: calibration ended after %0d cycles, failed %0d", cal_cycles, h.cal_failed);
    h.result.check("a ratio out of range fails", h.cal_failed == 1'b1);
    h.result.check("ratios kept after the failure", h.ratio_up_tracked == up_before && h.ratio_down_tracked == down_before);
    h.result.check("the loop locks after the failure", cycles >= 0);

    h.result.finish("logic_cal");
  end

endmodule
