// ravspread logic top

module ravspread_logic #(
  parameter logic [4:0] RESET_BAND = 5'd16,
  parameter logic [2:0] RESET_ICP = 3'd3,
  parameter logic       RESET_MANUAL = 1'b0,
  parameter logic       RESET_PUMP_EN = 1'b1
) (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,

  input  logic        bus_sel,
  input  logic        bus_write,
  input  logic [6:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,

  output logic        lock,
  output logic        cal_fail,
  output logic [4:0]  modulus,
  output logic [4:0]  band,
  output logic [2:0]  icp,
  output logic        pump_en,
  output logic        force_en,
  output logic [1:0]  force_sel,
  output logic        bias_en,
  output logic        vco_en,
  output logic        ring_fast,

  input  logic        vc_hi,
  input  logic        vc_mid,
  input  logic        vc_lo,
  output logic [3:0]  trk,
  output logic [14:0] trk_seg,
  output logic        track_en
);

  logic ref_rst_n, fb_rst_n;

  logic        enable, spread_en, recal, manual;
  logic [20:0] ratio;
  logic [9:0]  ring_hold;
  logic [11:0] gain_target;
  logic [4:0]  manual_band;
  logic [2:0]  manual_icp;
  logic        manual_ring_fast, manual_pump_en, manual_force_en;
  logic [1:0]  manual_force_sel;
  logic        table_write;
  logic [4:0]  table_addr;
  logic [15:0] table_data;

  logic        loss_seen;
  logic [3:0]  state;
  logic [1:0]  cause;
  logic [4:0]  result_band;
  logic [2:0]  result_icp;
  logic [11:0] band_count;
  logic [12:0] gain_delta;

  logic        count_open, count_done;
  logic [11:0] count;
  logic [9:0]  edges;
  logic        lock_run, loss;
  logic [1:0]  mode;
  logic        spread_allowed, spread_request, spread_fb, spread_busy, busy_fb;
  logic signed [15:0] offset;

  logic        track_enable, track_recal, status_read, track_end, track_request, running;
  logic [15:0] track_interval;
  logic [7:0]  track_code;

  // Synchronise the reset release in each domain
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .sync_rst_n(ref_rst_n));
  reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .sync_rst_n(fb_rst_n));

  regs #(
    .RESET_BAND(RESET_BAND), .RESET_ICP(RESET_ICP), .RESET_MANUAL(RESET_MANUAL), .RESET_PUMP_EN(RESET_PUMP_EN)
  ) registers (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .bus_sel(bus_sel), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .enable(enable), .spread_en(spread_en), .recal(recal), .manual(manual),
    .ratio(ratio), .ring_hold(ring_hold), .gain_target(gain_target),
    .manual_band(manual_band), .manual_icp(manual_icp), .manual_ring_fast(manual_ring_fast),
    .manual_pump_en(manual_pump_en), .manual_force_en(manual_force_en), .manual_force_sel(manual_force_sel),
    .track_enable(track_enable), .track_recal(track_recal), .track_interval(track_interval),
    .status_read(status_read),
    .table_write(table_write), .table_addr(table_addr), .table_data(table_data),
    .lock(lock), .cal_fail(cal_fail), .loss_seen(loss_seen), .state(state), .cause(cause),
    .result_band(result_band), .result_icp(result_icp), .band_count(band_count), .gain_delta(gain_delta),
    .track_end(track_end), .track_code(track_code)
  );

  sequencer #(
    .RESET_BAND(RESET_BAND), .RESET_ICP(RESET_ICP), .RESET_MANUAL(RESET_MANUAL), .RESET_PUMP_EN(RESET_PUMP_EN)
  ) control (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(enable), .recal(recal), .manual(manual), .ratio(ratio), .ring_hold(ring_hold),
    .gain_target(gain_target),
    .manual_band(manual_band), .manual_icp(manual_icp), .manual_ring_fast(manual_ring_fast),
    .manual_pump_en(manual_pump_en), .manual_force_en(manual_force_en), .manual_force_sel(manual_force_sel),
    .count_open(count_open), .count_done(count_done), .count(count),
    .lock_run(lock_run), .lock(lock), .loss(loss),
    .track_recal(track_request), .track_moved(track_code != 8'd128), .running(running),
    .band(band), .icp(icp), .pump_en(pump_en), .force_en(force_en), .force_sel(force_sel),
    .bias_en(bias_en), .vco_en(vco_en), .ring_fast(ring_fast), .mode(mode), .spread_allowed(spread_allowed),
    .cal_fail(cal_fail), .loss_seen(loss_seen), .state(state), .cause(cause),
    .result_band(result_band), .result_icp(result_icp), .band_count(band_count), .gain_delta(gain_delta)
  );

  fb_counter counter (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fb_clk(fb_clk), .fb_rst_n(fb_rst_n),
    .open(count_open), .done(count_done), .count(count), .edges(edges)
  );

  lock_detect detector (
    .clk(ref_clk), .rst_n(ref_rst_n), .run(lock_run), .edges(edges), .lock(lock), .loss(loss)
  );

  // Track the drift of vctrl while locked
  drift_track tracker (
    .clk(ref_clk), .rst_n(ref_rst_n), .vc_hi(vc_hi), .vc_mid(vc_mid), .vc_lo(vc_lo),
    .enable(track_enable), .recal_enable(track_recal), .interval(track_interval), .running(running),
    .lock(lock), .spread_on(spread_busy), .end_clear(status_read),
    .code(track_code), .trk(trk), .trk_seg(trk_seg), .track_end(track_end), .recal_request(track_request)
  );

  // Power the window comparators with the ring
  assign track_en = vco_en;

  // Start spread only from an idle profile
  // A request that falls while the profile runs is not raised again until the
  // profile has finished its period, so every start is at the zero crossing.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)                          spread_request <= 1'b0;
    else if (!spread_en || !spread_allowed)  spread_request <= 1'b0;
    else if (!spread_busy)                   spread_request <= 1'b1;
  end

  sync spread_sync (.clk(fb_clk), .rst_n(fb_rst_n), .data(spread_request), .synced(spread_fb));
  sync busy_sync (.clk(ref_clk), .rst_n(ref_rst_n), .data(busy_fb), .synced(spread_busy));

  // Run the profile
  // Table writes are dropped while spread is requested or still running,
  // because the divided-clock side reads the entries without a synchroniser.
  spread_profile profile (
    .write_clk(ref_clk),
    .write_rst_n(ref_rst_n),
    .write_enable(table_write && !spread_request && !spread_busy),
    .write_addr(table_addr),
    .write_data(table_data),
    .clk(fb_clk),
    .rst_n(fb_rst_n),
    .enable(spread_fb),
    .busy(busy_fb),
    .offset(offset)
  );

  modulus_path divider_ratio (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .ratio(ratio), .mode(mode),
    .fb_clk(fb_clk), .fb_rst_n(fb_rst_n), .offset(offset), .modulus(modulus)
  );

endmodule
