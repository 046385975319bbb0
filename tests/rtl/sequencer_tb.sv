// Sequencer testbench

`timescale 1ps / 1fs

module sequencer_tb;

  localparam real FREF = 250.0e6;
  localparam real GAIN = 0.45 * 0.7;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        recal = 1'b0;
  logic        manual = 1'b0;
  logic [20:0] ratio = {5'd12, 16'd0};
  logic [9:0]  ring_hold = 10'd80;
  logic [11:0] gain_target = 12'd361;
  logic [4:0]  manual_band = 5'd7;
  logic [2:0]  manual_icp = 3'd5;
  logic        manual_ring_fast = 1'b1;
  logic        manual_pump_en = 1'b1;
  logic        manual_force_en = 1'b1;
  logic [1:0]  manual_force_sel = 2'd2;
  logic        count_open, count_done = 1'b0;
  logic [11:0] count = '0;
  logic        lock_run, lock = 1'b0, loss = 1'b0;
  logic [4:0]  band;
  logic [2:0]  icp;
  logic        pump_en, force_en, bias_en, vco_en, ring_fast, spread_allowed;
  logic [1:0]  force_sel, mode;
  logic        cal_fail, loss_seen;
  logic [3:0]  state;
  logic [1:0]  cause;
  logic [4:0]  result_band;
  logic [2:0]  result_icp;
  logic [11:0] band_count;
  logic [12:0] gain_delta;

  real top = 4.6e9;
  real bottom = 1.7e9;
  real gain_scale = 1.0;
  bit  dead = 1'b0;
  bit  lock_ok = 1'b1;
  int  passed = 0;
  int  failed = 0;
  int  cycle = 0;
  int  windows [$];
  int  band_windows = 0;
  int  gain_windows = 0;
  bit  wrong_mode = 1'b0;
  logic track_recal = 1'b0;
  logic track_moved = 1'b0;
  logic running;

  sequencer dut (.*);

  always #2000 clk = ~clk;
  always @(posedge clk) cycle++;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Oscillator of the testbench, at the force tap
  function automatic real frequency(input int code, input int tap);
    real level;
    level = tap == 0 ? 0.36 : tap == 2 ? 0.64 : 0.50;
    return top * ((bottom / top) ** (code / 31.0)) * (1.0 + gain_scale * GAIN * (level - 0.5));
  endfunction

  function automatic int band_counts(input int code);
    return dead ? 0 : $rtoi(64.0 * frequency(code, 1) / 8.0 / FREF);
  endfunction

  function automatic int gain_counts(input int code, input int tap);
    return dead ? 0 : $rtoi(128.0 * frequency(code, tap) / 4.0 / FREF);
  endfunction

  // Answer each count window
  int open_cycle;
  always @(posedge count_open) open_cycle = cycle;
  always @(negedge count_open) begin
    windows.push_back(cycle - open_cycle);
    if (mode == 2'd1) band_windows++;
    else if (mode == 2'd2) gain_windows++;
    else wrong_mode = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    count = 12'(mode == 2'd1 ? band_counts(band) : gain_counts(band, force_sel));
    count_done = 1'b1;
    @(posedge clk);
    #1;
    count_done = 1'b0;
  end

  // Lock a few windows after the loop closes, when the codes allow it
  always @(posedge clk) begin
    if (!lock_run || loss) lock <= 1'b0;
    else if (lock_ok && dut.timer == 10'd300) lock <= 1'b1;
  end

  task automatic begin_recal();
    windows.delete();
    band_windows = 0;
    gain_windows = 0;
  endtask

  task automatic restart();
    @(negedge clk);
    enable = 1'b0;
    repeat (4) @(negedge clk);
    windows.delete();
    band_windows = 0;
    gain_windows = 0;
    wrong_mode = 1'b0;
    enable = 1'b1;
  endtask

  task automatic wait_for_end(output int cycles);
    int start;
    start = cycle;
    while (state != 4'd9 && state != 4'd10 && cycle - start < 5000) @(posedge clk);
    cycles = cycle - start;
  endtask

  function automatic real distance(input int code, input real target);
    return band_counts(code) > target ? band_counts(code) - target : target - band_counts(code);
  endfunction

  // The band the counts put nearest the target
  function automatic int best_band(input real target);
    int best;
    best = 0;
    for (int code = 1; code < 32; code++) if (distance(code, target) < distance(best, target)) best = code;
    return best;
  endfunction

  // Run one calibration and compare band, code and failure with the rules
  task automatic calibrate(input real n, input string label);
    int cycles, best, code, expect_fail, expect_cause, delta;
    real target, q;
    ratio = 21'($rtoi(n * 65536.0 + 0.5));
    target = 8.0 * ratio / 65536.0;
    restart();
    wait_for_end(cycles);
    best = best_band(target);
    // Take the chosen band where two bands are equally near
    if (distance(result_band, target) == distance(best, target)) best = result_band;
    expect_fail = 0;
    expect_cause = 0;
    delta = gain_counts(best, 2) - gain_counts(best, 0);
    // An end band must reach the target within the taps widened by a quarter
    if ((best == 0 || best == 31) && (16.0 * target < 4.0 * gain_counts(best, 0) - delta
                                      || 16.0 * target > 4.0 * gain_counts(best, 2) + delta)) begin
      expect_fail = 1;
      expect_cause = 1;
    end
    q = delta > 0 ? gain_target / 16.0 * (ratio / 65536.0) / delta : 0.0;
    code = $floor(q + 0.5) - 4;
    if (!expect_fail && (delta <= 0 || code < -1 || code > 8)) begin
      expect_fail = 1;
      expect_cause = 2;
    end
    if (!expect_fail && !lock_ok) begin
      expect_fail = 1;
      expect_cause = 3;
    end
    code = code < 0 ? 0 : code > 7 ? 7 : code;
    $display("%s: N %0.4f, band %0d (expected %0d), code %0d (expected %0d), delta %0d, state %0d, cause %0d, %0d cycles",
             label, n, result_band, best, result_icp, code, gain_delta, state, cause, cycles);
    if (expect_fail) begin
      check(state == 4'd10 && cal_fail && cause == 2'(expect_cause), {label, " fails with the right cause"});
      repeat (2) @(posedge clk);
      #1;
      check(!pump_en && force_en && force_sel == 2'd1 && !lock_run, {label, " leaves the loop open and the pump off"});
    end else begin
      check(state == 4'd9 && !cal_fail, {label, " reaches lock"});
      check(result_band == 5'(best), {label, " band nearest the target"});
      check(result_icp == 3'(code), {label, " pump code"});
      check(pump_en && !force_en && band == result_band && icp == result_icp && mode == 2'd0,
            {label, " loop closed with the results"});
      check(band_windows == 6 && gain_windows == 2 && !wrong_mode, {label, " six band counts at 8, two gain counts at 4"});
      check(windows.size() == 8 && windows[0] == 64 && windows[6] == 128, {label, " window lengths 64 and 128"});
    end
  endtask

  initial begin
    int start, rise, fall, cycles;

    $display("sequencer_tb: reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(!bias_en && !vco_en && !pump_en && !ring_fast && !force_en && state == 4'd0, "powered down after reset");

    $display("sequencer_tb: start-up timing");
    @(negedge clk);
    enable = 1'b1;
    start = cycle;
    @(posedge ring_fast);
    rise = cycle;
    @(negedge ring_fast);
    fall = cycle;
    check(fall - rise == 80, $sformatf("ring_fast held %0d cycles", fall - rise));
    check(bias_en && vco_en && force_en && force_sel == 2'd1 && !pump_en, "start-up controls");
    while (state != 4'd4) @(posedge clk);
    $display("band count opens %0d cycles after ring_fast falls", cycle - fall);
    check(cycle - fall >= 32 && cycle - fall <= 34, "16 settle cycles then 16 before the first count");
    wait_for_end(cycles);
    $display("lock after %0d cycles from enable", cycle - start);
    check(state == 4'd9 && spread_allowed, "locked and spread allowed");

    ring_hold = 10'd200;
    restart();
    @(posedge ring_fast);
    rise = cycle;
    @(negedge ring_fast);
    check(cycle - rise == 200, "RING_HOLD lengthens the bypass");
    ring_hold = 10'd80;

    $display("sequencer_tb: targets across the range");
    for (real n = 5.0; n <= 20.0; n += 0.37) calibrate(n, "sweep");
    calibrate(9.6, "2.4 GHz");
    calibrate(14.4, "3.6 GHz");

    $display("sequencer_tb: ends of the bank");
    calibrate(4.1, "below band 31");
    calibrate(23.5, "above band 0");
    calibrate(6.9, "inside band 31");
    calibrate(18.2, "inside band 0");
    calibrate(6.40, "band 31 two steps from the target");
    check(state == 4'd9 && result_band == 5'd31, "an end band that reaches the target inside its window is kept");

    $display("sequencer_tb: pump codes across the gain range");
    for (real scale = 0.62; scale <= 2.2; scale += 0.045) begin
      gain_scale = scale;
      calibrate(11.3, "gain sweep");
    end
    gain_scale = 1.0;
    for (int target = 200; target <= 700; target += 23) begin
      gain_target = 12'(target);
      calibrate(13.7, "gain target sweep");
    end
    gain_target = 12'd361;

    $display("sequencer_tb: gain limits");
    gain_scale = 0.25;
    calibrate(12.0, "low oscillator gain");
    gain_scale = 4.0;
    calibrate(12.0, "high oscillator gain");
    gain_scale = -1.0;
    calibrate(12.0, "reversed oscillator gain");
    gain_scale = 1.0;
    gain_target = 12'd40;
    calibrate(12.0, "small gain target");
    gain_target = 12'd361;

    $display("sequencer_tb: dead oscillator");
    dead = 1'b1;
    calibrate(12.0, "no divided clock");
    check(result_band == 5'd0 && cause == 2'd1, "no divided clock ends on band 0");
    dead = 1'b0;

    $display("sequencer_tb: lock time-out");
    lock_ok = 1'b0;
    restart();
    start = cycle;
    wait_for_end(cycles);
    check(state == 4'd10 && cause == 2'd3 && cal_fail, "lock time-out fails with cause 3");
    check(cycle - start >= 3999 && cycle - start <= 4003, $sformatf("time-out after %0d cycles", cycle - start));
    repeat (50) @(posedge clk);
    check(state == 4'd10 && cal_fail, "no retry while enable stays high");
    @(negedge clk);
    enable = 1'b0;
    repeat (3) @(negedge clk);
    check(!cal_fail && state == 4'd0 && !bias_en && cause == 2'd0, "enable low clears the failure");
    lock_ok = 1'b1;

    $display("sequencer_tb: loss of lock");
    restart();
    wait_for_end(cycles);
    @(negedge clk);
    loss = 1'b1;
    @(negedge clk);
    loss = 1'b0;
    repeat (20) @(negedge clk);
    check(state == 4'd9 && !lock && loss_seen && pump_en,
          "loss without recal keeps the loop closed and sets loss_seen");
    begin_recal();
    recal = 1'b1;
    @(negedge clk);
    @(negedge clk);
    check(state == 4'd2 && !spread_allowed && !pump_en, "recal set while lock is lost starts a new calibration");
    wait_for_end(cycles);
    check(state == 4'd9 && band_windows == 6 && gain_windows == 2 && !ring_fast, "recalibration relocks");
    check(loss_seen, "loss_seen stays set");
    @(negedge clk);
    check(lock, "locked before the second loss");
    begin_recal();
    loss = 1'b1;
    @(negedge clk);
    loss = 1'b0;
    @(negedge clk);
    check(state == 4'd2, "a loss with recal set starts a new calibration");
    wait_for_end(cycles);
    check(state == 4'd9 && band_windows == 6 && gain_windows == 2, "second recalibration relocks");
    @(negedge clk);
    enable = 1'b0;
    @(negedge clk);
    @(negedge clk);
    check(!loss_seen, "loss_seen clears when enable falls");
    recal = 1'b0;

    $display("sequencer_tb: manual mode");
    manual = 1'b1;
    repeat (3) @(negedge clk);
    check(state == 4'd11 && band == 5'd7 && icp == 3'd5 && ring_fast && pump_en && force_en && force_sel == 2'd2
          && bias_en && vco_en && mode == 2'd0 && spread_allowed, "manual codes reach the outputs");
    check(!lock_run, "no lock detection while forced");
    manual_force_en = 1'b0;
    repeat (2) @(negedge clk);
    check(lock_run, "lock detection with the pump on in manual mode");
    enable = 1'b1;
    repeat (5) @(negedge clk);
    check(state == 4'd11, "manual mode overrides enable");
    manual = 1'b0;
    repeat (3) @(negedge clk);
    check(state == 4'd1 && ring_fast, "leaving manual mode with enable starts calibration");
    enable = 1'b0;
    repeat (3) @(negedge clk);

    $display("sequencer_tb: enable dropped mid-search");
    restart();
    while (state != 4'd4) @(posedge clk);
    @(negedge clk);
    enable = 1'b0;
    repeat (2) @(negedge clk);
    check(state == 4'd0 && !count_open && !bias_en, "power-down from the band search");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
