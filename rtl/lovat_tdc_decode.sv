// Registers the TDC flops and turns the thermometer into a signed phase code
module lovat_tdc_decode (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [39:0]       tdc_q,
  output logic signed [5:0] e,
  output logic              valid
);

  logic [39:0] sample;
  logic [1:0]  primed;
  logic [39:0] passed;
  logic [5:0]  count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample <= '0;
      primed <= '0;
    end else begin
      sample <= tdc_q;
      primed <= {primed[0], 1'b1};
    end
  end

  // QN outputs: odd stages of the line come out inverted
  assign passed = sample ^ {20{2'b10}};

  // population count rather than an edge search, so a bubble costs one LSB
  always_comb begin
    count = '0;
    for (int k = 0; k < 40; k++) count = count + {5'd0, passed[k]};
  end

  assign e = $signed(count - 6'd20);

  // the first capture after reset predates the first TDC sample
  assign valid = primed[1];

endmodule
