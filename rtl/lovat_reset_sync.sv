// Reset synchroniser: the output falls at once with rst_n and rises on the
// second rising clock edge after rst_n rises. The two flops are set rather
// than cleared and the output is their inverse, so that a two-state simulator
// (the model's Verilator build) also sees the assertion as a falling edge.
module lovat_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic [1:0] held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) held <= 2'b11;
    else        held <= {held[0], 1'b0};
  end

  assign rst_sync_n = !held[1];

endmodule
