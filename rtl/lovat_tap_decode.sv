// Binary tap code to one-hot ladder select
module lovat_tap_decode (
  input  logic [6:0]   tap,
  output logic [127:0] sel
);

  always_comb begin
    sel = '0;
    sel[tap] = 1'b1;
  end

endmodule
