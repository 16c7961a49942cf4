// Frequency search on the coarse and fine codes, and the holder of band and tap.
// A SAR on the band (tap and fine at mid) is followed by a SAR on the tap,
// single-LSB tap steps until the middle comparator toggles (keeping the nearer
// of the two bracketing taps) and a SAR on the fine word over the long window,
// which moves the tap and runs again if it ends outside the inner window. A
// re-entry can start at the linear steps from the codes in use, and outside a
// search the tap follows the handover's steps. A faster code that reads slower
// than the last sound reading comes from a divider past its limit, so it counts
// as too fast and the search turns back.
module lovat_search #(
  parameter int W       = 22,
  parameter int SETTLE  = 4,
  parameter int RETRIES = 2
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         start_linear,
  input  logic         cancel,
  input  logic         preset,
  input  logic [1:0]   preset_band,
  input  logic [6:0]   preset_tap,
  input  logic [6:0]   preset_fine,
  input  logic [6:0]   window_low,
  input  logic [6:0]   window_high,
  input  logic [3:0]   log2m,
  input  logic [3:0]   log2m_long,
  input  logic         step_up,
  input  logic         step_down,
  output logic         fd_start,
  output logic [3:0]   fd_log2m,
  input  logic         fd_done,
  input  logic         fd_faster,
  input  logic [W-1:0] fd_count,
  input  logic [W-1:0] fd_distance,
  input  logic [7:0]   fd_deadzone,
  output logic [1:0]   band,
  output logic [6:0]   tap,
  output logic [6:0]   fine,
  output logic         tap_changed,
  output logic         done,
  output logic [1:0]   phase
);

  typedef enum logic [1:0] {IDLE, SETTLING, MEASURING} state_t;
  typedef enum logic [1:0] {BAND, TAP, LINEAR, FINE} phase_t;

  state_t       state, state_next;
  phase_t       step, step_next;
  logic         loaded;
  logic [1:0]   band_q, band_next;
  logic [6:0]   tap_q, tap_next, fine_q, fine_next;
  logic [2:0]   bit_index, bit_index_next;
  logic [2:0]   settle, settle_next;
  logic         first, first_next;
  logic         was_faster, was_faster_next;
  logic [W-1:0] last_distance, last_distance_next;
  logic [6:0]   last_tap, last_tap_next;
  logic [1:0]   retries, retries_next;
  logic         done_next;
  logic [6:0]   fine_trial;
  logic [1:0]   last_band, last_band_next;
  logic [6:0]   last_code, last_code_next;
  logic         faster_code;
  logic [W-1:0] last_count, last_count_next;
  logic         have_last, have_last_next;
  logic         implausible, faster;
  logic [W-1:0] distance;

  assign band = loaded ? band_q : preset_band;
  assign tap  = loaded ? tap_q : preset_tap;
  assign fine = loaded ? fine_q : preset_fine;

  assign fd_log2m = step == FINE ? log2m_long : log2m;
  assign phase    = step;

  // Bands overlap, so two codes are ordered only when neither band nor tap
  // says otherwise: a band no higher and a tap no lower is the faster code.
  assign faster_code = band_q <= last_band && tap_q >= last_code && {band_q, tap_q} != {last_band, last_code};
  assign implausible = have_last && faster_code && fd_count + W'(fd_deadzone) < last_count;
  assign faster      = fd_faster || implausible;
  assign distance    = implausible ? '1 : fd_distance;

  always_comb begin
    state_next         = state;
    step_next          = step;
    band_next          = band;
    tap_next           = tap;
    fine_next          = fine;
    bit_index_next     = bit_index;
    settle_next        = settle;
    first_next         = first;
    was_faster_next    = was_faster;
    last_distance_next = last_distance;
    last_tap_next      = last_tap;
    retries_next       = retries;
    last_band_next     = last_band;
    last_code_next     = last_code;
    last_count_next    = last_count;
    have_last_next     = have_last;
    done_next          = 1'b0;
    fd_start           = 1'b0;
    fine_trial         = fine_q;
    fine_trial[bit_index] = fd_faster;

    case (state)
      IDLE: begin
        if (start) begin
          state_next     = SETTLING;
          step_next      = BAND;
          band_next      = 2'b10;
          tap_next       = 7'd64;
          fine_next      = 7'd64;
          bit_index_next = 3'd1;
          settle_next    = 3'(SETTLE);
          have_last_next = 1'b0;
        end else if (start_linear) begin
          state_next     = SETTLING;
          step_next      = LINEAR;
          first_next     = 1'b1;
          fine_next      = 7'd64;
          settle_next    = 3'(SETTLE);
          have_last_next = 1'b0;
        end else if (step_up && tap != 7'd127) begin
          tap_next = tap + 1'b1;
        end else if (step_down && tap != 7'd0) begin
          tap_next = tap - 1'b1;
        end
      end

      SETTLING: begin
        if (settle == 0) begin
          fd_start   = 1'b1;
          state_next = MEASURING;
        end else begin
          settle_next = settle - 1'b1;
        end
      end

      MEASURING: begin
        if (fd_done) begin
          state_next  = SETTLING;
          settle_next = 3'(SETTLE);
          if (step != FINE && !implausible) begin
            last_band_next  = band_q;
            last_code_next  = tap_q;
            last_count_next = fd_count;
            have_last_next  = 1'b1;
          end
          case (step)
            // band up is slower: keep the trial bit while too fast
            BAND: begin
              band_next[bit_index[0]] = faster;
              if (bit_index == 0) begin
                step_next      = TAP;
                bit_index_next = 3'd6;
              end else begin
                bit_index_next = bit_index - 1'b1;
                band_next[0]   = 1'b1;
              end
            end

            // tap up is faster: drop the trial bit while too fast
            TAP: begin
              tap_next[bit_index] = !faster;
              if (bit_index == 0) begin
                step_next  = LINEAR;
                first_next = 1'b1;
              end else begin
                bit_index_next            = bit_index - 1'b1;
                tap_next[bit_index - 1'b1] = 1'b1;
              end
            end

            LINEAR: begin
              first_next         = 1'b0;
              was_faster_next    = faster;
              last_distance_next = distance;
              last_tap_next      = tap_q;
              if (!first && faster != was_faster) begin
                if (last_distance < distance) tap_next = last_tap;
                step_next      = FINE;
                fine_next      = 7'd64;
                bit_index_next = 3'd6;
                retries_next   = 2'(RETRIES);
              end else if (faster && tap_q != 7'd0) begin
                tap_next = tap_q - 1'b1;
              end else if (!faster && tap_q != 7'd127) begin
                tap_next = tap_q + 1'b1;
              end else begin
                step_next      = FINE;
                fine_next      = 7'd64;
                bit_index_next = 3'd6;
                retries_next   = 2'(RETRIES);
              end
            end

            // fine up is slower: keep the trial bit while too fast
            FINE: begin
              fine_next = fine_trial;
              if (bit_index != 0) begin
                bit_index_next            = bit_index - 1'b1;
                fine_next[bit_index - 1'b1] = 1'b1;
              end else if (fine_trial > window_high && tap_q != 7'd0 && retries != 0) begin
                tap_next       = tap_q - 1'b1;
                fine_next      = 7'd64;
                bit_index_next = 3'd6;
                retries_next   = retries - 1'b1;
              end else if (fine_trial < window_low && tap_q != 7'd127 && retries != 0) begin
                tap_next       = tap_q + 1'b1;
                fine_next      = 7'd64;
                bit_index_next = 3'd6;
                retries_next   = retries - 1'b1;
              end else begin
                state_next = IDLE;
                done_next  = 1'b1;
              end
            end
          endcase
        end
      end

      default: state_next = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      step          <= BAND;
      loaded        <= 1'b0;
      band_q        <= '0;
      tap_q         <= '0;
      fine_q        <= '0;
      bit_index     <= '0;
      settle        <= '0;
      first         <= 1'b0;
      was_faster    <= 1'b0;
      last_distance <= '0;
      last_tap      <= '0;
      retries       <= '0;
      last_band     <= '0;
      last_code     <= '0;
      last_count    <= '0;
      have_last     <= 1'b0;
      tap_changed   <= 1'b0;
      done          <= 1'b0;
    end else if (preset) begin
      state       <= IDLE;
      loaded      <= 1'b0;
      tap_changed <= tap != preset_tap;
      done        <= 1'b0;
    end else if (cancel && state != IDLE && !start && !start_linear) begin
      state       <= IDLE;
      tap_changed <= 1'b0;
      done        <= 1'b0;
    end else begin
      state         <= state_next;
      step          <= step_next;
      loaded        <= 1'b1;
      band_q        <= band_next;
      tap_q         <= tap_next;
      fine_q        <= fine_next;
      bit_index     <= bit_index_next;
      settle        <= settle_next;
      first         <= first_next;
      was_faster    <= was_faster_next;
      last_distance <= last_distance_next;
      last_tap      <= last_tap_next;
      retries       <= retries_next;
      last_band     <= last_band_next;
      last_code     <= last_code_next;
      last_count    <= last_count_next;
      have_last     <= have_last_next;
      tap_changed   <= tap_next != tap;
      done          <= done_next;
    end
  end

endmodule
