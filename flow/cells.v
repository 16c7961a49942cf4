// Flops of the kit's LVT library for the gate-level activity run, from the Liberty ff groups
//
// The platform's own models build these from UDP tables, which Verilator does not take. Here the clock updates
// the state with a nonblocking assignment, so a flop at the end of a deeper clock branch still samples the value
// from before the edge. Set and clear act on their level through the output, because in a two-state simulation a
// reset net can start low and never show the edge that an edge-triggered model needs.

module DFFASRHQNx1_ASAP7_75t_L (QN, D, RESETN, SETN, CLK);
  output QN;
  input D, RESETN, SETN, CLK;
  reg state;

  always @(posedge CLK or negedge RESETN or negedge SETN)
    if (!SETN) state <= 1'b0;
    else if (!RESETN) state <= 1'b1;
    else state <= !D;

  // with both low the Liberty's clear wins (clear_preset_var1 L)
  assign QN = !SETN ? 1'b0 : !RESETN ? 1'b1 : state;
endmodule

module DFFHQNx1_ASAP7_75t_L (QN, D, CLK);
  output reg QN;
  input D, CLK;

  always @(posedge CLK) QN <= !D;
endmodule

module DFFHQNx2_ASAP7_75t_L (QN, D, CLK);
  output reg QN;
  input D, CLK;

  always @(posedge CLK) QN <= !D;
endmodule

module DFFHQNx3_ASAP7_75t_L (QN, D, CLK);
  output reg QN;
  input D, CLK;

  always @(posedge CLK) QN <= !D;
endmodule
