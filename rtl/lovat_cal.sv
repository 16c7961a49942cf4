// Loop-gain normalisation and ratio calibration, run with the PI closed once
// its integrator has settled. The gain step opens the loop: the integrator is
// frozen, a fixed phase code drives the proportional path at unit norm, and
// the cycles the phase takes to ramp across SPAN TDC LSBs give the norm for
// GAIN_TARGET. The ratio step reads the settled integrator, steps the tap one
// way and back, and takes each ratio from the integrator's move. The first step
// goes the way that moves the integrator towards mid-range, so its preload stays
// off the rails. A gain step that reads a norm outside NORM_MIN to NORM_MAX
// sets the nearer bound, the loop gain closest to the target that the range
// allows, and raises failed. A step that times out, or a ratio step that lands
// out of range or reads an integrator that touched a rail, raises failed and
// leaves the value in use.
module lovat_cal #(
  parameter int GAIN_TARGET    = 28,    // loop gain a reference cycle, in 1/256
  parameter int DRIVE          = 4,     // TDC LSBs fed to the proportional path
  parameter int SPAN           = 32,
  parameter int GAIN_TIMEOUT   = 1024,
  parameter int NORM_MIN       = 24,
  parameter int NORM_MAX       = 192,
  parameter int AVERAGE_LOG2   = 7,
  parameter int SETTLED        = 8,     // 1/16 fine LSB between two averages
  parameter int RATIO_TIMEOUT  = 8192,
  parameter int RATIO_MIN      = 2,
  parameter int RATIO_MAX      = 120
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               cancel,
  input  logic               norm_enable,
  input  logic signed [5:0]  e,
  input  logic               e_valid,
  input  logic [10:0]        integral_fine,
  input  logic [6:0]         tap,
  output logic               busy,
  output logic               done,
  output logic               failed,
  output logic               force_e,
  output logic signed [5:0]  forced_e,
  output logic               step_up,
  output logic               step_down,
  output logic               ratio_valid,
  output logic [10:0]        ratio_up,
  output logic [10:0]        ratio_down,
  output logic               norm_valid,
  output logic [7:0]         norm
);

  localparam int NORM_SCALE = 64 * GAIN_TARGET * DRIVE / SPAN;
  localparam logic signed [5:0]  LOW       = -6'(SPAN / 2);
  localparam logic signed [5:0]  HIGH      = 6'(SPAN / 2);
  localparam logic signed [5:0]  PUSH      = 6'(DRIVE);
  localparam logic signed [12:0] MOVE_MIN  = 13'(RATIO_MIN * 16);
  localparam logic signed [12:0] MOVE_MAX  = 13'(RATIO_MAX * 16);

  typedef enum logic [3:0] {
    IDLE, SETTLE, GAIN_DOWN, GAIN_UP, GAIN_BACK, RATIO_FIRST, RATIO_OUT, RATIO_SECOND, RATIO_BACK, RATIO_LAST, FINISH
  } state_t;

  state_t      state;
  logic [13:0] timer;
  logic [9:0]  cycles;
  logic        counting;
  logic [9:0]  scaled;
  logic        up_first, step_first_up;

  // integrator averages
  logic [AVERAGE_LOG2-1:0]    average_count;
  logic [AVERAGE_LOG2+10:0]   sum;
  logic [10:0]                average, previous, first, second;
  logic [1:0]                 windows;
  logic                       settled, steady, averaging;
  logic                       at_rail, window_railed, average_railed, clipped;
  logic signed [12:0]         move_out, move_back;

  assign busy = state != IDLE;

  // gain: the phase runs down first so the timed ramp starts below LOW
  assign force_e  = state == GAIN_DOWN || state == GAIN_UP || state == GAIN_BACK;
  assign forced_e = state == GAIN_UP ? -PUSH : PUSH;
  assign scaled   = 10'((18'(cycles) * 18'(NORM_SCALE)) >> 8);

  // Settled means two averages in a row within SETTLED of the one before, so
  // that two windows on either side of a slow peak do not pass for it.
  assign averaging = state == SETTLE || state == RATIO_FIRST || state == RATIO_SECOND || state == RATIO_LAST;

  // A clamped integrator reads steady at its rail and would pass for settled.
  assign at_rail = integral_fine[10:4] == 7'd0 || integral_fine[10:4] == 7'd127;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      average_count  <= '0;
      sum            <= '0;
      average        <= '0;
      previous       <= '0;
      windows        <= '0;
      steady         <= 1'b0;
      settled        <= 1'b0;
      window_railed  <= 1'b0;
      average_railed <= 1'b0;
    end else if (!averaging) begin
      average_count <= '0;
      sum           <= '0;
      windows       <= '0;
      steady        <= 1'b0;
      settled       <= 1'b0;
      window_railed <= 1'b0;
    end else begin
      average_count <= average_count + 1'b1;
      settled       <= 1'b0;
      if (&average_count) begin
        average        <= 11'((sum + (AVERAGE_LOG2 + 11)'(integral_fine)) >> AVERAGE_LOG2);
        previous       <= average;
        sum            <= '0;
        average_railed <= window_railed || at_rail;
        window_railed  <= 1'b0;
        if (windows != 2'd2) windows <= windows + 1'b1;
      end else begin
        sum           <= sum + (AVERAGE_LOG2 + 11)'(integral_fine);
        window_railed <= window_railed || at_rail;
      end
      if (average_count == 0 && windows == 2'd2) begin
        steady  <= (average > previous ? average - previous : previous - average) <= 11'(SETTLED);
        settled <= steady && (average > previous ? average - previous : previous - average) <= 11'(SETTLED);
      end
    end
  end

  assign move_out  = $signed({2'b00, second}) - $signed({2'b00, first});
  assign move_back = $signed({2'b00, second}) - $signed({2'b00, average});

  assign step_first_up = tap == 7'd0 || (tap != 7'd127 && !average[10]);

  function automatic logic ratio_fits(input logic signed [12:0] move);
    return move >= MOVE_MIN && move <= MOVE_MAX;
  endfunction

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      cycles      <= '0;
      counting    <= 1'b0;
      done        <= 1'b0;
      failed      <= 1'b0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
      ratio_valid <= 1'b0;
      ratio_up    <= '0;
      ratio_down  <= '0;
      norm_valid  <= 1'b0;
      norm        <= '0;
      first       <= '0;
      second      <= '0;
      up_first    <= 1'b1;
      clipped     <= 1'b0;
    end else begin
      done        <= 1'b0;
      step_up     <= 1'b0;
      step_down   <= 1'b0;
      ratio_valid <= 1'b0;
      norm_valid  <= 1'b0;
      timer       <= timer + 1'b1;

      if (cancel) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: if (start) begin
            failed   <= 1'b0;
            timer    <= '0;
            cycles   <= '0;
            counting <= 1'b0;
            state    <= SETTLE;
          end

          // the open-loop ramp needs the integrator at the DCO's frequency
          SETTLE: if (settled) begin
            timer <= '0;
            if (norm_enable) state <= GAIN_DOWN;
            else             state <= RATIO_FIRST;
          end

          GAIN_DOWN: begin
            if (e_valid && e < LOW - 6'sd2) state <= GAIN_UP;
            if (timer == 14'(GAIN_TIMEOUT)) begin
              failed <= 1'b1;
              state  <= GAIN_BACK;
            end
          end

          GAIN_UP: begin
            if (counting) cycles <= cycles + 1'b1;
            if (e_valid && e >= LOW) counting <= 1'b1;
            if (e_valid && e >= HIGH && counting) begin
              counting <= 1'b0;
              timer    <= '0;
              state    <= GAIN_BACK;
              norm_valid <= 1'b1;
              if (scaled < 10'(NORM_MIN)) begin
                norm   <= 8'(NORM_MIN);
                failed <= 1'b1;
              end else if (scaled > 10'(NORM_MAX)) begin
                norm   <= 8'(NORM_MAX);
                failed <= 1'b1;
              end else begin
                norm <= scaled[7:0];
              end
            end else if (timer == 14'(GAIN_TIMEOUT) || &cycles) begin
              failed <= 1'b1;
              timer  <= '0;
              state  <= GAIN_BACK;
            end
          end

          // run back by half the ramp so the PI closes near zero phase
          GAIN_BACK: if (timer >= 14'(cycles >> 1)) begin
            timer <= '0;
            state <= RATIO_FIRST;
          end

          // up from the lower half, down from the upper, unless the tap is at an end
          RATIO_FIRST: if (settled) begin
            first <= average;
            if (average_railed) begin
              failed <= 1'b1;
              state  <= FINISH;
            end else begin
              up_first  <= step_first_up;
              step_up   <= step_first_up;
              step_down <= !step_first_up;
              clipped   <= 1'b0;
              state     <= RATIO_OUT;
            end
          end

          RATIO_OUT: state <= RATIO_SECOND;

          // the tap goes back even when this reading is clipped
          RATIO_SECOND: if (settled) begin
            second    <= average;
            clipped   <= average_railed;
            step_up   <= !up_first;
            step_down <= up_first;
            state     <= RATIO_BACK;
          end

          RATIO_BACK: state <= RATIO_LAST;

          RATIO_LAST: if (settled) begin
            state <= FINISH;
            if (clipped || average_railed) begin
              failed <= 1'b1;
            end else if (up_first && ratio_fits(move_out) && ratio_fits(move_back)) begin
              ratio_up    <= 11'(move_out);
              ratio_down  <= 11'(move_back);
              ratio_valid <= 1'b1;
            end else if (!up_first && ratio_fits(-move_out) && ratio_fits(-move_back)) begin
              ratio_down  <= 11'(-move_out);
              ratio_up    <= 11'(-move_back);
              ratio_valid <= 1'b1;
            end else begin
              failed <= 1'b1;
            end
          end

          FINISH: begin
            done  <= 1'b1;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase

        // the settling has a time-out of its own, and the three ratio readings share one
        if (averaging && timer == 14'(RATIO_TIMEOUT)) begin
          failed <= 1'b1;
          state  <= FINISH;
        end
      end
    end
  end

endmodule
