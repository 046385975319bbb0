// Logic bench closed around the loop model

`timescale 1ps / 1fs

module logic_bench_tb;

  localparam real REF_PERIOD_PS = 4000.0;
  localparam real FREF = 250e6;
  localparam real COUNT_HZ = FREF * 8.0 / 64.0;
  localparam int  TIMEOUT_CYCLES = 4000;
  localparam int  LOCK_ROW_CYCLES = 2500;
  localparam real OUTSIDE_LEVEL = 0.65;
  localparam real INSIDE_LEVEL = 0.55;

  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] RATIO_INT = 7'h01;
  localparam logic [6:0] RATIO_FRAC = 7'h02;
  localparam logic [6:0] RING_HOLD = 7'h03;
  localparam logic [6:0] MANUAL = 7'h04;
  localparam logic [6:0] GAIN_TARGET = 7'h05;
  localparam logic [6:0] TRACK = 7'h06;
  localparam logic [6:0] TRACK_INTERVAL = 7'h07;
  localparam logic [6:0] STATUS = 7'h08;
  localparam logic [6:0] RESULT = 7'h09;
  localparam logic [6:0] BAND_COUNT = 7'h0A;
  localparam logic [6:0] GAIN_DELTA = 7'h0B;
  localparam logic [6:0] TRACK_CODE = 7'h0C;
  localparam logic [6:0] TABLE = 7'h40;

  localparam logic [15:0] ENABLE = 16'h1;
  localparam logic [15:0] SPREAD = 16'h2;
  localparam logic [15:0] RECAL = 16'h4;
  localparam logic [15:0] MANUAL_MODE = 16'h8;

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
  string osc_path = "";
  int    checks_passed = 0;
  int    checks_failed = 0;
  longint ref_cycles = 0;
  int    limit_us = 200;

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

  // Hold the address over one rising edge, so that a registered read is seen too
  task automatic read(input logic [6:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    bus_sel = 1'b1;
    bus_write = 1'b0;
    bus_addr = addr;
    @(negedge ref_clk);
    data = bus_rdata;
    bus_sel = 1'b0;
  endtask

  // Sample the combinational read data at the rising edge, ahead of a clear on read
  task automatic read_on_edge(input logic [6:0] addr, output logic [15:0] data);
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

  // Reset and load the corner's oscillator and drift data
  task automatic begin_case(input string corner_file);
    string drift_file;
    #1;
    rst_n = 1'b0;
    model.detune = 1.0;
    model.hold_open = 1'b0;
    model.logic_delay_ps = 0.0;
    if (corner_file != "") begin
      model.load(corner_file);
      if (!model.loaded) begin
        $display("  FAIL oscillator data: %s", model.load_error);
        checks_failed++;
        finish_case();
      end
      $display("  oscillator data %s, vdd %.3f V", corner_file, model.vdd);
      drift_file = {osc_path, "/drift_", corner_file.substr(corner_file.len() - 6, corner_file.len() - 5), ".txt"};
      model.load_drift(drift_file);
      if (!model.drift_loaded) begin
        $display("  FAIL drift data: %s", model.drift_error);
        checks_failed++;
        finish_case();
      end
    end
    cycles(4);
    rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic finish_case;
    $display("case %s: %s (%0d checks passed, %0d failed, %.2f us simulated)", case_name,
             checks_failed == 0 && checks_passed > 0 ? "PASS" : "FAIL", checks_passed, checks_failed,
             $realtime * 1e-6);
    $display("checks %0d passed, %0d failed", checks_passed, checks_failed);
    $finish;
  endtask

  function automatic real ratio_of(input int n_int, input int n_frac);
    return n_int + n_frac / 65536.0;
  endfunction

  // Split a ratio into its register fields
  task automatic split(input real ratio, output int n_int, output int n_frac);
    n_int = $rtoi(ratio);
    n_frac = $rtoi((ratio - n_int) * 65536.0 + 0.5);
    if (n_frac == 65536) begin
      n_int++;
      n_frac = 0;
    end
  endtask

  // Band nearest the target at mid-window, and how much nearer than the next
  task automatic nearest_band(input real target_hz, output int best, output real margin_hz);
    real error, best_error, second_error;
    best = 0;
    best_error = 1e30;
    second_error = 1e30;
    for (int b = 0; b < 32; b++) begin
      error = model.ring_freq(b, 0.5 * model.vdd) * model.detune - target_hz;
      if (error < 0) error = -error;
      if (error < best_error) begin
        second_error = best_error;
        best_error = error;
        best = b;
      end else if (error < second_error) begin
        second_error = error;
      end
    end
    margin_hz = second_error - best_error;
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

  task automatic program_ratio(input int n_int, input int n_frac);
    write(RATIO_INT, 16'(n_int));
    write(RATIO_FRAC, 16'(n_frac));
  endtask

  // Enable and wait for lock or failure; returns the reference cycles taken
  task automatic enable_and_wait(input logic [15:0] control, input int limit, output int taken);
    longint start;
    write(CONTROL, control | ENABLE);
    start = ref_cycles;
    while (!(lock === 1'b1) && !(cal_fail === 1'b1) && ref_cycles - start < limit) @(posedge ref_clk);
    taken = int'(ref_cycles - start);
  endtask

  // Band chosen against the typed data at mid-window
  // Where two bands lie within one count of equal distance, either is taken.
  task automatic check_band(input real target_hz);
    int best;
    real margin, chosen_error, best_error;
    logic [15:0] result;
    read(RESULT, result);
    nearest_band(target_hz, best, margin);
    chosen_error = model.ring_freq(result[4:0], 0.5 * model.vdd) * model.detune - target_hz;
    best_error = model.ring_freq(best, 0.5 * model.vdd) * model.detune - target_hz;
    $display("  band %0d (%+.1f MHz at mid-window), nearest %0d (%+.1f MHz), next nearer by %.1f MHz",
             result[4:0], chosen_error * 1e-6, best, best_error * 1e-6, margin * 1e-6);
    check(result[4:0] == best || (margin < COUNT_HZ && (result[4:0] == best + 1 || result[4:0] + 1 == best)),
          $sformatf("band %0d is the nearest at mid-window", result[4:0]));
    check(band == result[4:0], "band output equals RESULT");
  endtask

  // Lock, then hold it: the checks shared by every cold start
  task automatic cold_start(input string corner_file, input real target_hz, input logic [15:0] control);
    int n_int, n_frac, taken, code_low, code_high, expected_delta;
    real ratio, freq, error_ppm, exact, f_low, f_high;
    logic [15:0] status, result, delta;
    bit held;

    begin_case(corner_file);
    split(target_hz / FREF, n_int, n_frac);
    ratio = ratio_of(n_int, n_frac);
    $display("  target %.4f GHz, N = %0d + %0d/65536", ratio * FREF * 1e-9, n_int, n_frac);
    program_ratio(n_int, n_frac);

    enable_and_wait(control, TIMEOUT_CYCLES + 200, taken);
    check(lock === 1'b1 && cal_fail === 1'b0,
          $sformatf("lock asserts without cal_fail (%0d reference cycles, %.2f us)", taken, taken * 4e-3));
    check(lock === 1'b1 && taken <= LOCK_ROW_CYCLES, $sformatf("lock within 10 us of enable (%.2f us)", taken * 4e-3));

    // Band, gain count and trim against the typed data
    check_band(ratio * FREF);
    read(RESULT, result);
    read(GAIN_DELTA, delta);
    f_low = model.ring_freq(result[4:0], 0.36 * model.vdd);
    f_high = model.ring_freq(result[4:0], 0.64 * model.vdd);
    expected_delta = $rtoi((f_high - f_low) * 128e-9 + 0.5);
    check($signed(delta) >= expected_delta - 2 && $signed(delta) <= expected_delta + 2,
          $sformatf("gain count difference %0d within 2 of the model's %0d", $signed(delta), expected_delta));
    exact = 361.0 / 16.0 * ratio / $itor($signed(delta)) - 4.0;
    code_low = $rtoi(exact + 0.5 - 0.02);
    code_high = $rtoi(exact + 0.5 + 0.02);
    if (code_low < 0) code_low = 0;
    if (code_high > 7) code_high = 7;
    if (code_low > 7) code_low = 7;
    check($signed(delta) > 0 && result[10:8] >= code_low && result[10:8] <= code_high && icp == result[10:8],
          $sformatf("pump code %0d in 0..7 and equal to round(G N / delta) - 4 = %.2f", result[10:8], exact));

    // Hold lock, then read the loop's frequency
    held = 1'b1;
    fork
      begin
        repeat (375) begin
          @(posedge ref_clk);
          if (lock !== 1'b1 || cal_fail !== 1'b0) held = 1'b0;
        end
      end
      begin
        cycles(120);
        measure(250, freq);
      end
    join
    error_ppm = (freq / (ratio * FREF) - 1.0) * 1e6;
    check(held && lock === 1'b1, "lock holds for 1.5 us");
    check(error_ppm > -100.0 && error_ppm < 100.0,
          $sformatf("loop frequency %.6f GHz, %+.1f ppm from N x fref over the last 1 us", freq * 1e-9, error_ppm));
    check(model.v_ctrl > 0.20 && model.v_ctrl < model.vdd - 0.20,
          $sformatf("vctrl %.3f V inside the window", model.v_ctrl));
    read(STATUS, status);
    check(status[1:0] == 2'b01 && status[2] == 1'b0 && status[9:8] == 2'd0,
          $sformatf("STATUS reads lock, no failure and no loss (0x%04h)", status));
    check(model.modulus_errors == 0, "divider never given a modulus outside 4..31");
  endtask

  // Cold starts
  task automatic case_cold(input string corner_file, input real target_hz);
    cold_start(corner_file, target_hz, 16'h0);
  endtask

  // Write the first half of a triangle of +-percent, zero at entry 0
  task automatic write_triangle(input real ratio, input real percent);
    real peak;
    int  value;
    peak = ratio * percent / 100.0 * 65536.0;
    for (int k = 0; k < 32; k++) begin
      if (k <= 16) value = $rtoi(peak * k / 16.0);
      else         value = $rtoi(peak * (32 - k) / 16.0);
      write(TABLE + 7'(k), 16'(value));
    end
  endtask

  // Spread: lock, then hold it over more than one period of the triangle
  // Watch lock and the 0.5 us mean frequency over 1.1 periods of the profile
  // Halfway through, the table is overwritten with a large offset, which the
  // logic must drop while spread runs.
  task automatic watch_spread(input real ratio, output bit held, output real swing);
    int  windows;
    real freq, high, low;
    held = 1'b1;
    high = 0.0;
    low = 1e30;
    windows = 8064 * 11 / 10 / 125;
    fork
      begin
        repeat (windows * 125 + 10) begin
          @(posedge ref_clk);
          if (lock !== 1'b1 || cal_fail !== 1'b0) held = 1'b0;
        end
      end
      repeat (windows) begin
        measure(124, freq);
        if (freq > high) high = freq;
        if (freq < low) low = freq;
      end
      begin
        cycles(windows * 125 / 2);
        for (int k = 0; k < 32; k++) write(TABLE + 7'(k), 16'h7FFF);
      end
    join
    swing = (high - low) / (ratio * FREF) * 100.0;
    $display("  0.5 us means from %.4f to %.4f GHz", low * 1e-9, high * 1e-9);
  endtask

  // Spread: lock, then hold it over more than one period of the triangle
  task automatic case_spread(input string corner_file, input real target_hz, input real percent);
    int n_int, n_frac, taken;
    real ratio, swing;
    logic [15:0] status;
    bit held;

    begin_case(corner_file);
    split(target_hz / FREF, n_int, n_frac);
    ratio = ratio_of(n_int, n_frac);
    $display("  target %.4f GHz, N = %0d + %0d/65536, triangle +-%.1f%%", ratio * FREF * 1e-9, n_int, n_frac, percent);
    program_ratio(n_int, n_frac);
    write_triangle(ratio, percent);

    enable_and_wait(SPREAD, TIMEOUT_CYCLES + 200, taken);
    check(lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock asserts with spread enabled (%.2f us)", taken * 4e-3));
    check_band(ratio * FREF);
    watch_spread(ratio, held, swing);
    check(held && lock === 1'b1, "lock holds through 1.1 periods of the spread");
    check(swing > 2.0 * percent * 0.85 && swing < 2.0 * percent * 1.15,
          $sformatf("frequency swings %.3f%% peak to peak, table writes dropped while spread runs", swing));
    read(STATUS, status);
    check(status[2] == 1'b0 && status[1] == 1'b0, $sformatf("no loss of lock or failure seen (STATUS 0x%04h)", status));
    check(model.v_ctrl > 0.20 && model.v_ctrl < model.vdd - 0.20, $sformatf("vctrl %.3f V inside the window", model.v_ctrl));
    check(model.modulus_errors == 0, "divider never given a modulus outside 4..31");
  endtask

  // Spread with recal set: the ring jumps, a new calibration runs and spread resumes
  task automatic case_spread_recal(input string corner_file, input real target_hz, input real percent);
    int n_int, n_frac, taken, waited;
    real ratio, swing;
    bit held;

    begin_case(corner_file);
    split(target_hz / FREF, n_int, n_frac);
    ratio = ratio_of(n_int, n_frac);
    program_ratio(n_int, n_frac);
    write_triangle(ratio, percent);
    enable_and_wait(SPREAD | RECAL, TIMEOUT_CYCLES + 200, taken);
    check(lock === 1'b1, $sformatf("first lock with spread enabled (%.2f us)", taken * 4e-3));
    check_band(ratio * FREF);
    cycles(3000);

    $display("  ring slowed by 20%% at %.2f us, band %0d", $realtime * 1e-6, band);
    model.detune = 0.8;
    waited = 0;
    while (lock === 1'b1 && waited < 1000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock === 1'b0, $sformatf("lock falls (%.2f us after the jump)", waited * 4e-3));
    waited = 0;
    while (lock !== 1'b1 && cal_fail !== 1'b1 && waited < TIMEOUT_CYCLES + 200) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock returns on band %0d (%.2f us after loss)", band,
                                                        waited * 4e-3));
    check_band(ratio * FREF);
    watch_spread(ratio, held, swing);
    check(held && lock === 1'b1, "lock holds through 1.1 periods of the spread");
    check(swing > 2.0 * percent * 0.85 && swing < 2.0 * percent * 1.15,
          $sformatf("spread resumes, frequency swings %.3f%% peak to peak", swing));
    check(model.modulus_errors == 0, "divider never given a modulus outside 4..31");
  endtask

  // Code end with spread on and vctrl inside the dead band
  // The ring is slowed as fast as the code rises, first holding the mean vctrl
  // past the upper tap so that the code steps every interval, and from two
  // steps short of 255 holding it halfway between the middle and the upper tap.
  // With room left in the window, neither STATUS.track_end nor a recalibration
  // may follow, however long the spread keeps the middle comparator high.
  task automatic case_spread_end(input string corner_file, input real target_hz, input real percent);
    int n_int, n_frac, taken, waited, held, requests, calibrations, losses, samples;
    real ratio, level, mean;
    logic [15:0] status;
    bit lock_last, force_last;

    begin_case(corner_file);
    split(target_hz / FREF, n_int, n_frac);
    ratio = ratio_of(n_int, n_frac);
    program_ratio(n_int, n_frac);
    write_triangle(ratio, percent);
    write(TRACK, 16'h3);
    enable_and_wait(SPREAD, TIMEOUT_CYCLES + 200, taken);
    check(lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock with spread and TRACK[1] set (%.2f us)", taken * 4e-3));
    if (lock !== 1'b1) finish_case();

    requests = 0;
    calibrations = 0;
    losses = 0;
    lock_last = lock;
    force_last = force_en;

    // Slow the ring with the code until 255, then hold three spread periods
    level = OUTSIDE_LEVEL * model.supply;
    mean = 0.0;
    samples = 0;
    waited = 0;
    held = 0;
    while (held < 3 * 8064 && calibrations == 0 && waited < 120000) begin
      if (waited % 8 == 0) model.detune = ratio * FREF / model.ring_now(band, level);
      @(posedge ref_clk);
      #1;
      waited++;
      requests += dut.tracker.recal_request === 1'b1;
      calibrations += force_last !== 1'b1 && force_en === 1'b1;
      losses += lock_last === 1'b1 && lock !== 1'b1;
      lock_last = lock;
      force_last = force_en;
      if (code_now() >= 253 && level != INSIDE_LEVEL * model.supply) begin
        level = INSIDE_LEVEL * model.supply;
        $display("  code %0d at %.2f us, mean vctrl now held at %.3f V", code_now(), $realtime * 1e-6, level);
      end
      if (code_now() == 255) held++;
      if (held > 2 * 8064) begin
        mean += model.v_ctrl;
        samples++;
      end
    end
    mean = samples > 0 ? mean / samples : 0.0;

    check(code_now() == 255 && dut.tracker.spread_on === 1'b1,
          $sformatf("code %0d with spread running at %.2f us", code_now(), $realtime * 1e-6));
    check(mean > 0.50 * model.supply && mean < 0.60 * model.supply,
          $sformatf("mean vctrl %.3f V over the last spread period, between the middle and the upper tap", mean));

    read_on_edge(STATUS, status);
    check(status[7] == 1'b0, $sformatf("STATUS.track_end clear (0x%04h)", status));
    check(requests == 0 && calibrations == 0,
          $sformatf("no recalibration request (%0d cycles) and no new calibration (%0d)", requests, calibrations));
    check(losses == 0 && lock === 1'b1, $sformatf("lock held (%0d losses)", losses));
    check(model.v_ctrl > 0.20 && model.v_ctrl < model.supply - 0.20, $sformatf("vctrl %.3f V inside the window",
                                                                                model.v_ctrl));
    check(model.code_errors == 0 && model.modulus_errors == 0, "no tracking code or modulus outside its range");
  endtask

  // Target at a band's mid-window frequency
  task automatic case_band_end(input string corner_file, input int target_band);
    model.load(corner_file);
    cold_start(corner_file, model.ring_freq(target_band, 0.5 * model.vdd), 16'h0);
    check(band == 5'(target_band), $sformatf("search ends on band %0d", target_band));
  endtask

  // Band chosen by the search alone, read once the gain step starts
  task automatic search_only(input real target_hz, output int chosen);
    int n_int, n_frac, waited;
    split(target_hz / FREF, n_int, n_frac);
    write(CONTROL, 16'h0);
    cycles(8);
    program_ratio(n_int, n_frac);
    write(CONTROL, ENABLE);
    waited = 0;
    while (!(force_en === 1'b1 && force_sel === 2'd0 && modulus === 5'd4) && !(cal_fail === 1'b1) && waited < 2000) begin
      @(posedge ref_clk);
      waited++;
    end
    cycles(2);
    chosen = band;
  endtask

  // Sixth step: two targets between the same pair of bands, one nearer each
  // Whichever band the five binary steps end on, one of the two targets needs
  // the sixth step to move to the nearer band.
  task automatic sixth_step_pair(input int first, input int last);
    int pair, chosen;
    real step, widest, mid, target;
    mid = 0.5 * model.vdd;
    widest = 0.0;
    pair = first;
    for (int b = first; b < last; b++) begin
      step = model.ring_freq(b, mid) - model.ring_freq(b + 1, mid);
      if (step > widest && model.ring_freq(b, mid) / FREF < 30.0 && model.ring_freq(b + 1, mid) / FREF > 5.0) begin
        widest = step;
        pair = b;
      end
    end
    $display("  bands %0d and %0d at mid-window: %.4f and %.4f GHz, step %.1f MHz (%.1f counts)", pair, pair + 1,
             model.ring_freq(pair, mid) * 1e-9, model.ring_freq(pair + 1, mid) * 1e-9, widest * 1e-6, widest / COUNT_HZ);
    for (int side = 0; side < 2; side++) begin
      target = model.ring_freq(pair + 1, mid) + (side == 0 ? 0.8 : 0.2) * widest;
      search_only(target, chosen);
      check(chosen == pair + side, $sformatf("target %.4f GHz, nearer band %0d: search chose %0d", target * 1e-9,
                                             pair + side, chosen));
    end
  endtask

  task automatic case_sixth_step(input string corner_file);
    begin_case(corner_file);
    sixth_step_pair(0, 1);
    sixth_step_pair(1, 30);
    check(cal_fail === 1'b0, "no calibration failure");
  endtask

  // Loss of lock after the ring slows by 20%
  task automatic case_loss(input string corner_file, input real target_hz, input bit recal);
    int n_int, n_frac, taken, waited;
    real freq, error_ppm, ratio;
    logic [15:0] status, count_before, count_after, result_before, result_after;
    bit recalibrated;

    begin_case(corner_file);
    split(target_hz / FREF, n_int, n_frac);
    ratio = ratio_of(n_int, n_frac);
    program_ratio(n_int, n_frac);
    enable_and_wait(recal ? RECAL : 16'h0, TIMEOUT_CYCLES + 200, taken);
    check(lock === 1'b1, $sformatf("first lock (%.2f us)", taken * 4e-3));
    check_band(ratio * FREF);
    cycles(100);
    read(RESULT, result_before);
    read(BAND_COUNT, count_before);

    // Slow the ring by 20%, beyond what the window can pull back
    $display("  ring slowed by 20%% at %.2f us, band %0d, vctrl %.3f V", $realtime * 1e-6, band, model.v_ctrl);
    model.detune = 0.8;
    waited = 0;
    while (lock === 1'b1 && waited < 1000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock === 1'b0, $sformatf("lock falls (%.2f us after the jump)", waited * 4e-3));
    read(STATUS, status);
    check(status[2] == 1'b1, $sformatf("loss_seen set (STATUS 0x%04h)", status));

    // Watch for a new calibration
    recalibrated = 1'b0;
    waited = 0;
    while (waited < (recal ? TIMEOUT_CYCLES : 1500) && !(recal && lock === 1'b1 && recalibrated)) begin
      @(posedge ref_clk);
      if (force_en === 1'b1) recalibrated = 1'b1;
      waited++;
    end
    read(RESULT, result_after);
    read(BAND_COUNT, count_after);
    if (!recal) begin
      check(!recalibrated && result_after == result_before && count_after == count_before,
            "no new calibration in 6 us with recal clear");
      check(cal_fail === 1'b0, "cal_fail stays low");
    end else begin
      check(recalibrated, "a new calibration runs with recal set");
      check(lock === 1'b1, $sformatf("lock returns (%.2f us after loss), band %0d before", waited * 4e-3,
                                     result_before[4:0]));
      check_band(ratio * FREF);
      cycles(125);
      measure(250, freq);
      error_ppm = (freq / (ratio * FREF) - 1.0) * 1e6;
      check(lock === 1'b1 && error_ppm > -100.0 && error_ppm < 100.0,
            $sformatf("lock holds, loop frequency %+.1f ppm from N x fref", error_ppm));
    end

    // Power down clears the flags
    write(CONTROL, 16'h0);
    cycles(8);
    read(STATUS, status);
    check(lock === 1'b0 && status[2:0] == 3'd0 && bias_en === 1'b0 && vco_en === 1'b0 && pump_en === 1'b0,
          $sformatf("clearing enable powers down and clears lock and loss_seen (STATUS 0x%04h)", status));
  endtask

  // RATIO_INT stepped while locked: with recal set, the new ratio is calibrated
  task automatic case_ratio_step(input string corner_file);
    int taken, waited;
    real freq, error_ppm;
    begin_case(corner_file);
    program_ratio(12, 0);
    enable_and_wait(RECAL, TIMEOUT_CYCLES + 200, taken);
    check(lock === 1'b1, $sformatf("lock at N = 12 (%.2f us)", taken * 4e-3));
    cycles(100);

    write(RATIO_INT, 16'd13);
    waited = 0;
    while (lock === 1'b1 && waited < 1000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock === 1'b0, $sformatf("lock falls after RATIO_INT steps to 13 (%.2f us)", waited * 4e-3));
    waited = 0;
    while (lock !== 1'b1 && cal_fail !== 1'b1 && waited < TIMEOUT_CYCLES + 200) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock === 1'b1 && cal_fail === 1'b0, $sformatf("lock returns at N = 13 (%.2f us after loss)", waited * 4e-3));
    check_band(13.0 * FREF);
    cycles(125);
    measure(250, freq);
    error_ppm = (freq / (13.0 * FREF) - 1.0) * 1e6;
    check(lock === 1'b1 && error_ppm > -100.0 && error_ppm < 100.0,
          $sformatf("loop frequency %.6f GHz, %+.1f ppm from 13 x fref", freq * 1e-9, error_ppm));
  endtask

  // Loss threshold: the loop held open at integer N, the divided clock moved by whole edges
  // A difference of one edge from the value at lock must keep lock, two must drop it.
  task automatic slip_and_watch(input int edges, input int cycles_watched, output int held_cycles);
    model.slip(edges);
    held_cycles = 0;
    while (lock === 1'b1 && held_cycles < cycles_watched) begin
      @(posedge ref_clk);
      held_cycles++;
    end
  endtask

  task automatic case_loss_threshold(input string corner_file);
    int taken, held_cycles;
    logic [15:0] status;
    begin_case(corner_file);

    // Delay the divided clock to the logic by half a reference cycle, because in lock its edges
    // otherwise fall on the reference edges that sample its count
    model.logic_delay_ps = REF_PERIOD_PS / 2;
    program_ratio(12, 0);
    enable_and_wait(16'h0, TIMEOUT_CYCLES + 200, taken);
    check(lock === 1'b1, $sformatf("lock at N = 12 (%.2f us)", taken * 4e-3));
    cycles(100);
    model.hold_open = 1'b1;
    cycles(64);

    for (int sign = 1; sign >= -1; sign -= 2) begin
      slip_and_watch(sign, 400, held_cycles);
      check(lock === 1'b1, $sformatf("lock holds 400 cycles with the divided clock %0d edge from lock", sign));
      slip_and_watch(sign, 400, held_cycles);
      check(lock === 1'b0 && held_cycles <= 80,
            $sformatf("lock falls %0d cycles after the divided clock moves %0d edges from lock", held_cycles, 2 * sign));
      read(STATUS, status);
      check(status[2] == 1'b1, $sformatf("loss_seen set (STATUS 0x%04h)", status));
      if (sign == 1) begin
        while (lock !== 1'b1 && held_cycles < 800) begin
          @(posedge ref_clk);
          held_cycles++;
        end
        check(lock === 1'b1, "lock asserts again on the steady open loop");
        cycles(64);
      end
    end
  endtask

  // A lasting offset with the loop held open must be flagged
  task automatic case_offset(input string corner_file, input real target_hz, input real offset, input int limit_cycles);
    int n_int, n_frac, taken, waited;
    logic [15:0] status;

    begin_case(corner_file);
    split(target_hz / FREF, n_int, n_frac);
    program_ratio(n_int, n_frac);
    enable_and_wait(16'h0, TIMEOUT_CYCLES + 200, taken);
    check(lock === 1'b1, $sformatf("lock (%.2f us)", taken * 4e-3));
    check_band(ratio_of(n_int, n_frac) * FREF);
    cycles(200);

    // Freeze vctrl, then move the ring
    model.hold_open = 1'b1;
    model.detune = 1.0 + offset;
    waited = 0;
    while (lock === 1'b1 && waited < limit_cycles + 1000) begin
      @(posedge ref_clk);
      waited++;
    end
    check(lock === 1'b0 && waited <= limit_cycles,
          $sformatf("lock falls %.2f us after a %+.2f%% offset (limit %.2f us)", waited * 4e-3, offset * 100.0,
                    limit_cycles * 4e-3));
    read(STATUS, status);
    check(status[2] == 1'b1, $sformatf("loss_seen set (STATUS 0x%04h)", status));
  endtask

  // Register map
  task automatic case_registers;
    logic [15:0] value;
    logic [6:0]  rw_addr [0:7];
    logic [15:0] rw_reset [0:7];
    logic [15:0] rw_mask [0:7];
    logic [6:0]  other [0:4];
    begin_case("");
    rw_addr = '{CONTROL, RATIO_INT, RATIO_FRAC, RING_HOLD, MANUAL, GAIN_TARGET, TRACK, TRACK_INTERVAL};
    rw_reset = '{16'd0, 16'd12, 16'd0, 16'd80, 16'd0, 16'd361, 16'd1, 16'd512};
    rw_mask = '{16'h000F, 16'h001F, 16'hFFFF, 16'h03FF, 16'hF71F, 16'h0FFF, 16'h0003, 16'hFFFF};
    other = '{STATUS, RESULT, BAND_COUNT, GAIN_DELTA, 7'h3F};

    // Reset values
    for (int k = 0; k < 8; k++) begin
      read(rw_addr[k], value);
      check((value & rw_mask[k]) == rw_reset[k], $sformatf("register 0x%02h resets to %0d (reads %0d)", rw_addr[k],
                                                           rw_reset[k], value & rw_mask[k]));
    end
    for (int k = 0; k < 5; k++) begin
      read(other[k], value);
      check(value == 16'd0, $sformatf("register 0x%02h reads 0 after reset (0x%04h)", other[k], value));
    end
    read(TRACK_CODE, value);
    check(value == 16'd128, $sformatf("TRACK_CODE reads the middle code 128 after reset (%0d)", value));
    check(lock === 1'b0 && cal_fail === 1'b0 && pump_en === 1'b0 && bias_en === 1'b0 && vco_en === 1'b0 &&
          force_en === 1'b0 && ring_fast === 1'b0, "outputs idle after reset");

    // Two patterns through every rw register, CONTROL last with enable clear
    for (int k = 1; k < 8; k++) begin
      write(rw_addr[k], 16'hA5A5);
      read(rw_addr[k], value);
      check((value & rw_mask[k]) == (16'hA5A5 & rw_mask[k]), $sformatf("register 0x%02h reads back 0x%04h", rw_addr[k],
                                                                       value & rw_mask[k]));
      write(rw_addr[k], 16'h5A5A);
      read(rw_addr[k], value);
      check((value & rw_mask[k]) == (16'h5A5A & rw_mask[k]), $sformatf("register 0x%02h reads back 0x%04h", rw_addr[k],
                                                                       value & rw_mask[k]));
    end
    write(CONTROL, 16'h000E);
    read(CONTROL, value);
    check((value & 16'h000F) == 16'h000E, $sformatf("CONTROL reads back 0x%04h", value & 16'h000F));
    write(CONTROL, 16'h0005);
    read(CONTROL, value);
    check((value & 16'h000F) == 16'h0005, $sformatf("CONTROL reads back 0x%04h", value & 16'h000F));
    write(CONTROL, 16'h0000);

    // Status registers ignore writes
    write(STATUS, 16'hFFFF);
    write(RESULT, 16'hFFFF);
    read(STATUS, value);
    check(value[2:0] == 3'd0 && value[9:8] == 2'd0, $sformatf("STATUS ignores a write (0x%04h)", value));
    read(RESULT, value);
    check(value == 16'd0, $sformatf("RESULT ignores a write (0x%04h)", value));

    // Manual mode drives the codes from MANUAL
    write(MANUAL, {2'd2, 1'b1, 1'b1, 1'b0, 3'd5, 3'd0, 5'd19});
    write(CONTROL, MANUAL_MODE);
    cycles(8);
    check(band == 5'd19 && icp == 3'd5 && pump_en === 1'b1 && force_en === 1'b1 && force_sel == 2'd2,
          $sformatf("manual mode drives band %0d, icp %0d, pump %b, force %b tap %0d", band, icp, pump_en, force_en,
                    force_sel));
    check(bias_en === 1'b1 && vco_en === 1'b1, "manual mode turns bias and ring on");
    write(CONTROL, 16'h0000);
    cycles(8);
    check(bias_en === 1'b0 && vco_en === 1'b0 && pump_en === 1'b0, "clearing CONTROL powers down");
  endtask

  // Start-up: ring_fast held for RING_HOLD cycles after enable
  task automatic hold_run(input int expected, output int high_cycles, output bit start_ok);
    longint start, rise, fall;
    start_ok = 1'b1;
    write(CONTROL, ENABLE);
    start = ref_cycles;
    rise = -1;
    fall = -1;
    while (ref_cycles - start < expected + 200 && fall < 0) begin
      @(posedge ref_clk);
      #1;
      if (ring_fast === 1'b1 && rise < 0) rise = ref_cycles;
      if (ring_fast !== 1'b1 && rise >= 0 && fall < 0) fall = ref_cycles;
      if (rise >= 0 && fall < 0)
        if (!(bias_en === 1'b1 && vco_en === 1'b1 && pump_en === 1'b0 && force_en === 1'b1 && force_sel[0] === 1'b1))
          start_ok = 1'b0;
    end
    high_cycles = (rise >= 0 && fall >= 0) ? int'(fall - rise) : -1;
    $display("  ring_fast rose %0d cycles after the enable write and stayed high %0d cycles", rise - start, high_cycles);
    check(rise >= 0 && rise - start <= 4, "ring_fast rises within 4 cycles of enable");
  endtask

  task automatic case_ring_hold(input string corner_file);
    int high_cycles;
    bit start_ok;
    begin_case(corner_file);
    hold_run(80, high_cycles, start_ok);
    check(high_cycles >= 80 && high_cycles <= 82, $sformatf("ring_fast high %0d cycles for RING_HOLD 80", high_cycles));
    check(start_ok, "bias and ring on, pump off, vctrl forced to 0.50 vdd while ring_fast is high");
    write(CONTROL, 16'h0);
    cycles(8);
    write(RING_HOLD, 16'd300);
    hold_run(300, high_cycles, start_ok);
    check(high_cycles >= 300 && high_cycles <= 302, $sformatf("ring_fast high %0d cycles for RING_HOLD 300", high_cycles));
    check(start_ok, "start state held for the whole of the longer hold");
  endtask

  // A target beyond the ring: calibration fails cleanly
  task automatic case_unreachable(input string corner_file, input real target_hz, input int end_band);
    int n_int, n_frac, taken;
    logic [15:0] status, result;
    begin_case(corner_file);
    split(target_hz / FREF, n_int, n_frac);
    $display("  target %.4f GHz, N = %0d + %0d/65536", ratio_of(n_int, n_frac) * FREF * 1e-9, n_int, n_frac);
    program_ratio(n_int, n_frac);
    enable_and_wait(16'h0, TIMEOUT_CYCLES + 200, taken);
    check(cal_fail === 1'b1 && lock === 1'b0, $sformatf("cal_fail set and lock low (%.2f us)", taken * 4e-3));
    cycles(300);
    read(STATUS, status);
    read(RESULT, result);
    check(cal_fail === 1'b1 && lock === 1'b0 && pump_en === 1'b0, "cal_fail held, lock low, pump off 300 cycles on");
    check(status[1] == 1'b1 && status[0] == 1'b0 && status[9:8] == 2'd1,
          $sformatf("STATUS reads cal_fail with cause 1, band at an end (0x%04h)", status));
    check(result[4:0] == 5'(end_band), $sformatf("search ended on band %0d", result[4:0]));

    // Clearing enable clears the failure
    write(CONTROL, 16'h0);
    cycles(8);
    read(STATUS, status);
    check(cal_fail === 1'b0 && status[2:0] == 3'd0 && bias_en === 1'b0 && vco_en === 1'b0,
          $sformatf("clearing enable powers down and clears cal_fail (STATUS 0x%04h)", status));
  endtask

  // Gain outside its window: a code before clamping beyond -1..8 fails with cause 2
  task automatic case_gain_window(input string corner_file);
    int taken;
    logic [15:0] status, delta;
    begin_case(corner_file);
    program_ratio(12, 0);
    for (int side = 0; side < 2; side++) begin
      write(GAIN_TARGET, side == 0 ? 16'd4095 : 16'd16);
      enable_and_wait(16'h0, TIMEOUT_CYCLES + 200, taken);
      read(STATUS, status);
      read(GAIN_DELTA, delta);
      check(cal_fail === 1'b1 && lock === 1'b0 && pump_en === 1'b0 && status[9:8] == 2'd2,
            $sformatf("GAIN_TARGET %0d with delta %0d: cal_fail, pump off, cause 2 (STATUS 0x%04h, %.2f us)",
                      side == 0 ? 4095 : 16, $signed(delta), status, taken * 4e-3));
      write(CONTROL, 16'h0);
      cycles(8);
    end
  endtask

  // Lock not seen: the ring jumps beyond the window as the loop closes
  task automatic case_lock_timeout(input string corner_file);
    int waited;
    longint start;
    logic [15:0] status;
    begin_case(corner_file);
    program_ratio(12, 0);
    write(CONTROL, ENABLE);
    start = ref_cycles;
    while (pump_en !== 1'b1 && ref_cycles - start < 2000) @(posedge ref_clk);
    model.detune = 1.3;
    $display("  ring 30%% fast from %0d cycles after enable, as the pump turns on", ref_cycles - start);
    while (cal_fail !== 1'b1 && ref_cycles - start < TIMEOUT_CYCLES + 200) @(posedge ref_clk);
    read(STATUS, status);
    check(cal_fail === 1'b1 && status[9:8] == 2'd3,
          $sformatf("cal_fail with cause 3 after %0d cycles (STATUS 0x%04h)", ref_cycles - start, status));
    check(ref_cycles - start >= TIMEOUT_CYCLES - 4 && ref_cycles - start <= TIMEOUT_CYCLES + 8,
          "time-out at 4000 reference cycles of enable");
    cycles(100);
    check(cal_fail === 1'b1 && lock === 1'b0 && pump_en === 1'b0, "cal_fail held, lock low, pump off");
  endtask

  // Pick the case
  initial begin
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("osc=%s", osc_path));
    $display("case %s: start", case_name);

    // Allow the walk of the code to 255 at one step every 512 cycles
    if (case_name == "spread_end") limit_us = 600;
    fork
      begin
        if (case_name == "cold_ss_2g4") case_cold({osc_path, "/oscillator_ss.txt"}, 2.4e9);
        else if (case_name == "cold_ss_3g0") case_cold({osc_path, "/oscillator_ss.txt"}, 3.0e9);
        else if (case_name == "cold_ss_3g6") case_cold({osc_path, "/oscillator_ss.txt"}, 3.6e9);
        else if (case_name == "cold_ff_2g4") case_cold({osc_path, "/oscillator_ff.txt"}, 2.4e9);
        else if (case_name == "cold_ff_3g0") case_cold({osc_path, "/oscillator_ff.txt"}, 3.0e9);
        else if (case_name == "cold_ff_3g6") case_cold({osc_path, "/oscillator_ff.txt"}, 3.6e9);
        else if (case_name == "cold_tt_3g0_frac") case_cold({osc_path, "/oscillator_tt.txt"}, 3.0e9 + 1.234e6);
        else if (case_name == "spread_ss_3g6") case_spread({osc_path, "/oscillator_ss.txt"}, 3.6e9, 1.0);
        else if (case_name == "spread_tt_2g4") case_spread({osc_path, "/oscillator_tt.txt"}, 2.4e9, 1.0);
        else if (case_name == "spread_recal") case_spread_recal({osc_path, "/oscillator_tt.txt"}, 3.0e9, 1.0);
        else if (case_name == "spread_end") case_spread_end({osc_path, "/oscillator_tt.txt"}, 3.0e9, 1.0);
        else if (case_name == "band_0") case_band_end({osc_path, "/oscillator_ss.txt"}, 0);
        else if (case_name == "band_31") case_band_end({osc_path, "/oscillator_ff.txt"}, 31);
        else if (case_name == "sixth_step") case_sixth_step({osc_path, "/oscillator_ss.txt"});
        else if (case_name == "loss_no_recal") case_loss({osc_path, "/oscillator_tt.txt"}, 3.0e9, 1'b0);
        else if (case_name == "loss_recal") case_loss({osc_path, "/oscillator_tt.txt"}, 3.0e9, 1'b1);
        else if (case_name == "ratio_step") case_ratio_step({osc_path, "/oscillator_tt.txt"});
        else if (case_name == "loss_threshold") case_loss_threshold({osc_path, "/oscillator_tt.txt"});
        else if (case_name == "offset_0p5") case_offset({osc_path, "/oscillator_tt.txt"}, 2.4e9, 0.005, 750);
        else if (case_name == "offset_0p1") case_offset({osc_path, "/oscillator_tt.txt"}, 2.4e9, 0.001, 3000);
        else if (case_name == "gain_window") case_gain_window({osc_path, "/oscillator_tt.txt"});
        else if (case_name == "lock_timeout") case_lock_timeout({osc_path, "/oscillator_tt.txt"});
        else if (case_name == "registers") case_registers();
        else if (case_name == "ring_hold") case_ring_hold({osc_path, "/oscillator_ss.txt"});
        else if (case_name == "unreachable_high") case_unreachable({osc_path, "/oscillator_ss.txt"}, 7.0e9, 0);
        else if (case_name == "unreachable_low") case_unreachable({osc_path, "/oscillator_ff.txt"}, 1.2e9, 31);
        else begin
          $display("  FAIL unknown case '%s'", case_name);
          checks_failed++;
        end
      end
      begin
        #(limit_us * 1e6);
        $display("  FAIL simulation limit of %0d us reached", limit_us);
        checks_failed++;
      end
    join_any
    finish_case();
  end

endmodule
