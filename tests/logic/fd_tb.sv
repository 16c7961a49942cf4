// Frequency detector counts from the reference rate up to about 15 div_clk edges a reference cycle
`timescale 1ns/1fs

module fd_tb;

  logic        clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        busy, done, above, below, faster;
  logic [21:0] count, distance;
  real         div_period = 4.0;

  bench_checks result ();

  lovat_fd fd (
    .clk, .rst_n, .div_clk, .start, .log2m(4'd8), .deadzone(8'd2), .busy, .done, .above, .below, .faster, .count,
    .distance
  );

  always #2 clk = !clk;

  initial begin
    #0.37;
    forever #(div_period / 2.0) div_clk = !div_clk;
  end

  // one window of 256 reference cycles against the edges it should hold
  task automatic window(input real period, input string what);
    real wanted;
    div_period = period;
    repeat (8) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (done);
    #0.1;
    wanted = 256.0 * 4.0 / period;
    $display("%s: div_clk %0.0f MHz, count %0d, %0.1f expected", what, 1.0e3 / period, count, wanted);
    result.check($sformatf("%s count within one edge", what), count >= $floor(wanted) - 1 && count <= $ceil(wanted) + 1);
  endtask

  initial begin
    #5 rst_n = 1'b1;
    window(4.0, "lock");
    result.check("lock reads inside the deadzone", !above && !below && distance <= 1);
    window(4.0 * 16.0 / 15.0, "N 15 against 16");
    result.check("slow reads below", below && !faster);
    window(1.075, "top code at ff, N = 12");
    result.check("fast reads above", above && faster);
    window(0.27, "14.8 edges a reference cycle");
    result.finish("logic_fd");
  end

endmodule
