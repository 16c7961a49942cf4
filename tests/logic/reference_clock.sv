// 250 MHz reference for the unit benches, running while run is high
`timescale 1ns/1ps

module reference_clock (
  input  logic run,
  output logic clk
);

  initial clk = 1'b0;

  always begin
    wait (run);
    #2 clk = 1'b1;
    #2 clk = 1'b0;
  end

endmodule
