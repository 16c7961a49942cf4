// The loop: block models around the logic's own RTL
`timescale 1ns/1fs

module lovat_model (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        ref_clk,
  input  logic        rst_n,
  input  real         temp_c,
  input  bit          clean,
  output logic        lock,
  output logic        div_clk,
  output logic        clk_dco
);

  import lovat_params::*;

  logic         ldo_en, bypass, restart;
  logic [1:0]   band;
  logic [127:0] sel;
  logic [6:0]   fine_t, tap;
  logic [3:0]   fine_b;
  logic [2:0]   s;
  logic [39:0]  tdc_q;
  real          vref, vreg, frequency;

  lovat_top logic_top (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr, .ref_clk, .div_clk, .rst_n,
    .tdc_q, .ldo_en, .bypass, .band, .sel, .fine_t, .fine_b, .s, .restart, .lock
  );

  assign tap = 7'($clog2(sel));

  lovat_regulator_model regulator (.sel, .bypass, .en(ldo_en), .temp_c, .vref, .vreg);
  lovat_dco_model dco (.vreg, .en(ldo_en), .band, .fine_t, .fine_b, .temp_c, .clk_dco, .frequency);
  lovat_div_model divider (.clk_dco, .ref_clk, .s, .restart, .temp_c, .div_clk);
  lovat_tdc_model tdc (.ref_clk, .div_clk, .temp_c, .tdc_q);

  // lock, once asserted in a clean run, is held
  bit locked_once = 1'b0;

  always @(posedge lock) locked_once = 1'b1;

  always @(negedge lock) assert (!(clean && locked_once)) else violation("lock fell in a clean run");

  // The core's lock is never high during the slew after a restart or the
  // acquisition gear. The handover's gear runs in lock by design, so it is left
  // out here. One report a lock, to keep the log short.
  bit acquiring_reported = 1'b0;

  always @(posedge ref_clk) begin
    #0.1;
    if (logic_top.core.seq.lock && (logic_top.core.seq.slew != 0 ||
        (logic_top.core.seq.gear_count != 0 && !logic_top.core.seq.handover_gear))) begin
      if (!acquiring_reported) violation("lock high during the slew or the acquisition gear");
      acquiring_reported = 1'b1;
    end else if (!logic_top.core.seq.lock) begin
      acquiring_reported = 1'b0;
    end
  end

  // Phase error at every reference edge: the nearest divided edge, looked for up to
  // half a period on either side, less the reference edge (s, positive when late).
  real div_rises[$];
  real ref_times[$];
  real errors[$];
  int  unpaired = 0;
  real half_period;
  real record_from = 0.0;

  initial begin
    #0.0005;
    half_period = 0.5 / value("f_ref", temp_c);
  end

  // After the first lock, every reference period must hold exactly one divided edge.
  // Periods are counted from half a period after each rising reference edge, so an
  // edge right at the rising one is never split across two. The count sits in the
  // phase-error block below, because a block on the falling edge of the bench's
  // reference never ran under Verilator.
  int  slips = 0;
  int  rises_in_period = 0;

  always @(posedge div_clk) begin
    rises_in_period++;
    div_rises.push_back(seconds());
    if (div_rises.size() > 4) void'(div_rises.pop_front());
  end

  always @(posedge ref_clk) begin
    automatic real at = seconds();
    automatic real nearest = 1.0;
    #(half_period * 1e9);
    if (locked_once && rises_in_period != 1) slips++;
    rises_in_period = 0;
    foreach (div_rises[k]) if (absolute(div_rises[k] - at) < absolute(nearest - at)) nearest = div_rises[k];
    if (at >= record_from) begin
      ref_times.push_back(at);
      if (absolute(nearest - at) < half_period) errors.push_back(nearest - at);
      else begin
        errors.push_back(0.0 / 0.0);
        unpaired++;
      end
    end
  end

  function automatic void write_errors(string path);
    int handle = $fopen(path, "w");
    if (handle == 0) fail($sformatf("%s can't be written", path));
    foreach (errors[k]) $fdisplay(handle, "%.6e %.6e", ref_times[k], errors[k]);
    $fclose(handle);
  endfunction

endmodule
