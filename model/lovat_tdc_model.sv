// Flash TDC: each tap samples div_clk at its own offset from the reference edge
`timescale 1ns/1fs

module lovat_tdc_model (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  real         temp_c,
  output logic [39:0] tdc_q
);

  import lovat_params::*;

  localparam logic [39:0] ODD = {20{2'b10}};

  real step, zero, range_codes;
  bit  paired;

  // div_clk's recent edges, newest last
  real edge_times[$];
  bit  edge_levels[$];

  function automatic void reload();
    step        = value("tdc_step", temp_c);
    zero        = value("tdc_zero", temp_c);
    range_codes = value("tdc_range", temp_c);
    paired      = value("tdc_paired", temp_c) != 0.0;
  endfunction

  function automatic bit level_at(real at);
    bit found = 1'b0;
    foreach (edge_times[k]) if (edge_times[k] <= at) found = edge_levels[k];
    return found;
  endfunction

  initial begin
    #0.0005;
    reload();
    tdc_q = ODD;
  end

  always @(temp_c) reload();

  always @(div_clk) begin
    edge_times.push_back(seconds());
    edge_levels.push_back(div_clk);
    if (edge_times.size() > 8) begin
      void'(edge_times.pop_front());
      void'(edge_levels.pop_front());
    end
  end

  // Tap k reads div_clk at zero - (k - 19.5) steps from the reference edge, so a
  // rising edge at zero reads 20 passed taps. Paired taps share one threshold, and
  // taps beyond the range copy the last live one. The word is read after the
  // latest tap has been passed, and the QN outputs invert the odd taps.
  always @(posedge ref_clk) begin
    automatic real at = seconds();
    automatic logic [39:0] passed;
    automatic real position;
    #1.0;
    for (int k = 0; k < 40; k++) begin
      position = paired ? 2 * (k / 2) + 0.5 : k;
      position = position < 19.5 - range_codes ? 19.5 - range_codes : position;
      position = position > 19.5 + range_codes ? 19.5 + range_codes : position;
      passed[k] = level_at(at + zero - (position - 19.5) * step);
    end
    tdc_q <= passed ^ ODD;
  end

endmodule
