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

  // runs are bounded by simulated time
  initial begin
    automatic int stop_ns = plusarg("stop_ns", 2000);
    #(stop_ns * 1.0);
    fail($sformatf("case %s did not finish within %0d ns", name, stop_ns));
  end

  string name, path;

  initial begin
    temp_c = 25.0;
    void'($value$plusargs("temp_c=%g", temp_c));
    ref_period = 1.0 / value("f_ref", temp_c);
    if (!$value$plusargs("case=%s", name)) fail("no case given (+case=NAME)");
    case (name)
      "phase_step": phase_step();
      default: fail($sformatf("no case %s", name));
    endcase
    if ($value$plusargs("errors=%s", path)) model.write_errors(path);
    $display("assertions = %0d", violations);
    $display("unpaired = %0d", model.unpaired);
    $display("lovat_model_complete");
    $finish;
  end

endmodule
