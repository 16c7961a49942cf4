// Handover steps with ratios wider than the inner window: loaded, tracked and calibrated
`timescale 1ns/1fs

module ratio_limit_tb;

  localparam int RAMP_CYCLES = 40000;
  localparam real RAMP = 0.03;

  loop_harness h ();

  // every handover step, the integrator word on the cycle after it, and reversals
  int   steps = 0;
  int   outside = 0;
  int   reversals = 0;
  int   above_limit = 0;
  int   last_direction = 0;
  int   since_step = 0;
  int   closest = 1000000;
  bit   landing = 1'b0;
  int   limit;

  // the handover's own limit, from the rails
  assign limit = 126 - int'(h.window_low) < int'(h.window_high) - 1 ? 126 - int'(h.window_low) : int'(h.window_high) - 1;

  always @(negedge h.ref_clk) begin
    if (landing && (h.dut.integral_word < h.window_low || h.dut.integral_word > h.window_high)) outside++;
    landing = 1'b0;
    since_step++;
    if (h.dut.nudge_valid && (h.dut.handover.auto_up || h.dut.handover.auto_down)) begin
      steps++;
      landing = 1'b1;
      if (last_direction != 0 && last_direction != (h.dut.step_up ? 1 : -1)) begin
        reversals++;
        if (since_step < closest) closest = since_step;
      end
      last_direction = h.dut.step_up ? 1 : -1;
      since_step = 0;
    end
    if (h.ratio_up_tracked > limit || h.ratio_down_tracked > limit) above_limit++;
  end

  function automatic real true_ratio(input int from, input int to);
    return (h.dco_hz(h.band, 7'(to), 7'd64) / h.dco_hz(h.band, 7'(from), 7'd64) - 1.0) / h.fine_gain;
  endfunction

  task automatic load(input int low, input int high, input int up, input int down);
    @(negedge h.ref_clk);
    h.window_low = 7'(low);
    h.window_high = 7'(high);
    h.ratio_up = 7'(up);
    h.ratio_down = 7'(down);
    h.ratio_load = 1'b1;
    @(negedge h.ref_clk) h.ratio_load = 1'b0;
    steps = 0;
    outside = 0;
    reversals = 0;
    above_limit = 0;
    last_direction = 0;
    closest = 1000000;
  endtask

  task automatic ramp(input real total);
    h.drift_ramp(total, RAMP_CYCLES);
  endtask

  int  cycles;
  real wanted;

  initial begin
    h.preset_4ghz(7'd50, 7'd50);
    h.power_up();
    h.wait_lock(8000, cycles);
    h.result.check("track start locks", cycles >= 0);

    // A ratio of 70 against a window of 24 to 80 would land 13 LSBs below it and step straight back. The step
    // waits for the integrator at 94 instead, and the tracking brings the ratio down to the ring's own.
    load(24, 80, 70, 70);
    h.result.check("loaded ratios kept", h.ratio_up_tracked == 70 && h.ratio_down_tracked == 70);
    ramp(RAMP);
    wanted = -true_ratio(h.tap + 1, h.tap);
    $display("ratio of 70, window 24 to 80: %0d steps, %0d reversals, %0d landings outside, ratio down %0d (the DCO's %0.1f)",
             steps, reversals, outside, h.ratio_down_tracked, wanted);
    h.result.check("steps taken on the ramp", steps >= 4);
    h.result.check_value("steps that reverse the one before", reversals, 0);
    h.result.check_value("steps landing outside the window", outside, 0);
    h.result.check("down ratio tracked to the DCO's", h.ratio_down_tracked > 0.9 * wanted && h.ratio_down_tracked < 1.1 * wanted);
    h.result.check("lock held", h.lock === 1'b1);

    // A window of 32 to 76 is narrower than the ring's 53, which calibration and tracking reach. The fine word
    // runs past the window's edges before each step, and the tap steps once for each tap of drift.
    load(32, 76, 53, 53);
    ramp(-RAMP);
    ramp(RAMP);
    $display("ratio of 53, window 32 to 76: %0d steps, %0d reversals, the closest %0d cycles after the step before, %0d landings outside, ratios %0d up and %0d down",
             steps, reversals, closest, outside, h.ratio_up_tracked, h.ratio_down_tracked);
    h.result.check("steps taken on the ramps", steps >= 8);
    h.result.check("no step reverses the one before within 2000 cycles", closest >= 2000);
    h.result.check_value("steps landing outside the window", outside, 0);
    h.result.check("ratios tracked to the DCO's", h.ratio_up_tracked >= 48 && h.ratio_up_tracked <= 58 &&
                   h.ratio_down_tracked >= 48 && h.ratio_down_tracked <= 58);
    h.result.check("lock held", h.lock === 1'b1);

    // A window of 8 to 40 lets a step up through only for a ratio up to 39, so the calibration after a restart
    // from the preset codes, with the ramps' drift taken off, measures the ring's 52 and is held there.
    load(8, 40, 39, 39);
    h.drift = 0.0;
    @(negedge h.ref_clk) h.restart_request = 1'b1;
    @(negedge h.ref_clk) h.restart_request = 1'b0;
    repeat (10) @(posedge h.ref_clk);
    h.wait_lock(20000, cycles);
    $display("calibration with a window of 8 to 40: lock after %0d cycles, ratios %0d up and %0d down, cal_failed %0b, %0d steps, %0d reversals, the closest %0d cycles apart, tap %0d, integrator word %0d",
             cycles, h.ratio_up_tracked, h.ratio_down_tracked, h.cal_failed, steps, reversals, closest, h.tap, h.dut.integral_word);
    h.result.check("lock after the restart", cycles >= 0);
    h.result.check("calibrated ratios held to 39", h.ratio_up_tracked == 39 && h.ratio_down_tracked == 39);
    h.result.check_value("cycles with a ratio above the window's limit", above_limit, 0);
    h.result.check("calibration not failed", h.cal_failed === 1'b0);
    h.result.check_value("steps landing outside the window", outside, 0);
    h.result.check_value("steps that reverse the one before", reversals, 0);

    h.result.finish("logic_ratio_limit");
  end

endmodule
