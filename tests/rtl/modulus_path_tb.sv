// Division ratio path testbench

`timescale 1ps / 1ps

module modulus_path_tb;

  logic               ref_clk = 1'b0;
  logic               fb_clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               ref_rst_n, fb_rst_n;
  logic [20:0]        ratio = {5'd12, 16'd0};
  logic [1:0]         mode = 2'd0;
  logic signed [15:0] offset = '0;
  logic [4:0]         modulus;

  int passed = 0;
  int failed = 0;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .sync_rst_n(ref_rst_n));
  reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .sync_rst_n(fb_rst_n));
  modulus_path dut (.*);

  always #2000 ref_clk = ~ref_clk;
  always #507 fb_clk = ~fb_clk;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Compare the mean modulus with the ratio and the offset
  task automatic check_mean(input string label, input int cycles);
    longint total, ideal, error;
    total = 0;
    for (int i = 0; i < cycles; i++) begin
      @(posedge fb_clk);
      #1;
      total += modulus;
    end
    ideal = longint'(cycles) * (longint'(ratio) + longint'(offset));
    error = total * 65536 - ideal;
    $display("%s: mean modulus %0.6f, programmed %0.6f", label, real'(total) / cycles, real'(ideal) / 65536.0 / cycles);
    check(error < 4 * 65536 && error > -4 * 65536, {label, " mean equals the ratio"});
  endtask

  // Count samples that differ from a fixed modulus
  task automatic check_fixed(input int value, input string label);
    int wrong;
    repeat (20) @(posedge fb_clk);
    wrong = 0;
    for (int i = 0; i < 2000; i++) begin
      @(posedge fb_clk);
      #1;
      if (modulus != 5'(value)) wrong++;
    end
    check(wrong == 0, {label, " holds with no dither"});
  endtask

  initial begin
    int lowest, highest;

    #1 rst_n = 1'b0;
    #1;
    check(modulus == 5'd12, "modulus 12 in reset with no clock");
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;

    $display("modulus_path_tb: fractional ratios");
    @(negedge ref_clk);
    ratio = {5'd12, 16'd12345};
    repeat (20) @(posedge ref_clk);
    check_mean("12 + 12345/65536", 50000);
    @(negedge ref_clk);
    ratio = {5'd9, 16'd39322};
    repeat (20) @(posedge ref_clk);
    check_mean("9.6", 50000);
    @(negedge ref_clk);
    offset = -16'sd3000;
    repeat (20) @(posedge ref_clk);
    check_mean("9.6 with an offset of -3000", 50000);
    offset = '0;

    $display("modulus_path_tb: calibration modes");
    @(negedge ref_clk);
    mode = 2'd1;
    repeat (10) @(posedge ref_clk);
    check_fixed(8, "band-search modulus 8");
    @(negedge ref_clk);
    mode = 2'd2;
    repeat (10) @(posedge ref_clk);
    check_fixed(4, "gain modulus 4");
    @(negedge ref_clk);
    mode = 2'd0;
    repeat (10) @(posedge ref_clk);
    check_mean("9.6 after the calibration modes", 50000);

    $display("modulus_path_tb: range limits");
    lowest = 99;
    highest = 0;
    @(negedge ref_clk);
    ratio = {5'd4, 16'd0};
    offset = -16'sd20000;
    repeat (20) @(posedge ref_clk);
    for (int i = 0; i < 20000; i++) begin
      @(posedge fb_clk);
      #1;
      if (modulus < lowest) lowest = modulus;
    end
    @(negedge ref_clk);
    ratio = {5'd31, 16'd65535};
    offset = 16'sd30000;
    repeat (20) @(posedge ref_clk);
    for (int i = 0; i < 20000; i++) begin
      @(posedge fb_clk);
      #1;
      if (modulus > highest) highest = modulus;
    end
    $display("modulus from %0d to %0d", lowest, highest);
    check(lowest == 4 && highest == 31, "modulus clamped to 4 and 31");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
