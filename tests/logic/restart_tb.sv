// Divider restarts from 199 ps early to 199 ps late, past the measured spread on both sides: the PI slews with its integrator frozen while the TDC is saturated
`timescale 1ns/1fs

module restart_tb;

  localparam int RESTARTS = 16;
  localparam real EARLIEST = -0.199;
  localparam real LATEST = 0.199;

  loop_harness h ();

  // integrator and fine word seen between edges
  logic        frozen_before = 1'b0;
  logic [10:0] integral_before = '0;
  int          frozen_cycles = 0;
  int          moved_while_frozen = 0;
  int          proportional_idle = 0;
  int          searches = 0;
  int          losses = 0;
  logic [2:0]  cause;

  always @(negedge h.ref_clk) begin
    if (frozen_before && h.dut.integral_fine != integral_before) moved_while_frozen++;

    // the fine word shows a frozen cycle's proportional term one edge later
    if (frozen_before && (h.fine > h.dut.integral_word ? h.fine - h.dut.integral_word : h.dut.integral_word - h.fine) < 20)
      proportional_idle++;

    if (h.dut.freeze) frozen_cycles++;
    frozen_before = h.dut.freeze;
    integral_before = h.dut.integral_fine;
    if (h.state == 4'd2) searches++;
    if (h.lock_lost) begin
      losses++;
      cause = h.lost_cause;
    end
  end

  int  cycles, frozen_start, first_saturated;
  real offset;

  initial begin
    h.power_up();
    h.wait_lock(60000, cycles);
    h.result.check("cold start locks", cycles >= 0);

    for (int i = 0; i < RESTARTS; i++) begin
      offset = EARLIEST + i * (LATEST - EARLIEST) / (RESTARTS - 1);
      h.restart_offset = offset;
      frozen_start = frozen_cycles;
      losses = 0;
      searches = 0;
      moved_while_frozen = 0;
      proportional_idle = 0;

      // the same N again re-enters through the FD, which finds no drift
      h.pulse_ndiv(5'd16);
      wait (h.restart);
      wait (!h.restart);
      repeat (2) @(posedge h.ref_clk);
      first_saturated = h.dut.saturated;
      h.wait_lock(4000, cycles);
      repeat (500) @(posedge h.ref_clk);

      $display("restart at %0.0f ps: first word %s, %0d frozen cycles, relock %0d cycles after the restart",
               offset * 1000.0, first_saturated ? "saturated" : "in range", frozen_cycles - frozen_start, cycles);
      h.result.check($sformatf("lock dropped once, by the N load (%0d, cause %0d)", losses, cause), losses == 1 && cause == 3'd7);
      h.result.check("re-entry at the PI alone, no search", searches == 0);
      h.result.check("integrator never moved while frozen", moved_while_frozen == 0);
      h.result.check("proportional path acts while frozen", proportional_idle == 0);
      h.result.check("a saturated start freezes the integrator", !first_saturated || frozen_cycles > frozen_start);
      h.result.check("phase back in range within the slew time", frozen_cycles - frozen_start < 64);
      h.result.check("relock within 4000 cycles of the restart", cycles >= 0);
      h.result.check("lock held 500 cycles after", h.lock === 1'b1);
      h.result.check("calibration passed", h.cal_failed === 1'b0);
    end

    h.result.finish("logic_restart");
  end

endmodule
