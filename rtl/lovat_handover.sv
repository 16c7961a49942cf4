// Coarse handover: steps the tap when the integrator leaves the inner window
// and moves the integrator by the ratio so that the frequency is kept. The
// integrator rather than the fine output is watched, because the proportional
// term and the sigma-delta move the output by several LSBs every cycle. The
// up and down ratios are tracked separately: TRACK_CYCLES after a step the
// integrator's own correction, less its drift over the cycles before the step,
// moves the ratio used by 2^-TRACK_SHIFT of it. A step waits until its preload
// lands inside the window, so a ratio wider than the window never steps the tap
// straight back, and every ratio is held to a step the window lets through
// before the integrator reaches a rail. A tracked step moves the other
// direction's ratio by the same correction, so both follow the temperature
// while the tap steps either way. When no step has been measured for
// REFRESH_CYCLES and the integrator has moved meanwhile, an early step towards
// the middle of the window measures the ratios again, so the first step after a
// long stretch without one does not carry a ratio from another temperature.
module lovat_handover #(
  parameter int HOLDOFF      = 16,
  parameter int TRACK_CYCLES = 256,
  // The whole correction is taken, because the ratio moves by 1.7 times over
  // the temperature range and a fraction of it lags a ramp's handovers.
  parameter int TRACK_SHIFT  = 0,
  // At the specification's fastest ramp the ratio moves about 1.1 fine LSBs in
  // 4,096 cycles. The integrator must also have moved PATH_STEPS x PATH_STEP
  // fine LSBs, so a loop at a steady temperature takes no refresh step.
  parameter int REFRESH_CYCLES = 4096,
  parameter int PATH_STEP      = 2,
  parameter int PATH_STEPS     = 1,
  // fine LSBs a refresh step's preload keeps from the window's edges
  parameter int GUARD          = 8
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               track,
  input  logic [10:0]        integral_fine,
  input  logic [6:0]         window_low,
  input  logic [6:0]         window_high,
  input  logic [6:0]         ratio_up,
  input  logic [6:0]         ratio_down,
  input  logic               ratio_load,
  input  logic               cal_load,
  input  logic [10:0]        cal_ratio_up,
  input  logic [10:0]        cal_ratio_down,
  input  logic               cal_step_up,
  input  logic               cal_step_down,
  input  logic [6:0]         tap,
  output logic               step_up,
  output logic               step_down,
  output logic               nudge_valid,
  output logic signed [11:0] nudge,
  output logic [6:0]         ratio_up_tracked,
  output logic [6:0]         ratio_down_tracked
);

  localparam logic [10:0] RATIO_MIN = 11'd16;
  localparam logic [10:0] RATIO_MAX = 11'd2032;

  logic [4:0]         holdoff;
  logic               loaded;
  logic [10:0]        up_q, down_q;
  logic [6:0]         integral_word;
  logic               auto_up, auto_down;
  logic [8:0]         period;
  logic [1:0]         snapshots;
  logic [10:0]        snapshot_new, snapshot_old;
  logic               measuring, measured_up;
  logic [8:0]         elapsed;
  logic signed [12:0] expected, drift, correction, step_size;
  logic signed [13:0] moved;
  logic [6:0]         reach_down, reach_up;
  logic [10:0]        limit, tracked, up_next, down_next;
  logic               lands_down, lands_up;
  logic [11:0]        down_floor, up_ceiling;
  logic signed [12:0] ceiling;
  logic [12:0]        age;
  logic [1:0]         path;
  logic [10:0]        anchor;
  logic               resync, moved_up, moved_down, refresh_ready, stale, upper_half;
  logic               clear_up, clear_down, refresh_up, refresh_down, measured_now;
  logic signed [13:0] other;
  logic [12:0]        clear_floor, clear_ceiling;
  logic signed [13:0] guarded;

  // values in 1/16 fine LSB, loaded from the register inputs after reset
  assign integral_word = integral_fine[10:4];

  // Fine word high: the coarse code is too fast, so the tap goes down. A step
  // waits until its preload lands inside the window, or the next step would
  // take the tap straight back. The integrator's bounds for that are
  // registered, a cycle behind the ratios, to keep their adders off the PI's
  // path.
  assign ceiling = $signed({2'b00, window_high, 4'hf}) - $signed({2'b00, up_q});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      down_floor <= '1;
      up_ceiling <= '0;
    end else begin
      down_floor <= {1'b0, down_q} + {1'b0, window_low, 4'd0};
      up_ceiling <= ceiling < 0 ? '0 : ceiling[11:0];
    end
  end

  assign lands_down = {1'b0, integral_fine} >= down_floor;
  assign lands_up   = {1'b0, integral_fine} <= up_ceiling;

  assign auto_down   = enable && holdoff == 0 && integral_word > window_high && lands_down && tap != 7'd0;
  assign auto_up     = enable && holdoff == 0 && integral_word < window_low && lands_up && tap != 7'd127;

  // Refresh: a step towards the middle of the window whose preload lands GUARD
  // inside it, or the other way if only that one does.
  assign guarded = $signed({3'b000, window_high, 4'hf}) - $signed(14'(GUARD * 16)) - $signed({3'b000, up_q});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear_floor   <= '1;
      clear_ceiling <= '0;
    end else begin
      clear_floor   <= {2'b00, down_q} + {2'b00, window_low, 4'd0} + 13'(GUARD * 16);
      clear_ceiling <= guarded < 0 ? '0 : guarded[12:0];
    end
  end

  assign clear_down    = {2'b00, integral_fine} >= clear_floor;
  assign clear_up      = {2'b00, integral_fine} <= clear_ceiling;
  assign stale         = age == 13'(REFRESH_CYCLES - 1) && path == 2'(PATH_STEPS);
  assign upper_half    = {1'b0, integral_word} + {1'b0, integral_word} >= {1'b0, window_low} + {1'b0, window_high};
  // A refresh waits for the drift of two full periods, as the tracking that
  // measures it subtracts that drift.
  assign refresh_ready = enable && track && holdoff == 0 && !measuring && snapshots == 2'd2;
  assign refresh_down  = refresh_ready && stale && tap != 7'd0 && clear_down && (upper_half || !clear_up);
  assign refresh_up    = refresh_ready && stale && tap != 7'd127 && clear_up && (!upper_half || !clear_down);
  assign step_down   = (auto_down || refresh_down || cal_step_down) && tap != 7'd0;
  assign step_up     = (auto_up || refresh_up || cal_step_up) && !step_down && tap != 7'd127;
  assign nudge_valid = step_up || step_down;
  assign nudge       = step_down ? -$signed({1'b0, down_q}) : $signed({1'b0, up_q});

  // let the LDO and the integrator settle before the next step
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            holdoff <= '0;
    else if (nudge_valid)  holdoff <= 5'(HOLDOFF);
    else if (holdoff != 0) holdoff <= holdoff - 1'b1;
  end

  // drift of the integrator over the last full period before a step
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period       <= '0;
      snapshots    <= '0;
      snapshot_new <= '0;
      snapshot_old <= '0;
    end else if (nudge_valid || measuring || !track) begin
      period    <= '0;
      snapshots <= '0;
    end else if (period == 9'(TRACK_CYCLES - 1)) begin
      period       <= '0;
      snapshot_new <= integral_fine;
      snapshot_old <= snapshot_new;
      if (snapshots != 2'd2) snapshots <= snapshots + 1'b1;
    end else begin
      period <= period + 1'b1;
    end
  end

  // tracking
  assign correction = $signed({2'b00, integral_fine}) - expected - drift;
  assign step_size  = correction >>> TRACK_SHIFT;
  assign moved      = $signed({3'b000, measured_up ? up_q : down_q}) + 14'(measured_up ? step_size : -step_size);

  function automatic logic [10:0] clamp_ratio(input logic signed [13:0] value);
    if (value < $signed({3'b000, RATIO_MIN})) return RATIO_MIN;
    if (value > $signed({3'b000, RATIO_MAX})) return RATIO_MAX;
    return value[10:0];
  endfunction

  // A step down waits for the integrator at window_low plus the ratio and a
  // step up for window_high less it, and the rail rule ends lock at 127 and 0.
  // The ratio is therefore held to 126 - window_low and window_high - 1.
  assign reach_down = 7'd126 - (window_low > 7'd126 ? 7'd126 : window_low);
  assign reach_up   = window_high == 7'd0 ? 7'd0 : window_high - 7'd1;
  assign limit      = {reach_down < reach_up ? reach_down : reach_up, 4'd0};

  assign tracked = clamp_ratio(moved);

  // next ratios, before the window's limit
  always_comb begin
    up_next   = up_q;
    down_next = down_q;
    if (!loaded || ratio_load) begin
      up_next   = {ratio_up, 4'd0};
      down_next = {ratio_down, 4'd0};
    end else if (cal_load) begin
      up_next   = cal_ratio_up;
      down_next = cal_ratio_down;
    end else if (measured_now) begin
      if (measured_up) begin
        up_next   = tracked;
        down_next = clamp_ratio(other);
      end else begin
        down_next = tracked;
        up_next   = clamp_ratio(other);
      end
    end
  end

  // the other direction moves by the correction just taken
  assign other = measured_up ? $signed({3'b000, down_q}) + $signed({3'b000, tracked}) - $signed({3'b000, up_q})
                             : $signed({3'b000, up_q}) + $signed({3'b000, tracked}) - $signed({3'b000, down_q});

  assign measured_now = measuring && track && elapsed == 9'(TRACK_CYCLES - 1) && !nudge_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up_q   <= '0;
      down_q <= '0;
    end else begin
      up_q   <= up_next > limit ? limit : up_next;
      down_q <= down_next > limit ? limit : down_next;
    end
  end

  // Cycles since the ratios were last measured, and the integrator's path since
  // then in steps of PATH_STEP. The anchor follows a step's preload, so the
  // steps themselves add no path.
  assign moved_up   = {1'b0, integral_fine} >= {1'b0, anchor} + 12'(PATH_STEP * 16);
  assign moved_down = {1'b0, integral_fine} + 12'(PATH_STEP * 16) <= {1'b0, anchor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      anchor <= '0;
      resync <= 1'b1;
      age    <= '0;
      path   <= '0;
    end else begin
      resync <= nudge_valid;
      if (resync || !enable) anchor <= integral_fine;
      else if (moved_up)     anchor <= anchor + 11'(PATH_STEP * 16);
      else if (moved_down)   anchor <= anchor - 11'(PATH_STEP * 16);

      if (!loaded || ratio_load || cal_load || measured_now) begin
        age  <= '0;
        path <= '0;
      end else begin
        if (age != 13'(REFRESH_CYCLES - 1)) age <= age + 1'b1;
        if (enable && !resync && (moved_up || moved_down) && path != 2'(PATH_STEPS)) path <= path + 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loaded      <= 1'b0;
      measuring   <= 1'b0;
      measured_up <= 1'b0;
      elapsed     <= '0;
      expected    <= '0;
      drift       <= '0;
    end else begin
      loaded <= 1'b1;
      if (!loaded || ratio_load || cal_load) begin
        measuring <= 1'b0;
      end else if (nudge_valid) begin
        measuring   <= track;
        measured_up <= step_up;
        elapsed     <= '0;
        expected    <= $signed({2'b00, integral_fine}) + nudge;
        drift       <= snapshots == 2'd2 ? $signed({2'b00, snapshot_new}) - $signed({2'b00, snapshot_old}) : '0;
      end else if (measuring) begin
        if (!track || elapsed == 9'(TRACK_CYCLES - 1)) measuring <= 1'b0;
        else                                           elapsed   <= elapsed + 1'b1;
      end
    end
  end

  // readback rounds to whole fine LSBs
  assign ratio_up_tracked   = up_q[10:4] + 7'(up_q[3] && up_q[10:4] != 7'd127);
  assign ratio_down_tracked = down_q[10:4] + 7'(down_q[3] && down_q[10:4] != 7'd127);

endmodule
