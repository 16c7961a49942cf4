// Reset test of lovat_top: counts output bits that are X or Z in reset and after it
`timescale 1ns/1ps

module reset_tb;

  logic [39:0] tdc_q = {20{2'b10}};

  `include "top_ports.svh"

  always #5 pclk = !pclk;
  reference_clock reference (.run(1'b1), .clk(ref_clk));
  always #2.07 div_clk = !div_clk;

  logic [181:0] outputs;
  int           total = 0;

  assign outputs = {prdata, pready, pslverr, ldo_en, bypass, band, sel, fine_t, fine_b, s, restart, lock};

  task automatic sample(input string point);
    int count;
    count = 0;
    for (int k = 0; k < $bits(outputs); k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
    $display("%s: %0d unknown output bits", point, count);
    total += count;
  endtask

  initial begin
    // resets go low from unknown, so every flop sees the edge
    #1 presetn = 1'b0;
    rst_n = 1'b0;
    #50 sample("in reset");

    #2 presetn = 1'b1;
    rst_n = 1'b1;
    @(posedge ref_clk) #0.5 sample("one ref_clk cycle after reset");
    repeat (3) @(posedge ref_clk);
    #0.5 sample("four ref_clk cycles after reset");
    repeat (3) @(posedge pclk);
    #0.5 sample("three pclk cycles after reset");
    repeat (40) @(posedge ref_clk);
    #0.5 sample("44 ref_clk cycles after reset");

    // reads put every register, and the status paths behind them, on prdata
    for (int address = 0; address < 32; address += 4) begin
      @(posedge pclk) #1 psel = 1'b1;
      paddr = 8'(address);
      @(posedge pclk) #1 penable = 1'b1;
      #1 sample($sformatf("read of 0x%h", paddr));
      @(posedge pclk) #1 psel = 1'b0;
      penable = 1'b0;
    end

    $display("reset_x_bits = %0d", total);
    $finish;
  end

endmodule
