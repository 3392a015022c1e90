// Calibration and lock sequencer
module seq
  import puttick_pkg::*;
(
    input  logic        ref_clk,
    input  logic        ref_rst_n,

    // configuration, static while the sequence runs
    input  logic [ 4:0] n_cfg,
    input  logic        band_ovr_en,
    input  logic [ 3:0] band_ovr,
    input  logic        code_ovr_en,
    input  logic [ 4:0] code_ovr,
    input  logic        start,
    input  logic        ref_dead,

    // counter and lock detector
    output logic        count_restart,
    output logic [ 8:0] count_window,
    input  logic [15:0] count,
    input  logic        count_valid,
    output logic        lock_enable,
    input  logic        lock_in,

    // analog controls
    output logic [ 3:0] band,
    output logic [ 4:0] icp,
    output logic [ 1:0] psel,
    output logic [ 3:0] ptap,
    output logic        preset,
    output logic        pfdrst,
    output logic        rstb,
    output logic [ 4:0] n,
    output logic        en,

    // status
    output state_t      state,
    output logic [ 2:0] fail,
    output logic        lock,
    output logic        window_bad,
    output logic        bad_toggle,
    output logic [15:0] monitor_count,
    output logic [ 3:0] monitor_windows
);

  localparam int DIVIDE_BITS = 21;

  // The tap remainder reaches 64*span before a compare, 22 bits at the largest span
  localparam int TAP_BITS = 22;

  logic [9:0] timer;

  // band search
  measure_t measure;
  logic [1:0] bit_index;
  logic [3:0] best;
  logic [15:0] count_best, count_above;
  logic best_known, accept;

  // gain calibration
  logic at_lo, moved, override_band, override_code;
  logic [15:0] count_lo, count_hi;

  // pump code division
  logic [DIVIDE_BITS-1:0] numerator, divisor, quotient, remainder;
  logic [DIVIDE_BITS:0] remainder_shifted;
  logic [4:0] divide_step;

  // preset tap
  logic [TAP_BITS-1:0] tap_remainder, tap_divisor;
  logic [16:0] tap_sum, tap_offset;
  logic [4:0] tap_next, tap_end, tap_choice;
  logic [3:0] tap_quotient;
  logic [2:0] tap_step;
  logic no_span, tap_low, tap_high, tap_fits, tap_clamped;

  // loop closure
  logic closed, closed_neg;

  logic [15:0] search_target, gain_target, monitor_target, monitor_limit, monitor_error;
  logic [16:0] span, count_span;
  logic [17:0] reach;

  assign search_target = 16'(n) << 4;
  assign gain_target = 16'(n) << 5;
  assign monitor_target = 16'(n) << 8;
  assign span = {1'b0, count_hi} - {1'b0, count_lo};

  // Reach of the end bands: the loop holds vi up to one and a half preset
  // spans beyond vpre_lo or vpre_hi, so a target that near band 0 or band 15
  // is kept. At ff and -40 C band 0 runs 25 % above 2.5 GHz at vpre_lo.
  assign count_span = {1'b0, count_hi} - {1'b0, count};
  assign reach = count_span[16] ? '0 : {1'b0, count_span} + {2'b0, count_span[16:1]};
  assign monitor_error = count > monitor_target ? count - monitor_target : monitor_target - count;
  assign accept = count <= search_target;
  assign remainder_shifted = {remainder, numerator[DIVIDE_BITS-1]};

  // Tap division, doubling the remainder against 32*span
  assign tap_divisor = TAP_BITS'(span[15:0]) << 5;
  assign tap_fits = tap_remainder >= tap_divisor;
  assign tap_next = {tap_quotient, tap_fits};

  // Target over count_lo plus one span, 32*N + count_hi - 2*count_lo, unsigned. It wraps
  // only for a target a span or more below count_lo, which tap_low takes to tap 0.
  assign tap_sum = {1'b0, gain_target} + {1'b0, count_hi};
  assign tap_low = tap_sum <= {count_lo, 1'b0};
  assign tap_offset = tap_sum - {count_lo, 1'b0};
  assign tap_high = gain_target >= count_hi;

  // End taps, taken without the division
  assign no_span = span[16] || span == '0;
  assign tap_clamped = no_span || tap_low || tap_high;
  assign tap_end = no_span ? 5'(MID_TAP) : tap_low ? 5'd0 : 5'(TAP_COUNT);
  assign tap_choice = tap_step == 3'd0 ? tap_end : tap_next;

  // Monitor limit: 2 % of 256*N, rounded to counts
  always_comb begin
    case (n)
      5'd10:   monitor_limit = 16'd51;
      5'd11:   monitor_limit = 16'd56;
      5'd12:   monitor_limit = 16'd61;
      5'd13:   monitor_limit = 16'd67;
      5'd14:   monitor_limit = 16'd72;
      5'd15:   monitor_limit = 16'd77;
      5'd16:   monitor_limit = 16'd82;
      5'd17:   monitor_limit = 16'd87;
      5'd18:   monitor_limit = 16'd92;
      default: monitor_limit = 16'd0;
    endcase
  end

  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    return a > b ? a - b : b - a;
  endfunction

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state <= S_PRESET;
      timer <= '0;
      measure <= M_BINARY;
      bit_index <= '0;
      best <= '0;
      count_best <= '0;
      count_above <= '0;
      best_known <= 1'b0;
      at_lo <= 1'b0;
      moved <= 1'b0;
      override_band <= 1'b0;
      override_code <= 1'b0;
      count_lo <= '0;
      count_hi <= '0;
      numerator <= '0;
      divisor <= '0;
      quotient <= '0;
      remainder <= '0;
      divide_step <= '0;
      tap_remainder <= '0;
      tap_quotient <= '0;
      tap_step <= '0;
      count_restart <= 1'b0;
      count_window <= 9'(MONITOR_WINDOW);
      lock_enable <= 1'b0;
      band <= 4'd8;
      icp <= 5'd16;
      psel <= PSEL_MID;
      ptap <= MID_TAP;
      rstb <= 1'b0;
      closed <= 1'b0;
      n <= 5'd16;
      en <= 1'b0;
      fail <= FAIL_NONE;
      lock <= 1'b0;
      window_bad <= 1'b0;
      bad_toggle <= 1'b0;
      monitor_count <= '0;
      monitor_windows <= '0;
    end else begin
      en <= 1'b1;
      count_restart <= 1'b0;
      timer <= timer + 1'b1;

      // Clear the calibration's working state
      // A restart or a reference loss can cut any state short, the division among
      // them, so nothing that a calibration accumulates carries into the next one.
      // The preset's last cycle then sets its own starting values below.
      if (ref_dead || start || state == S_NO_REF || state == S_PRESET) begin
        measure <= M_BINARY;
        bit_index <= '0;
        best <= '0;
        count_best <= '0;
        count_above <= '0;
        best_known <= 1'b0;
        at_lo <= 1'b0;
        moved <= 1'b0;
        override_band <= 1'b0;
        override_code <= 1'b0;
        count_lo <= '0;
        count_hi <= '0;
        numerator <= '0;
        divisor <= '0;
        quotient <= '0;
        remainder <= '0;
        divide_step <= '0;
        tap_remainder <= '0;
        tap_quotient <= '0;
        tap_step <= '0;
        ptap <= MID_TAP;
      end

      // Monitor windows, and loss of lock while locked
      if (count_valid && count_window == 9'(MONITOR_WINDOW)) begin
        monitor_count <= count;
        monitor_windows <= monitor_windows + 1'b1;
        if (state == S_LOCKED && monitor_error > monitor_limit) begin
          window_bad <= 1'b1;
          bad_toggle <= ~bad_toggle;
          lock <= 1'b0;
        end
      end

      if (ref_dead) begin
        state <= S_NO_REF;
        rstb <= 1'b0;
        closed <= 1'b0;
        lock_enable <= 1'b0;
        lock <= 1'b0;
      end else if (start || state == S_NO_REF) begin
        state <= S_PRESET;
        timer <= '0;
        band <= 4'd8;
        icp <= 5'd16;
        psel <= PSEL_MID;
        rstb <= 1'b0;
        closed <= 1'b0;
        lock_enable <= 1'b0;
        lock <= 1'b0;
        fail <= FAIL_NONE;
        window_bad <= 1'b0;
      end else begin
        case (state)

          // Hold the presets while bias and regulator start, then take the configuration
          S_PRESET: begin
            if (timer == 10'(PRESET_CYCLES - 1)) begin
              timer <= '0;
              n <= n_cfg;
              override_band <= band_ovr_en;
              override_code <= code_ovr_en;
              best <= '0;
              best_known <= 1'b0;
              moved <= 1'b0;
              at_lo <= 1'b0;
              if (band_ovr_en) begin
                band <= band_ovr;
                psel <= PSEL_HI;
                state <= S_GAIN_SETTLE;
              end else begin
                band <= 4'd8;
                bit_index <= 2'd3;
                measure <= M_BINARY;
                state <= S_SEARCH_SETTLE;
              end
            end
          end

          // The restart reaches the counter one edge later and its sampling runs
          // SAMPLE_LAG edges behind, so the window opens SETTLE_CYCLES after the change.
          // A preset change waits longer, because vi settles on Ci through the preset switch.
          S_SEARCH_SETTLE, S_GAIN_SETTLE: begin
            if (timer == (state == S_SEARCH_SETTLE ? 10'(SETTLE_CYCLES + SAMPLE_LAG - 2)
                                                   : 10'(GAIN_SETTLE_CYCLES + SAMPLE_LAG - 2))) begin
              timer <= '0;
              count_restart <= 1'b1;
              if (state == S_SEARCH_SETTLE) begin
                count_window <= 9'(SEARCH_WINDOW);
                state <= S_SEARCH_COUNT;
              end else begin
                count_window <= 9'(GAIN_WINDOW);
                state <= S_GAIN_COUNT;
              end
            end
          end

          // Binary search from the top bit, keeping a bit while the count stays at or below 16*N
          S_SEARCH_COUNT: begin
            if (count_valid) begin
              timer <= '0;
              case (measure)
                M_BINARY: begin
                  // The last band refused is always the one above the band found
                  if (accept) begin
                    best <= band;
                    count_best <= count;
                    best_known <= 1'b1;
                  end else begin
                    count_above <= count;
                  end
                  if (bit_index != 2'd0) begin
                    bit_index <= bit_index - 1'b1;
                    band <= (accept ? band : best) | (4'd1 << (bit_index - 1'b1));
                    state <= S_SEARCH_SETTLE;
                  end else begin
                    state <= S_CHOOSE;
                  end
                end
                default: begin
                  count_best <= count;
                  best_known <= 1'b1;
                  state <= S_CHOOSE;
                end
              endcase
            end
          end

          // Count band 0 if the search refused every bit, then take the nearer of the band and the one above
          S_CHOOSE: begin
            timer <= '0;
            if (!best_known) begin
              measure <= M_BAND;
              band <= best;
              state <= S_SEARCH_SETTLE;
            end else begin
              if (best != 4'd15
                  && distance(count_above, search_target) < distance(count_best, search_target))
                band <= best + 1'b1;
              else band <= best;
              psel <= PSEL_HI;
              at_lo <= 1'b0;
              state <= S_GAIN_SETTLE;
            end
          end

          // Gain counts at vpre_hi and then at vpre_lo, with one band move toward 32*N.
          // vi stays at vpre_lo after the second count, so that every tap lies within
          // one span of it.
          S_GAIN_COUNT: begin
            if (count_valid) begin
              timer <= '0;
              if (!at_lo) begin
                count_hi <= count;
                at_lo <= 1'b1;
                psel <= PSEL_LO;
                state <= S_GAIN_SETTLE;
              end else begin
                count_lo <= count;
                at_lo <= 1'b0;
                if (override_band || (count <= gain_target && gain_target <= count_hi)) begin
                  state <= S_TAP;
                end else if (gain_target > count_hi && band == 4'd15) begin
                  if ({2'b0, gain_target} <= {2'b0, count_hi} + reach) begin
                    state <= S_TAP;
                  end else begin
                    icp <= 5'(CODE_MAX);
                    psel <= PSEL_MID;
                    fail <= FAIL_ABOVE;
                    state <= S_FAIL;
                  end
                end else if (gain_target <= count_hi && band == 4'd0) begin
                  if ({2'b0, gain_target} + reach >= {2'b0, count}) begin
                    state <= S_TAP;
                  end else begin
                    icp <= 5'(CODE_MIN);
                    psel <= PSEL_MID;
                    fail <= FAIL_BELOW;
                    state <= S_FAIL;
                  end
                end else if (!moved) begin
                  moved <= 1'b1;
                  band <= gain_target > count_hi ? band + 1'b1 : band - 1'b1;
                  psel <= PSEL_HI;
                  state <= S_GAIN_SETTLE;
                end else begin
                  state <= S_TAP;
                end
              end
            end
          end

          // Take the tap nearest 32*N, 8 + round(8*(32*N - count_lo)/span), as five quotient
          // bits of (16*(32*N + count_hi - 2*count_lo) + span) / (2*span). vi stays at vpre_lo
          // until the tap is known.
          S_TAP: begin
            if (tap_step == 3'd0) begin
              tap_remainder <= TAP_BITS'(2 * TAP_STEPS) * TAP_BITS'(tap_offset)
                               + TAP_BITS'(span[15:0]);
              tap_quotient <= '0;
              if (!tap_clamped) tap_step <= 3'd5;
            end else begin
              tap_remainder <= (tap_fits ? tap_remainder - tap_divisor : tap_remainder) << 1;
              tap_quotient <= tap_next[3:0];
              tap_step <= tap_step - 1'b1;
            end

            // Move vi to the tap, or to vpre_hi for tap 16, and start its settling time
            if (tap_step == 3'd1 || (tap_step == 3'd0 && tap_clamped)) begin
              timer <= '0;
              if (tap_choice == 5'(TAP_COUNT)) begin
                psel <= PSEL_HI;
                ptap <= MID_TAP;
              end else begin
                psel <= PSEL_MID;
                ptap <= tap_choice[3:0];
              end
              state <= S_DIVIDE;
            end
          end

          // Restoring division: (2*K0_X16*N + 16*span) / (32*span), one quotient bit a cycle
          S_DIVIDE: begin
            if (divide_step == 5'd0) begin
              numerator <= DIVIDE_BITS'(2 * K0_X16) * DIVIDE_BITS'(n)
                           + (DIVIDE_BITS'(span[15:0]) << 4);
              divisor <= DIVIDE_BITS'(span[15:0]) << 5;
              remainder <= '0;
              quotient <= '0;
              if (span[16] || span == '0) state <= S_CODE;
              else divide_step <= 5'(DIVIDE_BITS);
            end else begin
              numerator <= numerator << 1;
              if (remainder_shifted >= {1'b0, divisor}) begin
                remainder <= DIVIDE_BITS'(remainder_shifted - {1'b0, divisor});
                quotient <= {quotient[DIVIDE_BITS-2:0], 1'b1};
              end else begin
                remainder <= DIVIDE_BITS'(remainder_shifted);
                quotient <= {quotient[DIVIDE_BITS-2:0], 1'b0};
              end
              divide_step <= divide_step - 1'b1;
              if (divide_step == 5'd1) state <= S_CODE;
            end
          end

          // Clamp the code to 1..31; a clamp ends calibration unless the code is overridden
          S_CODE: begin
            if (override_code) begin
              icp <= code_ovr;
              state <= S_RELEASE;
            end else if (span[16] || span == '0 || quotient > DIVIDE_BITS'(CODE_MAX)) begin
              icp <= 5'(CODE_MAX);
              fail <= FAIL_CLAMP;
              state <= S_FAIL;
            end else if (quotient < DIVIDE_BITS'(CODE_MIN)) begin
              icp <= 5'(CODE_MIN);
              fail <= FAIL_CLAMP;
              state <= S_FAIL;
            end else begin
              icp <= quotient[4:0];
              state <= S_RELEASE;
            end
          end

          // rstb here, pfdrst and preset at the following falling edge
          S_RELEASE: begin
            // Release no sooner than GAIN_SETTLE_CYCLES after the tap was set, because vi
            // settles on Ci through the preset switch. The timer runs untouched from S_TAP.
            if (timer >= 10'(GAIN_SETTLE_CYCLES - 1)) begin
              timer <= '0;
              rstb <= 1'b1;
              closed <= 1'b1;
              count_restart <= 1'b1;
              count_window <= 9'(GAIN_WINDOW);
              lock_enable <= 1'b1;
              state <= S_LOCK_WAIT;
            end
          end

          S_LOCK_WAIT: begin
            if (lock_in) begin
              lock <= 1'b1;
              lock_enable <= 1'b0;
              count_restart <= 1'b1;
              count_window <= 9'(MONITOR_WINDOW);
              state <= S_LOCKED;
            end else if (timer == 10'(LOCK_CYCLES - 1)) begin
              fail <= FAIL_NO_LOCK;
              state <= S_FAIL;
            end
          end

          S_LOCKED: ;

          // Failure: open the loop at the presets and keep the monitor counting
          default: begin
            rstb <= 1'b0;
            closed <= 1'b0;
            lock_enable <= 1'b0;
            psel <= PSEL_MID;
            ptap <= MID_TAP;
            if (count_window != 9'(MONITOR_WINDOW)) begin
              count_restart <= 1'b1;
              count_window <= 9'(MONITOR_WINDOW);
            end
          end
        endcase
      end
    end
  end

  // Release the detector and the presets half a reference period after rstb
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) closed_neg <= 1'b0;
    else closed_neg <= closed;
  end

  assign preset = ~closed_neg;
  assign pfdrst = ~closed_neg;

endmodule
