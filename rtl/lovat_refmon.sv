// Missing-reference watchdog on div_clk, which the DCO drives from reset at the
// preset codes, so it works when no reference ever arrives. It raises lost
// after LIMIT div_clk cycles without a steady reference edge and holds it until
// RECOVER steady edges have come and the ref_clk side has acknowledged the flag.
module lovat_refmon #(
  parameter int LIMIT   = 32,
  parameter int GAP     = 8,
  parameter int RECOVER = 16
) (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic rst_n,
  input  logic ref_rst_n,
  output logic lost,
  output logic ref_lost
);

  logic [1:0] ref_gray, gray_sync, gray_last;
  logic       lost_sync, ack, ack_sync, div_rst_n;
  logic       edge_seen, steady;

  localparam int SW = $clog2(GAP + 1);
  localparam int MW = $clog2(LIMIT + 1);
  localparam int RW = $clog2(RECOVER + 1);

  logic [SW-1:0] since_edge;
  logic [MW-1:0] missing;
  logic [RW-1:0] run;

  // A Gray counter rather than a toggle, because a toggle sampled by a div_clk
  // near half the reference rate can alias and look still. Every state is
  // legal, so a runt that clocks one flop and not the other costs one edge.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_gray <= '0;
    else            ref_gray <= {ref_gray[0], !ref_gray[1]};
  end

  // ref_clk side, its reset already released on ref_clk
  lovat_sync lost_flops (.clk(ref_clk), .rst_n(ref_rst_n), .d(lost), .q(lost_sync));

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) ack <= 1'b0;
    else            ack <= lost_sync;
  end

  assign ref_lost = lost_sync;

  // div_clk domain, its reset released on div_clk
  lovat_sync div_reset (.clk(div_clk), .rst_n, .d(1'b1), .q(div_rst_n));
  lovat_sync #(.W(2)) gray_flops (.clk(div_clk), .rst_n(div_rst_n), .d(ref_gray), .q(gray_sync));
  lovat_sync ack_flops (.clk(div_clk), .rst_n(div_rst_n), .d(ack), .q(ack_sync));

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) gray_last <= '0;
    else            gray_last <= gray_sync;
  end

  // An edge is steady only when it follows the one before within GAP cycles,
  // so isolated runts neither hold lost off nor clear it, and a short burst of
  // them cannot make RECOVER steady edges.
  assign edge_seen = gray_sync != gray_last;
  assign steady    = edge_seen && since_edge < SW'(GAP);

  // edge spacing, missing count and steady run
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      since_edge <= '0;
      missing    <= '0;
      run        <= '0;
      lost       <= 1'b0;
    end else begin
      if (edge_seen)                   since_edge <= '0;
      else if (since_edge != SW'(GAP)) since_edge <= since_edge + 1'b1;

      if (steady)                       missing <= '0;
      else if (missing != MW'(LIMIT))   missing <= missing + 1'b1;

      if (steady) begin
        if (run != RW'(RECOVER)) run <= run + 1'b1;
      end else if (since_edge == SW'(GAP)) begin
        run <= '0;
      end

      // RECOVER steady edges outlast the ref_clk synchroniser, so the core has seen ref_lost before it falls
      if (missing == MW'(LIMIT))                          lost <= 1'b1;
      else if (ack_sync && steady && run == RW'(RECOVER)) lost <= 1'b0;
    end
  end

endmodule
