// Counter frequency detector with a three-comparator deadzone.
// A short Gray counter runs on div_clk, is synchronised into ref_clk, extended
// there and differenced over a window of 2^log2m reference cycles. In lock
// div_clk runs at the reference rate, so the count is held against 2^log2m
// (middle) and that target plus or minus the deadzone. The window's length and
// both deadzones are latched at its start, so a register write mid-window takes
// effect at the next one.
module lovat_fd #(
  parameter int W = 22
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         div_clk,
  input  logic         start,
  input  logic [3:0]   log2m,
  input  logic [7:0]   deadzone,
  input  logic [7:0]   outer,
  output logic         busy,
  output logic         done,
  output logic         above,
  output logic         below,
  output logic         faster,
  output logic [W-1:0] count,
  output logic [W-1:0] distance,
  output logic         in_deadzone,
  output logic         past_outer
);

  logic         div_reset_meta, div_rst_n;
  logic [3:0]   div_gray, div_gray_next, div_binary;
  logic [3:0]   gray_meta, gray_sync, sync_binary, last_binary, advance;
  logic [W-1:0] binary, snapshot;
  logic [15:0]  timer;
  logic [W-1:0] target, measured;
  logic [3:0]   log2m_held;
  logic [7:0]   deadzone_held, outer_held;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
    for (int k = 3; k >= 0; k--) gray_to_binary[k] = ^(gray >> k);
  endfunction

  // div_clk domain
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_reset_meta <= 1'b0;
      div_rst_n      <= 1'b0;
    end else begin
      div_reset_meta <= 1'b1;
      div_rst_n      <= div_reset_meta;
    end
  end

  // Only four Gray bits run on div_clk, a few gates deep, so the domain
  // closes at the top code's div_clk (about 930 MHz at ff, N = 12). The
  // ref_clk side extends the count, which holds while fewer than 16 div_clk
  // edges fall in one reference cycle.
  assign div_binary    = gray_to_binary(div_gray);
  assign div_gray_next = (div_binary + 1'b1) ^ ((div_binary + 1'b1) >> 1);

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) div_gray <= '0;
    else            div_gray <= div_gray_next;
  end

  // into ref_clk. A sample can catch one Gray step half done, which reads
  // one count late and is made up at the next sample.
  assign sync_binary = gray_to_binary(gray_sync);
  assign advance     = sync_binary - last_binary;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta   <= '0;
      gray_sync   <= '0;
      last_binary <= '0;
      binary      <= '0;
    end else begin
      gray_meta   <= div_gray;
      gray_sync   <= gray_meta;
      last_binary <= sync_binary;
      binary      <= binary + W'(advance);
    end
  end

  // window
  assign measured = binary - snapshot;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      done          <= 1'b0;
      timer         <= '0;
      snapshot      <= '0;
      count         <= '0;
      log2m_held    <= '0;
      deadzone_held <= '0;
      outer_held    <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy          <= 1'b1;
        snapshot      <= binary;
        timer         <= 16'((32'd1 << log2m) - 32'd1);
        log2m_held    <= log2m;
        deadzone_held <= deadzone;
        outer_held    <= outer;
      end else if (busy) begin
        if (timer == 0) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= measured;
        end else begin
          timer <= timer - 1'b1;
        end
      end
    end
  end

  // comparators, on the window's own settings
  assign target      = {{(W-1){1'b0}}, 1'b1} << log2m_held;
  assign faster      = count > target;
  assign above       = count > target + W'(deadzone_held);
  assign below       = count + W'(deadzone_held) < target;
  assign distance    = faster ? count - target : target - count;
  assign in_deadzone = distance <= W'(deadzone_held);
  assign past_outer  = distance > W'(outer_held);

endmodule
