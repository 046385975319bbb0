// Co-simulation top testbench

`timescale 1ps / 1fs

module cosim_tb;

  localparam int PERIOD = 8064;
  localparam int PERIODS = 4;
  localparam real TREF = 4000.0;
  localparam real WINDOW = 0.0675;
  localparam real GAIN = 0.45 * 0.7;

  reg         ref_clk = 1'b0;
  reg         fb_clk = 1'b0;
  reg         rst_n = 1'b1;
  wire [21:0] dout;

  wire [4:0] modulus = dout[4:0];
  wire [4:0] band = dout[9:5];
  wire [2:0] icp = dout[12:10];
  wire       pump_en = dout[13];
  wire       force_en = dout[14];
  wire [1:0] force_sel = dout[16:15];
  wire       bias_en = dout[17];
  wire       vco_en = dout[18];
  wire       ring_fast = dout[19];
  wire       lock = dout[20];
  wire       cal_fail = dout[21];

  reg  [15:0] expected [0:31];
  reg  [8*1024-1:0] table_name;
  reg  [8*16-1:0]   expect_mode;
  int n_int, n_frac, band_arg, icp_arg, spread, spread_start, cal;
  int passed = 0;
  int failed = 0;
  int fb_cycles = 0;
  int load_cycle = -1;
  int cycle = 0;

  ravspread_cosim dut (.din({rst_n, fb_clk, ref_clk}), .dout(dout));

  always #(TREF / 2) ref_clk = ~ref_clk;
  always @(posedge ref_clk) cycle++;

  // Count divided-clock cycles from reset release
  always @(posedge fb_clk) if (rst_n) fb_cycles <= fb_cycles + 1;
  always @(posedge dut.spread_written) load_cycle = fb_cycles;

  // Note the first divided cycle with the profile running
  int first_running = -1;
  always @(posedge fb_clk) if (first_running < 0 && dut.core.profile.running) first_running = fb_cycles;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Oscillator of the testbench
  function automatic real centre(input int code);
    return 4.6e9 * ((1.7 / 4.6) ** (code / 31.0));
  endfunction

  function automatic real target();
    return (n_int + n_frac / 65536.0) * 1.0e12 / TREF;
  endfunction

  function automatic bit in_window();
    return pump_en && !force_en && target() <= centre(band) * (1.0 + WINDOW)
           && target() >= centre(band) * (1.0 - WINDOW);
  endfunction

  function automatic real frequency();
    real level;
    level = !force_en ? 0.5 : force_sel == 2'd0 ? 0.36 : force_sel == 2'd2 ? 0.64 : 0.50;
    return centre(band) * (1.0 + GAIN * (level - 0.5));
  endfunction

  // Make the divided clock, on the reference edges when in lock
  initial begin : oscillator
    real edge_time, period;
    bit locked;
    locked = 1'b0;
    forever begin
      if (bias_en !== 1'b1 || vco_en !== 1'b1 || (^dout === 1'bx)) begin
        fb_clk = 1'b0;
        locked = 1'b0;
        #1000;
      end else if (in_window()) begin
        if (!locked) edge_time = TREF * $ceil($realtime / TREF) + 50.0;
        locked = 1'b1;
        edge_time += TREF;
        #(edge_time - $realtime) fb_clk = 1'b1;
        #1000 fb_clk = 1'b0;
      end else begin
        locked = 1'b0;
        period = modulus * 1.0e12 / frequency();
        #(period / 2.0) fb_clk = 1'b1;
        #(period / 2.0) fb_clk = 1'b0;
      end
    end
  end

  function automatic int nearest_band();
    int best;
    real distance, best_distance;
    best_distance = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      distance = $ln(centre(code) / target());
      if (distance < 0) distance = -distance;
      if (distance < best_distance) begin
        best = code;
        best_distance = distance;
      end
    end
    return best;
  endfunction

  // Sum the modulus over whole profile periods and compare with the ratio
  task automatic check_mean(input longint table_sum);
    longint total, ideal, error;
    total = 0;
    for (int i = 0; i < PERIODS * PERIOD; i++) begin
      @(posedge fb_clk);
      #1;
      total += modulus;
    end
    ideal = longint'(PERIODS * PERIOD) * (longint'(n_int) * 65536 + n_frac) + PERIODS * 126 * table_sum;
    error = total * 65536 - ideal;
    $display("cosim_tb: mean modulus %0.6f, programmed %0.6f", real'(total) / (PERIODS * PERIOD),
             real'(ideal) / 65536.0 / (PERIODS * PERIOD));
    check(error < 5 * 65536 && error > -5 * 65536, "mean modulus equals the programmed ratio");
  endtask

  // Sum the nodes of a whole period, the second half negated
  function automatic longint table_sum();
    logic signed [15:0] negated;
    table_sum = 0;
    for (int i = 0; i < 32; i++) expected[i] = 16'd0;
    if ($value$plusargs("table=%s", table_name)) $readmemh(table_name, expected);
    for (int i = 0; i < 32; i++) begin
      negated = -$signed(expected[i]);
      table_sum += $signed(expected[i]) + negated;
    end
  endfunction

  // Check a run from preset codes
  task automatic run_manual();
    longint sum;

    sum = table_sum();
    $display("cosim_tb: table sum %0d", sum);
    #5000;
    rst_n = 1'b1;
    repeat (80) @(posedge ref_clk);
    #1;
    $display("cosim_tb: dout %b", dout);
    check(band == 5'(band_arg) && icp == 3'(icp_arg), "band and pump code from plusargs");
    check(pump_en && !force_en && force_sel == 2'd1 && bias_en && vco_en && !ring_fast, "flags take their defaults");

    // Time the spread start from reset release
    while (first_running < 0 && fb_cycles < spread_start + 1000) @(posedge fb_clk);
    $display("cosim_tb: spread written after %0d and started after %0d divided-clock cycles (spread_start %0d)",
             load_cycle, first_running, spread_start);
    check(load_cycle >= 0 && first_running >= spread_start && first_running >= load_cycle
          && first_running <= load_cycle + 8
          && load_cycle <= spread_start + 2,
          "spread starts after spread_start cycles and the table load");
    check_mean(sum);
  endtask

  // Check a cold start through the sequence
  task automatic run_cold();
    longint sum;
    int start;

    sum = table_sum();
    #5000;
    rst_n = 1'b1;
    start = cycle;
    while (!lock && !cal_fail && cycle - start < 6000) @(posedge ref_clk);
    $display("cosim_tb: lock %0d, cal_fail %0d after %0d cycles, band %0d (nearest %0d), code %0d", lock, cal_fail,
             cycle - start, band, nearest_band(), icp);
    if (expect_mode == "fail") begin
      check(cal_fail && !lock && !pump_en, "calibration fails with the pump off");
    end else begin
      check(lock && !cal_fail && cycle - start < 4100, "cold start locks within 4000 cycles");
      check(band == 5'(nearest_band()), "band nearest the target");
      if (spread != 0) begin
        while (!dut.core.profile.running && cycle - start < 8000) @(posedge ref_clk);
        check(dut.core.profile.running && dut.core.profile.segment == 0, "spread starts after lock");
        do @(posedge fb_clk); while (!(dut.core.profile.running && dut.core.profile.segment == 0
                                       && dut.core.profile.position == 0));
        check_mean(sum);
      end
    end
  endtask

  // Check the preset image before any bus write lands
  task automatic run_preset();
    #5000;
    rst_n = 1'b1;
    #1;
`ifdef RESET_BAND
    check(band == 5'(`RESET_BAND) && icp == 3'(`RESET_ICP) && bias_en && vco_en && !force_en && !ring_fast
          && pump_en == (`RESET_PUMP != 0), "preset codes on from reset with no bus write");
