// The loop: block models around the logic's own RTL
`timescale 1ns/1fs

module lovat_model (
  input  logic         ref_clk,
  input  logic         rst_n,
  input  real          temp_c,
  input  bit           clean,
  input  logic         track_start,
  input  logic [4:0]   ndiv,
  input  logic [1:0]   preset_band,
  input  logic [6:0]   preset_tap,
  input  logic [6:0]   preset_fine,
  input  logic [2:0]   kp_mant,
  input  logic [2:0]   kp_shift,
  input  logic [7:0]   norm,
  input  logic [6:0]   window_low,
  input  logic [6:0]   window_high,
  input  logic [6:0]   ratio_up,
  input  logic [6:0]   ratio_down,
  input  logic [7:0]   bypass_cycles,
  input  logic [3:0]   fd_log2m,
  input  logic [3:0]   fd_log2m_long,
  input  logic [7:0]   fd_deadzone,
  input  logic [4:0]   lock_window,
  input  logic [7:0]   lock_count,
  output logic         lock,
  output logic         div_clk,
  output logic         clk_dco
);

  import lovat_params::*;

  logic         ldo_en, bypass, restart;
  logic [1:0]   band;
  logic [127:0] sel;
  logic [6:0]   fine_t, fine, tap, status;
  logic [3:0]   fine_b;
  logic [2:0]   s;
  logic [39:0]  tdc_q;
  real          vref, vreg, frequency;

  lovat_logic logic_core (
    .ref_clk, .rst_n, .div_clk, .tdc_q, .track_start, .ndiv, .preset_band, .preset_tap, .preset_fine,
    .kp_mant, .kp_shift, .norm, .window_low, .window_high, .ratio_up, .ratio_down, .bypass_cycles,
    .fd_log2m, .fd_log2m_long, .fd_deadzone, .lock_window, .lock_count,
    .ldo_en, .bypass, .band, .sel, .fine_t, .fine_b, .s, .restart, .lock, .status, .fine, .tap
  );

  lovat_regulator_model regulator (.sel, .bypass, .en(ldo_en), .temp_c, .vref, .vreg);
  lovat_dco_model dco (.vreg, .en(ldo_en), .band, .fine_t, .fine_b, .temp_c, .clk_dco, .frequency);
  lovat_div_model divider (.clk_dco, .ref_clk, .s, .restart, .temp_c, .div_clk);
  lovat_tdc_model tdc (.ref_clk, .div_clk, .temp_c, .tdc_q);

  // lock, once asserted in a clean run, is held
  bit locked_once = 1'b0;

  always @(posedge ref_clk) begin
    if (lock === 1'b1) locked_once = 1'b1;
    if (clean) assert (!(locked_once && lock !== 1'b1)) else violation("lock fell in a clean run");
  end

  // Phase error at every reference edge: the nearest divided edge, looked for up to
  // half a period on either side, less the reference edge (s, positive when late).
  real div_rises[$];
  real ref_times[$];
  real errors[$];
  int  unpaired = 0;
  real half_period;

  initial begin
    #0.0005;
    half_period = 0.5 / value("f_ref", temp_c);
  end

  always @(posedge div_clk) begin
    div_rises.push_back(seconds());
    if (div_rises.size() > 4) void'(div_rises.pop_front());
  end

  always @(posedge ref_clk) begin
    automatic real at = seconds();
    automatic real nearest = 1.0;
    #(half_period * 1e9);
    foreach (div_rises[k]) if (absolute(div_rises[k] - at) < absolute(nearest - at)) nearest = div_rises[k];
    ref_times.push_back(at);
    if (absolute(nearest - at) < half_period) errors.push_back(nearest - at);
    else begin
      errors.push_back(0.0 / 0.0);
      unpaired++;
    end
  end

  function automatic void write_errors(string path);
    int handle = $fopen(path, "w");
    if (handle == 0) fail($sformatf("%s can't be written", path));
    foreach (errors[k]) $fdisplay(handle, "%.6e %.6e", ref_times[k], errors[k]);
    $fclose(handle);
  endfunction

endmodule
