// Logic top testbench

`timescale 1ps / 1fs

module ravspread_logic_tb;

  localparam int PERIOD = 8064;
  localparam real TREF = 4000.0;
  localparam real WINDOW = 0.0675;
  localparam real GAIN = 0.45 * 0.7;

  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] RATIO_INT = 7'h01;
  localparam logic [6:0] RATIO_FRAC = 7'h02;
  localparam logic [6:0] RING_HOLD = 7'h03;
  localparam logic [6:0] MANUAL = 7'h04;
  localparam logic [6:0] GAIN_TARGET = 7'h05;
  localparam logic [6:0] STATUS = 7'h08;
  localparam logic [6:0] RESULT = 7'h09;
  localparam logic [6:0] BAND_COUNT = 7'h0A;
  localparam logic [6:0] GAIN_DELTA = 7'h0B;
  localparam logic [6:0] TRACK = 7'h06;
  localparam logic [6:0] TRACK_INTERVAL = 7'h07;
  localparam logic [6:0] TRACK_CODE = 7'h0C;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bus_sel = 1'b0;
  logic        bus_write = 1'b0;
  logic [6:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0;
  logic [15:0] bus_rdata;
  logic        lock, cal_fail;
  logic [4:0]  modulus, band;
  logic [2:0]  icp;
  logic [1:0]  force_sel;
  logic        pump_en, force_en, bias_en, vco_en, ring_fast;
  logic        vc_hi = 1'b0;
  logic        vc_mid = 1'b0;
  logic        vc_lo = 1'b0;
  logic [3:0]  trk;
  logic [14:0] trk_seg;
  logic        track_en;

  ravspread_logic dut (.*);

  // Oscillator and divider of the testbench
  real top = 4.6e9;
  real bottom = 1.7e9;
  real drift = 0.0;
  real error = 0.0;
  real n_target = 12.0;
  bit  dead = 1'b0;
  bit  dither = 1'b1;
  bit  phase_locked = 1'b0;

  int entry [32];
  int passed = 0;
  int failed = 0;
  int cycle = 0;

  always #(TREF / 2) ref_clk = ~ref_clk;
  always @(posedge ref_clk) cycle++;

  // Window comparators on a model of vctrl
  // vctrl sits at mid-window plus the drift's share and falls 0.01 vdd for
  // each code above 128, the ring running faster with more bias current.
  real vctrl_drift = 0.0;
  real vctrl_per_code = 0.01;
  real vctrl = 0.5;
  int  track_code = 128;
  int  code_steps = 0;
  int  last_code_step = 0;
  int  step_gap = 0;

  function automatic int code_lines();
    int segments = 0;
    for (int k = 0; k < 15; k++) segments += trk_seg[k];
    return 16 * segments + int'(trk);
  endfunction

  always @(posedge ref_clk) begin
    #10;
    if (code_lines() != track_code) begin
      step_gap = cycle - last_code_step;
      last_code_step = cycle;
      code_steps++;
    end
    track_code = code_lines();
    vctrl = 0.5 + vctrl_drift - vctrl_per_code * (track_code - 128);
    vc_hi = vctrl > 0.6;
    vc_mid = vctrl > 0.5;
    vc_lo = vctrl < 0.4;
  end

  // Code 128 whenever the sequencer is calibrating
  // The code follows the state by one cycle, so a state is judged from its second cycle.
  int  calibrating_cycles = 0;
  int  calibrating_off_middle = 0;
  bit  was_calibrating = 1'b0;
  always @(posedge ref_clk) begin
    #10;
    if (was_calibrating && dut.state >= 4'd1 && dut.state <= 4'd8) begin
      calibrating_cycles++;
      if (trk != 4'd0 || trk_seg != 15'h00FF) calibrating_off_middle++;
    end
    was_calibrating = dut.state >= 4'd1 && dut.state <= 4'd8;
  end

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  function automatic real centre(input int code);
    return top * ((bottom / top) ** (code / 31.0)) * (1.0 + drift);
  endfunction

  // The loop holds the target when the band's control window reaches it, and
  // otherwise rails at the window's nearer end
  function automatic real frequency();
    real level, target;
    if (force_en) begin
      level = force_sel == 2'd0 ? 0.36 : force_sel == 2'd2 ? 0.64 : 0.50;
      return centre(band) * (1.0 + GAIN * (level - 0.5));
    end
    if (!pump_en) return centre(band);
    target = n_target * 1.0e12 / TREF;
    if (target > centre(band) * (1.0 + WINDOW)) return centre(band) * (1.0 + WINDOW);
    if (target < centre(band) * (1.0 - WINDOW)) return centre(band) * (1.0 - WINDOW);
    return target;
  endfunction

  function automatic bit in_window();
    real target;
    target = n_target * 1.0e12 / TREF;
    return pump_en && !force_en && target <= centre(band) * (1.0 + WINDOW) && target >= centre(band) * (1.0 - WINDOW);
  endfunction

  // Make the divided clock
  // In lock the divided edges sit on the reference edges, moved by the
  // modulator's dither and slipped by any frequency error; otherwise each
  // divided cycle lasts modulus oscillator cycles.
  initial begin : oscillator
    real edge_time, period;
    int seed;
    seed = 7;
    edge_time = 0.0;
    forever begin
      if (bias_en !== 1'b1 || vco_en !== 1'b1 || (^modulus === 1'bx) || dead) begin
        fb_clk = 1'b0;
        phase_locked = 1'b0;
        #1000;
      end else if (in_window()) begin
        if (!phase_locked) edge_time = TREF * $ceil($realtime / TREF) + 50.0;
        phase_locked = 1'b1;
        edge_time += TREF / (1.0 + error);
        period = dither ? ($dist_uniform(seed, -700, 700) * 1.0) : 0.0;
        #(edge_time + period - $realtime) fb_clk = 1'b1;
        #1000 fb_clk = 1'b0;
      end else begin
        phase_locked = 1'b0;
        period = modulus * 1.0e12 / frequency();
        #(period / 2.0) fb_clk = 1'b1;
        #(period / 2.0) fb_clk = 1'b0;
      end
    end
  end

  // Drive the register bus
  task automatic write(input logic [6:0] addr, input int data);
    @(negedge ref_clk);
    bus_sel = 1'b1;
    bus_write = 1'b1;
    bus_addr = addr;
    bus_wdata = 16'(data);
    @(negedge ref_clk);
    bus_sel = 1'b0;
    bus_write = 1'b0;
  endtask

  task automatic read(input logic [6:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    bus_sel = 1'b1;
    bus_addr = addr;
    #1;
    data = bus_rdata;
    @(negedge ref_clk);
    bus_sel = 1'b0;
  endtask

  task automatic set_ratio(input real n);
    int word;
    n_target = n;
    word = $rtoi(n * 65536.0 + 0.5);
    write(RATIO_INT, word >> 16);
    write(RATIO_FRAC, word & 16'hffff);
  endtask

  function automatic int expected_band(input real n);
    int best;
    real distance, best_distance;
    best_distance = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      distance = $ln(centre(code) / (n * 1.0e12 / TREF));
      if (distance < 0) distance = -distance;
      if (distance < best_distance) begin
        best = code;
        best_distance = distance;
      end
    end
    return best;
  endfunction

  // Watch the modulus in each calibration state
  int band_modulus_bad = 0;
  int gain_modulus_bad = 0;
  int band_samples = 0;
  int gain_samples = 0;
  always @(posedge fb_clk) begin
    #1;
    if (dut.state == 4'd4 && dut.count_open) begin
      band_samples++;
      if (modulus != 5'd8) band_modulus_bad++;
    end
    if (dut.state == 4'd6 && dut.count_open) begin
      gain_samples++;
      if (modulus != 5'd4) gain_modulus_bad++;
    end
  end

  // Note when each step of the sequence begins
  int step_cycle [16];
  int mark = 0;
  logic [3:0] last_state = 4'd0;
  always @(posedge ref_clk) begin
    if (dut.state !== last_state && dut.state !== 4'bx && step_cycle[dut.state] < mark) step_cycle[dut.state] = cycle;
    last_state <= dut.state;
  end

  // Catch a profile that runs before the first lock
  bit ever_locked = 1'b0;
  int early_spread = 0;
  always @(posedge lock) ever_locked = 1'b1;
  always @(posedge fb_clk) if (dut.profile.running && !ever_locked) early_spread++;

  task automatic wait_status(input int limit, output int cycles);
    int start;
    start = cycle;
    while (!lock && !cal_fail && cycle - start < limit) @(posedge ref_clk);
    cycles = cycle - start;
  endtask

  task automatic power_down();
    write(CONTROL, 0);
    repeat (4) @(posedge ref_clk);
  endtask

  // Sum the modulus over whole profile periods and compare with the ratio
  task automatic check_mean(input string label, input real n, input longint table_sum, input int periods);
    longint total, ideal, error_counts;
    int cycles;
    cycles = periods * PERIOD;
    total = 0;
    for (int i = 0; i < cycles; i++) begin
      @(posedge fb_clk);
      #1;
      total += modulus;
    end
    ideal = longint'(cycles) * longint'($rtoi(n * 65536.0 + 0.5)) + periods * 126 * table_sum;
    error_counts = total * 65536 - ideal;
    $display("%s: mean modulus %0.6f, programmed %0.6f", label, real'(total) / cycles, real'(ideal) / 65536.0 / cycles);
    check(error_counts < 5 * 65536 && error_counts > -5 * 65536, {label, " mean equals the programmed ratio"});
  endtask

  initial begin
    logic [15:0] data;
    longint table_sum;
    int cycles, start, rise, best;

    // Make an uneven half triangle
    // Its entries do not sum to zero, so the mean modulus is N only when the
    // second half plays them negated.
    table_sum = 0;
    for (int i = 0; i < 32; i++) begin
      if (i < 16) entry[i] = 246 * i;
      else entry[i] = 246 * (32 - i);
      if (i > 0) entry[i] += 900;
    end

    $display("ravspread_logic_tb: reset values");
    #1 rst_n = 1'b0;
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    check(!bias_en && !vco_en && !pump_en && !force_en && !ring_fast && !lock && !cal_fail && modulus == 5'd12,
          "powered down after reset");
    read(CONTROL, data);     check(data == 16'd0, "CONTROL resets to 0");
    read(RATIO_INT, data);   check(data == 16'd12, "RATIO_INT resets to 12");
    read(RATIO_FRAC, data);  check(data == 16'd0, "RATIO_FRAC resets to 0");
    read(RING_HOLD, data);   check(data == 16'd80, "RING_HOLD resets to 80");
    read(MANUAL, data);      check(data == 16'd0, "MANUAL resets to 0");
    read(GAIN_TARGET, data); check(data == 16'd361, "GAIN_TARGET resets to 361");
    read(STATUS, data);      check(data == 16'd0, "STATUS resets to 0");
    read(RESULT, data);      check(data == 16'd0, "RESULT resets to 0");
    read(7'h40, data);       check(data == 16'd0, "TABLE reads 0");
    read(TRACK, data);       check(data == 16'd1, "TRACK resets to 1");
    read(TRACK_INTERVAL, data); check(data == 16'd512, "TRACK_INTERVAL resets to 512");
    read(TRACK_CODE, data);  check(data == 16'd128, "TRACK_CODE resets to 128");
    check(trk == 4'd0 && trk_seg == 15'h00FF && !track_en, "code 128 and the comparators off after reset");

    $display("ravspread_logic_tb: table through the bus");
    for (int i = 0; i < 32; i++) write(7'h40 + 7'(i), entry[i]);
    check(dut.profile.entry[17] == 16'(entry[17]) && dut.profile.entry[31] == 16'(entry[31]), "table written at 0x40 to 0x5F");
    write(7'h60, 16'h1234);
    write(7'h7f, 16'h4321);
    check(dut.profile.entry[0] == 16'(entry[0]) && dut.profile.entry[31] == 16'(entry[31]), "writes to 0x60 to 0x7F ignored");

    $display("ravspread_logic_tb: cold start at 3.0 GHz with spread requested");
    set_ratio(12.0);
    write(CONTROL, 3);
    start = cycle;
    mark = cycle;
    @(posedge ring_fast);
    rise = cycle;
    @(negedge ring_fast);
    check(cycle - rise == 80, $sformatf("ring_fast held %0d cycles", cycle - rise));
    wait_status(5000, cycles);
    best = expected_band(12.0);
    read(RESULT, data);
    $display("lock after %0d cycles, band %0d (nearest %0d), code %0d", cycle - start, data[4:0], best, data[10:8]);
    $display("from enable: start at %0d, settle at %0d, band search at %0d, gain at %0d, trim at %0d, loop closed at %0d cycles",
             step_cycle[1] - start, step_cycle[2] - start, step_cycle[3] - start, step_cycle[5] - start,
             step_cycle[7] - start, step_cycle[8] - start);
    check(lock && !cal_fail && cycle - start < 4000, "locks within 4000 cycles of enable");
    check(data[4:0] == 5'(best) && band == 5'(best), "band nearest the target");
    check(band_samples > 100 && band_modulus_bad == 0, "modulus 8 throughout the band counts");
    check(gain_samples > 100 && gain_modulus_bad == 0, "modulus 4 throughout the gain counts");
    read(GAIN_DELTA, data);
    $display("gain delta %0d", data);
    check(data > 16'd25 && data < 16'd45, "gain delta near 32 f dK / fref");
    read(BAND_COUNT, data);
    check(data >= 16'd90 && data <= 16'd102, "band count near 96");
    read(STATUS, data);
    check(data[0] && !data[1] && data[6:3] == 4'd9, "STATUS shows lock in the running state");
    check(dut.profile.running && dut.profile.segment == 0, "spread starts after lock at the zero crossing");
    check(early_spread == 0, "spread never ran before lock");
    check(track_en && vco_en, "comparators powered with the loop");
    check(dut.tracker.spread_on, "the tracker sees spread running");

    $display("ravspread_logic_tb: spread in lock");
    do @(posedge fb_clk); while (!(dut.profile.running && dut.profile.segment == 0 && dut.profile.position == 0));
    check_mean("spread at N = 12", 12.0, table_sum, 2);
    write(7'h45, 12345);
    check(dut.profile.entry[5] == 16'(entry[5]), "table write dropped while spread runs");

    $display("ravspread_logic_tb: loss of lock without recal");
    error = 0.005;
    start = cycle;
    while (lock && cycle - start < 3000) @(posedge ref_clk);
    $display("0.5%% error flagged after %0d cycles", cycle - start);
    check(!lock && cycle - start < 600, "0.5% error drops lock");
    read(STATUS, data);
    check(data[2] && data[6:3] == 4'd9 && pump_en, "loss_seen set and the loop left closed");
    error = 0.0;
    start = cycle;
    while (!lock && cycle - start < 3000) @(posedge ref_clk);
    check(lock, "lock returns once the error goes");
    error = 0.001;
    start = cycle;
    while (lock && cycle - start < 4000) @(posedge ref_clk);
    $display("0.1%% error flagged after %0d cycles", cycle - start);
    check(!lock && cycle - start <= 2100, "0.1% error drops lock within 8.4 us");
    error = 0.0;
    while (!lock) @(posedge ref_clk);

    $display("ravspread_logic_tb: drift out of the window with recal");
    write(CONTROL, 7);
    drift = -0.08;
    start = cycle;
    while (dut.state != 4'd3 && cycle - start < 4000) @(posedge ref_clk);
    check(dut.state == 4'd3 && !pump_en && force_en, "loss starts a new band search");
    wait_status(5000, cycles);
    read(RESULT, data);
    best = expected_band(12.0);
    $display("relock after %0d cycles on band %0d (nearest %0d)", cycles, data[4:0], best);
    check(lock && data[4:0] == 5'(best), "recalibration relocks on the nearest band");
    read(STATUS, data);
    check(data[2], "loss_seen stays set");
    repeat (3 * PERIOD) @(posedge fb_clk);
    check(dut.profile.running, "spread resumes after recalibration");
    drift = 0.0;
    power_down();
    read(STATUS, data);
    check(data == 16'd0 && !bias_en && !vco_en && !pump_en, "power-down clears the status");

    $display("ravspread_logic_tb: failures");
    repeat (PERIOD) @(posedge ref_clk);
    set_ratio(20.0);
    write(CONTROL, 1);
    wait_status(5000, cycles);
    read(STATUS, data);
    check(cal_fail && !lock && data[9:8] == 2'd1 && data[6:3] == 4'd10 && band == 5'd0, "band 0 too slow fails");
    repeat (2) @(posedge ref_clk);
    check(!pump_en && force_en, "failure leaves the pump off and the loop open");
    power_down();
    check(!cal_fail, "enable low clears cal_fail");
    set_ratio(6.0);
    write(CONTROL, 1);
    wait_status(5000, cycles);
    read(STATUS, data);
    check(cal_fail && data[9:8] == 2'd1 && band == 5'd31, "band 31 too fast fails");
    power_down();
    set_ratio(12.0);
    write(GAIN_TARGET, 4095);
    write(CONTROL, 1);
    wait_status(5000, cycles);
    read(STATUS, data);
    check(cal_fail && data[9:8] == 2'd2, "pump code out of range fails");
    power_down();
    write(GAIN_TARGET, 361);
    error = 0.02;
    write(CONTROL, 1);
    start = cycle;
    wait_status(5000, cycles);
    read(STATUS, data);
    $display("time-out after %0d cycles", cycle - start);
    check(cal_fail && data[9:8] == 2'd3 && cycle - start >= 3999 && cycle - start <= 4006, "lock time-out at 4000 cycles");
    power_down();
    error = 0.0;
    dead = 1'b1;
    write(CONTROL, 1);
    wait_status(5000, cycles);
    read(STATUS, data);
    check(cal_fail && data[9:8] == 2'd1 && band == 5'd0, "dead oscillator fails on band 0");
    power_down();
    dead = 1'b0;

    $display("ravspread_logic_tb: manual mode");
    set_ratio(10.0 + 60000.0 / 65536.0);
    write(MANUAL, 16'h9000 | (5'd18) | (3'd6 << 8));
    write(CONTROL, 8);
    repeat (4) @(posedge ref_clk);
    check(band == 5'd18 && icp == 3'd6 && pump_en && !force_en && force_sel == 2'd2 && bias_en && vco_en && !ring_fast,
          "manual codes reach the outputs");
    wait_status(3000, cycles);
    check(lock, "lock detected in manual mode");
    write(CONTROL, 10);
    repeat (10) @(posedge ref_clk);
    check(dut.profile.running, "spread runs in manual mode");
    do @(posedge fb_clk); while (!(dut.profile.running && dut.profile.segment == 0 && dut.profile.position == 0));
    check_mean("manual spread at N = 10.9155", 10.0 + 60000.0 / 65536.0, table_sum, 1);

    power_down();

    $display("ravspread_logic_tb: drift tracking");
    check(!track_en, "comparators off with the loop");
    set_ratio(12.0);
    write(CONTROL, 1);
    wait_status(5000, cycles);
    check(lock && track_code == 128, "locked on code 128");
    start = cycle;
    while (dut.spread_busy && cycle - start < 2 * PERIOD) @(posedge ref_clk);
    check(!dut.spread_busy, "the profile has finished its last period");
    code_steps = 0;
    vctrl_drift = 0.155;
    start = cycle;
    while (code_steps < 2 && cycle - start < 3000) @(posedge ref_clk);
    check(code_steps == 2 && step_gap == 512, $sformatf("the default interval steps every 512 cycles (%0d)", step_gap));
    write(TRACK_INTERVAL, 64);
    start = cycle;
    while (cycle - start < 12000) @(posedge ref_clk);
    read(TRACK_CODE, data);
    $display("code %0d with vctrl at %0.3f vdd", data, vctrl);
    check(step_gap == 512, $sformatf("TRACK_INTERVAL of 64 steps every 512 cycles, its floor (%0d)", step_gap));
    check(data == 16'd144 && track_code == 144, "the code rises until vctrl crosses mid-window");
    check(vctrl > 0.4 && vctrl < 0.5, "vctrl left just below mid-window");
    read(STATUS, data);
    check(lock && !data[7] && data[6:3] == 4'd9, "locked and no code end");

    $display("ravspread_logic_tb: loss of lock with recal after the code has moved");
    write(CONTROL, 5);
    error = 0.005;
    start = cycle;
    while (dut.state == 4'd9 && cycle - start < 3000) @(posedge ref_clk);
    check(dut.state == 4'd1, $sformatf("the loss restarts calibration from START (state %0d)", dut.state));
    error = 0.0;
    wait_status(5000, cycles);
    check(lock && track_code == 128, "relocks on code 128");
    write(CONTROL, 1);

    $display("ravspread_logic_tb: code end");
    vctrl_per_code = 0.0;
    vctrl_drift = 0.2;
    write(TRACK_INTERVAL, 4);
    start = cycle;
    while (!dut.track_end && cycle - start < 70000) @(posedge ref_clk);
    check(track_code == 255 && dut.state == 4'd9, "the code stops at 255 with the loop running");
    read(STATUS, data);
    check(data[7], "STATUS.track_end set");
    read(STATUS, data);
    check(!data[7], "STATUS.track_end cleared by the read");

    $display("ravspread_logic_tb: code end with recal");
    write(TRACK, 3);
    start = cycle;
    while (dut.state != 4'd1 && cycle - start < 1200) @(posedge ref_clk);
    check(dut.state == 4'd1 && dut.track_end, "the code end sets track_end and starts a calibration from START");
    check(track_code == 255, "the code had reached 255");
    repeat (2) @(posedge ref_clk);
    #20;
    check(ring_fast && track_code == 128, "the calibration bypasses the ring-bias filter on code 128");
    read(STATUS, data);
    check(data[7], "STATUS.track_end kept through the new calibration");
    read(STATUS, data);
    check(!data[7], "STATUS.track_end cleared by the read");
    vctrl_drift = 0.0;
    wait_status(5000, cycles);
    check(lock, "relocks after the recalibration");
    check(calibrating_cycles > 1000 && calibrating_off_middle == 0,
          $sformatf("code 128 in every calibrating cycle (%0d of %0d were not)", calibrating_off_middle,
                    calibrating_cycles));
    write(TRACK, 1);
    power_down();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
