// Moves a whole word between two clock domains with a four-phase handshake.
// The source captures the word into a hold register and raises req; the
// destination loads the held word once req has passed its two-flop
// synchroniser, so no bit of the word is ever sampled while it changes.
module lovat_word_sync #(
  parameter int              W     = 8,
  parameter logic [W-1:0]    RESET = '0
) (
  input  logic         src_clk,
  input  logic         src_rst_n,
  input  logic         send,
  input  logic [W-1:0] src_word,
  output logic         ready,
  input  logic         dst_clk,
  input  logic         dst_rst_n,
  output logic [W-1:0] dst_word,
  output logic         loaded
);

  logic [W-1:0] hold;
  logic         req, ack, ack_sync, req_sync;

  // source side
  lovat_sync ack_sync_flops (.clk(src_clk), .rst_n(src_rst_n), .d(ack), .q(ack_sync));

  assign ready = !req && !ack_sync;

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      req  <= 1'b0;
      hold <= RESET;
    end else if (ready && send) begin
      req  <= 1'b1;
      hold <= src_word;
    end else if (req && ack_sync) begin
      req <= 1'b0;
    end
  end

  // destination side
  lovat_sync req_sync_flops (.clk(dst_clk), .rst_n(dst_rst_n), .d(req), .q(req_sync));

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      ack      <= 1'b0;
      dst_word <= RESET;
      loaded   <= 1'b0;
    end else begin
      ack    <= req_sync;
      loaded <= req_sync && !ack;
      if (req_sync && !ack) dst_word <= hold;
    end
  end

endmodule
