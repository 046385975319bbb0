// Tracking bench closed around the loop model

`timescale 1ps / 1fs

module tracking_bench_tb;

  localparam real REF_PERIOD_PS = 4000.0;
  localparam real FREF = 250e6;
  localparam real TARGET_HZ = 3.0e9;
  localparam real SPREAD_PERCENT = 1.0;
  localparam int  TIMEOUT_CYCLES = 4000;
  localparam int  SPREAD_CYCLES = 8064;
  localparam real RAMP_SECONDS = 400e-6;
  localparam real DROOP_VOLTS = 0.020;
  localparam real DROOP_SECONDS = 50e-6;
  localparam real DROOP_EDGE_SECONDS = 1e-6;
  localparam real SUPPLY_LOW = 0.665;
  localparam real SUPPLY_HIGH = 0.735;
  localparam real TEMP_COLD = -40.0;
  localparam real TEMP_HOT = 125.0;
  localparam int  MIDDLE_CODE = 128;
  localparam int  TRACK_END_BIT = 7;
  localparam real END_SHORTFALL = 0.975;
  localparam real WARMING_DEGREES = 22.6;
  localparam int  SLOWING_CYCLES = 3500;

  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] RATIO_INT = 7'h01;
  localparam logic [6:0] RATIO_FRAC = 7'h02;
  localparam logic [6:0] TRACK = 7'h06;
  localparam logic [6:0] TRACK_INTERVAL = 7'h07;
  localparam logic [6:0] STATUS = 7'h08;
  localparam logic [6:0] RESULT = 7'h09;
  localparam logic [6:0] TRACK_CODE = 7'h0C;
  localparam logic [6:0] TABLE = 7'h40;

  localparam logic [15:0] ENABLE = 16'h1;
  localparam logic [15:0] SPREAD = 16'h2;
  localparam logic [15:0] TRACK_ON = 16'h1;
  localparam logic [15:0] TRACK_RECAL = 16'h2;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bus_sel = 1'b0;
  logic        bus_write = 1'b0;
  logic [6:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0;
  logic [15:0] bus_rdata;
  logic        lock, cal_fail;
  logic [4:0]  modulus, band;
  logic [2:0]  icp;
  logic        pump_en, force_en, bias_en, vco_en, ring_fast;
  logic [1:0]  force_sel;
  logic        fb_clk;
  logic        vc_hi, vc_mid, vc_lo, track_en;
  logic [3:0]  trk;
  logic [14:0] trk_seg;

  string case_name = "";
  string case_path = "";
  int    checks_passed = 0;
  int    checks_failed = 0;
  longint ref_cycles = 0;

  // Watch state, kept while watching is set
  bit     watching = 1'b0;
  int     losses = 0;
  int     steps = 0;
  int     reversals = 0;
  int     last_direction = 0;
  int     code_low = 255;
  int     code_high = 0;
  int     code_last = MIDDLE_CODE;
  real    margin_low = 1.0;
  real    margin_high = 1.0;
  real    loss_vctrl = -1.0;
  logic   lock_last = 1'b0;
  logic   force_last = 1'b0;
  int     calibrations = 0;
  int     code_at_calibration = -1;

  ravspread_logic dut (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
    .bus_sel(bus_sel), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .lock(lock), .cal_fail(cal_fail), .modulus(modulus), .band(band), .icp(icp), .pump_en(pump_en),
    .force_en(force_en), .force_sel(force_sel), .bias_en(bias_en), .vco_en(vco_en), .ring_fast(ring_fast),
    .vc_hi(vc_hi), .vc_mid(vc_mid), .vc_lo(vc_lo), .trk(trk), .trk_seg(trk_seg), .track_en(track_en)
  );

  loop_model model (
    .ref_clk(ref_clk), .modulus(modulus), .band(band), .icp(icp), .pump_en(pump_en), .force_en(force_en),
    .force_sel(force_sel), .bias_en(bias_en), .vco_en(vco_en), .ring_fast(ring_fast), .trk(trk), .trk_seg(trk_seg),
    .track_en(track_en), .fb_clk(fb_clk), .vc_hi(vc_hi), .vc_mid(vc_mid), .vc_lo(vc_lo)
  );

  always #(REF_PERIOD_PS / 2) ref_clk = ~ref_clk;
  always @(posedge ref_clk) ref_cycles++;

  // Checks
  task automatic check(input bit condition, input string what);
    if (condition) begin
      checks_passed++;
      $display("  ok   %s", what);
    end else begin
      checks_failed++;
      $display("  FAIL %s", what);
    end
  endtask

  // Bus
  task automatic write(input logic [6:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    bus_sel = 1'b1;
    bus_write = 1'b1;
    bus_addr = addr;
    bus_wdata = data;
    @(negedge ref_clk);
    bus_sel = 1'b0;
    bus_write = 1'b0;
  endtask

  // Sample the combinational read data at the rising edge, ahead of a clear on read
  task automatic read(input logic [6:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    bus_sel = 1'b1;
    bus_write = 1'b0;
    bus_addr = addr;
    @(posedge ref_clk);
    data = bus_rdata;
    @(negedge ref_clk);
    bus_sel = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  function automatic int code_now;
    code_now = trk;
    for (int k = 0; k < 15; k++) code_now += trk_seg[k] ? 16 : 0;
  endfunction

  // Losses of lock, code steps and reversals, and the room left in the window
  always @(posedge ref_clk) begin
    int code;
    real low, high;
    if (watching) begin
      if (lock_last === 1'b1 && lock !== 1'b1) begin
        losses++;
        if (loss_vctrl < 0.0) loss_vctrl = model.v_ctrl;
        $display("  lock lost at %.2f us, vctrl %.3f V, supply %.3f V, %.1f C, code %0d", $realtime * 1e-6,
                 model.v_ctrl, model.supply, model.temp, code_now());
      end
      lock_last = lock;
      if (force_last !== 1'b1 && force_en === 1'b1) begin
        calibrations++;
        if (code_at_calibration < 0) code_at_calibration = code_now();
      end
      force_last = force_en;
      code = code_now();
      if (lock === 1'b1 && code != code_last) begin
        steps++;
        if (last_direction != 0 && (code > code_last ? 1 : -1) != last_direction) reversals++;
        last_direction = code > code_last ? 1 : -1;
      end
      code_last = code;
      if (code < code_low) code_low = code;
      if (code > code_high) code_high = code;
      low = model.v_ctrl - 0.20;
      high = model.supply - 0.20 - model.v_ctrl;
      if (lock === 1'b1 && low < margin_low) margin_low = low;
      if (lock === 1'b1 && high < margin_high) margin_high = high;
    end
  end

  task automatic start_watch;
    losses = 0;
    steps = 0;
    reversals = 0;
    last_direction = 0;
    code_last = code_now();
    code_low = code_last;
    code_high = code_last;
    margin_low = 1.0;
    margin_high = 1.0;
    loss_vctrl = -1.0;
    lock_last = lock;
    force_last = force_en;
    calibrations = 0;
    code_at_calibration = -1;
    watching = 1'b1;
  endtask

  // Reset, load the corner's data and set the calibration point, the table's own for a supply of 0
  task automatic begin_case(input string corner, input real supply, input real temp);
    string osc_file, drift_file;
    #1;
    rst_n = 1'b0;
    osc_file = {case_path, "/oscillator_", corner, ".txt"};
    drift_file = {case_path, "/drift_", corner, ".txt"};
    model.load(osc_file);
    if (!model.loaded) begin
      $display("  FAIL oscillator data: %s", model.load_error);
      checks_failed++;
      finish_case();
    end
    model.load_drift(drift_file);
    if (!model.drift_loaded) begin
      $display("  FAIL drift data: %s", model.drift_error);
      checks_failed++;
      finish_case();
    end
    if (supply <= 0.0) begin
      supply = model.vdd;
      temp = model.table_temp;
    end
    model.ramp_to(supply, temp, 0.0);
    $display("  %s data, table at %.3f V and %.0f C, calibrated at %.3f V and %.0f C", corner, model.vdd,
             model.table_temp, supply, temp);
    cycles(4);
    rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic finish_case;
    $display("case %s: %s (%0d checks passed, %0d failed, %.2f us simulated)", case_name,
             checks_failed == 0 && checks_passed > 0 ? "PASS" : "FAIL", checks_passed, checks_failed,
             $realtime * 1e-6);
    $display("checks %0d passed, %0d failed", checks_passed, checks_failed);
    $display("losses %0d", losses);
    $finish;
  endtask

  // Triangle of +-percent, zero at entry 0, written as the logic bench writes it
  task automatic write_triangle(input real ratio, input real percent);
    real peak;
    int  value;
    peak = ratio * percent / 100.0 * 65536.0;
    for (int k = 0; k < 64; k++) begin
      if (k <= 16)      value = $rtoi(peak * k / 16.0);
      else if (k <= 48) value = $rtoi(peak * (32 - k) / 16.0);
      else              value = $rtoi(peak * (k - 64) / 16.0);
      write(TABLE + 7'(k), 16'(value));
    end
  endtask

  // Lock at 3.0 GHz, with spread on after lock where asked
  task automatic lock_up(input bit spread, input logic [15:0] track, output bit locked);
    longint start;
    write(RATIO_INT, 16'd12);
    write(RATIO_FRAC, 16'd0);
    write(TRACK, track);
    if (spread) write_triangle(12.0, SPREAD_PERCENT);
    write(CONTROL, ENABLE | (spread ? SPREAD : 16'h0));
    start = ref_cycles;
    while (!(lock === 1'b1) && !(cal_fail === 1'b1) && ref_cycles - start < TIMEOUT_CYCLES + 200) @(posedge ref_clk);
    locked = lock === 1'b1 && cal_fail === 1'b0;
    check(locked, $sformatf("lock at 3.0 GHz without cal_fail (%.2f us), band %0d, code %0d", (ref_cycles - start) * 4e-3,
                            band, code_now()));

    // A case that never locks counts as a loss, so that it cannot pass the row
    if (!locked) losses = 1;
  endtask

  // Mean ring frequency over a number of reference cycles
  task automatic measure(input int count, output real freq);
    real start_phase, start_time;
    @(negedge ref_clk);
    model.advance();
    start_phase = model.phase;
    start_time = $realtime;
    cycles(count);
    @(negedge ref_clk);
    model.advance();
    freq = (model.phase - start_phase) / (($realtime - start_time) * 1e-12);
  endtask

  // Mean vctrl over one spread period
  task automatic mean_vctrl(output real mean);
    mean = 0.0;
    repeat (SPREAD_CYCLES / 8) begin
      cycles(8);
      mean += model.v_ctrl;
    end
    mean = mean / (SPREAD_CYCLES / 8);
  endtask

  task automatic report_watch(input string what);
    $display("  %s: code %0d to %0d, %0d steps, %0d reversals, %0d losses, room in the window %.1f mV below and %.1f mV above",
             what, code_low, code_high, steps, reversals, losses, margin_low * 1e3, margin_high * 1e3);
  endtask

  // Crossed ramp, then a droop from its end point
  task automatic case_ramp(input string corner, input real supply_from, input real temp_from, input real supply_to,
                           input real temp_to);
    bit  locked;
    int  expected_sign;
    real freq, error_ppm;
    string direction;
    logic [15:0] status;

    begin_case(corner, supply_from, temp_from);
    lock_up(1'b1, TRACK_ON, locked);
    if (!locked) finish_case();
    cycles(SPREAD_CYCLES / 4);
    start_watch();

    // The ring slows when it warms or its supply falls, so the code must rise
    expected_sign = (model.supply_per_volt * (supply_to - supply_from) +
                     model.temp_per_degree * (temp_to - temp_from)) < 0.0 ? 1 : -1;
    $display("  ramp to %.3f V and %.0f C over %.0f us at %.2f us", supply_to, temp_to, RAMP_SECONDS * 1e6,
             $realtime * 1e-6);
    model.ramp_to(supply_to, temp_to, RAMP_SECONDS);
    cycles($rtoi(RAMP_SECONDS / 4e-9) + SPREAD_CYCLES);
    report_watch("after the ramp and one spread period");
    check(losses == 0, $sformatf("lock held through the ramp (%0d losses)", losses));
    check(margin_low >= 0.0 && margin_high >= 0.0, "vctrl stayed inside the window while locked");
    direction = expected_sign > 0 ? "up" : "down";
    check(expected_sign * (code_now() - MIDDLE_CODE) > 0, $sformatf("code moved %s, to %0d", direction, code_now()));
    read(STATUS, status);
    check(status[TRACK_END_BIT] == 1'b0, $sformatf("track_end clear (STATUS 0x%04h)", status));

    // Droop after the tracker has acted
    // Wait until it has re-centred vctrl and stopped, which with spread on
    // takes a spread period a step, so that the droop meets vctrl at rest.
    for (int period = 0; period < 16 && dut.tracker.tripped; period++) cycles(SPREAD_CYCLES);
    check(!dut.tracker.tripped, "the tracker came to rest before the droop");
    $display("  droop of %.0f mV for %.0f us at %.2f us, vctrl %.3f V, code %0d", DROOP_VOLTS * 1e3,
             DROOP_SECONDS * 1e6, $realtime * 1e-6, model.v_ctrl, code_now());
    model.ramp_to(supply_to - DROOP_VOLTS, temp_to, DROOP_EDGE_SECONDS);
    cycles($rtoi(DROOP_SECONDS / 4e-9));
    model.ramp_to(supply_to, temp_to, DROOP_EDGE_SECONDS);
    cycles(SPREAD_CYCLES / 2);
    report_watch("after the droop");
    check(losses == 0, $sformatf("lock held through the ramp and the droop (%0d losses)", losses));
    measure(SPREAD_CYCLES, freq);
    error_ppm = (freq / TARGET_HZ - 1.0) * 1e6;
    check(error_ppm > -100.0 && error_ppm < 100.0,
          $sformatf("mean frequency over a spread period %+.1f ppm from 3.0 GHz", error_ppm));
    check(model.code_errors == 0 && model.modulus_errors == 0, "no tracking code or modulus outside its range");
    watching = 1'b0;
  endtask

  // Tracking disabled on the crossed ramp at ss: lock must be lost
  task automatic case_disabled;
    bit locked;
    longint start;
    begin_case("ss", SUPPLY_HIGH, TEMP_COLD);
    lock_up(1'b1, 16'h0, locked);
    if (!locked) finish_case();
    cycles(SPREAD_CYCLES / 4);
    start_watch();
    model.ramp_to(SUPPLY_LOW, TEMP_HOT, RAMP_SECONDS);
    start = ref_cycles;
    while (losses == 0 && ref_cycles - start < $rtoi(RAMP_SECONDS / 4e-9) + SPREAD_CYCLES) @(posedge ref_clk);
    report_watch("ramp with tracking off");
    check(losses > 0, $sformatf("lock lost with tracking off (%.2f us into the ramp, vctrl %.3f V)",
                                (ref_cycles - start) * 4e-3, loss_vctrl));
    check(code_high == MIDDLE_CODE && code_low == MIDDLE_CODE, "code held at 128 with tracking off");
    watching = 1'b0;
  endtask

  // Riding near the upper tap with spread: the code must not hunt
  task automatic case_near_tap;
    bit  locked;
    real mean, ring_here, ring_there, drift, target, change;
    begin_case("tt", 0.0, 0.0);
    lock_up(1'b1, TRACK_ON, locked);
    if (!locked) finish_case();
    mean_vctrl(mean);

    // Warm the die until the mean vctrl sits 10 mV under the tap, so that the spread crosses it
    target = 0.60 * model.supply - 0.010;
    ring_here = model.ring_now(band, mean);
    ring_there = model.ring_now(band, target);
    drift = 1.0 + model.supply_per_volt * (model.supply - model.vdd) + model.temp_per_degree * (model.temp - model.table_temp);
    change = drift * (ring_here / ring_there - 1.0) / model.temp_per_degree;
    $display("  mean vctrl %.3f V, code %0d; warming %.1f C over 20 us to move it to %.3f V", mean, code_now(), change,
             target);
    model.ramp_to(model.supply, model.temp + change, 20e-6);
    cycles(5000);
    start_watch();
    cycles(4 * SPREAD_CYCLES);
    mean_vctrl(mean);
    report_watch("five spread periods near the tap");
    check(losses == 0, $sformatf("lock held near the tap (%0d losses)", losses));
    check(reversals <= 1, $sformatf("code turned back %0d times (at most once)", reversals));
    check(mean > 0.20 && mean < model.supply - 0.20, $sformatf("mean vctrl %.3f V inside the window", mean));
    check(model.code_errors == 0, "no tracking code outside its range");
    watching = 1'b0;
  endtask

  // A fast warming with spread on and TRACK_INTERVAL written under its floor
  // The die warms 22.6 C in 20 us at tt, which moves vctrl past the upper tap.
  // An interval of 16 cycles must act as 512, so that the code follows the
  // ring's bias filter instead of running ahead of it and losing lock.
  task automatic case_short_interval;
    bit  locked;
    logic [15:0] interval;
    begin_case("tt", 0.0, 0.0);
    lock_up(1'b1, TRACK_ON, locked);
    if (!locked) finish_case();
    write(TRACK_INTERVAL, 16'd16);
    read(TRACK_INTERVAL, interval);
    check(interval == 16'd16, $sformatf("TRACK_INTERVAL reads back the 16 written (%0d)", interval));
    cycles(SPREAD_CYCLES / 4);
    start_watch();

    $display("  warming %.1f C over 20 us at %.2f us, vctrl %.3f V, code %0d", WARMING_DEGREES, $realtime * 1e-6,
             model.v_ctrl, code_now());
    model.ramp_to(model.supply, model.temp + WARMING_DEGREES, 20e-6);
    cycles(5000 + 5 * SPREAD_CYCLES);
    report_watch("20 us warming and five spread periods");
    check(losses == 0, $sformatf("lock held through the warming (%0d losses)", losses));
    check(margin_low >= 0.0 && margin_high >= 0.0, "vctrl stayed inside the window while locked");
    check(code_now() > MIDDLE_CODE, $sformatf("code moved up, to %0d", code_now()));
    check(model.code_errors == 0 && model.modulus_errors == 0, "no tracking code or modulus outside its range");
    watching = 1'b0;
  endtask

  // Drift to the code's end, with spread off
  // The ring is slowed in 0.5% steps every 14 us, under the 0.62% that the code can follow
  // at its shortest interval, until the top code, at its measured reach, restores it only with vctrl
  // about 2.5% of frequency above mid-window, past the upper tap and inside the window.
  task automatic case_code_end(input bit recal);
    bit  locked;
    int  waited;
    real freq, error_ppm, slowest;
    logic [15:0] status, code_read;
    begin_case("tt", 0.0, 0.0);
    lock_up(1'b0, TRACK_ON | (recal ? TRACK_RECAL : 16'h0), locked);
    if (!locked) finish_case();
    cycles(250);
    start_watch();
    slowest = END_SHORTFALL / model.code_ratio[2];
    for (int k = 1; 1.0 - 0.005 * (k - 1) > slowest; k++) begin
      model.detune = 1.0 - 0.005 * k < slowest ? slowest : 1.0 - 0.005 * k;
      cycles(SLOWING_CYCLES);
    end
    waited = 0;
    while (waited < 40000 && code_now() != 255 && calibrations == 0) begin
      @(posedge ref_clk);
      waited++;
    end
    $display("  code %0d at %.2f us, vctrl %.3f V", code_now(), $realtime * 1e-6, model.v_ctrl);

    // Wait for the end flag, and with recal for the new calibration and lock
    waited = 0;
    while (waited < 6000 && !(recal ? calibrations > 0 && lock === 1'b1 : dut.track_end === 1'b1)) begin
      @(posedge ref_clk);
      waited++;
    end
    report_watch("after the slowing");
    if (!recal) begin
      cycles(5000);
      read(STATUS, status);
      read(TRACK_CODE, code_read);
      check(code_read == 16'd255, $sformatf("TRACK_CODE reads the top code (%0d)", code_read));
      check(status[TRACK_END_BIT] == 1'b1, $sformatf("STATUS.track_end set (0x%04h)", status));
      read(STATUS, status);
      check(status[TRACK_END_BIT] == 1'b0, $sformatf("STATUS.track_end cleared by the read (0x%04h)", status));
      check(calibrations == 0, "no new calibration with recal clear");
      check(losses == 0 ? (model.v_ctrl < model.supply - 0.20) : (loss_vctrl > model.supply - 0.20 - 0.05),
            $sformatf("lock %s, vctrl %.3f V against the window top at %.3f V", losses == 0 ? "held" : "lost",
                      losses == 0 ? model.v_ctrl : loss_vctrl, model.supply - 0.20));
    end else begin
      check(calibrations == 1 && code_at_calibration == MIDDLE_CODE,
            $sformatf("%0d new calibration at the code end, from code %0d", calibrations, code_at_calibration));
      check(lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock again on band %0d", band));
      cycles(500);
      measure(250, freq);
      error_ppm = (freq / TARGET_HZ - 1.0) * 1e6;
      check(lock === 1'b1 && error_ppm > -100.0 && error_ppm < 100.0,
            $sformatf("loop frequency %+.1f ppm from 3.0 GHz after the new calibration", error_ppm));
      read(STATUS, status);
      check(status[TRACK_END_BIT] == 1'b1, $sformatf("track_end kept through the new calibration (STATUS 0x%04h)", status));
      read(STATUS, status);
      check(status[TRACK_END_BIT] == 1'b0, $sformatf("track_end cleared by the read (STATUS 0x%04h)", status));
    end
    check(model.code_errors == 0 && model.modulus_errors == 0, "no tracking code or modulus outside its range");
    watching = 1'b0;
  endtask

  // Pick the case
  initial begin
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("cases=%s", case_path));
    $display("case %s: start", case_name);
    fork
      begin
        if (case_name == "ramp_ss") case_ramp("ss", SUPPLY_HIGH, TEMP_COLD, SUPPLY_LOW, TEMP_HOT);
        else if (case_name == "ramp_ff") case_ramp("ff", SUPPLY_LOW, TEMP_HOT, SUPPLY_HIGH, TEMP_COLD);
        else if (case_name == "ramp_tt_warm") case_ramp("tt", SUPPLY_HIGH, TEMP_COLD, SUPPLY_LOW, TEMP_HOT);
        else if (case_name == "ramp_tt_cool") case_ramp("tt", SUPPLY_LOW, TEMP_HOT, SUPPLY_HIGH, TEMP_COLD);
        else if (case_name == "near_tap") case_near_tap();
        else if (case_name == "short_interval") case_short_interval();
        else if (case_name == "end_no_recal") case_code_end(1'b0);
        else if (case_name == "end_recal") case_code_end(1'b1);
        else if (case_name == "disabled") case_disabled();
        else begin
          $display("  FAIL unknown case '%s'", case_name);
          checks_failed++;
        end
      end
      begin
        #900us;
        $display("  FAIL simulation limit of 900 us reached");
        checks_failed++;
      end
    join_any
    finish_case();
  end

endmodule