`else
    check(1'b0, "preset run needs the RESET_BAND define");
`endif
    repeat (2) @(posedge ref_clk);
    #1;
    check(dut.next_write <= 2, "checked before the bus writes");
    repeat (200) @(posedge ref_clk);
    #1;
    check(band == 5'(band_arg) && icp == 3'(icp_arg) && pump_en == (`RESET_PUMP != 0), "codes held after the writes");
  endtask

  initial begin
    n_int = 12;
    n_frac = 0;
    band_arg = 16;
    icp_arg = 3;
    spread = 0;
    spread_start = 0;
    cal = 0;
    expect_mode = "good";
    if ($value$plusargs("n_int=%d", n_int)) ;
    if ($value$plusargs("n_frac=%d", n_frac)) ;
    if ($value$plusargs("band=%d", band_arg)) ;
    if ($value$plusargs("icp=%d", icp_arg)) ;
    if ($value$plusargs("spread=%d", spread)) ;
    if ($value$plusargs("spread_start=%d", spread_start)) ;
    if ($value$plusargs("cal=%d", cal)) ;
    if ($value$plusargs("expect=%s", expect_mode)) ;
    #1 rst_n = 1'b0;

    if (expect_mode == "broken") begin
      $display("cosim_tb: a bad table must leave every output unknown");
      #5000;
      rst_n = 1'b1;
      repeat (100) @(posedge ref_clk);
      check(dout === 22'bx, "outputs unknown");
    end else if (expect_mode == "preset") begin
      run_preset();
    end else if (cal != 0) begin
      run_cold();
    end else begin
      run_manual();
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
