// APB3 master tasks of the unit benches, no wait states, with the last access in error and value

logic        error;
logic [31:0] value;

task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data, output logic [31:0] read);
  @(posedge pclk);
  #1 psel = 1'b1;
  pwrite = write;
  paddr = address;
  pwdata = data;
  @(posedge pclk);
  #1 penable = 1'b1;
  #1 read = prdata;
  error = pslverr;
  result.check("pready in the access phase", pready === 1'b1);
  @(posedge pclk);
  #1 psel = 1'b0;
  penable = 1'b0;
  pwrite = 1'b0;
endtask

task automatic write(input logic [7:0] address, input logic [31:0] data);
  logic [31:0] ignored;
  apb(1'b1, address, data, ignored);
endtask

task automatic read(input logic [7:0] address);
  apb(1'b0, address, 32'd0, value);
endtask

task automatic expect_read(input string what, input logic [7:0] address, input logic [31:0] want);
  read(address);
  result.check($sformatf("%s: read %08h, want %08h", what, value, want), value === want && !error);
endtask
