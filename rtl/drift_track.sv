// Drift tracker

module drift_track (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        vc_hi,
  input  logic        vc_mid,
  input  logic        vc_lo,

  input  logic        enable,
  input  logic        recal_enable,
  input  logic [15:0] interval,
  input  logic        running,
  input  logic        lock,
  input  logic        spread_on,
  input  logic        end_clear,

  output logic [7:0]  code,
  output logic [3:0]  trk,
  output logic [14:0] trk_seg,
  output logic        track_end,
  output logic        recal_request
);

  localparam logic [15:0] SPREAD_LENGTH = 16'd8064;
  localparam logic [15:0] SHORTEST = 16'd512;
  localparam logic [14:0] SEG_MIDDLE = 15'h00FF;

  logic        hi, mid, lo;
  logic        active, tapped, tap_up, tap_held;
  logic        tripped, up, crossed, crossed_next;
  logic [15:0] cycles, counted, interval_length;
  logic [15:0] held, held_next;
  logic [12:0] window, window_next;
  logic signed [16:0] balance, balance_next;
  logic        at_top, at_bottom, at_end, done, window_done, still_outside, outside;
  logic        trip, chase, judged, stepping, reached_end;
  logic [3:0]  segments;
  logic [14:0] top_edge;

  // Synchronise the comparators
  sync hi_sync (.clk(clk), .rst_n(rst_n), .data(vc_hi), .synced(hi));
  sync mid_sync (.clk(clk), .rst_n(rst_n), .data(vc_mid), .synced(mid));
  sync lo_sync (.clk(clk), .rst_n(rst_n), .data(vc_lo), .synced(lo));

  assign active = running && lock && enable;
  assign tapped = hi != lo;
  assign tap_up = hi;

  // Count the hold, then each interval, this cycle included
  // The comparison is not an equality, so that a shorter interval written
  // mid-count ends the count. An interval under 512 cycles acts as 512,
  // because shorter ones stack steps inside the ring's bias filter.
  assign interval_length = interval[15:9] == '0 ? SHORTEST : interval;
  assign counted = cycles + 16'd1;
  assign done = counted >= interval_length;

  // Judge the outer tap by majority over each interval
  // While it holds, vctrl is still outside the dead band and the code steps
  // every interval, so the tracker keeps up with a fast drift with spread on.
  assign tap_held = up ? hi : lo;
  assign held_next = held + 16'(tap_held);
  assign outside = {held_next, 1'b0} > {1'b0, interval_length};

  // Note whether the middle comparator left the first side in this interval
  // While spread runs and it has not, vctrl is farther from mid-window than
  // the triangle's own swing, and the code may step without waiting for a
  // whole spread period.
  assign crossed_next = crossed || (mid != up);

  // Judge the middle comparator by majority over the judging window
  // The window is the interval, or a whole spread period while the profile
  // runs, so that the triangle's own swing of vctrl cancels. The balance
  // starts at -1 going up and at 0 going down, so its sign alone says whether
  // vctrl stayed on its first side for more than half the window.
  assign window_next = window + 13'd1;
  assign window_done = spread_on ? window_next >= 13'(SPREAD_LENGTH) : done;
  assign balance_next = balance + (mid ? 17'sd1 : -17'sd1);
  assign still_outside = balance_next[16] ^ up;

  // Code ends in the stepping direction
  assign at_top = trk == 4'd15 && trk_seg[14];
  assign at_bottom = trk == 4'd0 && !trk_seg[0];
  assign at_end = up ? at_top : at_bottom;

  // Decide a trip, a step or an end
  assign trip = active && !tripped && tapped && tap_up == up && done;
  assign chase = active && tripped && done && (outside || (spread_on && !crossed_next));
  assign judged = active && tripped && window_done && !chase;
  assign stepping = !at_end && (trip || chase || (judged && still_outside));

  // Flag an end only while the outer tap holds its majority
  // The spread's shortcut alone leaves vctrl inside the dead band, where a
  // new calibration would stop the clock for nothing.
  assign reached_end = at_end && (trip || (chase && outside));

  // Step the code
  // The upper bits are kept as the thermometer that drives the ring, so the
  // outputs come straight from flops and a carry moves one segment.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trk <= 4'd0;
      trk_seg <= SEG_MIDDLE;
    end else if (!running) begin
      trk <= 4'd0;
      trk_seg <= SEG_MIDDLE;
    end else if (stepping && up) begin
      trk <= trk + 4'd1;
      if (trk == 4'd15) trk_seg <= {trk_seg[13:0], 1'b1};
    end else if (stepping) begin
      trk <= trk - 4'd1;
      if (trk == 4'd0) trk_seg <= {1'b0, trk_seg[14:1]};
    end
  end

  // Track the phase and flag the code ends
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tripped <= 1'b0;
      up <= 1'b0;
      track_end <= 1'b0;
      recal_request <= 1'b0;
    end else begin
      if (!active || (judged && !stepping)) tripped <= 1'b0;
      else if (trip && stepping) tripped <= 1'b1;
      if (active && !tripped && tapped) up <= tap_up;
      // Keep track_end through the calibration that it may start, so that
      // software sees it after the relock. Only a read of STATUS clears it.
      if (reached_end) track_end <= 1'b1;
      else if (end_clear) track_end <= 1'b0;
      recal_request <= reached_end && recal_enable;
    end
  end

  // Count held cycles, intervals and judging windows
  // These flops have no reset, because the counters are cleared while
  // tracking is off and the judging window starts again at every step. A
  // held cycle in the other direction starts the hold count again at one.
  always_ff @(posedge clk) begin
    if (!active || (!tripped && !tapped)) cycles <= '0;
    else if (!tripped && tap_up != up)     cycles <= 16'd1;
    else if (done)                         cycles <= '0;
    else                                   cycles <= counted;
    if (!tripped || done) begin
      held <= '0;
      crossed <= 1'b0;
    end else begin
      held <= held_next;
      crossed <= crossed_next;
    end
    if (!tripped || stepping || judged) begin
      window <= '0;
      balance <= {17{up}};
    end else begin
      window <= window_next;
      balance <= balance_next;
    end
  end

  // Read back the code
  // The segment count is the position of the thermometer's top edge.
  always_comb begin
    segments = '0;
    for (int k = 0; k < 15; k++)
      if (top_edge[k]) segments = segments | 4'(k + 1);
  end

  assign top_edge = trk_seg & ~{1'b0, trk_seg[14:1]};

  assign code = {segments, trk};

endmodule
