// Start-up and calibration sequencer

module sequencer #(
  parameter logic [4:0] RESET_BAND = 5'd16,
  parameter logic [2:0] RESET_ICP = 3'd3,
  parameter logic       RESET_MANUAL = 1'b0,
  parameter logic       RESET_PUMP_EN = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        recal,
  input  logic        manual,
  input  logic [20:0] ratio,
  input  logic [9:0]  ring_hold,
  input  logic [11:0] gain_target,
  input  logic [4:0]  manual_band,
  input  logic [2:0]  manual_icp,
  input  logic        manual_ring_fast,
  input  logic        manual_pump_en,
  input  logic        manual_force_en,
  input  logic [1:0]  manual_force_sel,

  output logic        count_open,
  input  logic        count_done,
  input  logic [11:0] count,

  output logic        lock_run,
  input  logic        lock,
  input  logic        loss,

  input  logic        track_recal,
  input  logic        track_moved,
  output logic        running,

  output logic [4:0]  band,
  output logic [2:0]  icp,
  output logic        pump_en,
  output logic        force_en,
  output logic [1:0]  force_sel,
  output logic        bias_en,
  output logic        vco_en,
  output logic        ring_fast,
  output logic [1:0]  mode,
  output logic        spread_allowed,

  output logic        cal_fail,
  output logic        loss_seen,
  output logic [3:0]  state,
  output logic [1:0]  cause,
  output logic [4:0]  result_band,
  output logic [2:0]  result_icp,
  output logic [11:0] band_count,
  output logic [12:0] gain_delta
);

  typedef enum logic [3:0] {
    OFF = 4'd0,
    START = 4'd1,
    SETTLE = 4'd2,
    BAND_SETTLE = 4'd3,
    BAND_COUNT = 4'd4,
    GAIN_SETTLE = 4'd5,
    GAIN_COUNT = 4'd6,
    TRIM = 4'd7,
    LOCK_WAIT = 4'd8,
    RUN = 4'd9,
    FAIL = 4'd10,
    MANUAL = 4'd11
  } state_t;

  localparam logic [1:0] MODULATOR = 2'd0;
  localparam logic [1:0] COUNT_BAND = 2'd1;
  localparam logic [1:0] COUNT_GAIN = 2'd2;

  localparam logic [1:0] TAP_LOW = 2'd0;
  localparam logic [1:0] TAP_MID = 2'd1;
  localparam logic [1:0] TAP_HIGH = 2'd2;

  localparam logic [1:0] CAUSE_BAND = 2'd1;
  localparam logic [1:0] CAUSE_GAIN = 2'd2;
  localparam logic [1:0] CAUSE_LOCK = 2'd3;

  localparam int BAND_SETTLE_CYCLES = 16;
  localparam int BAND_COUNT_CYCLES = 64;
  localparam int GAIN_SETTLE_CYCLES = 32;
  localparam int GAIN_COUNT_CYCLES = 128;
  localparam int TRIM_CYCLES = 32;
  localparam int LOCK_TIMEOUT = 4000;

  state_t      current;
  logic [9:0]  timer;
  logic [11:0] elapsed;
  logic [4:0]  settle_last;
  logic        enable_d, counting;

  logic [2:0]  step;
  logic [4:0]  prefix, trial, last_band, other_band, chosen;
  logic [11:0] last_count;
  logic        last_fast;
  logic        high_tap;
  logic [11:0] low_count;

  logic signed [12:0] delta;
  logic [32:0] product, multiplicand;
  logic [11:0] multiplier;
  logic [16:0] threshold;
  logic [3:0]  rounded;

  logic signed [25:0] offset_now, offset_last;
  logic [25:0] distance_now, distance_last;
  logic        fast;
  logic [4:0]  nearer_band;
  logic signed [15:0] delta_wide, reach_low, reach_high;
  logic        reachable;
  logic        calibrating;

  logic [4:0]  band_next;
  logic [2:0]  icp_next;
  logic        pump_en_next, force_en_next, bias_en_next, vco_en_next, ring_fast_next;
  logic [1:0]  force_sel_next, mode_next;

  // Compare a count with the band-search target of 8 N
  // The target 8 x (N_int + N_frac / 65536) is compared as count x 8192
  // against the 21-bit ratio word, so it needs no division.
  assign offset_now = $signed({1'b0, count, 13'd0}) - $signed({5'd0, ratio});
  assign offset_last = $signed({1'b0, last_count, 13'd0}) - $signed({5'd0, ratio});
  assign distance_now = offset_now < 0 ? 26'(-offset_now) : 26'(offset_now);
  assign distance_last = offset_last < 0 ? 26'(-offset_last) : 26'(offset_last);
  assign fast = !offset_now[25];

  // Keep the nearer of the last binary step and its neighbour
  // A tie goes to the band counted last, so that a dead oscillator, whose
  // counts are all zero, ends on band 0 and fails there.
  assign nearer_band = distance_now <= distance_last ? other_band : last_band;

  // Judge whether an end band reaches the target
  // The gain counts at 0.36 and 0.64 vdd, widened by a quarter of their
  // difference each way, span about the 0.20 V to vdd - 0.20 V window. The
  // target 32 N in gain counts is compared as 128 N = ratio / 512 against four
  // times that span. The neighbouring band's count is no measure of the reach,
  // because the bank step at an end can be narrower or wider than the window.
  assign delta_wide = 16'($signed(gain_delta));
  assign reach_low = $signed({2'd0, low_count, 2'd0}) - delta_wide;
  assign reach_high = $signed({2'd0, low_count, 2'd0}) + (delta_wide <<< 2) + delta_wide;
  assign reachable = $signed({4'd0, ratio}) >= $signed({reach_low, 9'd0})
                     && $signed({4'd0, ratio}) <= $signed({reach_high, 9'd0});

  // Pick the neighbour that brackets the target with the last binary step
  // A kept step leaves the next slower band to count (or band 30 from 31), and
  // a dropped one the next faster band, which band 0 needs as it is never tried.
  always_comb begin
    if (last_fast) other_band = last_band == 5'd31 ? 5'd30 : last_band + 5'd1;
    else           other_band = last_band - 5'd1;
  end

  assign calibrating = current != OFF && current != RUN && current != FAIL && current != MANUAL;
  assign delta = $signed({1'b0, count}) - $signed({1'b0, low_count});

  // Step the sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      if (RESET_MANUAL) current <= MANUAL;
      else              current <= OFF;
      timer <= '0;
      elapsed <= '0;
      settle_last <= 5'(BAND_SETTLE_CYCLES - 1);
      enable_d <= 1'b0;
      counting <= 1'b0;
      count_open <= 1'b0;
      step <= '0;
      prefix <= '0;
      trial <= 5'd16;
      last_band <= 5'd16;
      last_count <= '0;
      last_fast <= 1'b0;
      chosen <= RESET_BAND;
      high_tap <= 1'b0;
      low_count <= '0;
      product <= '0;
      multiplicand <= '0;
      multiplier <= '0;
      threshold <= '0;
      rounded <= '0;
      cal_fail <= 1'b0;
      loss_seen <= 1'b0;
      cause <= '0;
      result_band <= '0;
      result_icp <= '0;
      band_count <= '0;
      gain_delta <= '0;
      spread_allowed <= 1'b0;
    end else begin
      enable_d <= enable;
      timer <= timer + 10'd1;
      if (calibrating && elapsed != 12'hfff) elapsed <= elapsed + 12'd1;
      if (loss) loss_seen <= 1'b1;
      if (enable_d && !enable) loss_seen <= 1'b0;

      case (current)
        OFF, MANUAL: begin
          spread_allowed <= current == MANUAL;
          if (!enable) cal_fail <= 1'b0;
          if (!enable) cause <= '0;
          if (manual) current <= MANUAL;
          else if (enable) begin
            current <= START;
            timer <= '0;
            elapsed <= '0;
          end else current <= OFF;
        end

        // Hold the ring bias bypass, then let the filtered bias settle
        START:
          if (timer + 10'd1 >= ring_hold) begin
            current <= SETTLE;
            timer <= '0;
            settle_last <= 5'(BAND_SETTLE_CYCLES - 1);
          end

        SETTLE:
          if (timer == 10'(settle_last)) begin
            current <= BAND_SETTLE;
            timer <= '0;
            step <= '0;
            prefix <= '0;
            trial <= 5'd16;
          end

        // Search the bands at N_cal = 8
        BAND_SETTLE:
          if (timer == 10'(BAND_SETTLE_CYCLES - 1)) begin
            current <= BAND_COUNT;
            timer <= '0;
            count_open <= 1'b1;
            counting <= 1'b1;
          end

        BAND_COUNT: begin
          if (counting && timer == 10'(BAND_COUNT_CYCLES - 1)) begin
            count_open <= 1'b0;
            counting <= 1'b0;
          end
          if (count_done) begin
            band_count <= count;
            current <= BAND_SETTLE;
            timer <= '0;
            if (step < 3'd5) begin
              // Keep this bit when the band is at or above the target frequency
              last_band <= trial;
              last_count <= count;
              last_fast <= fast;
              if (fast) prefix <= trial;
              step <= step + 3'd1;
              if (step == 3'd4) trial <= fast ? (trial == 5'd31 ? 5'd30 : trial + 5'd1) : trial - 5'd1;
              else trial <= (fast ? trial : prefix) | (5'd8 >> step);
            end else begin
              chosen <= nearer_band;
              result_band <= nearer_band;
              current <= GAIN_SETTLE;
              high_tap <= 1'b0;
            end
          end
        end

        // Count at the low and high taps at N_cal = 4
        GAIN_SETTLE:
          if (timer == 10'(GAIN_SETTLE_CYCLES - 1)) begin
            current <= GAIN_COUNT;
            timer <= '0;
            count_open <= 1'b1;
            counting <= 1'b1;
          end

        GAIN_COUNT: begin
          if (counting && timer == 10'(GAIN_COUNT_CYCLES - 1)) begin
            count_open <= 1'b0;
            counting <= 1'b0;
          end
          if (count_done) begin
            timer <= '0;
            if (!high_tap) begin
              low_count <= count;
              high_tap <= 1'b1;
              current <= GAIN_SETTLE;
            end else begin
              gain_delta <= delta;
              current <= TRIM;
            end
          end
        end

        // Work out round(G N / delta) one step a cycle
        // The product G x N is built by shift and add in 12 cycles, then the
        // rounded quotient r counts the thresholds (2k - 1) delta / 2 that
        // G x N / delta reaches, for k = 1 to 13.
        TRIM: begin
          if (timer == 10'd0) begin
            product <= '0;
            multiplicand <= 33'(ratio);
            multiplier <= gain_target;
          end else if (timer <= 10'd12) begin
            if (multiplier[0]) product <= product + multiplicand;
            multiplicand <= multiplicand << 1;
            multiplier <= multiplier >> 1;
          end else if (timer == 10'd13) begin
            threshold <= 17'(gain_delta[11:0]);
            rounded <= '0;
          end else if (timer <= 10'd26) begin
            if (threshold <= 17'(product[32:19])) rounded <= rounded + 4'd1;
            threshold <= threshold + {4'd0, gain_delta[11:0], 1'b0};
          end
          if (timer == 10'(TRIM_CYCLES - 1)) begin
            timer <= '0;
            if ((chosen == 5'd0 || chosen == 5'd31) && !reachable) begin
              current <= FAIL;
              cal_fail <= 1'b1;
              cause <= CAUSE_BAND;
            end else if (gain_delta[12] || gain_delta == '0 || rounded < 4'd3 || rounded > 4'd12) begin
              current <= FAIL;
              cal_fail <= 1'b1;
              cause <= CAUSE_GAIN;
            end else begin
              result_icp <= rounded < 4'd4 ? 3'd0 : rounded > 4'd11 ? 3'd7 : 3'(rounded - 4'd4);
              current <= LOCK_WAIT;
            end
          end
        end

        // Close the loop and wait for lock
        LOCK_WAIT:
          if (lock) begin
            current <= RUN;
            spread_allowed <= 1'b1;
          end

        // Recalibrate on a loss of lock, or at once if recal is set while lock is lost
        // The tracking code returns to the middle for calibration, so a tracker
        // that has moved it, or that asks for the recalibration at a code end,
        // restarts from START to bypass the ring-bias filter while it settles.
        RUN:
          if (track_recal || (recal && !lock)) begin
            if (track_recal || track_moved) current <= START;
            else                            current <= SETTLE;
            timer <= '0;
            elapsed <= '0;
            settle_last <= 5'(GAIN_SETTLE_CYCLES - 1);
            spread_allowed <= 1'b0;
          end

        FAIL: ;

        default: current <= OFF;
      endcase

      // Time out calibration that has not reached lock
      if (calibrating && elapsed >= 12'(LOCK_TIMEOUT - 1) && !(current == LOCK_WAIT && lock)) begin
        current <= FAIL;
        count_open <= 1'b0;
        counting <= 1'b0;
        cal_fail <= 1'b1;
        cause <= CAUSE_LOCK;
      end

      // Leave calibration at once on power-down or manual mode
      if ((!enable || manual) && current != OFF && current != MANUAL) begin
        if (manual) current <= MANUAL;
        else        current <= OFF;
        count_open <= 1'b0;
        counting <= 1'b0;
        spread_allowed <= 1'b0;
      end
    end
  end

  assign state = current;
  assign running = current == RUN;

  // Decode the analog controls
  always_comb begin
    band_next = chosen;
    icp_next = result_icp;
    pump_en_next = 1'b0;
    force_en_next = 1'b0;
    force_sel_next = TAP_MID;
    bias_en_next = 1'b1;
    vco_en_next = 1'b1;
    ring_fast_next = 1'b0;
    mode_next = MODULATOR;
    case (current)
      OFF: begin
        band_next = RESET_BAND;
        icp_next = RESET_ICP;
        bias_en_next = 1'b0;
        vco_en_next = 1'b0;
      end
      START, SETTLE: begin
        ring_fast_next = current == START;
        force_en_next = 1'b1;
        band_next = 5'd16;
        mode_next = COUNT_BAND;
      end
      BAND_SETTLE, BAND_COUNT: begin
        force_en_next = 1'b1;
        band_next = trial;
        mode_next = COUNT_BAND;
      end
      GAIN_SETTLE, GAIN_COUNT: begin
        force_en_next = 1'b1;
        force_sel_next = high_tap ? TAP_HIGH : TAP_LOW;
        band_next = chosen;
        mode_next = COUNT_GAIN;
      end
      TRIM: begin
        force_en_next = 1'b1;
        band_next = chosen;
      end
      LOCK_WAIT, RUN: begin
        pump_en_next = 1'b1;
        band_next = chosen;
      end
      FAIL: begin
        force_en_next = 1'b1;
        band_next = chosen;
      end
      MANUAL: begin
        band_next = manual_band;
        icp_next = manual_icp;
        pump_en_next = manual_pump_en;
        force_en_next = manual_force_en;
        force_sel_next = manual_force_sel;
        ring_fast_next = manual_ring_fast;
      end
      default: ;
    endcase
  end

  // Register the controls so that no decode glitch reaches the analog blocks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= RESET_BAND;
      icp <= RESET_ICP;
      pump_en <= RESET_MANUAL && RESET_PUMP_EN;
      force_en <= 1'b0;
      force_sel <= RESET_MANUAL ? TAP_LOW : TAP_MID;
      bias_en <= RESET_MANUAL;
      vco_en <= RESET_MANUAL;
      ring_fast <= 1'b0;
      mode <= MODULATOR;
      lock_run <= 1'b0;
    end else begin
      band <= band_next;
      icp <= icp_next;
      pump_en <= pump_en_next;
      force_en <= force_en_next;
      force_sel <= force_sel_next;
      bias_en <= bias_en_next;
      vco_en <= vco_en_next;
      ring_fast <= ring_fast_next;
      mode <= mode_next;
      lock_run <= current == LOCK_WAIT || current == RUN
                  || (current == MANUAL && manual_pump_en && !manual_force_en);
    end
  end

endmodule
