// Counter frequency detector with a three-comparator deadzone.
// A Gray counter runs on div_clk, its count is synchronised into ref_clk and
// differenced over a window of 2^log2m reference cycles. In lock div_clk runs
// at the reference rate, so the count is held against 2^log2m (middle) and
// that target plus or minus the deadzone.
module lovat_fd #(
  parameter int W = 22
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         div_clk,
  input  logic         start,
  input  logic [3:0]   log2m,
  input  logic [7:0]   deadzone,
  output logic         busy,
  output logic         done,
  output logic         above,
  output logic         below,
  output logic         faster,
  output logic [W-1:0] count,
  output logic [W-1:0] distance
);

  logic         div_reset_meta, div_rst_n;
  logic [W-1:0] div_binary, div_gray;
  logic [W-1:0] gray_meta, gray_sync, binary, snapshot;
  logic [15:0]  timer;
  logic [W-1:0] target, measured;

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

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary + 1'b1;
      div_gray   <= (div_binary + 1'b1) ^ ((div_binary + 1'b1) >> 1);
    end
  end

  // into ref_clk. Above the reference rate a sample can catch two Gray
  // steps half done, which reads one count off at a window edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    binary[W-1] = gray_sync[W-1];
    for (int k = W - 2; k >= 0; k--) binary[k] = binary[k+1] ^ gray_sync[k];
  end

  // window
  assign measured = binary - snapshot;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy     <= 1'b0;
      done     <= 1'b0;
      timer    <= '0;
      snapshot <= '0;
      count    <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy     <= 1'b1;
        snapshot <= binary;
        timer    <= 16'((32'd1 << log2m) - 32'd1);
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

  // comparators
  assign target = {{(W-1){1'b0}}, 1'b1} << log2m;
  assign faster = count > target;
  assign above  = count > target + W'(deadzone);
  assign below  = count + W'(deadzone) < target;
  assign distance = faster ? count - target : target - count;

endmodule
