// Regulator model alone through one tap step and its bypass opening
`timescale 1ns/1fs

module lovat_regulator_tb;

  import lovat_params::*;

  logic [127:0] sel = 128'b1 << 10;
  logic         bypass = 1'b0;
  logic         en = 1'b1;
  real          temp_c = 25.0;
  real          vref, vreg;

  lovat_regulator_model regulator (.sel, .bypass, .en, .temp_c, .vref, .vreg);

  initial begin
    #10;
    sel = 128'b1 << 11;
    bypass = 1'b1;
    #4;
    $display("vref_closed = %.12g", vref);
    bypass = 1'b0;
    #1;
    $display("vref_opened = %.12g", vref);
    #10000;
    $display("vref_late = %.12g", vref);
    $display("lovat_regulator_complete");
    $finish;
  end

endmodule
