// lovat_top's ports but tdc_q as bench signals, every input at rest, and the top itself

logic         pclk = 1'b0, ref_clk, div_clk = 1'b0;
logic         presetn, rst_n;
logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
logic [7:0]   paddr = 8'h00;
logic [31:0]  pwdata = 32'd0, prdata;
logic         pready, pslverr;
logic         ldo_en, bypass, restart, lock;
logic [1:0]   band;
logic [127:0] sel;
logic [6:0]   fine_t;
logic [3:0]   fine_b;
logic [2:0]   s;

lovat_top dut (.*);
